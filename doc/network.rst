.. ------------------------------------------------------------------------------
.. network.rst : loop coefficients to R and C, noise, k and trim
.. ------------------------------------------------------------------------------

=================
Network mapping
=================

The network stage maps every coefficient of the scaled CT loop to resistors
and capacitors on sky130A for the receiver case (80 MS/s, 2.5 MHz band,
1.8 V). Each integrator is active-RC and fully differential, and a
coefficient k between two states is a resistor R into an integrator of
capacitor C with k = 1/(R C fs). The stage reads build/loop.json and
build/ntf.json, prints the mapping and writes build/network.json, from which
the integrator's netlist and every testbench are rendered.

Every figure below comes from `vireo-sizer network specs/receiver.toml` at
commit 463c6aa unless another run is named.

1. Paths of the loop
====================

The loop is the 4th-order CIFF of the loop stage with the first state scaled
down by k (Section 3). The paths are drawn as listed below.

=================  =====================================================
coefficient        drawn as
=================  =====================================================
b1                 R1 from the input into the first virtual ground
c1                 the DAC's unit current, kappa/2 across a strip equal
                   to R1, so that c1 follows b1 through one trim code
g1                 a resistor from x2 into the first virtual ground
c2                 R2 from x1 into the second virtual ground
c3, g2             resistors into the third virtual ground, see below
a4 c4              R4 from x3 into the fourth opamp, whose capacitor C4
                   is also the summing node's feedback capacitor
a0 to a3           capacitors from the DAC voltage and from x1, x2, x3
                   into the fourth virtual ground (capacitive summation)
=================  =====================================================

The fourth opamp's output is the summed output y = a4 x4 + a1 x1 + a2 x2 +
a3 x3 - a0 d, so x4 is no node of its own. The resonator g2 therefore takes
y through g2/a4, and the summed terms that come with it are taken off at the
third virtual ground: a2 g2/a4 is merged into R3, a resistor from x1 carries
a1 g2/a4, one from x3 carries a3 g2/a4, and a DAC branch of a0 g2/a4 (0.0949
of the DAC unit, from the same reference) closes the sum. Integrator 3 then
sees -g2 x4 alone.

The pulse-response check of the loop stage runs again on the final
coefficients (pulse_error = 1.447e-11), and the drawn network is simulated
as a loop at the MSA, its paths read back from the drawn strips and plates
at the nominal code: 70.47 dB against 70.09 dB for the ideal loop at
-5 dBFS. The stage fails when the two lie more than 1 dB apart.

2. Noise budget and R1
======================

Thermal noise alone must stay 6 dB under the 62 dB SNDR row at 125 C, that
is 68 dB under the signal at the MSA (0.514 V differential peak). The budget
is split four ways by the spec, and each share is printed in nV/rtHz over
the band and in dB below the signal.

=======================  =========  ======  =================
share                    allowed    used    below the signal
=======================  =========  ======  =================
R1, 8 k T R1             54.20 nV   23.69   79.75 dB
DAC                      54.20 nV   26.36   78.82 dB
first opamp              40.97 nV   12.39   85.37 dB
second integrator        28.97 nV   11.32   86.16 dB
total                    91.61 nV   39.21   75.37 dB
=======================  =========  ======  =================

The DAC share holds the unit devices of a complementary current-steering
DAC (three cells, gm/ID of 4, gamma 2/3) referred through R1, and the
reference strip's noise, which rides on every unit alike and so mixes the
signal into the band through the reference's filter (10 kHz). The first
opamp's share is its measured input noise (cells/opamp/figures.toml) times
its noise gain through R1, C1 and Cvg. The second integrator's R2 and opamp
are referred to the input through the first integrator's gain.

The DAC share binds R1 at 53.96 kOhm. The stage lowers R1 below this bound
(Section 3), so every share is under its allowance.

3. The first state's scale k
============================

The loop stage puts every state at 0.8 of the swing, which asks for C1 of
about 0.2 pF, far under the virtual ground's own capacitance. Scaling the
first state down by k divides b1, c1 and g1 by k and multiplies c2 and a1 by
k. Three limits bound k:

- beta1 = C1/(C1 + Cvg) of at least 0.6 at the nominal code, aimed at 0.62.
  Cvg holds the opamp's input (896 fF), the DAC's output (30 fF) and the
  trim switches, on ones at 4.0 fF/um and off ones at 0.48 fF/um.
- The second integrator's referred noise inside its share.
- The summing opamp's feedback factor times its GBW (2 GHz) at least
  212 MHz, at its least over code 0 at cap high, the nominal code and
  code 15 at cap low, with C4, the a capacitors, their switches and the
  summing opamp's input (200 fF).

At the noise bound beta1 would need k of 7.25, the summing opamp allows
1.717 and the second integrator 4.61. k is therefore 1.717, and R1 is
lowered to 12.76 kOhm so that C1 reaches the beta1 aim. The cost is C1's
area and a DAC full scale of 35.9 uA per side. The figures of the choice
are listed below.

=========================  =======================================
figure                     value
=========================  =======================================
k                          1.7170
R1                         12.76 kOhm (2.85 x 17.85 um strip)
C1                         1.771 pF
Cvg at the nominal code    1.085 pF
beta1                      0.560 at code 0, 0.613 at code 5,
                           0.662 at code 15
beta of the summing opamp  0.114, 0.111 and 0.107 at those codes
first state's swing        0.568 V at the MSA
=========================  =======================================

The first opamp is loaded by C1 in series with Cvg, by R2 (66.25 kOhm) and
the path from x1 into integrator 3 (58.57 kOhm), both into virtual grounds,
and by the a1 capacitor (1.213 pF) into the summing node, where C4, a0, a2,
a3 and the summing opamp's input add 2.069 pF. The benches draw all of these
at the corner's code. The summing node is the fourth opamp's virtual ground,
so the benches draw that opamp as one pole of 2 GHz with an ideal output, C4
from the node to its output and R4 (390 kOhm) from the node to x3's quiet
side at vcm, while a0, a2 and a3 end on vcm.

4. Devices
==========

Every value is a kit device. Resistors are res_xhigh_po strips, the
narrowest width whose two heads stay under 1% of the strip (R1 at least
1.41 um). The integrators' capacitors are arrays of one cap_mim_m3_1 plate
(2.61 um square), so that their R C products track over the cap corners; a
rest under one plate is drawn as one smaller plate. The summation
capacitors have a plate of their own, one per LSB. The parts are listed
below.

==================  ============  ===============================================
part                value         kit device
==================  ============  ===============================================
R1                  12.76 kOhm    res_xhigh_po 2.85 x 17.85 um
C1                  1.771 pF      68 plates, 9 plates per LSB
g1 resistor         1516 kOhm     res_xhigh_po 0.35 x 206.64 um
R2                  66.25 kOhm    res_xhigh_po 0.35 x 9.06 um
C2                  0.197 pF      7 plates + one of 2.53 um, 1 per LSB
R3                  64.09 kOhm    res_xhigh_po 0.35 x 8.76 um
C3                  0.197 pF      7 plates + one of 2.53 um, 1 per LSB
g2 resistor         180.5 kOhm    res_xhigh_po 0.35 x 24.63 um
x1 side path        58.57 kOhm    res_xhigh_po 0.35 x 8.01 um
x3 side path        199.4 kOhm    res_xhigh_po 0.35 x 27.19 um
R4                  390.0 kOhm    res_xhigh_po 0.35 x 53.17 um
C4                  0.394 pF      15 plates + one of 2.44 um, 2 per LSB
a0 to a3            0.528, 1.213, 0.591, 0.356 pF, plates of 4.37 to 6.7 um
DAC unit            11.95 uA      per side, reference 0.1525 V across R1's strip
==================  ============  ===============================================

5. Trim
=======

Capacitor tuning is a coefficient trim. Every capacitor of the loop is a
fixed part of 7.940 LSB and a 4-bit binary bank on one code, each LSB 1/12.93
of its design value. Over res, cap and -40 to 125 C the kit spreads R C from
0.564 to 1.628 of nominal (R from the kit's continuous models, body tc1 =
-1.47e-3 - 5e-7 rs and tc2 = 2.7e-6 about 25 C, heads apart; MIM area and
edge from the cap corners), and the bank's range puts the two extremes on
codes 0 and 15.

The first opamp's finite GBW adds 1/(2 pi R1 GBW) to C1 at every code,
51 fF or 0.37 LSB with the 243 MHz that the integrator sees at tt, so C1's
fixed part is drawn that much smaller.

The switches are pfet_01v8_lvt (0.35 um) at the virtual-ground side with the
body at vdd, bit i being 2^i LSB switches of 6.42 um. Ron times the MSB
capacitance is 0.0327 Ts at ss, 125 C, 1.62 V and 0.04998 Ts at ss, -40 C,
1.62 V, both at cap high, under Ts/20. An nfet ties each bank node to vcm
while its bit is off.

The delivered table, from the kit's coefficients, and the code that ngspice's
flat resistors call for at the same corner are listed below. The tracking
column is how far the worst later integrator's R C lies from R1 C1's, in LSB
(limit 0.15).

=====  =====  ======  ====  =========  =========  ========  ============
res    cap    temp C  code  error LSB  worst LSB  tracking  ngspice code
=====  =====  ======  ====  =========  =========  ========  ============
low    low    -40     8     -0.308     -0.308     +0.074    10
low    low    27      10    +0.301     +0.388     +0.087    10
low    low    125     15    -0.091     -0.091     +0.097    10
low    nom    -40     5     +0.096     +0.096     -0.012    7
low    nom    27      7     +0.261     +0.266     +0.005    7
low    nom    125     11    +0.085     +0.099     +0.014    7
low    high   -40     3     +0.049     +0.049     -0.074    5
low    high   27      5     -0.136     -0.198     -0.061    5
low    high   125     8     +0.068     +0.068     -0.055    5
nom    low    -40     5     +0.229     +0.300     +0.071    8
nom    low    27      8     -0.437     -0.437     +0.081    8
nom    low    125     12    -0.152     -0.152     +0.092    8
nom    nom    -40     3     +0.053     +0.053     -0.014    5
nom    nom    27      5     -0.011     -0.011     -0.000    5
nom    nom    125     9     -0.455     -0.455     +0.009    5
nom    high   -40     1     +0.336     +0.336     -0.076    3
nom    high   27      3     -0.041     -0.105     -0.065    3
nom    high   125     6     -0.061     -0.119     -0.059    3
high   low    -40     3     +0.410     +0.479     +0.069    6
high   low    27      6     -0.462     -0.462     +0.078    6
high   low    125     10    -0.403     -0.403     +0.089    6
high   nom    -40     2     -0.457     -0.472     -0.015    3
high   nom    27      3     +0.310     +0.310     -0.003    3
high   nom    125     7     -0.323     -0.323     +0.007    3
high   high   -40     0     +0.071     +0.071     -0.077    2
high   high   27      2     -0.449     -0.516     -0.067    2
high   high   125     4     +0.374     +0.374     -0.061    2
=====  =====  ======  ====  =========  =========  ========  ============

ngspice 45 drops the body temperature coefficient of res_xhigh_po, so its
codes span 2 to 10. Each bench therefore measures a replica of R1 and of
one plate in its own run and sets the code nearest ngspice's R1 C1, and its
post script prints that code beside the delivered table's code for the
corner it finds (trim_code and table_code). Two CI corners force the table's
extremes: code 0 at ss, -40 C, 1.62 V with res and cap high, and code 15 at
ss, 125 C, 1.62 V with res and cap low, each with the network's strips
scaled (1.1805 and 0.7962) so that ngspice reads the kit's resistance there.

6. Integrator bench
===================

The trim bench runs the integrator cell (opamp, R1, C1 with its bank and
switches) in its loop, loaded as in the other benches, and reads the
frequency where the differential gain falls through 1 at each of the 16
codes. From ngspice's replica R1 and plate it takes the table's capacitance
at that code, adds the GBW offset and reports the largest error in LSB
(trim_error_lsb, row trim_ugf at most 0.5 LSB). The integrator has no
layout yet, so the row is met on the schematic and stands in
signoff/pending until the layout is built.

The figures of `signoff run signoff/integrator.toml` at commit 463c6aa are
listed below. gbw_seen is the GBW that the code-independent offset of the
unity-gain frequencies points to.

==================  ===============  ==========  ===============
corner              trim_error_lsb   worst code  GBW seen, MHz
==================  ===============  ==========  ===============
tt                  0.014            0           242.7
ss_hot              0.064            0           178.2
ff_cold             0.049            8           318.5
code0_cold          0.039            5           239.1
code15_hot          0.134            0           229.0
ss_cold_low         0.038            8           308.4
ss_hot_low          0.131            0           230.0
tt_cold_low         0.034            8           306.5
ff_hot              0.071            15          207.2
ff_hot_low_supply   0.097            0           198.9
==================  ===============  ==========  ===============

The table's offset assumes the 243 MHz seen at tt; the corners' 178 to
319 MHz move the codes by at most 0.13 LSB.

At tt each code's unity-gain frequency and its error against the table are
listed below, from `signoff sim signoff/integrator.toml trim --corner tt` at
commit 435691f. Every code lies within 0.014 LSB of the table.

====  ===============  =========
code  unity-gain, MHz  error LSB
====  ===============  =========
0     11.401           +0.0138
1     10.132           +0.0088
2     9.116            +0.0047
3     8.283            +0.0028
4     7.591            -0.0005
5     7.004            -0.0011
6     6.502            -0.0018
7     6.066            -0.0017
8     5.686            -0.0043
9     5.350            -0.0039
10    5.052            -0.0037
11    4.785            -0.0032
12    4.545            -0.0038
13    4.327            -0.0030
14    4.130            -0.0025
15    3.950            -0.0018
====  ===============  =========

7. The reference's case
=======================

`vireo-sizer network specs/paper.toml` maps the reference's own case
(640 MS/s, 20 MHz) with this project's opamp figures and prints R1 and C1
beside the reference's (Systematic design of a low-power, wideband,
multi-bit continuous-time delta-sigma modulator, Section 2.3). The
comparison is printed and never gated.

========  =============  ===========
part      vireo-sizer    reference
========  =============  ===========
R1        0.44 kOhm      10.93 kOhm
C1        3.703 pF       1.78 pF
========  =============  ===========

At 640 MS/s the trim switches sized for Ts/20 outweigh C1, the summing
opamp allows no k above 1, and the first opamp's 243 MHz of GBW is a
fraction of the clock, so the stage prints the mapping and then fails on
its own checks (beta1, the summing opamp's bound, the later integrators'
tracking). The project's opamp does not serve the reference's case.

8. Rows on the mapped network
=============================

Loading the opamp with this network in place of the hand network of its
first cut (R1 = 60 kOhm, C1 = 2.5 pF, R2 = 120 kOhm, 0.2 pF into an ideal
summing node) raised its load from about 0.9 pF to about 1.9 pF, with R2 and
the x1 side path (29 kOhm together) in place of 120 kOhm. The first cut then
missed the GBW row at ff_hot and code15_hot and the phase margin at
code15_hot, ss_cold_low and ss_hot_low. The opamp as mended for the
crossings (a second stage of 29 fingers of 5/0.18 and Cc of 18.4 um) still
missed the GBW row at four corners and the phase margin at code15_hot. The
second stage was widened again to 34 fingers with 56 load fingers (560 uA
per side), the nulling resistor lengthened from 1.8 to 2.5 um and the
Miller capacitor grown to 18.5 um (Opamp first cut: hand calculation,
Section 8).

The binding rows at each CI corner are listed below for four runs:

- first cut, hand: `signoff run signoff/integrator.toml` at commit ccc95e5,
  three corners.
- first cut, mapped: `signoff run signoff/integrator.toml --only spec` on a
  copy of commit b09fc08 holding the first cut's description.
- mended, mapped: `signoff sim signoff/integrator.toml openloop` and `loop`
  on a copy of commit 10c52fe holding the description as mended for the
  crossings (commit 6238b44), so only GBW, gain and phase margin.
- resized, mapped: `signoff run signoff/integrator.toml` at commit 463c6aa.

==============  ==================  ============  ============  ============  ============
row             corner              first cut,    first cut,    mended,       resized,
                                    hand          mapped        mapped        mapped
==============  ==================  ============  ============  ============  ============
gbw, MHz        tt                  297.7         248.1         260.3         369.7
                ss_hot              219.4         195.6         196.6         278.3
                ff_cold             360.6         267.3         292.7         378.7
                code0_cold                        344.9         394.7         673.9
                code15_hot                        188.3         187.5         209.4
                ss_cold_low                       292.3         294.8         377.5
                ss_hot_low                        200.4         198.6         223.7
                tt_cold_low                                     301.6         389.5
                ff_hot                            169.4         183.1         219.8
                ff_hot_low_supply                               201.0         246.9
dc_gain, dB     least               55.11         51.21         60.69         60.87
phase margin,   tt                  63.1          62.3          68.7          76.9
deg             ss_hot              63.9          66.0          73.7          82.8
                ff_cold             62.1          57.8          61.6          69.0
                code0_cold                        75.4          82.7          91.2
                code15_hot                        45.0          52.2          59.3
                ss_cold_low                       49.6          56.7          64.0
                ss_hot_low                        49.1          56.5          63.7
                tt_cold_low                                     58.6          65.9
                ff_hot                            64.8          69.2          76.9
                ff_hot_low_supply                               67.4          75.6
supply, mA      largest             0.992         1.010                       1.336
wakeup, ns      largest             62.8          80.0                        85.8
noise, nV       largest             13.6          11.8                        11.8
==============  ==================  ============  ============  ============  ============

The least gain lies at ff_cold, ff_hot, ff_hot_low_supply and
ff_hot_low_supply in the four runs, the largest supply current at ff_cold,
ff_hot and ff_hot, the longest wake-up at ss_hot, ss_cold_low and
code0_cold, and the largest noise at ss_hot, code15_hot and code15_hot.

The GBW figures of this table are the last falling 0 dB crossing of the
open-loop gain, which the benches of those commits read. The nulling zero
lifts the gain over the one-pole line, so the crossing lay above the
gain-bandwidth product at most corners (674 MHz at code0_cold). The gbw row
now reads the product, \|A\| f at 10 MHz (Testbench checks and the power-down
entry, Section 6), and the opamp was resized for it (Wire resistance in the
opamp extraction, Section 2).

9. Load rule
============

The sizing stage scores each candidate opamp with its own input capacitance,
so the record carries the first opamp's load as a rule of that capacitance
(load_rule in build/network.json), and `network.load_for(rule, Cin)` rebuilds
the load for any Cin. Cin is the opamp's whole input capacitance per side,
input holds included. The rule holds C1's own rule (beta1 at its aim of 0.62
at the nominal code, with the switch capacitance that grows with C1, the DAC
output capacitance, the floor that R1's noise bound sets and the design's
rounding to whole plates), R1's bound and k's limit, so that R1 is lowered
as the mapping lowers it. At codes 0, nominal and 15 and each cap corner it
holds C1 as drawn per farad of design C1, the trim switches' capacitance on
the virtual ground, the a1 bank and the rest of the summing node. It also
holds R2 and r_x1 with their strips, and lists the opamp's input holds by
device, whose capacitance the sizing stage takes from its tables.

The rule applied to the receiver's record is listed below (`vireo-sizer
network specs/receiver.toml` at commit 65b20de). At the 896 fF of the opamp's
figures it gives the record's own C1, R1 and Cvg back, which
test_load_rule_gives_back_the_mapping requires within 1e-9.

=========  =========  =========  =========  ==========
Cin        C1         R1         Cvg        R1 lowered
=========  =========  =========  =========  ==========
0.600 pF   1.205 pF   18.75 kOhm 0.738 pF   yes
0.896 pF   1.771 pF   12.76 kOhm 1.085 pF   yes
1.200 pF   2.353 pF   9.61 kOhm  1.441 pF   yes
=========  =========  =========  =========  ==========

Each 1 fF of input capacitance thus costs about 1.9 fF of C1, and at 1.2 pF
R1 falls to 9.6 kOhm, so a candidate with a large input pair pays for the
larger C1 and the lower R1 that it causes.
