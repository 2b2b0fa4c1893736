.. ------------------------------------------------------------------------------
.. benches.rst : testbench checks, power-down entry and open-loop gain
.. ------------------------------------------------------------------------------

==========================================
Testbench checks and the power-down entry
==========================================

1. Operating-point check
========================

Every testbench writes the DC point that its analysis ran from, and its post
script judges that point before any figure is read. The point holds v(vdd),
v(vss), the bench nets on the cell's ports and every internal net of the cell
as v(xdut.NET). The internal nets are rendered from the device description
(its nets less its ports), so the list follows the cell. Signoff keeps the
schematic's net names in the extracted netlist, so the same names reach the
extracted cell.

A point is rejected when any checked node lies below v(vss) - 0.1 V or above
v(vdd) + 0.1 V. The post script then exits with 1 and prints one line on
stderr naming the file, the node and its voltage, and prints no figure. A
missing file, a missing node, a file of more than one row and a garbled file
fail in the same way. A passing point prints two figures:

================  ===============================================================
figure            meaning
================  ===============================================================
op_margin_mv      least distance of any checked node inside the 0.1 V allowance
op_nodes          node readings checked, over every point of the bench
================  ===============================================================

The check reads the point that the analysis itself ran from, so that no
second DC solution stands in for the one the figures come from. The AC and
noise benches keep the analysis's operating point (option keepopinfo), the
transient benches write the first sample of each transient, and the supply
bench and the wakeup bench's current reading use a plain op. The points
checked by each bench are listed below.

==========  ==================================================  ===========
bench       points checked                                      op_nodes
==========  ==================================================  ===========
openloop    the AC operating point, opamp and replica           46
loop        the operating points of both probe runs             48
noise       the noise operating point                           24
supply      the pd-low and the pd-high operating points         50
wakeup      the pd-low op and the start of the transient        50
cmstep      the start of the transient                          24
pdentry     the start of both transients                        48
pdlogic     the start of the transient                          24
==========  ==================================================  ===========

The decks set starting guesses (.nodeset) on the outputs and the sense node
at vcm, and on the logic nets at their pd-low rails where every point of the
bench has pd low. The virtual grounds get a guess in the wakeup bench only.
Elsewhere the DC loop's inductors tie them to a controlled source, and a
guess there leads the extracted noise bench at ff_cold to a point with the
sense node at 119.109 V (`signoff sim signoff/integrator.toml noise --corner
ff_cold` on a copy of commit 8953870 with those guesses added to the deck).

In `signoff run signoff/integrator.toml` at commit 8953870, openloop, loop,
noise, supply and wakeup read op_margin_mv = 100 at tt, ss_hot and ff_cold,
with the op_nodes of the table. The least margin belongs to the nets that sit
on a rail. cmstep and pdentry read the same at those corners and at ss,
-40 C, 1.62 V (res and cap high, and low), in `signoff sim` on a copy of the
same commit whose configuration adds those two corners.

With both nulling resistors deleted, zp and zn hang on the Miller capacitors
alone and the DC solution is not physical. `signoff sim
signoff/integrator.toml supply` on such a copy of commit 8953870 failed at
every corner: v(xdut.nbs) at 27957.5 V at tt, v(xdut.sense) at 63489 V at
ss_hot and at -63246.8 V at ff_cold. tests/test_opcheck.py runs the supply
deck on the rendered schematic at tt through ngspice, and the check passes on
the opamp and fails on the same cell without rzp and rzn. Deleting the sense
resistors rsp and rsn instead leaves the sense node at 0.903 V and holdb
10 mV above vdd, inside the allowance, so that cell passes the check. This was
run with ngspice 45 on the supply and openloop decks of commit 8953870 and the
rendered schematic at tt, with the starting guesses and without them.

A run whose post script fails gives no value, and signoff counts no catch on
such a run. `signoff run --only faults` on a copy of commit 8953870, with a
scratch fault deleting rzp and rzn and naming spec:supply_current, reported
"no item of spec:supply_current went from pass to fail" and gave the check's
line as the error.

2. Logic levels
===============

The supply bench's post script prints logic_error_mv, the largest distance of
a logic net (the description's logic_nets) from its nearer rail. It is taken
over the pd-low point and over the pd-high point, where norm is left out
because both pfets of the hold NOR are off and the node floats. The project
row logic_levels of signoff/integrator.toml holds it to 80 mV, 5% of the
table's lowest VDD (1.62 V). A logic net carries no DC load, so a healthy net
sits within leakage times its driver's on-resistance of a rail. A net further
off has a driver fighting another or fed from a node other than a rail, and
the switches it drives are partly on.

The figures below come from `signoff sim signoff/scratch.toml supply` on
copies of commit 8953870, the scratch configuration adding the two slow-cold
corners. The faulted copy carries tests/faults/norc_source_on_zn.patch, which
moves the source of the NOR's pd pfet from vdd to zn. With pd low, holdb then
sits at 0.98 V at tt.

==============================  =================  =================
corner                          healthy (mV)       norc on zn (mV)
==============================  =================  =================
tt                              0.0009             816.9
ss_hot                          0.011              714.4
ff_cold                         0.0008             833.6
ss, -40 C, 1.62 V, res high     0.0008             582.9
ss, -40 C, 1.62 V, res low      0.0006             582.9
==============================  =================  =================

In `signoff run signoff/integrator.toml` at commit 8953870, the fault
norc_source_on_zn was caught by spec:logic_levels at all three corners
(714.4 to 833.6 mV).

3. Power-down entry
===================

The pdentry bench places the opamp in its integrator, with the DC loop across
C1 and the next integrator's load. A differential step of 450 mV at the R1
inputs makes the outputs ramp apart from 20 ns, and pd rises at 120 ns, when
they stand 0.21 to 0.37 V either side of vcm (0.28 V at tt). The step stays
on. The transient runs 1.38 us past pd once with outp ramping down and once
with outp ramping up, and each figure is the worse of the two runs.

================  ================================================================
figure            meaning
================  ================================================================
entry_settle_ns   from pd rising until outp and outn both stay within 1% of v(vcm)
entry_held_mv     largest distance of outp or outn from v(vcm) at the last sample
hold_ns           from pd rising through half its final level to hold doing so
================  ================================================================

No row reads pdentry or cmstep. `make crossings` runs both at every corner
of the crossings configuration. CI ran them at the specification's three
corners until the sign-off took wire resistance, with which the cmstep runs
at tt and ss_hot passed signoff's 30 min time-out.

An earlier form of the bench set the outputs apart by an offset in the DC
loop. Its DC solution proved fragile. In `signoff sim signoff/integrator.toml
pdentry --corner ff_cold` on a copy of commit c9157b7 without mhopn, the
operating point had the sense node at 119.1 V, and the transient stopped at
2 ps. The outputs are now driven apart from the DC point that the other
benches share.

No row uses the bench, so `signoff run` does not run it, and `make
crossings` prints it through `signoff sim`. The table below gives entry_settle_ns from
`signoff sim signoff/scratch.toml pdentry` on copies of commit 8953870. The
faulted copies carry tests/faults/no_output_hold_nfet.patch (mhopn deleted)
and tests/faults/nora_drain_on_norm.patch (mnora's drain on norm).

==============================  =========  ==============  =================
corner                          healthy    mhopn deleted   mnora on norm
==============================  =========  ==============  =================
tt                              147.7      399.9           147.8
ss_hot                          204.9      215.6           204.4
ff_cold                         36.8       540.0           36.7
ss, -40 C, 1.62 V, res high     1181.1     1183.7          1184.5
ss, -40 C, 1.62 V, res low      643.1      641.5           645.2
==============================  =========  ==============  =================

The hold delay of the same runs is given below.

==============================  =========  ==============  =================
corner                          healthy    mhopn deleted   mnora on norm
==============================  =========  ==============  =================
tt                              0.41       0.41            1.38
ss_hot                          0.58       0.57            2.02
ff_cold                         0.31       0.31            0.95
ss, -40 C, 1.62 V, res high     0.56       0.57            2.32
ss, -40 C, 1.62 V, res low      0.56       0.57            2.02
==============================  =========  ==============  =================

At ss, -40 C, 1.62 V the output holds barely conduct at 0.9 V, and the
outputs return mostly through R2 (643 to 1181 ns). The healthy cell and the
mhopn-deleted cell then read the same. entry_held_mv is at most 0.79 mV at the
three corners and 6.1 mV at the slow-cold crossing with res and cap high.

4. Survivors of the random fault draw
=====================================

Three device faults of the draw (seed 20261220), and two of a second draw
(seed 20261221), left every row passing at physical operating points. Each
is a patch written by tests/faults/make_patches.py, and each stands as
below.

========================  ===================================  ===========================================
patch                     change to the description            outcome
========================  ===================================  ===========================================
norc_source_on_zn         mnorc source from vdd to zn          caught by the logic_levels row
no_output_hold_nfet       mhopn deleted                        listed in signoff/pending
nora_drain_on_norm        mnora drain from holdb to norm       listed in signoff/pending, benign
tie3n_drain_gate_swapped  tie3n drain and gate swapped         caught by the bank_levels row (Section 4.1)
minvn_drain_on_nb         minvn drain from pdb to nb           caught by the entry_logic row (Section 4.2)
========================  ===================================  ===========================================

The mhopn-deleted cell is separated by entry_settle_ns at tt and ff_cold, but
by only 5% at ss_hot, and at the slow-cold crossing the healthy cell is as
slow as the fault. Any limit that catches the fault at tt lies below 400 ns,
which the healthy cell misses at ss, -40 C, 1.62 V by 1.6 to 3 times, so no
row is written. The mnora fault delays the input holds by 1 to 2 ns when pd
rises, while the output holds follow pd directly and entry_settle_ns moves by
less than 4 ns. The specification sets no bound on that delay.

4.1 Trim bank ties
------------------

A second draw (seed 20261221, ten mutations of the two device descriptions,
run at the specification's three corners) left two survivors. Each bank
node of the integrator's trim bank is tied to vcm by an nfet while its bit
is off (Network mapping, Section 5). The first survivor swaps the drain and
gate of tie3n, the tie of bit 3's node sb3n
(tests/faults/tie3n_drain_gate_swapped.patch). With bit 3 off, sb3n floats
at 1.14 to 1.80 V, and with bit 3 on the tie passes 3.3 to 23.8 uA from
vcm into trimb3. The unity-gain frequencies do not move, and trim_error_lsb
changes by at most 0.0013 LSB.

The trim bench's post script reads the operating point of every code, which
holds each internal net of the integrator. The bank nodes and their bits are
taken from the description, as the top plates of the capacitors whose role
names a bit. An ammeter in series with the integrator's vcm pin gives the DC
current that the cell draws from vcm. The post script prints the figures
below.

================  ==================================================================
figure            meaning
================  ==================================================================
bank_error_mv     largest distance from v(vcm), either side, of a bank node whose
                  bit is off, over the 16 codes
bank_worst_code   the code of that node
vcm_current_ua    current into the integrator's vcm pin at the code where it is
                  largest in magnitude, positive into the cell
vcm_current_code  that code
================  ==================================================================

The project row bank_levels holds bank_error_mv to 10 mV. An off bank node
carries only leakage, so it sits on vcm within leakage times its tie's
on-resistance. The healthy node lies furthest off at ss, -40 C, 1.62 V, where
the tie's gate stands only 0.72 V above vcm and the tie barely conducts.

The figures below come from `signoff sim signoff/integrator.toml trim
--corner tt,ss_hot,ff_cold,code0_cold,code15_hot,ss_cold_low,ss_hot_low,tt_cold_low,ff_hot,ff_hot_low_supply`
at commit 61d3bef, and on a copy of that commit with the patch applied and
the netlists and benches rebuilt. op_margin_mv reads 100 at every corner in
both runs.

==================  ==============  ==============  =============  =============
corner              bank_error_mv   bank_error_mv   vcm current    vcm current
                    healthy         tie3n fault     healthy, nA    fault, uA
==================  ==============  ==============  =============  =============
tt                  0.00028         632.7           -0.014         11.69
ss_hot              0.124           403.3           -0.330         7.90
ff_cold             0.00004         897.3           -0.021         17.87
code0_cold          1.125           686.3           -0.008         3.28
code15_hot          0.124           403.3           -0.330         7.90
ss_cold_low         1.125           686.3           -0.008         3.28
ss_hot_low          0.124           403.3           -0.330         7.90
tt_cold_low         0.062           625.1           -0.008         8.73
ff_hot              0.00053         577.4           -0.344         23.83
ff_hot_low_supply   0.0082          238.9           -0.330         23.24
==================  ==============  ==============  =============  =============

The healthy cell sends at most 0.35 nA into vcm, which reads as a negative
current, while the faulted cell draws its largest current at code 14 or 15,
with bit 3 on. The two corners that the crossings configuration adds read
1.125 mV (ss, -40 C, 1.62 V, res and cap high) and 0.00004 mV (ff, -40 C,
1.98 V, res and cap high) on the healthy cell, in `signoff sim
signoff/integrator-crossings.toml trim` at the same commit.

Until the integrator is laid out, signoff holds the row to the schematic's
item, bank_levels/schematic, and the plain item stands in signoff/pending.
A faults run of a scratch configuration holding only this fault, in a working
copy at commit c24409c, reported it "caught by spec:bank_levels/schematic:
897.253 mV (at most 10) at ff_cold".

4.2 Power-down logic edges
--------------------------

The second survivor of the draw of Section 4.1 moves the drain of minvn, the pd inverter's nfet, from pdb to nb
(tests/faults/minvn_drain_on_nb.patch). pdb then has no pull-down of its own
when pd rises and falls only through the hold-delay resistor into dly, which
mdlyclr clears. The bias and the output holds' pfets stay on for tens of ns
after power-down is asked for, and no row read the logic's edges.

The pdlogic bench holds the opamp in its integrator at vcm with pd low,
raises pd in 50 ps at 5 ns and runs 15 ns past it with a 50 ps step. Its
post script prints, for every logic net driven with pd high (norm floats
then), the delay from pd crossing half-rail to the net's last crossing of
half-rail toward its pd-high level, and entry_logic_ns, the largest. A net
that never gets there reads the trace's end. The project row entry_logic
holds it to 5 ns at tt, ss_hot, ff_cold and code0_cold. The slowest healthy
net is pdd, which waits for mdlyclr to empty the hold-delay capacitor. The
deck keeps the default solver, because under KLU the faulted cell took about
37 Newton iterations a time point and passed signoff's time-out at ss_hot.

The table below gives entry_logic_ns from `signoff sim
signoff/integrator.toml pdlogic` on copies of commit efbe4a9, healthy and
with the patch, two cores, 4 min 24 s and 4 min 30 s for the four corners.

============  =======  ==========  ===========  =========================
corner        pdb ns   pdd ns      healthy ns   minvn on nb ns
============  =======  ==========  ===========  =========================
tt            0.209    1.117       1.117        14.975 (trace end)
ss_hot        0.309    1.712       1.712        14.975 (trace end)
ff_cold       0.155    0.757       0.757        14.975 (trace end)
code0_cold    0.248    1.798       1.798        14.975 (trace end)
============  =======  ==========  ===========  =========================

With a 35 ns trace and a 20 ps step (commit 8ea8513, the same call at the
ten CI corners), the healthy entry_logic_ns read 0.76 to 1.80 ns, within
0.001 ns of the shorter run at the four corners above, and the faulted pdb
crossed half-rail 18.7 to 26.4 ns after pd at the seven corners whose runs
had ended when this was written.

5. Wake-up window
=================

The wakeup bench releases pd at 100 ns and judges the cell until 150 ns after
a differential probe step at the R1 inputs. The step comes 310 ns after pd
falls, so the trace ends 460 ns after release. settle_ns is the time after
which every condition below holds to the trace's end.

==============================  ============================================================
condition                       holds when
==============================  ============================================================
output common mode              within 1% of v(vcm)
virtual-ground common mode      within 1% of v(vcm)
vdd current                     at least 90% of the pd-low operating point's
ibias current                   at least 90% of the bench's 20 uA reference
input holds                     hold below half the supply
==============================  ============================================================

The pd-low operating point is where the released cell settles, so it must
itself lie inside both common-mode bands and carry 90% of the bias
reference. The integrator must also ramp after the step at 0.9 to 1.1 times
a reference integrator of the same R1 and C1. When either test fails, the
bench prints the trace's length, 460 ns. A live cell that never settles
reads the same, and both lie above the 250 ns row.

The window was 1.25 us until wire resistance entered the sign-off. The
shortest window follows from the row itself: a cell that never settles
reads the window, so the window must exceed 250 ns, and 310 ns leaves room
for the step's 100 ns slope fit before it. In `signoff sim
signoff/integrator.toml wakeup` at the ten CI corners on copies of commit
c515dc4 (window 300 ns, post script rerun with the window check eased to
299.9 ns, since that commit's check refused its own deck), both wake-up
faults failed the row at every corner. The release switch's fault read the
window's end with ramp ratios of 0.014 to 0.049. The stuck hold's fault read
the window's end with ramp ratios of 0.35 to 0.87, and its hold net stayed
at the supply until at least 2.1 us at tt and code0_cold. Since then the
input holds are a condition of their own, so that fault reads the trace's
end whatever its ramp ratio (Design review table, Section 10).

The table below gives the cost of the wakeup deck with wire resistance,
healthy, one `signoff sim` call on two cores each.

==============  =============  ==============  =========================
corner          1.25 us        300 ns          settle_ns, both windows
==============  =============  ==============  =========================
tt              244.7 s        118.4 s         72.725 and 72.727 ns
code0_cold      238.8 s        135.5 s         82.483 and 82.483 ns
==============  =============  ==============  =========================

The shorter window halves the deck's time and leaves the healthy figure as it
was. Those figures predate the hold condition. With it, the healthy cell
reads 76 to 151 ns at the ten corners (`signoff sim signoff/integrator.toml
wakeup`, commit 514ef16), 106.7 ns at tt, where the input holds let go
106.6 ns after pd.

6. Open-loop gain
=================

The openloop bench breaks the opamp's loop for AC at its inputs, loads the
outputs with the integrator network (C1 ends on the virtual grounds of a
replica opamp) and sweeps from 1 kHz to 3 GHz at 40 points a decade. The
deck prints two figures and writes the differential gain v(outp, outn) /
v(inp, inn) to openloop_gain.dat, from which the post script reads the
others. Between sweep points \|A\| is interpolated in log-log.

====================  ==============================================================
figure                meaning
====================  ==============================================================
gain_db               \|A\| at 1 kHz in dB, read by the dc_gain row (deck)
gain_200mhz_db        \|A\| at 200 MHz in dB, which the sizing models predict (deck)
gbw_mhz               \|A\| f at 10 MHz, the gain-bandwidth product, read by the gbw row
gbw_spread_5mhz_pct   \|A\| f at 5 MHz against gbw_mhz, signed
gbw_spread_20mhz_pct  \|A\| f at 20 MHz against gbw_mhz, signed
gbw_spread_pct        the larger magnitude of the two spreads
ugf_mhz               last fall of \|A\| through 0 dB, printed for information
====================  ==============================================================

The gain-bandwidth product is \|A\| f in the gain's -20 dB/decade region,
gm1 / 2 pi Cc for the Miller opamp. 10 MHz lies above the dominant pole and
well below the second pole and the nulling zero. When \|A\| f at 5 MHz or at
20 MHz differs from the product by more than 5%, 10 MHz is not in that
region. The post script then fails with one line naming the frequency and
the spread, and prints no figure. A gain that never falls through 0 dB in
the sweep fails in the same way, because it points at a broken bench or
cell and has no crossing to print.

The 0 dB crossing is not the product. The nulling zero holds the gain near
0 dB, so the crossing moves by a hundred megahertz for a fraction of a
decibel. On the extracted opamp it lies above the product at eight of the
ten corners (131% at code0_cold) and below it at code15_hot and ss_hot_low.
The table below gives the figures of `signoff run signoff/integrator.toml`
(the extracted opamp with wire resistance) and of `signoff sim
signoff/integrator.toml openloop --schematic`, both at commit ea0eed2. GBW
and 0 dB are in MHz, and the spreads and the gain are those of the extracted
opamp.

==================  =======  =======  =======  =======  ========  ========  =======
corner              GBW      GBW      0 dB     0 dB     5 MHz     20 MHz    gain
                    extr.    sch.     extr.    sch.     spread %  spread %  dB
==================  =======  =======  =======  =======  ========  ========  =======
tt                  274.4    303.4    411.6    748.5    +0.40     -0.29     63.97
ss_hot              205.3    223.9    324.9    541.5    +0.05     +0.23     62.24
ff_cold             353.9    395.3    392.7    640.7    +0.25     -0.60     64.43
code0_cold          277.7    304.6    641.4    1119.7   -0.08     +0.44     64.07
code15_hot          251.5    279.3    207.7    255.2    +0.38     -0.59     61.63
ss_cold_low         342.6    382.1    425.2    804.4    +0.14     -0.20     63.67
ss_hot_low          253.6    281.1    228.8    283.2    +0.25     -0.37     61.87
tt_cold_low         345.7    385.9    412.4    701.7    +0.10     -0.13     63.19
ff_hot              229.8    253.3    240.2    310.0    +0.94     -2.12     61.90
ff_hot_low_supply   228.4    251.7    269.5    356.5    +0.22     -0.11     60.68
==================  =======  =======  =======  =======  ========  ========  =======

The gbw row (at least 200 MHz) binds at ss_hot, where the Miller capacitor
is at cap high and the pair's gm at its least. The largest spread is at
ff_hot (2.1%).

7. Loop gain
============

The loop bench breaks the loop between each opamp output and its network
node and injects a balanced voltage and then a balanced current there, so
only the differential mode is excited. The post script combines the two runs
(Tian's method) and reads the phase margin at the last unity crossing of the
loop gain. The network loads the outputs as in the modulator. R2 and the x1
path end on the next integrators' virtual grounds at vcm. The a1 bank ends
on the summing node, which is the fourth opamp's virtual ground. That opamp
is drawn on each side as one pole of the network's summing GBW (2 GHz) with
60 dB at DC and an ideal output, C4 from the node to its output and R4 from
the node to vcm. A bank's switches and ties take the corner's code. Each
side also holds the node's common mode, which a fully differential summing
opamp would leave to its capacitors. The loop is excited in its
differential mode only, and the wakeup bench moved by at most 1.4 ns with a
fully differential summing opamp, but with it the loop bench's DC point at
ff_cold failed (Design review, Section 13, V7).

ngspice 45 drops the body temperature coefficient of res_xhigh_po, so each
strip keeps its 25 C resistance at every corner. The nulling resistors set
the Miller zero, and their body falls by about 20% from 27 C to 125 C in
the kit. The loop bench is therefore a command of the sign-off
(`python -m vireo_sizer.tempco loop build/bench/loop.sp`). It writes run.sp
from the sign-off's header and cells around the rendered deck and, first in
the control block, sets on the body of every res_xhigh_po strip of each
opamp instance the kit's coefficients: tc1 of the corner's sheet, tc2, and
a dtemp that moves ngspice's TNOM of 27 C to the kit's 25 C. The corner's
parameters are written again before .end so that they win over the deck's
defaults, as in the sign-off's own runs. The command fails when ngspice
prints an error, runs without the sign-off's HSPICE compatibility or at
another TNOM, and when the cells hold no opamp strip. The network's strips
keep their flat model, with res_scale at the two forced-code corners as
before. The strips of the command's test cell read the kit's resistance
within 0.01% at res low and 125 C, res high and -40 C, and nom and 27 C
(tests/test_tempco.py).

Before commit 2c0406a the summing node had no DC path. It sat at 1.619 V at
code15_hot, so the banks' pfet switches ran at a gate drive that no circuit
gives them. On the opamp of commit ad23d4f at code15_hot, the bench of that
commit read 56.75 deg, the summing node at vcm with C4 to vcm 57.85 deg, the
summing opamp 58.20 deg, and the opamp's strips at the kit's resistance
55.66 deg (`signoff sim` with a configuration naming the command).

The table below gives the phase margin of the opamp of commit ea0eed2 with
its strips flat (the deck run as a plain deck) and at the kit's resistance
(the loop bench), and the crossing of the latter, from `signoff sim` on the
extraction of `signoff run signoff/integrator.toml` at that commit.

==================  ===========  ===========  ===========
corner              flat, deg    kit, deg     crossing,
                                              MHz
==================  ===========  ===========  ===========
tt                  75.40        75.36        181.5
ss_hot              81.16        77.01        125.3
ff_cold             68.24        69.53        218.8
code0_cold          81.02        58.03        367.4
code15_hot          60.26        57.36        135.1
ss_cold_low         65.81        67.06        217.6
ss_hot_low          63.54        60.57        136.1
tt_cold_low         65.85        66.70        226.5
ff_hot              76.07        72.15        122.4
ff_hot_low_supply   74.13        70.43        133.1
==================  ===========  ===========  ===========

The hot corners lose up to 4.1 deg, because the nulling resistor's body falls
by about 20% and its zero moves away from the crossing. At code0_cold
(-40 C, res high) the strip is 18% longer than flat, so the zero falls under
the crossing, the gain stays near 0 dB up to several hundred megahertz, and
the margin is 23 deg less.
