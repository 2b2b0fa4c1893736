{% import "common.j2" as common with context %}
supply : supply current with pd low and pd high
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The opamp sits in its integrator with the inputs at vcm. Only the currents
* into the cell's vdd and ibias pins are counted. The post script checks
* both operating points and the logic levels of each.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd_cell", "vss"] %}
* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmr vcm 0 {{ vcm }}
vpd pd 0 0
vcell vdd vdd_cell 0
vbiasm ibias_src ibias 0

{{ common.bias("ibias_src") }}
* device under test
xdut {{ dut_nets | join(" ") }} opamp

{{ common.r1("r1p", "vcm", "vgn") }}
{{ common.r1("r1n", "vcm", "vgp") }}
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}

* Only the analog nodes get starting guesses, because the logic nets change
* level between the two operating points.
{{ common.trim() }}
{{ common.source_stepping() }}
{{ common.nodeset(logic=false) }}
.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}
op
{{ common.write_op("supply_pd_low.dat", [("xdut", dut_nets)]) }}
let idd_a = i(vcell) + i(vbiasm)
let idd_ma = idd_a * 1e3
print idd_ma
let vdd_level = v(vdd)
alter vpd dc = $&vdd_level
op
{{ common.write_op("supply_pd_high.dat", [("xdut", dut_nets)]) }}
let ipd_a = i(vcell) + i(vbiasm)
let ipd_ua = ipd_a * 1e6
print ipd_ua
.endc
.end
