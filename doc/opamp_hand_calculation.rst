.. ------------------------------------------------------------------------------
.. opamp_hand_calculation.rst : first-cut sizes of the integrator opamp
.. ------------------------------------------------------------------------------

=====================================
Opamp first cut: hand calculation
=====================================

1. Load and feedback factor
===========================

The opamp drives the first integrator of the receiver case (fs = 80 MS/s,
2.5 MHz band). Until the network stage is built, R1 = 60 kOhm and C1 = 2.5 pF
are taken from the noise split of vireo-sizer architecture (R1 of 45 to 75 kOhm, C1 of 2 to
3.5 pF), which gives a first coefficient 1/(R1 C1 fs) of 0.083. The next
integrator's R2 = 120 kOhm and a 0.2 pF feedforward capacitor complete the
load.

The virtual-ground capacitance Cvg is dominated by the input pair (about
0.8 pF for a 160/1 pair) and the input hold switches, about 0.9 pF in all.
The load on each output is then estimated as below.

=====================================  ==========
part                                   value
=====================================  ==========
C1 in series with Cvg                  0.65 pF
feedforward capacitor                  0.2 pF
sense bypass, drain junctions          0.25 pF
total CL                               1.1 pF
feedback factor C1 / (C1 + Cvg)        0.74
=====================================  ==========

2. First stage
==============

GBW must reach 200 MHz at ss_hot on the real crossing of the open-loop gain,
which lies near 0.8 of gm1 / (2 pi Cc) once the second pole sits close to the
loop's crossover. With Cc = 0.58 pF (a 17 x 17 um cap_mim_m3_1) the first
stage needs gm1 of about 0.95 mS at ss_hot. The crossings later asked for a
larger second stage and Cc (Section 3), and the first stage was kept as
sized here.

The input pair is nfet_01v8 160/1 (16 fingers of 10/1) on 70 uA per side. The
pair is wide so that it runs near weak inversion, with gm/ID near 17 at
ss_hot, and its gate-source voltage leaves the tail about 0.24 V. The tail
then stays in saturation, which the common-mode loop needs (Section 4). The
tail is 14 times the 10 uA of a 2/0.5 mirror finger (140 uA). The pair's area
of 160 um2 keeps its flicker noise low.

3. Second stage and compensation
================================

The second pole must sit near twice the loop crossover (beta times GBW, about
180 MHz at ss_hot and 320 MHz at ff_cold). With CL = 1.1 pF that asks for gm6
of about 3 mS at ss_hot. The first cut was a pfet_01v8 of 100/0.15 (20
fingers of 5 um) on 400 uA per side.

The nulling resistor places the Miller zero in the left half plane near the
second pole. Rz of about (1 + CL/Cc) / gm6 would cancel it, and a smaller Rz
of about 650 Ohm (res_xhigh_po 5.73 x 1.8 um, with its two heads) adds phase
at the crossover without flattening the gain above it.

Rz follows the res corner and gm6 follows the process and the temperature,
so the zero is furthest from the second pole at ss, 125 C, 1.62 V with res
and cap low, where the first cut read 53.2 deg. A triode MOS in place of Rz
cannot hold that margin here: its source sits at the first-stage output,
which is 0.53 V above vss at ss, -40 C and 1.29 V at ff, 125 C, so a pfet
with its gate at vss is off when cold and an nfet with its gate at vdd is off
when fast and hot (Opamp at the crossing corners, Section 5). The second
stage was therefore made larger instead. It is now a pfet_01v8 of 145/0.18 (29 fingers
of 5 um) on 480 uA per side (48 load fingers of 2/0.5), and Cc is 0.68 pF
(18.4 x 18.4 um), which brings GBW at ss_hot back to 219.4 MHz, where it was.
The 0.18 um length cuts the driver's leakage with pd high from 3.2 uA to
51 nA per side at ff, 125 C (an operating point of the device alone), and
raises the second stage's gain. Its source-gate voltage is 0.79 V at ss_hot,
so the first-stage outputs sit at 0.83 V and the input pair keeps 0.55 V of
drain-source voltage, 0.34 V at ss, -40 C, 1.62 V.

4. Common-mode feedback
=======================

A resistive divider of 2 x 50 kOhm, bypassed by 0.1 pF on each side, senses
the output common mode. The CMFB pair (40/0.5 per side) runs at the same
current density as the input pair, so its tail sits at the same voltage as
the main tail and the two mirror ratios agree. The first-stage loads (14/0.5
per side) mirror the CMFB diode (3.7/0.5) at a ratio of 3.78, so 20 uA in
each CMFB branch gives the 70 uA of each load. The ratio is above the 3.5 of
the currents, because the loads work at a source-drain voltage of VSG6 (0.69
to 1.09 V over the corners) while the diode sits at about 1 V, and the vdd
wiring drops a few millivolts at the loads' sources. With the ratio at 3.5
and the 0.15 um drivers, the output common mode stood 7.3 to 12.1 mV above
vcm at the ten corners with wire resistance, against the 9 mV band of the
wake-up row. The static error that remains is
the loads' mismatch divided by the CMFB pair's gm.

The loads are 0.5 um long so that their gates put the pole of the CMFB diode
node near 150 MHz, above the common-mode loop's crossover.

5. Power-down and release
=========================

While pd is high the release switch (a transmission gate) is open, the NMOS
bias gate is pulled to vss and the first-stage outputs to vdd. Transmission
gates hold the outputs and the inputs at vcm. On release the output holds let
go at once, and the input holds wait about 100 ns for an RC delay
(res_xhigh_po 0.35 x 60 um and a 0.29 pF MIM cap) through a NOR gate. The
virtual grounds therefore stay at vcm while the bias and the common-mode loop
come up, and C1 carries no step into them. An nfet on pd empties the delay
node, so a short pd pulse restarts the full delay.

The input holds' pfets are pfet_01v8_lvt of 12/0.35 (3 fingers of 4 um), next
to nfets of 8/0.15. At 0.9 V both standard devices sit near their
thresholds at ss, -40 C, 1.62 V. With 50 mV across, one 4/0.15 pfet_01v8
passes 44 nA there (1.15 MOhm), one 4/0.15 nfet_01v8 0.15 uA, and one 4/0.35
pfet_01v8_lvt 6.8 uA (7.4 kOhm). The first-stage start-up swings the outputs
from 0.5 to 1.2 V at that corner, C1 carries the swing into the virtual
grounds, and standard holds left them 45 mV low when the delay ended. The pd
inverter's pfet is 2/0.18, because at 2/0.15 it leaked 0.37 uA into pdb at
ff, 125 C with pd high.

6. Expected figures
===================

The expected figures below come from the estimates above at the binding
corner of each row.

=================  ==============  =================
figure             corner          expected
=================  ==============  =================
DC gain            ss_hot          about 58 dB
GBW                ss_hot          about 230 MHz
phase margin       ff_cold         about 60 deg
input noise        ss_hot          about 13 nV/rtHz
supply current     ff_cold         about 1.0 mA
=================  ==============  =================

The gain is the product of the first stage, gm1 / (gds1 + gds3) of about 70,
and the second, gm6 / (gds6 + gds7) of about 10. The noise is set by the
input pair: one 80/2 nfet_01v8 at 100 uA reads 6.6 nV/rtHz at 1 MHz (a
measurement on this machine), a pair of the same area gives sqrt(2) times
that, and the loads and the temperature bring it to about 13 nV/rtHz. The
current is the 20 uA bias, the 140 uA tail, 40 uA of CMFB and 2 x 400 uA in
the second stage.

7. Measured figures
===================

The table below gives the figures of the extracted opamp from
`signoff run signoff/integrator.toml` at commit 6238b44, with the worst of
the eight corners of each row. The first cut held the expected figures of
Section 6 to within a few percent at the specification's three corners,
except the DC gain, which was 55 dB at ff_cold. The larger second stage with
0.18 um drivers (Section 3) then raised the gain to 61 dB and the supply
current to 1.17 mA.

=================  ==================  ===========  ===========
figure             worst corner        measured     limit
=================  ==================  ===========  ===========
GBW                ss_hot              219.4 MHz    200 min
DC gain            ff_hot_low_supply   61.3 dB      50 min
phase margin       ss_hot_low          61.2 deg     55 min
supply current     ff_hot              1.17 mA      1.5 max
wake-up            ss_hot              72.9 ns      250 max
input noise        ss_hot_low          13.7 nV      15 max
power-down         ff_hot              0.683 uA     1 max
=================  ==================  ===========  ===========

8. Resize for the mapped network
================================

The network stage loads the opamp with C1 = 1.77 pF in series with
Cvg = 1.09 pF, R2 = 66 kOhm and a 59 kOhm path into the third integrator,
and the a1 capacitor (1.21 pF) into the summing node, whose other
capacitors add 2.07 pF. The load on each output is about 1.9 pF with
29 kOhm to a virtual ground, twice the hand network's of Section 1. At
code 15 (ss, 125 C, 1.62 V, res and cap low) C1 is largest and 61% of it
sits behind the trim switches (Network mapping, Section 5).

On this load the opamp of Section 7 missed the GBW row at four corners and
the phase margin at code 15 (`signoff sim signoff/integrator.toml openloop`
and `loop` on a copy of commit 10c52fe holding the description of Section 7).

=============  ==============  =============
corner         GBW, MHz        PM, deg
=============  ==============  =============
ss_hot         196.6           73.7
code15_hot     187.5           52.2
ss_hot_low     198.6           56.5
ff_hot         183.1           69.2
=============  ==============  =============

The second pole is moved up by a wider second stage, 34 fingers of 5/0.18
(170 um) with 56 load fingers of 2/0.5 (560 uA per side). The nulling
resistor grows from 1.8 to 2.5 um (about 900 Ohm), which lowers the zero
towards the crossover and adds phase there, and the Miller capacitor grows
from 18.4 to 18.5 um on a side. The first stage, the input pair and the
common-mode loop are those of Section 7, so the noise and the input
capacitance stay as measured there.

The figures of the resized opamp, extracted, on the mapped network, at the
ten CI corners, are those of `signoff run signoff/integrator.toml` at commit
10c52fe. The worst corner of each row is listed below.

=================  ==================  ===========  ===========
figure             worst corner        measured     limit
=================  ==================  ===========  ===========
GBW                code15_hot          209.4 MHz    200 min
DC gain            ff_hot_low_supply   60.9 dB      50 min
phase margin       code15_hot          59.3 deg     55 min
supply current     ff_hot              1.34 mA      1.5 max
wake-up            code0_cold          85.8 ns      250 max
input noise        code15_hot          11.8 nV      15 max
power-down         ff_hot              0.699 uA     1 max
=================  ==================  ===========  ===========

The supply current rises by the second stage's 2 x 80 uA. Halving the input
pair's width lowers the GBW to 187.7 MHz at ff_hot (the half_input_pair
fault in the same run), so the planted fault is caught there by 12 MHz.
