{% import "common.j2" as common with context %}
loop : differential-mode loop gain of the integrator, Tian probe at the outputs
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The loop is broken between each opamp output and its network node. A pair
* of balanced probes injects a voltage (first run) and then a current (second
* run) in antiphase, so only the differential mode is excited. The post script
* combines the two runs and reads the phase margin at the unity crossing.
{% set dut_nets = ["vgp", "vgn", "yp", "yn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies() }}
{{ common.bias() }}
{{ common.dut("vgp", "vgn", "yp", "yn") }}
* inputs held at vcm through R1
vdrp drp vcm 0
vdrn drn vcm 0
{{ common.r1("r1p", "drp", "vgn") }}
{{ common.r1("r1n", "drn", "vgp") }}

* C1, shunted for DC
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}

* balanced probes
vprbp jp yp dc 0 ac 1
vprbn jn yn dc 0 ac 1 180
iprbp 0 jp dc 0 ac 0
iprbn 0 jn dc 0 ac 0 180
vxmp jp outp 0
vxmn jn outn 0
{{ common.trim() }}
{{ common.source_stepping() }}
{{ common.nodeset(("yp", "yn")) }}

* KLU, which gave the default solver's phase margin to every printed digit
* on the opamp extracted with wire resistance, in half the time.
.option klu

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}

* voltage injection
ac dec 100 100k 3g
wrdata loop_voltage.dat v(outp) v(outn) v(yp) v(yn) i(vprbp) i(vprbn) i(vxmp) i(vxmn)
{{ common.write_kept_op("loop_voltage_op.dat", [("xdut", dut_nets)]) }}

* current injection
alter @vprbp[acmag] = 0
alter @vprbn[acmag] = 0
alter @iprbp[acmag] = 1
alter @iprbn[acmag] = 1
ac dec 100 100k 3g
wrdata loop_current.dat v(outp) v(outn) v(yp) v(yn) i(vprbp) i(vprbn) i(vxmp) i(vxmn)
{{ common.write_kept_op("loop_current_op.dat", [("xdut", dut_nets)]) }}
.endc
.end
