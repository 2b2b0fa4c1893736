{# ---------------------------------------------------------------------------
   common.j2 : supplies, bias mirror, device under test and network load
   --------------------------------------------------------------------------- #}

{% macro supplies(pd="0") %}
* supplies
vsup vdd 0 {vdd}
vgnd vss 0 0
vcmr vcm 0 {{ vcm }}
vpd pd 0 {{ pd }}
{% endmacro %}

{% macro bias(pin="ibias", tag="") %}
* external bias: pfet mirror from vdd fed by an ideal {{ (ibias_a * 1e6) | round(3) }} uA
iref{{ tag }} nbref{{ tag }} 0 {{ ibias_a }}
xmbref{{ tag }} nbref{{ tag }} nbref{{ tag }} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
xmbout{{ tag }} {{ pin }} nbref{{ tag }} vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2
{% endmacro %}

{% macro dut(inp="inp", inn="inn", outp="outp", outn="outn", name="xdut", ibias="ibias") %}
* device under test
{{ name }} {{ inp }} {{ inn }} {{ outp }} {{ outn }} vcm {{ ibias }} pd vdd vss opamp
{% endmacro %}

{% macro switch(name, bank, node, bit, top) %}
{% set sw = bank.switch %}
{% set area = (sw.w * network.diffusion) | round(4) %}
{% set perimeter = (2 * (sw.w + network.diffusion)) | round(4) %}
x{{ name }} {{ node }} trimb{{ bit }} {{ top }} vdd {{ sw.model }} w={{ sw.w }} l={{ sw.l }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }} m={{ 2 ** bit }}
x{{ name }}t {{ node }} trimb{{ bit }} vcm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
{% endmacro %}

{% macro bank(name, top, bottom, bank) %}
{% set plate = bank.plate %}
x{{ name }} {{ top }} {{ bottom }} {{ plate.model }} w={{ plate.w }} l={{ plate.l }} m={{ bank.full }}
{% if bank.fraction %}
x{{ name }}f {{ top }} {{ bottom }} {{ bank.fraction.model }} w={{ bank.fraction.w }} l={{ bank.fraction.l }}
{% endif %}
{% for bit in bank.bits %}
x{{ name }}b{{ bit.index }} {{ name }}_s{{ bit.index }} {{ bottom }} {{ plate.model }} w={{ plate.w }} l={{ plate.l }} m={{ bit.plates }}
{{ switch(name ~ "w" ~ bit.index, bank, name ~ "_s" ~ bit.index, bit.index, top) }}
{% endfor %}
{% endmacro %}

{% macro strip(name, from, to, part) %}
x{{ name }} {{ from }} {{ to }} vss {{ part.model }} l={ {{- part.l }}*res_scale}
{% endmacro %}

{# The summing node is the fourth opamp's virtual ground. That opamp is drawn
   as one pole of the network's summing GBW with an ideal output on each side,
   so that C4 closes its loop as in the modulator and the node is held up to
   about its feedback factor times that GBW. Each side also holds the node's
   common mode, which a fully differential opamp leaves to its capacitors;
   drawn that way, the loop bench's DC point at ff_cold failed source
   stepping and ngspice's transient op ran past 10 minutes. #}
{% set summing_gm = 1e-3 %}
{% set summing_gain = 1000 %}
{% macro load(outp="outp", outn="outn") %}
{% set load = network.load %}
* next integrator's R2 and the path r_x1 into their virtual grounds, held at vcm
{{ strip("r2p", outp, "vcm", load.r2) }}
{{ strip("r2n", outn, "vcm", load.r2) }}
{{ strip("rx1p", outp, "vcm", load.r_x1) }}
{{ strip("rx1n", outn, "vcm", load.r_x1) }}
* a1 bank into the summing node, C4 from there to the summing opamp's output,
* the a0, a2 and a3 banks and R4 to their quiet sources at vcm; every bank
* takes the corner's code
{% for side, out in (("p", outp), ("n", outn)) %}
{{ bank("a1" ~ side, "sum" ~ side, out, load.a1) }}
{{ bank("c4" ~ side, "sum" ~ side, "ysum" ~ side, load.c4) }}
{{ bank("rest" ~ side, "sum" ~ side, "vcm", load.rest) }}
{{ strip("r4" ~ side, "sum" ~ side, "vcm", load.r4) }}
{% if load.input %}
xsumin{{ side }} sum{{ side }} vss {{ load.input.model }} w={{ load.input.w }} l={{ load.input.l }} m={{ load.input.m }}
{% endif %}
* summing opamp, {{ (load.summing_gbw_hz / 1e9) | round(3) }} GHz GBW, {{ summing_gain }} at DC
gsum{{ side }} sumx{{ side }} vcm sum{{ side }} vcm {{ summing_gm }}
rsum{{ side }} sumx{{ side }} vcm {{ summing_gain / summing_gm }}
csum{{ side }} sumx{{ side }} vcm {{ "%.6g" | format(summing_gm / (2 * 3.141592653589793 * load.summing_gbw_hz)) }}
esum{{ side }} ysum{{ side }} vcm sumx{{ side }} vcm 1
{% endfor %}
{% endmacro %}

{% macro r1(name, from, to) %}
{{ strip(name, from, to, network.r1) }}
{% endmacro %}

{% macro c1(name, top, bottom) %}
* {{ name }}: fixed plates and the trim bank, switched at the virtual-ground side,
* each bank node tied to vcm while its bit is off
{{ bank(name, top, bottom, network.c1) }}
{% if network.dac_output %}
{% set dac = network.dac_output %}
x{{ name }}d {{ top }} vss {{ dac.model }} w={{ dac.w }} l={{ dac.l }} m={{ dac.m }}
{% endif %}
{% endmacro %}

{# The trim code is chosen in the control block from ngspice's own R1 and plate,
   so that each corner runs at the code that brings R1 C1 nearest its design
   value. A corner that names trim_force runs at that code instead; the deck's
   own .param comes after signoff's and so gives way to it. #}
{# At the forced-code corners res_scale draws every strip of the network at the
   length that gives, in ngspice's flat model, the kit's resistance at that
   temperature. #}
{% macro trim(probe_v=0.05) %}
* trim: switch gates (a pfet is on at 0 V), forced code, replicas of R1 and one plate
.option keepopinfo
.param trim_force = -1
.param res_scale = 1
vtrimforce trimforce 0 {trim_force}
{% for bit in network.c1.bits %}
vtrimb{{ bit.index }} trimb{{ bit.index }} 0 {vdd}
{% endfor %}
vtrr trr vcm {{ probe_v }}
xtrr trr vcm vss {{ network.r1.model }} l={{ network.r1.l }}
vtrc trc 0 dc {{ vcm }} ac 1
xtrc trc 0 {{ network.c1.plate.model }} w={{ network.c1.plate.w }} l={{ network.c1.plate.l }}
{% if network.c1.fraction %}
vtrf trf 0 dc {{ vcm }} ac 1
xtrf trf 0 {{ network.c1.fraction.model }} w={{ network.c1.fraction.w }} l={{ network.c1.fraction.l }}
{% endif %}
btrt trtemp 0 v=temper
{% endmacro %}

{# The AC and DC decks go from Newton straight to source stepping. On the opamp
   extracted with wire resistance, gmin stepping overflowed in resistor bodies
   and once settled far beyond the rails. The transient decks keep gmin
   stepping, because source stepping failed on their pd-low point at the cold
   corners and the fallback settled with the cell powered down. #}
{% macro source_stepping() %}
* source stepping in place of gmin stepping where Newton fails
.option gminsteps=0
{% endmacro %}

{% macro choose_code(probe_v=0.05) %}
{% set trim = network.trim %}
* trim code of this corner, written to trim.dat for the post script
* R1's replica, the temperature and the supply are read from the operating
* point that the one-point AC run keeps, because a DC solution of the
* extracted opamp can take minutes.
ac lin 1 1meg 1meg
set trim_ac = $curplot
setplot previous
let trim_r1 = {{ probe_v }} / abs(i(vtrr))
let trim_forced = v(trimforce)
let trim_temp = v(trtemp)
let trim_vdd = v(vdd)
set trim_r1_text = "$&trim_r1"
set trim_forced_text = "$&trim_forced"
set trim_temp_text = "$&trim_temp"
set trim_vdd_text = "$&trim_vdd"
setplot $trim_ac
let trim_plate = abs(imag(i(vtrc))) / (2 * pi * 1e6)
{% if trim.fraction %}
let trim_rest = abs(imag(i(vtrf))) / (2 * pi * 1e6)
{% else %}
let trim_rest = 0
{% endif %}
let trim_exact = ({{ trim.target }} / $trim_r1_text - {{ trim.offset }} - {{ trim.full }} * trim_plate - trim_rest) / ({{ trim.lsb }} * trim_plate)
let trim_code = floor(trim_exact + 0.5)
if trim_code > {{ trim.codes - 1 }}
  let trim_code = {{ trim.codes - 1 }}
end
if trim_code < 0
  let trim_code = 0
end
if $trim_forced_text >= 0
  let trim_code = $trim_forced_text
end
let trim_left = trim_code
{% for bit in network.c1.bits | reverse %}
let trim_bit = floor(trim_left / {{ bit.weight }})
let trim_left = trim_left - {{ bit.weight }} * trim_bit
let trim_gate = (1 - trim_bit) * $trim_vdd_text
alter vtrimb{{ bit.index }} dc = $&trim_gate
{% endfor %}
let trim_r1_ohm = $trim_r1_text
let trim_forced_code = $trim_forced_text
let trim_temp_c = $trim_temp_text
wrdata trim.dat trim_r1_ohm trim_plate trim_exact trim_code trim_forced_code trim_temp_c
{% endmacro %}

{% macro dcloop(outp="outp", outn="outn", vgp="vgp", vgn="vgn", tag="") %}
* DC feedback across C1, differential mode only: the inputs' common mode is
* held at vcm for DC, because a plain inductor from each output to its input
* lets the operating point settle with both outputs at vss and the pair cut off.
edcfbn{{ tag }} dcfbn{{ tag }} vcm {{ outp }} {{ outn }} 0.5
edcfbp{{ tag }} dcfbp{{ tag }} vcm {{ outn }} {{ outp }} 0.5
ldcfbn{{ tag }} dcfbn{{ tag }} {{ vgn }} 1e6
ldcfbp{{ tag }} dcfbp{{ tag }} {{ vgp }} 1e6
{% endmacro %}

{# Virtual grounds that the DC loop's inductors tie to a controlled source get
   no guess: one there fought the source, and the extracted noise bench at
   ff_cold then settled with the sense node at 119 V. The Miller nodes get
   one because, with a fault on the hold NOR, the supply deck at ff, 125 C
   settled with zn at -4.6 kV without it. The first-stage outputs get none:
   a guess there sent the healthy supply deck at code0_cold to outn = 3.9 V. #}
{% set guessed = ["sense", "zp", "zn"] %}
{% macro nodeset(outputs=("outp", "outn"), grounds=(), instances=("xdut",), logic=true) %}
* starting guesses: outputs{{ ", virtual grounds" if grounds else "" }}, sense node and Miller nodes at vcm
.nodeset{% for net in outputs + grounds %} v({{ net }})={{ vcm }}{% endfor %}{% for name in instances %}{% for net in guessed if net in cell.nets %} v({{ name }}.{{ net }})={{ vcm }}{% endfor %}{% endfor %}

{% if logic %}
* logic nets at their pd-low rails
{% set levels = {"pdb": "{vdd}", "dly": "{vdd}", "pdd": "0", "norm": "{vdd}", "holdb": "{vdd}", "hold": "0"} %}
.nodeset{% for name in instances %}{% for net in cell.logic_nets if net in levels %} v({{ name }}.{{ net }})={{ levels[net] }}{% endfor %}{% endfor %}

{% endif %}
{% endmacro %}

{% macro write_op(file, instances, cell="opamp") %}
wrdata {{ file }} {{ op_nodes(instances, cell) | join(" ") }}
{% endmacro %}

{% macro write_kept_op(file, instances, cell="opamp", currents=()) %}
* operating point that the analysis above ran from, kept by keepopinfo
set analysis = $curplot
setplot previous
wrdata {{ file }} {{ (op_nodes(instances, cell) + currents | list) | join(" ") }}
setplot $analysis
{% endmacro %}

{% macro write_start(file, instances, cell="opamp") %}
* first sample of the transient, as a one-row file
set transient = $curplot
setplot new
let time = {$transient}.time[0]
{% for node in op_nodes(instances, cell) %}
let {{ node }} = {$transient}.{{ node }}[0]
{% endfor %}
wrdata {{ file }} {{ op_nodes(instances, cell) | join(" ") }}
setplot $transient
{% endmacro %}
