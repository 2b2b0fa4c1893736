{% import "benches/common.j2" as common with context %}
pdentry : power-down entry with the outputs away from vcm
* Rendered by vireo-sizer from templates/benches/pdentry.sp.j2 for {{ spec_name }}.
* The DC loop across C1 carries an offset, so the operating point has the
* outputs {{ (entry_offset_v * 1e3) | round(0) | int }} mV either side of vcm and the virtual grounds at vcm.
* pd rises at {{ (entry_at * 1e9) | round(0) | int }} ns, and the hold switches must bring both outputs
* back to vcm. The transient runs once with outp low and once with outp high.
* The 1e6 H inductors carry next to no current on this time scale, so after
* pd rises only the cell and its network act on the outputs.
{% set dut_nets = ["vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies("dc 0 pwl(0 0 %g 0 %g {vdd})" | format(entry_at, entry_at + 1e-10)) }}
{{ common.bias() }}
{{ common.dut("vgp", "vgn") }}
{{ common.r1("r1p", "vcm", "vgn") }}
{{ common.r1("r1n", "vcm", "vgp") }}
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.load() }}

* DC loop across C1 with an offset: outp settles at vcm - offset, outn at vcm + offset
edcfbn dcfbn_e vcm outp outn 0.5
edcfbp dcfbp_e vcm outn outp 0.5
vofsn dcfbn dcfbn_e dc {{ entry_offset_v }}
vofsp dcfbp dcfbp_e dc {{ -entry_offset_v }}
ldcfbn dcfbn vgn 1e6
ldcfbp dcfbp vgp 1e6

* The op and the transients start with pd low, so the logic nets get guesses too.
.nodeset v(outp)={{ "%g" | format(vcm - entry_offset_v) }} v(outn)={{ "%g" | format(vcm + entry_offset_v) }}
{{ common.nodeset(outputs=()) }}

.control
set wr_vecnames
set wr_singlescale

* outp low
tran 0.2n {{ entry_at + entry_window }} 0 0.2n
wrdata pdentry_low.dat v(pd) v(vcm) v(outp) v(outn) v(xdut.hold)
{{ common.write_start("pdentry_low_start.dat", [("xdut", dut_nets)]) }}

* outp high
alter vofsn dc = {{ -entry_offset_v }}
alter vofsp dc = {{ entry_offset_v }}
tran 0.2n {{ entry_at + entry_window }} 0 0.2n
wrdata pdentry_high.dat v(pd) v(vcm) v(outp) v(outn) v(xdut.hold)
{{ common.write_start("pdentry_high_start.dat", [("xdut", dut_nets)]) }}
.endc
.end
