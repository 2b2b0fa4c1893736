{% import "common.j2" as common with context %}
openloop : differential open-loop gain, integrator network as load
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The loop is closed for DC by large inductors and opened for AC by large
* capacitors at the opamp's inputs. C1 ends on the inputs of a replica opamp,
* so the output sees C1 in series with the real virtual-ground capacitance.
{% set dut_nets = ["inp", "inn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{% set replica_nets = ["vgp", "vgn", "rep_p", "rep_n", "vcm", "ibias_rep", "pd", "vdd", "vss"] %}
{{ common.supplies() }}
{{ common.bias() }}
{{ common.dut() }}
* ac drive
cacp inp drp 1
cacn inn drn 1
vdrp drp vcm dc 0 ac 0.5
vdrn drn vcm dc 0 ac -0.5
{{ common.dcloop("outp", "outn", "inp", "inn") }}
* network load: C1 into the replica's virtual grounds, R1 to the quiet input
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.r1("r1p", "vcm", "vgn") }}
{{ common.r1("r1n", "vcm", "vgp") }}
{{ common.bias("ibias_rep", "_rep") }}
{{ common.dut("vgp", "vgn", "rep_p", "rep_n", "xrep", "ibias_rep") }}
{{ common.dcloop("rep_p", "rep_n", "vgp", "vgn", "_rep") }}
{{ common.load() }}
{{ common.trim() }}
{{ common.source_stepping() }}
{{ common.nodeset(("outp", "outn", "rep_p", "rep_n"), instances=("xdut", "xrep")) }}
* KLU, because with wire resistance the default solver's gmin stepping
* overflowed in a resistor body at tt_cold_low, which voids the run.
.option klu
.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}
ac dec 40 1k 3g
{{ common.write_kept_op("openloop_op.dat", [("xdut", dut_nets), ("xrep", replica_nets)]) }}
let gain = v(outp, outn) / v(inp, inn)
let gain_mag_db = db(gain)
* The post script reads the gain-bandwidth product and the 0 dB crossing
* from this file.
wrdata openloop_gain.dat gain
meas ac gain_db find gain_mag_db at=1k
* The gain at 200 MHz, which the sizing models predict, because the nulling
* zero can hold the gain near 0 dB over an octave, where the crossing moves
* by hundreds of megahertz for a fraction of a decibel.
meas ac gain_200mhz_db find gain_mag_db at=200meg
print gain_db gain_200mhz_db
.endc
.end
