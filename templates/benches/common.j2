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

{% macro load(outp="outp", outn="outn") %}
* next integrator R2 into its virtual ground, feedforward cap into the summing node
xr2p {{ outp }} vcm vss {{ network.r2.model }} l={{ network.r2.l }}
xr2n {{ outn }} vcm vss {{ network.r2.model }} l={{ network.r2.l }}
xcffp sum_p {{ outp }} sky130_fd_pr__cap_mim_m3_1 w={{ network.cff.w }} l={{ network.cff.l }}
xcffn sum_n {{ outn }} sky130_fd_pr__cap_mim_m3_1 w={{ network.cff.w }} l={{ network.cff.l }}
vsump sum_p vcm 0
vsumn sum_n vcm 0
{% endmacro %}

{% macro r1(name, from, to) %}
x{{ name }} {{ from }} {{ to }} vss {{ network.r1.model }} l={{ network.r1.l }}
{% endmacro %}

{% macro c1(name, top, bottom) %}
x{{ name }} {{ top }} {{ bottom }} sky130_fd_pr__cap_mim_m3_1 w={{ network.c1.w }} l={{ network.c1.l }}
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
   ff_cold then settled with the sense node at 119 V. #}
{% macro nodeset(outputs=("outp", "outn"), grounds=(), instances=("xdut",), logic=true) %}
* starting guesses: outputs{{ ", virtual grounds" if grounds else "" }} and sense node at vcm
.nodeset{% for net in outputs + grounds %} v({{ net }})={{ vcm }}{% endfor %}{% if "sense" in cell.nets %}{% for name in instances %} v({{ name }}.sense)={{ vcm }}{% endfor %}{% endif %}

{% if logic %}
* logic nets at their pd-low rails
{% set levels = {"pdb": "{vdd}", "dly": "{vdd}", "pdd": "0", "norm": "{vdd}", "holdb": "{vdd}", "hold": "0"} %}
.nodeset{% for name in instances %}{% for net in cell.logic_nets if net in levels %} v({{ name }}.{{ net }})={{ levels[net] }}{% endfor %}{% endfor %}

{% endif %}
{% endmacro %}

{% macro write_op(file, instances) %}
wrdata {{ file }} {{ op_nodes(instances) | join(" ") }}
{% endmacro %}

{% macro write_kept_op(file, instances) %}
* operating point that the analysis above ran from, kept by keepopinfo
set analysis = $curplot
setplot previous
wrdata {{ file }} {{ op_nodes(instances) | join(" ") }}
setplot $analysis
{% endmacro %}

{% macro write_start(file, instances) %}
* first sample of the transient, as a one-row file
set transient = $curplot
setplot new
let time = {$transient}.time[0]
{% for node in op_nodes(instances) %}
let {{ node }} = {$transient}.{{ node }}[0]
{% endfor %}
wrdata {{ file }} {{ op_nodes(instances) | join(" ") }}
setplot $transient
{% endmacro %}
