{% import "common.j2" as common with context %}
cmstep : output common mode after a common-mode current step
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The CMFB loop closes inside the cell, so no probe can open it. Equal
* current steps into both outputs test it from outside: the post script reads
* the settling time and the peak of the output common mode.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies() }}
{{ common.bias() }}
{{ common.dut("vgp", "vgn") }}
{{ common.r1("r1p", "vcm", "vgn") }}
{{ common.r1("r1n", "vcm", "vgp") }}
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}
* common-mode step of {{ (cm_step_a * 1e6) | round(1) }} uA into each output
vstep step 0 dc 0 pulse(0 1 50n 1n 1n 1 2)
gstepp 0 outp step 0 {{ cm_step_a }}
gstepn 0 outn step 0 {{ cm_step_a }}
{{ common.trim() }}
{{ common.nodeset() }}

* KLU, because the default sparse solver takes minutes per transient on the
* opamp extracted with wire resistance (about 10,900 resistors).
.option klu

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}
tran 0.1n 450n 0 0.1n
wrdata cmstep.dat v(step) v(vcm) v(outp) v(outn)
{{ common.write_start("cmstep_start.dat", [("xdut", dut_nets)]) }}
.endc
.end
