{% import "common.j2" as common with context %}
pdentry : power-down entry with the outputs away from vcm
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The integrator starts at vcm. A differential step of {{ (entry_drive_v * 1e3) | round(0) | int }} mV at the R1 inputs
* makes the outputs ramp apart from {{ (entry_ramp_at * 1e9) | round(0) | int }} ns, and pd rises at {{ (entry_at * 1e9) | round(0) | int }} ns, when
* they stand about {{ (entry_drive_v * (entry_at - entry_ramp_at) / (network.trim.target) * 1e3) | round(0) | int }} mV either side of vcm. The hold switches must then bring
* both outputs back to vcm while the step stays on. The transient runs once
* with outp ramping down and once with it ramping up.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies("dc 0 pwl(0 0 %g 0 %g {vdd})" | format(entry_at, entry_at + 1e-10)) }}
{{ common.bias() }}
{{ common.dut("vgp", "vgn") }}

* differential step at the R1 inputs
vdrp drp vcm dc 0 pwl(0 0 {{ entry_ramp_at }} 0 {{ entry_ramp_at + 1e-9 }} {{ entry_drive_v }})
vdrn drn vcm dc 0 pwl(0 0 {{ entry_ramp_at }} 0 {{ entry_ramp_at + 1e-9 }} {{ -entry_drive_v }})
{{ common.r1("r1p", "drp", "vgn") }}
{{ common.r1("r1n", "drn", "vgp") }}

* C1, shunted for DC
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}
{{ common.trim() }}
{{ common.nodeset() }}

* KLU, because the default sparse solver takes minutes per transient on the
* opamp extracted with wire resistance (about 10,900 resistors).
.option klu

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}

* outp ramping down
tran 0.2n {{ "%g" | format(entry_at + entry_window) }} 0 0.2n
wrdata pdentry_low.dat v(pd) v(vcm) v(outp) v(outn) v(xdut.hold)
{{ common.write_start("pdentry_low_start.dat", [("xdut", dut_nets)]) }}

* outp ramping up
alter vdrp pwl = [ 0 0 {{ entry_ramp_at }} 0 {{ entry_ramp_at + 1e-9 }} {{ -entry_drive_v }} ]
alter vdrn pwl = [ 0 0 {{ entry_ramp_at }} 0 {{ entry_ramp_at + 1e-9 }} {{ entry_drive_v }} ]
tran 0.2n {{ "%g" | format(entry_at + entry_window) }} 0 0.2n
wrdata pdentry_high.dat v(pd) v(vcm) v(outp) v(outn) v(xdut.hold)
{{ common.write_start("pdentry_high_start.dat", [("xdut", dut_nets)]) }}
.endc
.end
