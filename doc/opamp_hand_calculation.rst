.. ------------------------------------------------------------------------------
.. opamp_hand_calculation.rst : first-cut sizes of the integrator opamp
.. ------------------------------------------------------------------------------

=====================================
Opamp first cut: hand calculation
=====================================

1. Load and feedback factor
===========================

The opamp drives the first integrator of the receiver case (fs = 80 MS/s,
2.5 MHz band). The first cut was sized before the network stage existed,
with R1 = 60 kOhm and C1 = 2.5 pF from the noise split (R1 of 45 to
75 kOhm, C1 of 2 to 3.5 pF), which gives a first coefficient 1/(R1 C1 fs) of
0.083. The next integrator's R2 = 120 kOhm and a 0.2 pF feedforward
capacitor completed the load. Section 8 gives the resize for the network
that the stage maps.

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
stage needs gm1 of about 0.95 mS at ss_hot.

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
of about 3 mS at ss_hot. The second stage is a pfet_01v8 of 100/0.15 (20
fingers of 5 um) on 400 uA per side. The short, wide device keeps its
source-gate voltage near 0.7 V at ss_hot, so the first-stage outputs stay
near 0.9 V and the input pair keeps 0.65 V of drain-source voltage.

The nulling resistor places the Miller zero in the left half plane near the
second pole. Rz of about (1 + CL/Cc) / gm6 would cancel it, and a smaller Rz
of about 650 Ohm (res_xhigh_po 5.73 x 1.8 um, with its two heads) adds phase
at the crossover without flattening the gain above it.

4. Common-mode feedback
=======================

A resistive divider of 2 x 50 kOhm, bypassed by 0.1 pF on each side, senses
the output common mode. The CMFB pair (40/0.5 per side) runs at the same
current density as the input pair, so its tail sits at the same voltage as
the main tail and the two mirror ratios agree. The first-stage loads (14/0.5
per side) mirror the CMFB diode (4/0.5) at a ratio of 3.5, so 20 uA in each
CMFB branch gives the 70 uA of each load. The static error of the output
common mode is the load current's mismatch divided by the CMFB pair's gm,
about 5 mV.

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

7. Measured figures of the first cut
====================================

The table below gives the figures of the first cut, extracted, on its hand
network, from `signoff run signoff/integrator.toml` in the CI run of the
commit "Fault patches regenerated", with the worst corner of each row.

=================  ==============  ===========  ===========
figure             worst corner    measured     limit
=================  ==============  ===========  ===========
GBW                ss_hot          219.4 MHz    200 min
DC gain            ff_cold         55.1 dB      50 min
phase margin       ff_cold         62.1 deg     55 min
supply current     ff_cold         0.99 mA      1.5 max
wake-up            ss_hot          62.8 ns      250 max
input noise        ss_hot          13.6 nV      15 max
power-down         ss_hot          0.105 uA     1 max
=================  ==============  ===========  ===========

8. Resize for the mapped network
================================

The network stage loads the opamp with C1 = 1.77 pF in series with
Cvg = 1.09 pF, R2 = 66 kOhm and a 59 kOhm path into the third integrator,
and the a1 capacitor (1.21 pF) into the summing node, whose other
capacitors add 2.07 pF. The load on each output is about 1.9 pF with
29 kOhm to a virtual ground, twice the first cut's. On it the first cut read
169 MHz of GBW at ff, 125 C, 1.98 V and 45.0 deg of phase margin at code 15
(ss, 125 C, 1.62 V, res and cap low), where C1 is largest and 61% of it sits
behind the trim switches (doc/network.rst, Section 8).

The second pole is moved up by a wider second stage: 28 fingers of 5/0.15
on 560 uA per side, with the loads at 56 fingers of 2/0.5. The nulling
resistor grows from 1.8 to 2.5 um (about 900 Ohm), which lowers the zero
towards the crossover and adds phase there, and the Miller capacitor grows
from 17 to 18.5 um on a side, which trades some of that GBW back for margin.
The tail rises from 14 to 16 mirror fingers (160 uA), with the first-stage
loads at 8 fingers to keep the mirror ratio of the common-mode loop. The
input pair is unchanged, so its noise and its input capacitance stay as
measured.

The figures of the resized opamp, extracted, on the mapped network, at the
CI corners, are those of `signoff run signoff/integrator.toml` at commit
b09fc08. The worst corner of each row is listed below.

=================  ==============  ===========  ===========
figure             worst corner    measured     limit
=================  ==============  ===========  ===========
GBW                ff_hot          208.3 MHz    200 min
DC gain            ff_hot          51.4 dB      50 min
phase margin       code15_hot      59.9 deg     55 min
supply current     ff_hot          1.36 mA      1.5 max
wake-up            code0_cold      87.3 ns      250 max
input noise        code15_hot      11.3 nV      15 max
power-down         ff_hot          7.78 uA      1 max (stretch)
=================  ==============  ===========  ===========

Halving the input pair's width lowers the GBW at ff_hot to 179.3 MHz
(`signoff sim signoff/integrator-crossings.toml openloop --corner ff_hot` on
a copy with the pair halved), so the planted fault is caught there by
21 MHz.
