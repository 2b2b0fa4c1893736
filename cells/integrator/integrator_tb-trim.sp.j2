{% import "common.j2" as common with context %}
trim : unity-gain frequency of the integrator at every trim code
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The integrator runs as in the loop, R1 into the virtual grounds and C1 with
* its bank from the outputs, loaded by the next integrator and the summing
* node. Each code gets one AC run, and the post script reads the frequency
* where the differential gain falls through 1 and compares it with the trim
* table's R1 and C1 at that code. Replicas of R1 and one plate give the
* values that ngspice simulates. Each code's operating point, written with
* the current into the integrator's vcm pin, gives the bank nodes' levels.
{% set codes = network.trim.codes %}
{% set dut_nets = ["vinp", "vinn", "vgp", "vgn", "outp", "outn", "vcm_cell", "ibias", "pd",
                   "trim0", "trim1", "trim2", "trim3", "vdd", "vss"] %}
{{ common.supplies() }}
{{ common.bias() }}
.param res_scale = 1
* device under test
xdut {{ dut_nets | join(" ") }} integrator
* ammeter in the integrator's vcm pin
vcmcell vcm vcm_cell 0

* differential drive at the R1 inputs
vinp vinp vcm dc 0 ac 0.5
vinn vinn vcm dc 0 ac -0.5
{{ common.dcloop() }}
{{ common.load() }}
{% if network.dac_output %}
{% set dac = network.dac_output %}
* DAC output capacitance at each virtual ground
xdacp vgp vss {{ dac.model }} w={{ dac.w }} l={{ dac.l }} m={{ dac.m }}
xdacn vgn vss {{ dac.model }} w={{ dac.w }} l={{ dac.l }} m={{ dac.m }}
{% endif %}

* trim code, a bit high switches its bank in; the load's banks take the
* same code on their own gates, low for a bit that is in
{% for bit in network.c1.bits %}
vtrim{{ bit.index }} trim{{ bit.index }} 0 0
vtrimb{{ bit.index }} trimb{{ bit.index }} 0 {vdd}
{% endfor %}

* replicas of R1 and of one plate and the rest plate
vtrr trr vcm 0.05
xtrr trr vcm vss {{ network.r1.model }} l={{ network.r1.l }}
vtrc trc 0 dc {{ vcm }} ac 1
xtrc trc 0 {{ network.c1.plate.model }} w={{ network.c1.plate.w }} l={{ network.c1.plate.l }}
{% if network.c1.fraction %}
vtrf trf 0 dc {{ vcm }} ac 1
xtrf trf 0 {{ network.c1.fraction.model }} w={{ network.c1.fraction.w }} l={{ network.c1.fraction.l }}
{% endif %}
{{ common.nodeset(instances=("xdut.xopamp",)) }}

.option keepopinfo

.control
set wr_vecnames
set wr_singlescale

* replicas
op
let trim_r1 = 0.05 / abs(i(vtrr))
set trim_r1_text = "$&trim_r1"
let trim_vdd = v(vdd)
set trim_vdd_text = "$&trim_vdd"
ac lin 1 1meg 1meg
let trim_r1_ohm = $trim_r1_text
let trim_plate = abs(imag(i(vtrc))) / (2 * pi * 1e6)
{% if network.c1.fraction %}
let trim_rest = abs(imag(i(vtrf))) / (2 * pi * 1e6)
{% else %}
let trim_rest = 0 * trim_plate
{% endif %}
wrdata trim_replica.dat trim_r1_ohm trim_plate trim_rest
{% for code in range(codes) %}

* code {{ code }}
{% for bit in network.c1.bits %}
{% set on = (code // bit.weight) % 2 %}
alter vtrim{{ bit.index }} dc = {{ "$trim_vdd_text" if on else "0" }}
alter vtrimb{{ bit.index }} dc = {{ "0" if on else "$trim_vdd_text" }}
{% endfor %}
ac dec 50 1meg 100meg
let trim_gain = mag(v(outp, outn) / v(vinp, vinn))
wrdata trim_{{ code }}.dat trim_gain
{{ common.write_kept_op("trim_op_%d.dat" | format(code), [("xdut", dut_nets)], "integrator", ["i(vcmcell)"]) }}
{% endfor %}
.endc
.end
