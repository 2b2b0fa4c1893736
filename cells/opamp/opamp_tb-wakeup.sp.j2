{% import "common.j2" as common with context %}
wakeup : release from power-down, opamp in its integrator
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* pd is high at the start and falls at 100 ns. The operating point with pd low
* gives the running vdd current and the point the cell must settle to. The
* post script reads both runs and prints the time until the output and
* virtual-ground common modes, the vdd current, the current drawn from the
* bias mirror and the input holds have all come right. After a 310 ns window,
* a differential step at the R1 inputs must make the opamp's integrator ramp
* as fast as a reference integrator built of the same R1 and C1, so that a
* cell whose hold switches never let go cannot pass.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias_dut", "pd", "vdd_dut", "vss"] %}
{{ common.supplies("dc 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)") }}
{{ common.bias() }}
* device under test, vdd and ibias pins through ammeters
vidd vdd vdd_dut 0
vibias ibias ibias_dut 0
xdut {{ dut_nets | join(" ") }} opamp

* inputs held at vcm through R1
vdrp drp vcm dc 0 pwl(0 0 {{ probe_at }} 0 {{ probe_at + 1e-9 }} {{ probe_v }})
vdrn drn vcm dc 0 pwl(0 0 {{ probe_at }} 0 {{ probe_at + 1e-9 }} {{ -probe_v }})
{{ common.r1("r1p", "drp", "vgn") }}
{{ common.r1("r1n", "drn", "vgp") }}

* C1 only, as in the integrator
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.load() }}

* reference integrator: the same R1 and C1 around an ideal amplifier
{{ common.r1("r1rp", "drp", "rgn") }}
{{ common.r1("r1rn", "drn", "rgp") }}
{{ common.c1("c1rp", "rgn", "routp") }}
{{ common.c1("c1rn", "rgp", "routn") }}
erefp routp vcm vcm rgn 1e4
erefn routn vcm vcm rgp 1e4

* Gear integration, because the trapezoidal rule leaves a sample-to-sample
* ringing on the ammeter currents that crosses the 90% supply-current test.
.option method=gear

* The op runs with pd low and the transient starts with pd high, so only the
* analog nodes get starting guesses.
{{ common.trim() }}
{{ common.nodeset(grounds=("vgp", "vgn"), logic=false) }}

* KLU, because the default sparse solver takes minutes per transient on the
* opamp extracted with wire resistance (about 10,900 resistors).
.option klu

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}

* running current, pd low
op
let ibias_ref = {{ ibias_a }}
let probe_at = {{ probe_at }}
wrdata wakeup_op.dat i(vidd) i(vibias) ibias_ref probe_at
{{ common.write_op("wakeup_pd_low.dat", [("xdut", dut_nets)]) }}

* release at 100 ns, window until the differential step
tran 0.2n {{ probe_at + 150e-9 }} 0 0.2n
wrdata wakeup.dat v(pd) v(vcm) v(outp) v(outn) v(vgp) v(vgn) i(vidd) i(vibias) v(routp) v(routn) v(xdut.hold)
{{ common.write_start("wakeup_start.dat", [("xdut", dut_nets)]) }}
.endc
.end
