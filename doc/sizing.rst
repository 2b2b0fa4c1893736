.. ------------------------------------------------------------------------------
.. sizing.rst : opamp row models and their calibration
.. ------------------------------------------------------------------------------

======================
Opamp sizing models
======================

The sizing module (src/vireo_sizer/sizing.py) predicts every row of the
opamp at each of the ten CI corners of signoff/integrator.toml from the gm/ID
tables, the network record and the opamp's description, with the corner's
supply, passives and trim code. `vireo-sizer size --evaluate DESCRIPTION`
prints the modelled figures beside the last sign-off's values and, with
`--schematic-values`, beside a schematic run of the same benches. It then
holds the model to its calibration (Section 5) and fails when a figure lies
outside its allowance. The search that chooses the sizes (`vireo-sizer size
SPEC`) is the next step and is not built.

1. Operating point
==================

The operating point is solved from the tables alone, with every device read
at its own finger width, length and bias. The devices are found by their
role in the description, and each node is set as listed below.

===================  ==========================================================
node                 set by
===================  ==========================================================
nb                   the bias diode carrying the 20 uA reference (VDS = VGS)
second stage         the sink's current at nb and VDS = vcm, and the driver's
                     VSG for that current at VSD = VDD - vcm, which sets o1
tail                 the tail's current at nb equal to twice the pair's, with
                     the pair's gate at vcm, solved on the tail voltage
first-stage loads    VSG that carries half the tail current at VSD = VDD - o1
common-mode loop     the diode at the loads' VSG sets one branch, the common-
                     mode tail the other, and the pair's VGS difference gives
                     the sense node's distance from vcm
===================  ==========================================================

Each solve sweeps its variable twice, 64 points each and one table lookup a
sweep, and interpolates inside the last cell, about a microvolt from the
root. A diode that asks for more than the common-mode tail gives fails the
model (the loop saturates). The supply current is the tail, both second-stage
branches, the common-mode tail and the 20 uA reference, as the supply bench
counts it.

2. Network at a corner
======================

The first integrator is drawn as each bench draws it. The trim code is
chosen as the benches choose it, from the flat R1 of the corner's res model
and the plate of its cap model, or forced (code0_cold and code15_hot, whose
R strips are drawn at res_scale). C1's fixed plates join the output to the
virtual ground. Its on bits reach the virtual ground through their switches,
whose RC per bit comes from the switch record (ss at 125 C or -40 C for an
ss corner, tt for the others, which is about 17% high at ff, -40 C). Its off
bits reach vcm only through their 0.42/0.15 ties, which barely conduct with
the source at vcm (16 kOhm at tt, 3.6 MOhm at ss, -40 C, 1.62 V), so the off plates
load the output through that resistance rather than directly. R2, r_x1 and
the a1 bank in series with the rest of the summing node load each output,
and the input holds, the switches and the DAC output capacitance load the
virtual ground.

3. Half circuit
===============

The differential half circuit is solved by nodal analysis at 260 frequencies
from 1 kHz to 3 GHz. Its nodes are the virtual ground, o1, the node between
the nulling resistor and the Miller capacitor, the output and the nodes
behind the on and off trim bits. The input pair is drawn non-inverting, so
that C1 closes the loop within the half, and its gate-drain capacitance is
then stamped to the inverse of o1, where the other half's drain lies.

Each stage's drain current is gm vg less j omega cm vg, cm being the drain's
charge that follows the gate (gm/ID tables, Section 1). Without it the
loop's phase lag at 200 MHz read 14 deg less than the schematic's at tt.

The rows are read from the half circuit as listed below.

================  ============================================================
row               model
================  ============================================================
GBW               \|A\| f at 10 MHz of the open-loop gain, with C1 ending on a
                  virtual ground equal to the opamp's own, as the openloop
                  bench's replica (its last fall through 0 dB is printed
                  among the other modelled figures)
gain at 200 MHz   magnitude of the same gain at 200 MHz
DC gain           the same gain at 1 kHz
phase margin      return ratio about gm1 with the loop closed through C1 and
                  R1, 180 deg plus its phase at the unity crossing
noise             drain noise of the pair, loads, driver and sink at 1 MHz,
                  each through the closed loop to the output, referred to a
                  source in series with the pair's gate
supply current    the branch currents of Section 1
headroom          least VDS - VDSAT of the core devices (at least 50 mV)
common mode       the sense node's distance from vcm (at most 2 mV)
CMFB pole         the diode's gm over the loads' and the diode's gates
wake-up           the longer of the bias gates' charge from 20 uA and the hold
                  delay's RC up to its inverter's threshold, with the node's
                  gate and reset-drain capacitance; a common mode outside the
                  bench's 1% band reads the bench's trace end (459.95 ns)
================  ============================================================

4. Calibration
==============

The model was run on cells/opamp/opamp.toml against two runs at commit
68e23c0: `signoff run signoff/integrator.toml` (the extracted opamp with
wire resistance) and `signoff sim signoff/integrator.toml openloop loop
noise supply wakeup --schematic`. The table of `vireo-sizer size --evaluate
cells/opamp/opamp.toml --schematic-values ...` gave the figures below, first
each row's worst corner.

================  ==================  ==================  ==================
row               model               schematic           extracted
================  ==================  ==================  ==================
GBW               228.1 ss_hot        223.9 ss_hot        205.3 ss_hot
gain at 200 MHz   1.287 code15_hot    1.261 code15_hot    1.041 code15_hot
DC gain           60.83 ff_hot_low    60.86 ff_hot_low    60.68 ff_hot_low
phase margin      29.46 code0_cold    32.62 code0_cold    57.36 code15_hot
supply current    1.481 ff_hot        1.487 ff_hot        1.401 ff_hot
input noise       10.92 ss_hot        11.12 code15_hot    11.37 code15_hot
wake-up           122.2 ss_hot        129.8 ss_hot        152.5 ss_hot
================  ==================  ==================  ==================

The units are MHz, a ratio, dB, deg, mA, nV/rtHz and ns, and ff_hot_low
stands for ff_hot_low_supply. GBW is the gain-bandwidth product, \|A\| f at
10 MHz, in the model as on the benches. As the benches do, the model holds
the summing node with a one-pole summing opamp through C4, and its loop gain
takes the opamp's strips at the kit's resistance while its open-loop rows
take them flat. The model's error against the schematic is listed below,
corner by corner.

==================  ========  ========  ========  ========  ========  ========  ========  ========
corner              GBW       A(200M)   gain      PM        idd       noise     wake-up   CM
                    %         %         dB        deg       %         %         %         mV
==================  ========  ========  ========  ========  ========  ========  ========  ========
tt                  +2.1      +3.0      -0.1      -2.2      +0.5      -1.1      -5.2      -2.6
ss_hot              +1.9      +3.2      -0.1      +0.1      +0.9      -1.2      -5.9      -2.4
ff_cold             +2.6      +4.0      -0.0      -5.1      +0.2      -1.2      -4.1      -2.7
code0_cold          +3.8      +5.0      -0.1      -3.2      +3.0      -1.3      -7.9      -2.3
code15_hot          +2.8      +2.1      -0.1      -4.8      +0.9      -1.8      -7.0      -2.4
ss_cold_low         +4.5      +6.5      -0.1      -7.9      +3.0      -1.8      -10.0     -2.3
ss_hot_low          +2.4      +2.4      -0.1      -3.2      +0.9      -1.5      -7.0      -2.4
tt_cold_low         +3.8      +5.8      -0.1      -6.9      +2.4      -1.5      -7.2      -2.6
ff_hot              +2.4      +4.8      -0.0      -0.8      -0.4      -1.0      -4.8      -3.2
ff_hot_low_supply   +2.4      +3.2      -0.0      -1.1      +0.6      -1.3      -5.4      -3.3
==================  ========  ========  ========  ========  ========  ========  ========  ========

The extraction's shift, the sign-off against the schematic, is listed below.

==================  ========  ========  ========  ========  ========  ========  ========  ========
corner              GBW       A(200M)   gain      PM        idd       noise     wake-up   CM
                    %         %         dB        deg       %         %         %         mV
==================  ========  ========  ========  ========  ========  ========  ========  ========
tt                  -9.5      -10.5     -0.2      -8.8      -6.6      +2.3      +19.2     +6.9
ss_hot              -8.3      -9.0      -0.2      -6.5      -5.6      +2.1      +17.4     +7.1
ff_cold             -10.5     -14.3     -0.2      -9.2      -7.6      +2.2      +21.0     +6.9
code0_cold          -8.8      -5.1      -0.2      +25.4     -7.3      +2.2      +25.4     +6.8
code15_hot          -9.9      -17.4     -0.3      -6.3      -5.6      +2.2      +23.1     +7.1
ss_cold_low         -10.3     -13.2     -0.3      -9.7      -7.3      +2.2      +33.9     +6.8
ss_hot_low          -9.8      -15.7     -0.2      -6.1      -5.6      +2.2      +23.1     +7.1
tt_cold_low         -10.4     -13.3     -0.3      -9.6      -7.4      +2.2      +27.4     +6.9
ff_hot              -9.3      -13.0     -0.2      -5.4      -5.8      +2.2      +17.8     +7.3
ff_hot_low_supply   -9.2      -11.7     -0.2      -6.1      -5.8      +2.2      +18.5     +7.3
==================  ========  ========  ========  ========  ========  ========  ========  ========

Against the schematic every row holds within the 10% (1 dB, 2 mV) beyond
which the cause of a miss must be found, except the phase margin, which the
model reads 0.8 to 7.9 deg low at nine corners and beyond 3 deg at six
(worst at ss_cold_low and tt_cold_low), and the common mode (-2.3 to
-3.3 mV). The margin's cause has not been found. Both the model and the
schematic put code0_cold far under the extracted opamp (29.5 and 32.6 deg
against 58.0 deg), because there the cold, longer nulling strip puts its
zero under the crossing.

Every row misses the sign-off by more than the model misses the schematic,
and the difference is the extraction's shift. Its causes, found here or in
the extraction's own study, are listed below.

* GBW and phase margin. Wire resistance and wiring capacitance (Wire
  resistance in the opamp extraction, Section 2). GBW moves by -8.3 to
  -10.5%. The phase margin moves by -5.4 to -9.7 deg, except at code0_cold
  (+25.4 deg), where the schematic's flatter gain carries the loop's
  crossing far out and the margin there is 32.6 deg. The extracted opamp
  crosses at 367 MHz with 58.0 deg.
* Wake-up. The extracted hold-delay node carries wiring beside its MIM
  (49.9 fF beside 295 fF in the rc netlist of the tt wakeup run at commit
  65b20de), and the shift of 17 to 34% follows it.
* Supply current. The wiring's resistance in the sources of the mirrors takes
  5.6 to 7.6%.
* Common mode. The output common mode moves 6.8 to 7.3 mV up in the
  extraction. The CMFB diodes were drawn at 1.76 um so that the schematic
  (-0.9 to -3.3 mV) and the extracted opamp (+3.7 to +6.0 mV) both stay in
  the wake-up band of 9 mV.

The model's own errors have causes found as listed below.

* Wake-up, -4 to -10%. The pd inverter, the NOR and the hold driver add a few
  nanoseconds after the delay's inverter switches, and the model reads that
  inverter's 1 um nfet from the 2 um table (0.858 V against 0.872 V at tt).
  The delay chain alone simulated at tt (the resistor, the capacitor and the
  inverter, pdb stepped) switched 87.7 ns after pdb, against 86.5 ns from
  its RC and ngspice's threshold (commit 65b20de).
* Common mode, -2.3 to -3.3 mV. The diode's 1.76 um fingers are read from the
  2 um table. The review's direct operating point of the 1.85 um diode read
  its ID/W 1.7% off the table, about 0.8 mV of the error (Design review,
  Section 12, S5).

Three causes were found while calibrating and are now in the model or the
tables. (1) An off trim bit loads the output only through its tie, and drawn
straight to vcm they put the gain at 200 MHz about 2 dB low at ss_hot
(code 2).
(2) The charge partition (cm) gave 7 to 15 deg of phase that the model
lacked. (3) The sign-off runs ngspice with HSPICE behaviour (ngbehavior=hsa),
which moves the kit's devices, and tables swept without it put the DC gain
1.5 dB low at the ff corners. The tables are now swept with it.

5. Model allowance
==================

cells/opamp/calibration.toml, written by `size --evaluate ... --calibration`
from the two runs of Section 4, holds each row's model error and the
extraction's shift by corner. `size --evaluate` moves each modelled figure by
its corner's recorded shift and requires the sign-off to lie within that
corner's allowance of it. The allowance is the recorded model error plus a
floor for the spread between two runs of one design, listed below, so the
calibrated design holds by construction and a changed one is caught when the
model and the recorded shift stop predicting the sign-off. CI runs this after
the sign-off (`make test`), and a miss fails it with the row, the corner and
the residual.

==================  ======  ==================================================
row                 floor   reason
==================  ======  ==================================================
GBW                 5%      the cold corners' DC solutions follow their
                            convergence path (2.6% at most, Wire resistance
                            in the opamp extraction, Section 6)
gain at 200 MHz     3%      the same DC solutions
DC gain             0.3 dB  the same DC solutions
phase margin        1 deg   the same DC solutions
supply current      2%
input noise         2%
wake-up             3%
common mode         1 mV
==================  ======  ==================================================

The sizing search is to take each corner's margin from the same file: the
shift of that corner, and its model allowance.

With the tables cached, `size --evaluate` of the ten corners took 5.4 s at
commit 3c80ab6 under `taskset -c 4,5`, of which the models took 1.4 s and
the rest went to starting Python, loading six tables and reading the values.

6. Operating-point report
=========================

`vireo-sizer size --evaluate DESCRIPTION --report` runs the rendered
schematic of the opamp (build/netlist/opamp.spice) at each CI corner in
unity-gain differential DC feedback, with the benches' external bias and
vcm from the spec, checks its operating point (no node more than 0.1 V
beyond the rails, both outputs within 20 mV of vcm), and prints the core
devices' figures from ngspice beside the tables' gm/ID at each device's own
width, length and bias. At commit 7325dac every core device's gm/ID from the
tables lay within 0.7% of ngspice's at the ten corners (m3 at code0_cold the
worst), against up to 12% when every device was read from one 5 um table.

7. Tests
========

The hand calculations that the models are held to are listed below, each in
tests/test_sizing.py.

====================================================  ==========================================
test                                                  hand calculation
====================================================  ==========================================
test_dc_gain_is_the_product_of_both_stages            gm1 / g1 times gm6 / g2
test_gain_at_200_mhz_against_the_two_pole_hand...     two poles and the right-half-plane zero
test_nulling_resistor_at_one_over_gm6_removes...      two poles alone
test_second_pole_against_a_hand_calculation           gm6 Cc / (C1 Cc + C1 CL + Cc CL)
test_phase_margin_against_a_hand_calculation          beta A(s) at its unity crossing
test_transcapacitance_lags_the_loop_gain              atan(omega cm / gm1)
test_square_law_mirrors_and_common_mode_error...      mirrors and the replica's error, square law
test_replica_ratio_of_the_committed_description...    8 x 2/0.5 against 2 x 1.76/0.5, 4.545
test_cmfb_pole_by_hand                                the diode's gm over the pcm node
test_wake_up_estimate_by_hand                         RC ln(VDD / (VDD - VM)) and C V / 20 uA
test_gbw_row_is_the_product_at_10_mhz_and_not...      \|A\| f at 10 MHz of 200 MHz (1 + jf / 400 MHz) / jf
====================================================  ==========================================
