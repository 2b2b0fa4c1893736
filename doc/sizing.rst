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

The model was run on cells/opamp/opamp.toml against two runs on a clone of
commit 65b20de, whose benches and opamp description are those of the
calibration: `signoff run signoff/integrator.toml --only drc,lvs,pex,spec`
(the extracted opamp with wire resistance) and `signoff sim
signoff/integrator.toml openloop loop noise supply wakeup --schematic`. The
table of `vireo-sizer size --evaluate cells/opamp/opamp.toml
--schematic-values ...` at commit 69f7da0 gave the figures below, first each
row's worst corner.

================  ==================  ==================  ==================
row               model               schematic           extracted
================  ==================  ==================  ==================
GBW               241.5 code15_hot    236.6 code15_hot    197.7 code15_hot
gain at 200 MHz   1.221 code15_hot    1.165 ff_hot        0.987 code15_hot
DC gain           60.84 ff_hot_low    60.87 ff_hot_low    60.70 ff_hot_low
phase margin      60.81 code15_hot    62.24 code15_hot    56.13 code15_hot
supply current    1.331 ff_hot        1.336 ff_hot        1.264 ff_hot
input noise       11.52 ss_hot        11.73 code15_hot    11.95 code15_hot
wake-up           122.2 ss_hot        129.8 ss_hot        151.1 ss_hot
================  ==================  ==================  ==================

The units are MHz, a ratio, dB, deg, mA, nV/rtHz and ns, and ff_hot_low
stands for ff_hot_low_supply. The GBW figures of this section, and the gbw
entries of cells/opamp/calibration.toml, are the 0 dB crossing, which the
GBW row read before commit f0d9007. They have not been recorded again
against the product. The model's error against the schematic is
listed below, corner by corner.

==================  ========  ========  ========  ========  ========  ========  ========  ========
corner              GBW       A(200M)   gain      PM        idd       noise     wake-up   CM
                    %         %         dB        deg       %         %         %         mV
==================  ========  ========  ========  ========  ========  ========  ========  ========
tt                  +0.3      +2.5      -0.0      +0.5      +0.6      -1.2      -5.2      -1.6
ss_hot              +4.2      +2.9      -0.1      +1.1      +0.9      -1.2      -5.9      -1.4
ff_cold             +1.8      +3.1      -0.0      -0.9      +0.3      -1.0      -4.4      -1.6
code0_cold          -10.4     +4.8      -0.1      -0.3      +3.0      -1.2      -7.9      -1.3
code15_hot          +2.0      +2.7      -0.0      -1.4      +0.9      -1.8      -7.1      -1.4
ss_cold_low         +5.3      +6.1      -0.1      -1.9      +3.0      -1.7      -9.8      -1.3
ss_hot_low          +2.2      +2.7      -0.1      -0.8      +0.9      -1.5      -7.1      -1.4
tt_cold_low         +5.4      +5.9      -0.1      -1.6      +2.4      -1.6      -7.2      -1.6
ff_hot              +7.1      +4.9      -0.0      +0.5      -0.4      -1.0      -4.8      -1.9
ff_hot_low_supply   +4.1      +3.3      -0.0      +0.0      +0.6      -1.4      -5.4      -1.9
==================  ========  ========  ========  ========  ========  ========  ========  ========

The extraction's shift, the sign-off against the schematic, is listed below.

==================  ========  ========  ========  ========  ========  ========  ========  ========
corner              GBW       A(200M)   gain      PM        idd       noise     wake-up   CM
                    %         %         dB        deg       %         %         %         mV
==================  ========  ========  ========  ========  ========  ========  ========  ========
tt                  -29.1     -9.8      -0.2      -7.2      -6.1      +2.0      +18.0     +5.9
ss_hot              -23.5     -8.2      -0.2      -6.6      -5.2      +1.8      +16.4     +6.1
ff_cold             -26.3     -13.3     -0.2      -7.2      -7.1      +2.0      +19.8     +6.0
code0_cold          -42.3     -4.2      -0.2      -8.7      -6.8      +1.9      +23.9     +5.8
code15_hot          -16.5     -17.0     -0.2      -6.1      -5.2      +1.9      +21.9     +6.1
ss_cold_low         -25.2     -12.1     -0.3      -7.9      -6.8      +2.0      +32.1     +5.8
ss_hot_low          -16.5     -15.1     -0.2      -6.0      -5.2      +1.9      +21.9     +6.1
tt_cold_low         -25.4     -11.9     -0.2      -8.0      -6.9      +2.0      +25.4     +5.9
ff_hot              -17.1     -12.3     -0.2      -5.3      -5.4      +1.9      +16.8     +6.3
ff_hot_low_supply   -17.5     -11.0     -0.2      -6.1      -5.4      +1.9      +17.5     +6.3
==================  ========  ========  ========  ========  ========  ========  ========  ========

Against the schematic every row holds within the 10% (3 deg, 1 dB, 2 mV)
beyond which the cause of a miss must be found, except the GBW crossing at
code0_cold (-10.4%). There the nulling zero flattens the gain, which falls
only 5.5 dB from 200 MHz to its crossing at 987 MHz (schematic), about
8 dB per decade, so the crossing moves by a hundred megahertz for a fraction
of a decibel, while the gain at 200 MHz is within 4.8%. The sizing therefore holds the GBW row by the gain at
200 MHz.

Every row misses the sign-off by more than the model misses the schematic,
and the difference is the extraction's shift. Its causes, found here or in
the extraction's own study, are listed below.

* GBW and phase margin. Wire resistance and wiring capacitance (Wire
  resistance in the opamp extraction, Section 2). The shift is least at the
  corners that bind (-16.5% at code15_hot and ss_hot_low) and largest where
  the crossing is ill-conditioned (-42% at code0_cold).
* Wake-up. The extracted hold-delay node carries 49.9 fF of wiring beside its
  295 fF MIM (68 capacitors in the rc netlist of the tt wakeup run), 17%
  more, which the 16 to 32% shift follows.
* Supply current. The wiring's resistance in the sources of the mirrors takes
  5 to 7%.
* Common mode. The output common mode moves 6 mV up in the extraction.

The model's own errors have causes found as listed below.

* Wake-up, -4 to -10%. The pd inverter, the NOR and the hold driver add a few
  nanoseconds after the delay's inverter switches, and the model reads that
  inverter's 1 um nfet from the 2 um table (0.858 V against 0.872 V at tt).
  The delay chain alone simulated at tt (the resistor, the capacitor and the
  inverter, pdb stepped) switched 87.7 ns after pdb, against 86.5 ns from
  its RC and ngspice's threshold.
* Common mode, -1.3 to -1.9 mV. The diode's 1.85 um fingers are read from the
  2 um table. The review's direct operating point of the diode read its ID/W
  1.7% off the table, about 0.8 mV of the error (Design review, Section 12,
  S5).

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
                            in the opamp extraction, Section 6), and the
                            crossing is ill-conditioned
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
test_gain_at_200_mhz_against_the_two_pole_hand_...    two poles and the right-half-plane zero
test_nulling_resistor_at_one_over_gm6_removes_...     two poles alone
test_second_pole_against_a_hand_calculation           gm6 Cc / (C1 Cc + C1 CL + Cc CL)
test_phase_margin_against_a_hand_calculation          beta A(s) at its unity crossing
test_transcapacitance_lags_the_loop_gain              atan(omega cm / gm1)
test_square_law_mirrors_and_common_mode_error_...     mirrors and the replica's error, square law
test_replica_ratio_of_the_committed_description_...   7 x 2/0.5 against 2 x 1.85/0.5, 3.784
test_cmfb_pole_by_hand                                the diode's gm over the pcm node
test_wake_up_estimate_by_hand                         RC ln(VDD / (VDD - VM)) and C V / 20 uA
test_gbw_row_is_the_product_at_10_mhz_and_not...      \|A\| f at 10 MHz of 200 MHz (1 + jf / 400 MHz) / jf
====================================================  ==========================================
