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
cells/opamp/opamp.toml, because every gate, source and drain strip is split
into a mesh. signoff/integrator.toml extracts with "rc", so CI judges every
row with wire resistance, and signoff/integrator-crossings.toml only adds the
two crossing corners to it. The integrator cell has no layout yet, so the
trim bench runs on its schematic.

2. Rows with wire resistance
============================

CI judges every row with wire resistance. The table below gives each row's
figure at the ten CI corners from `signoff run signoff/integrator.toml` at
commit ea0eed2, with GBW read as the gain-bandwidth product (\|A\| f at
10 MHz) and the loop bench's opamp strips at the kit's resistance
(Testbench checks and the power-down entry, Sections 6 and 7). Every row
holds at every corner. GBW binds at ss_hot and the phase margin at
code15_hot.

==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
corner              GBW MHz      gain dB      PM deg       idd mA       wake-up ns   noise nV     logic mV
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt                  274.4        63.97        75.4         1.365        107.7        9.32         4.53
ss_hot              205.3        62.24        77.0         1.377        152.5        11.29        4.58
ff_cold             353.9        64.43        69.5         1.353        76.6         8.17         4.49
code0_cold          277.7        64.07        58.0         1.312        140.9        8.12         4.36
code15_hot          251.5        61.63        57.4         1.377        92.9         11.37        4.58
ss_cold_low         342.6        63.67        67.1         1.312        88.3         8.16         4.36
ss_hot_low          253.6        61.87        60.6         1.377        92.9         11.33        4.58
tt_cold_low         345.7        63.19        66.7         1.322        83.3         8.16         4.39
ff_hot              229.8        61.90        72.1         1.401        113.0        11.25        5.04
ff_hot_low_supply   228.4        60.68        70.4         1.388        122.2        11.26        4.83
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========

The next table, of the opamp before its resizing for the gain-bandwidth
product, gives each figure with wire resistance less the same figure with
capacitance only, from `signoff run signoff/integrator.toml --only
spec` on a clone of commit ce7efa4 with parasitics = "c", whose decks for
these rows are those of commit 213fa87. GBW is given in percent. Positive
numbers are larger figures with wire resistance.

==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
corner              GBW MHz      gain dB      PM deg       idd mA       wake-up ns   noise nV     logic mV
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========
tt                  -10.7%       -0.18        -3.6         -0.081       +0.2         +0.17        +3.78
ss_hot              -7.3%        -0.18        -2.9         -0.068       +0.2         +0.20        +3.81
ff_cold             -11.0%       -0.20        -4.4         -0.094       +0.2         +0.15        +3.75
code0_cold          -15.6%       -0.21        -4.8         -0.087       +0.7         +0.15        +3.64
code15_hot          -5.6%        -0.24        -3.2         -0.068       +0.2         +0.20        +3.81
ss_cold_low         -9.4%        -0.26        -4.4         -0.087       +0.5         +0.15        +3.64
ss_hot_low          -5.3%        -0.22        -3.0         -0.068       +0.2         +0.20        +3.81
tt_cold_low         -10.0%       -0.24        -4.7         -0.089       +0.3         +0.15        +3.66
ff_hot              -6.5%        -0.16        -2.5         -0.072       -0.2         +0.20        +3.94
ff_hot_low_supply   -6.1%        -0.18        -3.1         -0.071       +0.1         +0.20        +3.87
==================  ===========  ===========  ===========  ===========  ===========  ===========  ===========

Wire resistance lowers GBW by 5 to 16%, most at the cold corners, and the
phase margin by 2.5 to 4.8 deg. It lowers the supply current by 0.07 to
0.09 mA and the gain by about 0.2 dB, and raises the noise by 0.15 to
0.20 nV/rtHz. The logic nets sit 3.6 to 4.3 mV off their rails, where they
sit within 0.33 mV with capacitance only. That offset was not traced
further; a drop across the supply wiring inside the cell, which only the
"rc" netlist holds, would give it. The wake-up time moves by less than 1 ns.

3. Shift before the mapped network
==================================

Before the network stage, the crossings runs measured each row's shift. The
table below gives each row's figure with wire resistance less its figure
with capacitance only, for the design mended at the crossings: run A1 less
runs A0 and A2 of Opamp at the crossing corners, Section 2. Positive numbers
are larger figures with wire resistance.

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

4. Where the resistance acts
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

5. Solver of each deck
======================

ngspice's default solver (Sparse 1.3) is slow on the extracted netlist with
wire resistance: one wakeup run took 8 min 26 s with it and about 2 min with
KLU. The transient decks (wakeup, pdentry, cmstep) therefore carry their own
`.option klu`. An AC or DC deck carries it only where KLU gives the default
solver's figures within 0.5%. [spice] options of the configuration would
apply to every deck, so the option is set in each deck instead.

Each AC and DC deck was run under both solvers with wire resistance at tt,
code15_hot and ff_cold (`signoff sim signoff/integrator.toml BENCH --corner
tt,code15_hot,ff_cold`, commit c515dc4, two cores, with `.option klu`
added to the built deck for the KLU runs). The table below gives the largest
relative difference over every printed figure and the ngspice time of each
run, default against KLU. The machine's load average reached
16, so the times are good to about 30%.

=========  ==========  ===================  ===========================  ========
deck       corner      largest difference   ngspice time, default / KLU  solver
=========  ==========  ===================  ===========================  ========
openloop   tt          6.0e-7               242 s / 266 s                KLU
openloop   code15_hot  0                    84 s / 20 s
openloop   ff_cold     5.9e-7               211 s / 336 s
loop       tt          0                    96 s / 49 s                  KLU
loop       code15_hot  0                    57 s / 25 s
loop       ff_cold     0                    131 s / 47 s
noise      all three   no KLU figure        74 s / 15 s at tt            default
supply     tt          ipd_ua 33.6 against  101 s / 162 s                default
                       0.0007 uA
supply     code15_hot  0.21% (ipd_ua)       26 s / 35 s
supply     ff_cold     no KLU figure        92 s / 655 s
trim       all three   5.8e-6               2 to 13 s, equal             default
=========  ==========  ===================  ===========================  ========

ngspice 45 stops every noise run under KLU with "Noise simulation is not
(yet) supported with 'option KLU'". Under KLU the supply deck's pd-high
operating point failed gmin and source stepping at tt and was then found by
a transient to a wrong point (33.6 uA), and at ff_cold it failed with
"Transient op failed, timestep too small". The trim deck runs the
integrator's schematic, which has no wire resistance, and KLU gains nothing
there.

The openloop deck met the rule at the three corners, and the review's earlier
overflow under KLU (1.7e240) did not recur. The default solver is the one
that failed it. In `signoff run signoff/integrator.toml --only spec` at
commit c515dc4 the openloop run at tt_cold_low printed "Error: 1.82975e+259,
2 out of range for ^" from a resistor body of the replica opamp during
dynamic gmin stepping, and signoff voids a run on any ngspice error, although
true gmin stepping then went on to 350.60 MHz and 63.25 dB. The same deck
under KLU ran at all ten corners without an error (`signoff sim
signoff/integrator.toml openloop` on a copy of commit 514ef16 with the
option added as commit b18fce0 added it, 5 min 39 s on four cores) and gave the default solver's GBW and gain within
1.3e-5 at every corner, tt_cold_low included. At ss_cold_low its operating
point holds the hold-delay node 7.3 mV above vdd, inside the check's 0.1 V
allowance, where the default solver's point holds it at the rail. The
openloop and loop decks therefore carry `.option klu`, and the noise, supply
and trim decks keep the default solver. tests/test_solver.py holds each
deck to this table.

6. DC solutions
===============

On the extracted opamp with wire resistance, Newton's method from the decks'
starting guesses fails at every corner but the hot ones, where with
capacitance only it fails at the cold corners alone. ngspice then tries gmin
stepping,
and with it two runs of `signoff run signoff/integrator.toml --only spec` at
commits c515dc4 and b18fce0 were voided or refused. The openloop deck printed
"Error: 1.68873e+240, 2 out of range for ^" at tt under KLU and "Error:
1.82975e+259, 2 out of range for ^" at tt_cold_low under the default solver,
both from a res_xhigh_po body during dynamic gmin stepping. The noise deck
at tt_cold_low settled with the sense node at 7.28e13 V, which its post
script refused. Which corner fails changes from one run to the next, and
the extracted netlists of two runs differ in the numbering of the mesh's
nodes.

The AC and DC decks (openloop, loop, noise and supply) therefore set
`.option gminsteps=0`, so that ngspice goes from Newton straight to source
stepping, which ramps the supplies up from zero and so follows a physical
path. Source stepping also costs less. The transient decks keep gmin
stepping. With source stepping, the wakeup deck's pd-low point failed at
code0_cold, ff_cold, ss_cold_low and tt_cold_low, and at the first three the
fallback settled with the cell powered down (pdb and nb at 0 V, 3.6 nA from
vdd at ff_cold). The wake-up post script refused that point as a settled
state and read the trace's end, so the healthy cell read 459.95 ns there
(`signoff run signoff/integrator.toml --only spec` at commit 2ebb11d with
the option in every deck). Run alone in ngspice on one core, the openloop
deck of commit b18fce0 took 45 to 60 s with source stepping at tt,
ss_cold_low and ff_cold, where the same decks had taken 179 to 534 s with
gmin stepping in that commit's sign-off.

The DC solutions found by the two methods differ by about 1 mV on the bias
node nb, which moves every mirrored current by a few percent at the cold
corners. The table below compares the openloop figures of the two methods
on the same extraction, with KLU (commit c515dc4's extraction at
tt_cold_low, commit b18fce0's at the other corners).

============  =====================  =====================
corner        gmin stepping          source stepping
============  =====================  =====================
tt            332.22 MHz, 63.99 dB   330.24 MHz, 63.99 dB
ss_cold_low   341.98 MHz, 63.76 dB   343.04 MHz, 64.74 dB
ff_cold       336.72 MHz, 64.40 dB   327.99 MHz, 62.95 dB
tt_cold_low   350.60 MHz, 63.25 dB   347.25 MHz, 63.25 dB
============  =====================  =====================

The spread, up to 2.6% in GBW and 1.45 dB in gain at ff_cold, is the
uncertainty of these figures at the cold corners. A second extraction with
source stepping read 338.34 MHz and 63.76 dB at ss_cold_low (`signoff run
signoff/integrator.toml --only spec` at commit 2ebb11d with the option), so
the spread is not the method's alone. It arises at the corners where the
first stage runs with its tail at 0.19 to 0.24 V and the input pair near the
edge of saturation. The hot corners, the binding ones for GBW and phase margin, take
Newton's solution directly and read the same under both methods (code15_hot
197.70 MHz and 56.13 deg).
