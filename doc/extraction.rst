.. ------------------------------------------------------------------------------
.. extraction.rst : wire resistance in the opamp extraction
.. ------------------------------------------------------------------------------

=======================================
Wire resistance in the opamp extraction
=======================================

1. Extractions
==============

signoff extracts the opamp with Magic. With parasitics = "c" the netlist
holds the devices and the wiring capacitance. With parasitics = "rc" it also
holds the wires' resistance, about 10,900 resistors for the 50 devices of
design/opamp.toml, because every gate, source and drain strip is split into a
mesh. signoff/integrator.toml uses "c", and signoff/integrator-crossings.toml
gives the opamp "rc" through its own [[cell]] entry, so `make crossings` runs
every bench at the ten corners with wire resistance.

2. Shift of each row
====================

The table below gives each row's figure with wire resistance less its figure
with capacitance only, for the mended design: run A1 less runs A0 and A2 of
Opamp at the crossing corners, Section 2. Positive numbers are larger
figures with wire resistance.

==================  ========  ======  =======  =======  =======  ==========  ========  =========
corner              GBW MHz   GBW %   gain dB  PM deg   idd mA   wake-up ns  noise nV  ipd uA
==================  ========  ======  =======  =======  =======  ==========  ========  =========
tt                  -15.8     -4.9    -0.11    -3.6     -0.060   -2.0        +0.17     0.000
ss_hot              -7.2      -3.3    -0.11    -2.7     -0.051   -1.8        +0.19     0.000
ff_cold             -28.9     -6.9    -0.11    -4.3     -0.070   +3.8        +0.14     0.000
ss_cold_low         -23.7     -6.2    -0.17    -4.0     -0.064   +4.4        +0.14     0.000
ss_hot_low          -9.1      -3.8    -0.13    -2.5     -0.051   +3.6        +0.19     0.000
tt_cold_low         -25.4     -6.5    -0.15    -4.1     -0.066   +1.5        +0.14     0.000
ff_hot              -8.3      -3.5    -0.08    -2.7     -0.054   -0.8        +0.20     -0.001
ff_hot_low_supply   -8.4      -3.6    -0.10    -2.7     -0.053   -2.1        +0.20     0.000
ss_cold_high        -54.2     -11.8   -0.14    -5.0     --       +1.7        +0.14     0.000
ff_cold_high        -87.8     -15.9   -0.09    -5.4     -0.070   -2.6        +0.14     0.000
==================  ========  ======  =======  =======  =======  ==========  ========  =========

The design before the mend shifted as below (run B1 less run B0). At
tt_cold_low the c run has no phase margin (a non-physical operating point of
the loop deck).

==================  ========  ======  =======  =======  =======  ==========  ========  =========
corner              GBW MHz   GBW %   gain dB  PM deg   idd mA   wake-up ns  noise nV  ipd uA
==================  ========  ======  =======  =======  =======  ==========  ========  =========
tt                  -18.4     -6.2    -0.09    -5.2     -0.043   +2.9        +0.17     0.000
ss_hot              -10.2     -4.6    -0.13    -4.1     -0.036   +10.2       +0.19     0.000
ff_cold             -27.1     -7.5    -0.05    -5.9     -0.050   +2.5        +0.14     0.000
ss_cold_low         -28.6     -7.6    -0.22    -5.8     -0.046   -10.4       +0.14     0.000
ss_hot_low          -12.1     -4.9    -0.15    -3.9     -0.036   +15.6       +0.19     0.000
tt_cold_low         -28.5     -7.7    -0.16    --       -0.047   -2.4        +0.14     0.000
ff_hot              -9.9      -4.5    +0.07    -3.9     -0.038   +1194       +0.20     -0.010
ff_hot_low_supply   -9.8      -4.5    +0.01    -3.9     -0.038   +1193       +0.20     -0.003
ss_cold_high        -39.0     -10.2   -0.20    -6.5     -0.046   +5.2        +0.14     0.000
ff_cold_high        -35.1     -9.8    -0.04    -6.4     -0.050   +7.1        +0.14     0.000
==================  ========  ======  =======  =======  =======  ==========  ========  =========

After the mend, wire resistance lowers GBW by 3 to 16% (most at the cold
corners with high passives), the phase margin by 2.5 to 5.4 deg and the
supply current by 0.05 to 0.07 mA, and it raises the noise by about
0.2 nV/rtHz. It also moves the output common mode up by 3 to 4 mV. Gain and
the power-down current hardly move, and the wake-up time moves by a few ns.
Before the mend, wire resistance put the output common mode about 11 mV above
vcm at ff_hot and ff_hot_low_supply, outside the wake-up row's 1% band, so
the wake-up figure there is the window's end. At ss_cold_high the supply deck's operating point with rc is
non-physical, so its shift is left out.

3. Where the resistance acts
============================

To find the wires behind the phase-margin shift, the loop deck of run B1 at
ss_hot_low (49.3 deg) was run again with the wire resistors of some nets set
to 0.01 Ohm, with KLU as the solver, which reproduced the 49.3 deg. The table
below gives the phase margin of each run.

=========================================  ========
wires set to 0.01 Ohm                      PM deg
=========================================  ========
none                                       49.3
vdd                                        51.6
inp, inn, tail                             50.6
vss                                        49.9
o1p, o1n                                   49.6
nb, nbs, pcm, pcr, ctail, sense, vcm       49.4
outp, outn                                 49.1
zp, zn                                     48.8
all                                        53.2
=========================================  ========

With every wire at 0.01 Ohm the figure equals the c extraction's 53.2 deg.
Most of the loss is in the vdd wiring, which degenerates the second-stage
drivers (up to 8 mV between the vdd pin and their sources at tt), and
in the input gates and the tail. The wires of the Miller path and the
nulling resistors add resistance in series with Rz, which raises the margin
slightly.

4. Cost
=======

With wire resistance, one wakeup run took 8 min 26 s at tt (signoff sim,
one corner, default solver), where a wakeup run with capacitance only takes
about 26 s, and run A1 took 40 min 49 s for the ten corners on a shared
machine. A whole run of signoff/integrator.toml simulates the wakeup deck at
eight corners and again in two faults, 24 runs, or about 3.4 hours of one
core. The cmstep deck that `make test` runs did not finish within signoff's
30 min time-out at five corners, even with KLU. A direct run of it at tt
finished in 3 min 36 s once abstol was raised to 1e-11 A. KLU cut the wakeup
run to 2 min 27 s with the same figures, but ngspice 45 refuses .noise with
KLU, and [spice] options apply to every deck. Wire resistance therefore
stays outside CI, and signoff/pending says so.
