.. ------------------------------------------------------------------------------
.. crossings.rst : the opamp at the crossing corners, before and after the mend
.. ------------------------------------------------------------------------------

==============================
Opamp at the crossing corners
==============================

1. Corners
==========

The specification's table names three corners (tt, ss_hot and ff_cold). Seven
crossings of process, supply, temperature and passives are run besides them,
each chosen for the row that it stresses. A crossing that failed and was
mended is a corner of signoff/integrator.toml, so CI holds it. The others
stay in signoff/integrator-crossings.toml, which includes signoff/integrator.toml
and is run by `make crossings`, outside CI.

The ten corners are listed below. Res and cap are the kit's passive corners,
and a dash means nominal.

==================  =======  ======  ======  ========  ======================
corner              process  vdd V   temp C  res, cap  configuration
==================  =======  ======  ======  ========  ======================
tt                  tt       1.80    27      --        specification's table
ss_hot              ss       1.62    125     high      specification's table
ff_cold             ff       1.98    -40     low       specification's table
ss_cold_low         ss       1.62    -40     low       integrator.toml
ss_hot_low          ss       1.62    125     low       integrator.toml
tt_cold_low         tt       1.62    -40     low       integrator.toml
ff_hot              ff       1.98    125     --        integrator.toml
ff_hot_low_supply   ff       1.62    125     --        integrator.toml
ss_cold_high        ss       1.62    -40     high      integrator-crossings
ff_cold_high        ff       1.98    -40     high      integrator-crossings
==================  =======  ======  ======  ========  ======================

The hold delay is an RC of res_xhigh_po and MIM, so it is shortest with res
and cap low, while the bias and the CMFB come up slowest at ss, -40 C,
1.62 V. The nulling resistor is lowest with res low, and the second stage is
weakest at ss and 125 C. Leakage is largest at ff and 125 C. Each corner's own
line in its configuration gives the reason it was chosen.

2. Runs
=======

Every figure below is from the extracted opamp in the integrator benches.
"c" is Magic's extraction with capacitance only, the extraction of
signoff/integrator.toml, and "rc" adds wire resistance, the extraction of
signoff/integrator-crossings.toml (Wire resistance in the opamp extraction).
The runs are listed below.

====  ===========================================================  ==========  ===========
run   command and configuration                                    design      extraction
====  ===========================================================  ==========  ===========
B0    `signoff run signoff/integrator-crossings.toml --only spec`   dd9eeb4     c
      with the seven crossings of commit 8eaa0df
B1    as B0, with a [[cell]] entry for the opamp holding            dd9eeb4     rc
      parasitics = "rc" in signoff/integrator.toml
A0    `signoff run signoff/integrator.toml` at commit 6238b44      6238b44     c
A1    `make crossings` at commit 6238b44                            6238b44     rc
A2    `signoff sim` of each bench on a copy of                      266c6de     c
      signoff/integrator-crossings.toml of commit 8eaa0df, at
      ss_cold_high and ff_cold_high
====  ===========================================================  ==========  ===========

Commit 266c6de holds the mended design, and 6238b44 adds only the
configurations and the pending list, so A2 simulates the same opamp as A0
and A1.

3. Figures before the mend
==========================

The table below gives every row at every corner from run B0. A star marks a
figure outside the specification's limit: GBW at least 200 MHz, gain at least
50 dB, phase margin at least 55 deg, supply current at most 1.5 mA, wake-up at
most 250 ns, noise at most 15 nV/rtHz, and the stretch row of power-down
current at most 1 uA. At tt_cold_low the loop deck's operating point was
non-physical (the CMFB sense node near -1e15 V), so the phase margin has no
value there.

==================  ========  ========  =======  =======  ===========  =========  ==========
corner              GBW MHz   gain dB   PM deg   idd mA   wake-up ns   noise nV   ipd uA
==================  ========  ========  =======  =======  ===========  =========  ==========
tt                  297.7     58.0      63.1     0.991    58.4         11.21      0.0026
ss_hot              219.4     58.8      63.9     0.990    62.8         13.62      0.10
ff_cold             360.6     55.1      62.1     0.992    52.8         9.80       0.00057
ss_cold_low         376.1     60.3      56.6     0.959    296.0 *      9.84       0.00016
ss_hot_low          248.9     58.6      53.2 *   0.990    58.2         13.66      0.10
tt_cold_low         370.6     57.5      --       0.968    266.9 *      9.83       0.00017
ff_hot              218.1     51.5      61.9     1.010    56.0         13.50      5.85 *
ff_hot_low_supply   215.6     51.7      62.0     1.000    57.1         13.57      2.89 *
ss_cold_high        381.0     60.4      68.3     0.959    71.2         9.80       0.00016
ff_cold_high        357.7     55.2      73.6     0.992    64.6         9.77       0.00057
==================  ========  ========  =======  =======  ===========  =========  ==========

The same design with wire resistance (run B1) gave the figures below. The
wake-up at ff_hot and ff_hot_low_supply reads the window's end, because the
output common mode stood 11 mV above vcm, outside the 1% band.

==================  ========  ========  =======  =======  ===========  =========  ==========
corner              GBW MHz   gain dB   PM deg   idd mA   wake-up ns   noise nV   ipd uA
==================  ========  ========  =======  =======  ===========  =========  ==========
tt                  279.3     57.9      57.9     0.948    61.3         11.38      0.0026
ss_hot              209.2     58.6      59.8     0.954    73.0         13.81      0.10
ff_cold             333.5     55.1      56.2     0.943    55.3         9.95       0.00057
ss_cold_low         347.5     60.1      50.8 *   0.913    285.7 *      9.98       0.00016
ss_hot_low          236.8     58.5      49.3 *   0.954    73.8         13.85      0.10
tt_cold_low         342.2     57.4      53.2 *   0.921    264.4 *      9.98       0.00017
ff_hot              208.3     51.6      58.0     0.971    1249.8 *     13.70      5.84 *
ff_hot_low_supply   205.8     51.7      58.1     0.962    1249.9 *     13.76      2.89 *
ss_cold_high        342.0     60.2      61.8     0.913    76.5         9.94       0.00016
ff_cold_high        322.6     55.1      67.2     0.943    71.7         9.91       0.00057
==================  ========  ========  =======  =======  ===========  =========  ==========

4. Changes
==========

The circuit changes are listed below. The reasons are in the hand
calculation (Opamp first cut: hand calculation, Sections 3 to 5) and the
attempts that led to them in Section 5.

==============  ==================================  ==================================
device          before                              after
==============  ==================================  ==================================
mhipp, mhinp    pfet_01v8 4/0.15, 5 fingers         pfet_01v8_lvt 4/0.35, 3 fingers
m6p, m6n        pfet_01v8 5/0.15, 20 fingers        pfet_01v8 5/0.18, 29 fingers
m7p, m7n        nfet_01v8 2/0.5, 40 fingers         nfet_01v8 2/0.5, 48 fingers
ccp, ccn        cap_mim_m3_1 17 x 17 um             cap_mim_m3_1 18.4 x 18.4 um
mc3, mc4        pfet_01v8 2/0.5, 2 fingers          pfet_01v8 1.85/0.5, 2 fingers
minvp           pfet_01v8 2/0.15                    pfet_01v8 2/0.18
==============  ==================================  ==================================

The layout generator draws the new kind pfet_01v8_lvt with Magic's pfetlvt
channel, so the schematic and the layout still come from design/opamp.toml.

5. Attempts
===========

5.1 Wake-up at ss_cold_low
--------------------------

On release the second stage's loads turn on before its drivers at ss, -40 C,
1.62 V, and the outputs swing from 0.53 to 1.23 V within 40 ns. C1 carries
the swing into the virtual grounds. The input holds conduct well only when a
virtual ground is above vcm, so they left both virtual grounds about 45 mV
low when the delay ended, and R1 then needed about 200 ns more. The attempts
below were run with the c extraction, on the second stage of attempt P6 of
Section 5.2, and give wake-up times in ns.

=====  =============================================  ===========  ===========  ============  ======
try    change                                         ss_cold_low  tt_cold_low  ss_cold_high  ss_hot
=====  =============================================  ===========  ===========  ============  ======
--     none                                           270.7        259.5        --            78.6
W1     input holds three times wider                  293.9        214.3        --            78.4
W2     hold delay twice as long (rdly 120 um)         232.7        150.3        --            78.8
W3     W1 and a MIM of 17 x 17 um in the delay        197.7        103.7        151.3         78.4
W4     input-hold pfets pfet_01v8_lvt 4/0.35 x 3      69.7         66.5         81.9          78.6
=====  =============================================  ===========  ===========  ============  ======

W3 passed, but read 151.3 ns at ss_cold_high, where the design before the
mend read 71.2 ns, because a longer delay leaves the weak holds to restore
the virtual grounds alone. At ss, -40 C, 1.62 V and 50 mV across, one
4/0.15 pfet_01v8 passes 44 nA, one 4/0.15 nfet_01v8 0.15 uA and one 4/0.35
pfet_01v8_lvt 6.8 uA, which is why W4 was kept.

5.2 Phase margin at ss_hot_low
------------------------------

The nulling resistor follows the res corner, while gm6 follows the process
and the temperature. The attempts below were run with the rc extraction, on
which ss_hot_low read 49.3 deg and ss_cold_low 50.8 deg before the mend.
They used KLU as ngspice's solver, which gave the same figures as the
default solver on the decks compared (57.9041 deg at tt, for one). GBW is at
ss_hot.

=====  ===========================================  ==========  ===========  =======  =======
try    change                                       ss_hot_low  ss_cold_low  ff_cold  GBW MHz
=====  ===========================================  ==========  ===========  =======  =======
P1     nulling pfet 30/0.15, gate at vss            56.8        -39.3        55.6     236.5
P2     P1 with an nfet 10/0.15 in parallel, gate    55.4        44.6         52.1     224.2
       at vdd
P3     Rz of 2.4 um instead of 1.8 um               53.1        54.1         60.0     240.4
P4     second stage 1.2 times wider, same lengths   54.2        55.9         61.3     224.1
P5     P4 with the Miller capacitor at 18 um        59.0        61.5         66.3     206.5
P6     second stage 1.3 times, Miller cap 17.75 um  59.3        61.4         66.4     216.7
=====  ===========================================  ==========  ===========  =======  =======

P1 and P2 are the triode MOS nulling resistor. Its source sits at the
first-stage output, which is 0.53 V above vss at ss, -40 C, 1.62 V and
1.29 V at ff, 125 C. The pfet with its gate at vss is nearly off when cold,
so its resistance rises until the loop crosses unity at 631 MHz. The nfet
with its gate at vdd lowers the resistance only when cold. A replica bias
that tracks gm6 would need the pfet's gate below vss at ss_hot. P3 raises
GBW at ss_hot by 15%. The half_input_pair fault took 11% off GBW before the
mend, so it would then read above 200 MHz and pass (an estimate, the fault
was not run on P3). A Rz of 3.0 um cut ss_cold_high to 45.4 deg. P6 was kept, with the drivers then
moved to 0.18 um for the power-down current (Section 5.3) and the Miller
capacitor set to 18.4 um, which brought GBW at ss_hot to 219.4 MHz (c), its
value before the mend.

5.3 Power-down current at ff_hot
--------------------------------

The stretch row read 5.8 uA at ff_hot (c) before the mend and 7.3 uA on the
second stage of P6 (drivers 5/0.15 x 26, loads 52). The attempts below were
run with the c extraction, S1 with the Miller capacitor at 18.5 um.

=====  ============================================  =======  =================
try    change                                        ff_hot   ff_hot_low_supply
=====  ============================================  =======  =================
S1     drivers 5/0.18 x 29, loads 48                 1.06     0.57
S2     S1 and the pd inverter's pfet 2/0.18          0.68     0.38
=====  ============================================  =======  =================

With pd high at ff, 125 C, 1.98 V, an operating point of one driver alone
leaked 3.2 uA at 0.15 um and 51 nA at 0.18 um (the same W/L). After S1 the
rest was 0.37 uA in the pd inverter's pfet and 0.56 uA through the open
release switch into ibias (schematic). S2 was kept.

5.4 Output common mode
----------------------

With the 0.15 um drivers and the CMFB diode at 2/0.5, the output common mode
stood 7.3 to 12.1 mV above vcm at the ten corners with wire resistance (an
operating point of the supply deck), which put ff_hot outside the wake-up
row's 1% band. The diode at 1.85/0.5 raises the loads' share of the CMFB
current. With it the cmstep deck, run as A2 at the ten corners, reads -3.6 to
-1.4 mV with the c extraction. With rc the supply deck's operating point reads
+0.4 to +2.7 mV at the nine corners where that point is physical
(Section 6).

6. Figures after the mend
=========================

The table below gives every row at every corner with the c extraction, from
run A0 at the eight corners of signoff/integrator.toml and run A2 at the
other two.

==================  ========  ========  =======  =======  ===========  =========  ==========
corner              GBW MHz   gain dB   PM deg   idd mA   wake-up ns   noise nV   ipd uA
==================  ========  ========  =======  =======  ===========  =========  ==========
tt                  318.7     64.6      70.3     1.152    66.7         11.21      0.00069
ss_hot              219.4     62.9      72.5     1.150    72.9         13.61      0.02
ff_cold             419.1     65.0      66.8     1.154    56.0         9.81       0.00035
ss_cold_low         382.1     64.5      64.3     1.115    66.9         9.83       0.00017
ss_hot_low          241.2     62.7      61.2     1.150    60.3         13.66      0.02
tt_cold_low         393.0     63.9      65.3     1.125    59.9         9.82       0.00017
ff_hot              238.1     62.5      68.3     1.172    64.0         13.56      0.68
ff_hot_low_supply   233.1     61.3      68.0     1.161    66.0         13.59      0.38
ss_cold_high        457.8     64.7      75.9     1.115    78.0         9.79       0.00017
ff_cold_high        552.9     65.2      78.1     1.154    74.6         9.78       0.00035
==================  ========  ========  =======  =======  ===========  =========  ==========

With wire resistance, run A1 gave the figures below. At ss_cold_high the
supply deck's operating point is non-physical (the CMFB sense node at
5.4e13 V), and the 3.97 mA read there is no figure of the circuit. The kit's
res_xhigh_po body resistance turns negative for more than a few tens of
volts across it, so ngspice can settle on such a point. The same corner read
1.115 mA with the c extraction, and ss_cold_low 1.051 mA with rc. The row
stands in signoff/pending under the crossings configuration's name.

==================  ========  ========  =======  =======  ===========  =========  ==========
corner              GBW MHz   gain dB   PM deg   idd mA   wake-up ns   noise nV   ipd uA
==================  ========  ========  =======  =======  ===========  =========  ==========
tt                  302.9     64.5      66.6     1.092    64.7         11.38      0.00069
ss_hot              212.2     62.8      69.8     1.099    71.1         13.80      0.02
ff_cold             390.2     64.9      62.5     1.084    59.7         9.96       0.00035
ss_cold_low         358.4     64.3      60.3     1.051    71.3         9.97       0.00017
ss_hot_low          232.2     62.6      58.7     1.099    63.9         13.85      0.02
tt_cold_low         367.7     63.8      61.2     1.059    61.5         9.96       0.00017
ff_hot              229.8     62.4      65.6     1.119    63.2         13.76      0.68
ff_hot_low_supply   224.7     61.2      65.3     1.108    63.9         13.79      0.38
ss_cold_high        403.6     64.5      70.9     3.973 *  79.7         9.93       0.00017
ff_cold_high        465.1     65.1      72.7     1.084    71.9         9.92       0.00035
==================  ========  ========  =======  =======  ===========  =========  ==========

The half_input_pair fault reads 186.3 MHz at ss_hot in run A0, where it read
195.7 MHz before the mend, and the half_miller fault 28.5 to 39.7 deg.

7. Run times
============

Each bench of a run has its own folder, and the time from the start of its
ngspice run to the end of its post script is taken from the files there. The
table below gives these times in seconds for run A0 (c, the five bench
columns and their sum) and the sum for run A1 (rc). Runs A0 and A1 shared
eight cores with each other and with other workers' simulations, at a load
average of about 12, so the times are upper bounds.

==================  ========  ======  ======  =====  ======  =======  ========
corner              openloop  loop    wakeup  noise  supply  c total  rc total
==================  ========  ======  ======  =====  ======  =======  ========
tt                  16        15      164     6      6       207      1526
ss_hot              17        13      167     5      7       209      1497
ff_cold             20        12      156     5      8       201      1628
ss_cold_low         18        11      161     8      7       205      1570
ss_hot_low          29        13      163     5      7       217      1488
tt_cold_low         18        13      163     6      7       207      1576
ff_hot              14        21      166     5      6       212      1443
ff_hot_low_supply   20        11      166     4      7       208      1444
ss_cold_high        --        --      --      --     --      --       1256
ff_cold_high        --        --      --      --     --      --       1316
==================  ========  ======  ======  =====  ======  =======  ========

Run A0's spec check took 215 s and its faults 698 s, 15 min 16 s in all.
Run A1 took 40 min 49 s. The wakeup deck dominates both, at 156 to 167 s a
corner with c and about 17 min with rc.

8. Figures on the mapped network
================================

The network stage replaced the hand network of the benches, the opamp was
resized for it (Opamp first cut: hand calculation, Section 8), and two
forced-code corners (code0_cold and code15_hot, Network mapping, Section 5)
joined signoff/integrator.toml. The table below gives every row at the
twelve corners with wire resistance, from `signoff run
signoff/integrator-crossings.toml --only spec` on a copy of commit 10c52fe
(run M1). It shared the machine with other runs at a load average of 10 to
16.

==================  ========  ========  =======  =======  ===========  =========  ==========
corner              GBW MHz   gain dB   PM deg   idd mA   wake-up ns   noise nV   ipd uA
==================  ========  ========  =======  =======  ===========  =========  ==========
tt                  332.2     64.0      73.1     1.232    --           9.73       0.00070
ss_hot              258.0     62.3      79.9     1.243    --           11.87      0.02
ff_cold             336.7     64.4      64.6     1.222    --           8.48       0.00036
code0_cold          569.0     64.2      86.5     1.185    --           8.43       0.00018
code15_hot          197.7 *   61.6      56.1     1.243    --           11.95      0.02
ss_cold_low         342.0     63.8      59.6     1.185    --           8.48       0.00018
ss_hot_low          211.9     61.9      60.7     1.243    --           11.91      0.02
tt_cold_low         350.6     63.3      61.2     1.194    --           8.48       0.00018
ff_hot              205.5     61.9      74.4     1.264    70.4         11.82      0.70
ff_hot_low_supply   232.5     60.7      72.6     1.252    --           11.84      0.39
ss_cold_high        516.8     64.1      79.9     1.185    82.7         8.45       0.00018
ff_cold_high        494.0     64.7      86.4     1.222    82.6         8.45       0.00036
==================  ========  ========  =======  =======  ===========  =========  ==========

The GBW at code15_hot, marked, misses the 200 MHz row by 2.3 MHz with wire
resistance, while the same corner reads 209.4 MHz with capacitance only, so
the wire resistance costs 5.6% there, as it cost 3.3% at ss_hot before the
resize. The row stands in signoff/pending under the crossings
configuration's name. Nine of the twelve wakeup runs passed signoff's
30 min time-out on the loaded machine and gave no value. The supply deck
at ss_cold_high now settles at a physical point (1.185 mA), so the row that
listed its non-physical point is closed.

With GBW read as the gain-bandwidth product and the opamp resized for it
(commit ea0eed2), every row holds at the twelve corners: GBW 205.3 MHz at
ss_hot at least, phase margin 57.4 deg at code15_hot at least, 276.8 and
281.3 MHz and 61.4 and 79.1 deg at ss_cold_high and ff_cold_high (`signoff
run signoff/integrator-crossings.toml --only drc,lvs,pex,spec` at commit
68e23c0). The crossings' GBW row is closed.
