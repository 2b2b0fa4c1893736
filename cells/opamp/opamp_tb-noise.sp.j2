{% import "common.j2" as common with context %}
noise : differential input-referred noise of the opamp in its integrator
* Rendered by vireo-sizer from cells/{{ template }} for {{ spec_name }}.
* The noise input is a source in series with the opamp's inp pin, so the
* input-referred density is the differential noise at the opamp's own inputs.
* R1 is drawn as a noiseless ideal resistor of the same value, to leave its
* thermal noise out of the figure. C1 and the load are the kit devices.
* Note that the source sees R1 and C1 as its source impedance, so the figure
* includes the input capacitance working against them. It reads about 1.2
* times the density of the same opamp in unity-gain feedback.
{% set dut_nets = ["ninp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"] %}
{{ common.supplies() }}
{{ common.bias() }}
{{ common.dut("ninp", "vgn") }}
vnin vgp ninp dc 0 ac 1

* inputs held at vcm through noiseless R1
vdrp drp vcm 0
vdrn drn vcm 0
rr1p drp vgn {{ network.r1.ohm }} noisy=0
rr1n drn vgp {{ network.r1.ohm }} noisy=0

* C1, shunted for DC
{{ common.c1("c1p", "vgn", "outp") }}
{{ common.c1("c1n", "vgp", "outn") }}
{{ common.dcloop() }}
{{ common.load() }}
{{ common.trim() }}
{{ common.source_stepping() }}
{{ common.nodeset() }}

.control
set wr_vecnames
set wr_singlescale
{{ common.choose_code() }}

* The noise run leaves its operating point, then the density, then the
* integrated noise, the last being the current plot.
noise v(outp, outn) vnin lin 3 0.99meg 1.01meg
setplot previous
let vn_nv = inoise_spectrum[1] * 1e9
print vn_nv
{{ common.write_kept_op("noise_op.dat", [("xdut", dut_nets)]) }}
.endc
.end
