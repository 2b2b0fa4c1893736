{% import "common.j2" as common with context %}
pdlogic : propagation delay of the power-down logic as pd rises
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The integrator rests at vcm with pd low. pd rises in {{ (logic_rise * 1e12) | round(0) | int }} ps at {{ (logic_at * 1e9) | round(0) | int }} ns, and the
* post script reads the delay from pd to each logic net's last crossing of
* half-rail toward its pd-high level.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies("dc 0 pwl(0 0 %g 0 %g {vdd})" | format(logic_at, logic_at + logic_rise)) }}
{{ common.bias() }}
{{ common.dut("vgp", "vgn") }}
{{ common.r1("r1p", "vcm", "vgn") }}
{{ common.r1("r1n", "vcm", "vgp") }}

* C1, shunted for DC
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}
{{ common.trim() }}
{{ common.nodeset() }}

* Default solver, not KLU. With KLU, Newton took about 37 iterations per
* time point on the cell of the minvn_drain_on_nb fault, and its run at
* ss_hot passed signoff's 30 min time-out. The default solver takes 2.2 to
* 2.4 iterations on either cell at tt and reads the same delays within 0.01 ns.

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}

tran {{ "%g" | format(logic_step) }} {{ "%g" | format(logic_at + logic_window) }} 0 {{ "%g" | format(logic_step) }}
wrdata pdlogic.dat v(vdd) v(pd){% for net in cell.logic_nets if net not in cell.ports %} v(xdut.{{ net }}){% endfor %}

{{ common.write_start("pdlogic_start.dat", [("xdut", dut_nets)]) }}
.endc
.end
