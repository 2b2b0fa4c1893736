.. ------------------------------------------------------------------------------
.. lut.rst : gm/ID tables of nfet_01v8 and pfet_01v8
.. ------------------------------------------------------------------------------

==============
gm/ID tables
==============

The gm/ID tables hold the small-signal parameters, capacitances and drain
noise of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 over a grid of
width, length and bias, one table per process and temperature. `vireo-sizer
lut` sweeps them in ngspice, checks them against direct operating points and
stores them under build/lut, from where the sizing module looks them up in the
manner of the look_up function of Jespers and Murmann (Systematic Design of
Analog CMOS Circuits). A transistor table depends on neither the supply nor
the res and cap corner, so the ten corners of signoff/integrator.toml need six
tables, listed below.

==========  ============  ================================================
table       process, T    CI corners served
==========  ============  ================================================
tt_27       tt, 27 C      tt
ss_125      ss, 125 C     ss_hot, code15_hot, ss_hot_low
ss_m40      ss, -40 C     code0_cold, ss_cold_low
tt_m40      tt, -40 C     tt_cold_low
ff_m40      ff, -40 C     ff_cold
ff_125      ff, 125 C     ff_hot, ff_hot_low_supply
==========  ============  ================================================

Every figure below comes from `vireo-sizer lut --grid reduced --jobs 6` at
commit 7325dac unless another run is named.

1. Grid
=======

Each table device is one inner finger of the layout generator's transistor
(Layout, the transistor piece). Its source and drain stripes are 0.29 um wide
and shared with the neighbouring fingers, so a finger of width W carries half
of each, and the device is written with the values below. Magic extracts
exactly these for an inner finger, and writes no nrd or nrs, so the kit's
default of 0.14/W squares applies in the extracted netlist as in the table.

=========  ==================
parameter  value
=========  ==================
ad, as     0.145 W um2
pd, ps     W + 0.29 um
nrd, nrs   0.14 / W
=========  ==================

The kit's models are binned in W and L, so each table holds the finger widths
that the opamp's core devices use, 2, 5 and 10 um for the nfet and 2 and 5 um
for the pfet, and every stored value except VTH and VDSAT is divided by the
finger's width. VGS, VDS and VSB are magnitudes for both flavours, so a pfet
at VGS = 0.9 V has its gate 0.9 V below its source. The axes of the two grids
are listed below.

=====  ============================================  ============  ===============
axis   values                                        full grid     reduced grid
=====  ============================================  ============  ===============
L      0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5,    10            10
       2, 4 um
VGS    0 to 1.98 V                                   30 mV, 67     30 mV, 67
VDS    0 to 1.98 V                                   30 mV, 67     60 mV, 34
VSB    0 to 0.6 V                                    100 mV, 7     100 mV, 7
=====  ============================================  ============  ===============

A table of the reduced grid holds 797 300 points (five widths) in about 33 MB,
and one of the full grid 1 571 150 points. CI builds the reduced grid, and
`make lut` builds the full grid.

The quantities stored at each point are listed below. The capacitances
include the overlap capacitances, and cdd includes the drain junction of the
finger's half stripe.

========  ================================================  ===========
name      quantity                                          unit
========  ================================================  ===========
id        drain current                                     A/um
gm        transconductance                                  S/um
gds       output conductance                                S/um
gmb       body transconductance                             S/um
cgg       gate capacitance, cgg + cgso + cgdo + cgbo        F/um
cgs       gate-source capacitance, -cgs + cgso              F/um
cgd       gate-drain capacitance, -cgd + cgdo               F/um
cdd       drain capacitance, cdd + cgdo + capbd             F/um
cm        drain-gate transcapacitance, cgd - cdg            F/um
vth       threshold voltage                                 V
vdsat     saturation voltage                                V
sth       thermal drain current noise at 1 MHz              A^2/Hz/um
sfl       flicker drain current noise at 1 MHz              A^2/Hz/um
========  ================================================  ===========

cm is the part of the drain charge that follows the gate beyond the
reciprocal gate-drain capacitance (the charge partition of the BSIM4 model).
In a common-source stage it lags the transconductance by about
atan(omega cm / gm), about 14 deg at 200 MHz for the input pair, and the
sizing models need it for the phase margin (Opamp sizing models, Section 5).

2. Sweep
========

One deck per table sweeps every width, length, VGS, VDS and VSB, so the
models are loaded once per table. The deck includes the files of the process
section of the kit's combined library one by one, with the nominal res and
cap files, which hold no transistor parameter. The nfets share their drain,
gate and body sources. The pfets take their gate and drain biases mirrored
below ground from the nfets' sources through two voltage-controlled sources
of gain -1, and their body from a source of its own that is set with the
nfets' body.

The operating-point parameters come from a `dc` sweep of VGS and VDS together,
repeated for each VSB in a `foreach` loop of the deck's control block, with
every device's @m.X.msky130_fd_pr__FLAVOUR[PARAMETER] vector saved.

The drain noise comes from one `noise` analysis at 1 MHz per bias point of a
sub-grid, every VGS point, every third VDS point with the last (0, 0.18, ...,
1.98 V on the reduced grid) and VSB at 0, 0.3 and 0.6 V. The output of each
analysis is a behavioural voltage source equal to the sum of the currents of
the drain sources (1 V/A). Every gate and drain is held by an ideal source, so
each device's drain noise current flows whole through its drain source, and
ngspice's contribution vector onoise.m.X.msky130_fd_pr__FLAVOUR is that
device's drain noise in A/rtHz. sfl is the square of its 1overf part, and sth
is the squared total less sfl. On the sub-grid sth/gm and sfl/gm^2 are
interpolated linearly in VDS and VSB at each VGS and multiplied back by gm
and gm^2 of the full grid. Against a tt table with noise at every point of the
reduced grid, 99% of the saturated points lie within 3.8% in sth (worst 17%,
short nfets near VDSAT) and 3.0% in sfl (worst 8.6%). Below VDS = 0.18 V, in
the first cell of the noise axis, the fill is 45 to 225% wrong, where no
amplifying device of the opamp works. The test
test_drain_noise_matches_a_ccvs_readout reads both flavours at a sub-grid
point through a current-controlled voltage source in a deck of its own and
requires the table to agree within 0.1%, and a second point off the noise
axes within 3%.

Each table runs in one ngspice process with one thread (`set num_threads=1`
and OMP_NUM_THREADS=1) in a temporary folder of its own, and at most two at
once (`--jobs`, default 2). ngspice starts with HSPICE behaviour
(`set ngbehavior=hsa`), as the sign-off runs every bench, because the kit's
devices read differently without it. A diode-connected 4/0.5 nfet at 20 uA,
ff, 125 C, stood 1.4 mV lower, and tables swept without it put the modelled
DC gain 1.5 dB under the schematic bench's at the ff corners (Opamp sizing
models, Section 4). With no corner named, `lut` builds the tables of
the corners of signoff/integrator.toml. `--corner NAME` builds one corner's
table, and `--crossings FILE` adds the tables of a crossings file's corners
(signoff/integrator-crossings.toml when FILE is left out).

A table is stored as build/lut/TABLE-KEY.npz (tt_27-KEY.npz, for example),
compressed, in 32-bit floats. KEY is a hash of the process and temperature,
the grid, the widths, the finger's geometry, the noise frequency, the file
format and the SHA-256 of every model file the deck reads. A second call with
nothing changed loads the table, while a changed model file, grid or geometry
gives a new key and the table is swept again. A missing, garbled or
incomplete table file fails the command.

3. Lookup
=========

`Table.look_up(flavour, name, L, W=..., VGS=..., VDS=..., VSB=0)` returns a
quantity or a ratio at a finger width, a length and a bias, and `GM_ID=...`
may take the place of VGS. W and L are in um, the biases in V and gm/ID in
1/V. W must be one of the table's widths, and L one of its grid lengths or an
off-grid length that has passed its check (Section 4). The names understood
are listed below.

=======================  ===============================================
name                     value
=======================  ===============================================
ID_W, GM_W, CGG_W, ...   any stored quantity per um of width
STH_W, SFL_W             drain noise per um of width
VTH, VDSAT               threshold and saturation voltage
GM_ID, GM_GDS, GM_CGG    ratio of two stored quantities
FT                       gm / (2 pi cgg)
=======================  ===============================================

Each quantity is interpolated in ln L, VGS and VSB on the logarithm of its
value where the eight neighbours are positive, and linearly elsewhere, and
then linearly in VDS. With GM_ID given, VGS is found on the falling side of
gm/ID past its peak by bisection through the same interpolation, so the value
found gives GM_ID back.

A width, length or bias outside the table fails with the axis, the value and
what the table holds, for example::

  VGS = 2.1 is outside the table's 0 to 1.98 at tt_27

Between grid lengths the threshold is not linear in ln L inside a model bin,
and a direct operating point at L = 0.35 um read 24% (nfet) and 54% (pfet)
away in ID from the former seven-length table. A length that is neither a
grid length nor a checked one is therefore refused.

4. Check against ngspice
========================

A second, short deck in the same folder takes three direct operating points
of every table device, each in the middle of a grid cell in VGS, VDS and VSB,
so that each checked value is interpolated along those three axes. At each
point the lookup must agree with the direct value within 2% in gm/ID, ID/W,
cgg/W, gds/W, cdd/W and cm/W, or the command fails and stores no table. Each
table thus has 900 checks (3 points, 50 devices, 6 quantities), at every
width, so the check covers the real finger width of every core device of the
opamp. The worst deviation of each table is listed below.

==========  ========  ====================================
table       worst     quantity and device
==========  ========  ====================================
tt_27       0.78%     gds/W, pfet W = 5 um, L = 4 um
ss_125      0.53%     gds/W, pfet W = 5 um, L = 4 um
ss_m40      1.27%     ID/W, pfet W = 5 um, L = 1 um
tt_m40      1.21%     ID/W, pfet W = 5 um, L = 1 um
ff_m40      1.12%     ID/W, pfet W = 5 um, L = 1 um
ff_125      0.51%     gds/W, pfet W = 2 um, L = 0.5 um
==========  ========  ====================================

The same deck holds devices at the off-grid lengths 0.3, 0.7 and 1.2 um at
every width, which get the same three points and the same rule. A length
that passes for a flavour and width is accepted by look_up there, and one
that fails is refused, with its worst error, and does not fail the build.
The lengths taken in each table are listed below (n or p, then W/L in um).
0.3 um, between the 0.25 and 0.35 um bins, passes nowhere, and gds/W is what
most often refuses a length that gm/ID and ID/W alone would pass (4.2% for
the nfet of 5/0.7 at tt_27). The sizing search therefore works on the grid
lengths.

==========  ==============================================  ==============
table       off-grid lengths taken                          worst refused
==========  ==============================================  ==============
tt_27       n2/0.7, n2/1.2, n5/1.2, n10/0.7                 15.7%
ss_125      n2/0.7, n10/0.7, p5/1.2                         7.3%
ss_m40      n2/1.2, n5/1.2, n10/0.7, n10/1.2                21.9%
tt_m40      n2/1.2, n5/1.2, n10/0.7, n10/1.2                27.1%
ff_m40      n2/1.2, n5/1.2, n10/0.7, n10/1.2                32.7%
ff_125      n2/0.7, n10/0.7, p5/1.2                         15.0%
==========  ==============================================  ==============

The hand check uses the weak-inversion slope. gm/ID is the slope of ln ID over
VGS, and in weak inversion it is 1/(n UT) with n between 1 and 1.8. From the
full tt table of commit 12a8e00 (W = 5 um, no junctions), an nfet of
L = 1 um at VDS = 0.99 V and VSB = 0 carries 0.2377 nA/um at VGS = 0.30 V and
1.1825 nA/um at 0.36 V, 4.975 times more. The slope is ln 4.975 / 0.06 V =
26.74 /V, and the table's gm/ID at 0.33 V is 26.76 /V. With UT = 25.86 mV at
27 C, n = 1 / (26.76 x 0.02586) = 1.44. A gm half or twice as large would read
13.4 or 53.5 /V, against a slope of 26.74 /V, and give n = 2.89 or 0.72,
outside 1 to 1.8.

Every sweep repeats this check on its own table at the interior VGS of the
highest gm/ID of any flavour and width, at L = 1 um, the VDS nearest 0.99 V
and VSB = 0, and fails when gm/ID and the slope differ by more than 5% or n
lies outside 1 to 1.8. The pfet of W = 2 um set the point in every table of
commit 65b20de, with n = 1.236 to 1.239 (gm/ID 31.26 /V at tt_27, 23.53 /V
at ss_125 and 40.2 /V at the -40 C tables), and gm/ID equalled the slope to
every printed digit.

5. Benchmark
============

This benchmark is not a timed test. The six reduced-grid tables from an
empty build/lut took the times listed below, each a whole `vireo-sizer lut
--grid reduced` command.

==========================  =======  =========  ==========================
cores                       commit   wall time  sweep per table
==========================  =======  =========  ==========================
2 (`taskset -c 4,5`,        b308af2  104 s      22 to 32 s
`--jobs 2`)
4 (`taskset -c 0-3`,        65b20de  90 s       28 to 38 s
`--jobs 4`)
6 (`taskset -c 0-5`,        7325dac  63 s       31 to 45 s
`--jobs 6`)
==========================  =======  =========  ==========================

The run at b308af2 was the last before the transcapacitance was saved, one
parameter more per device, and the one at 65b20de the last without HSPICE
behaviour and with three checked quantities. The CI budget gives the step's
time on two cores (CI budget, Section 6).

Before the noise sub-grid, one reduced table of the fifty devices took 80 s
on one core, most of it in the noise analyses, and ngspice spent 30 s of it
looking up named vectors for `write`, so the deck now writes each noise plot
whole.

The full grid of the six tables has not been timed. The former three
single-width tables of seven lengths took 12 min 35 s on two cores for the
full grid and 6 min 4 s for the reduced grid (commits 12a8e00 and bc2d0dd).

The reduced grid was chosen from the trial grids listed below, each swept
once by the package's sweep function from a Python script at commit 12a8e00
at tt, and the last two also at ff_cold, with the former seven lengths and
one width. The check column is the worst deviation of gm/ID, ID/W and cgg/W.

=======  ========  ========  ========  =======  ========  ==================  ==================
trial    VGS       VDS       VSB       points   CPU at    check at tt         check at ff_cold
         step      step      step               tt
=======  ========  ========  ========  =======  ========  ==================  ==================
A        60 mV     60 mV     200 mV    64 736   22 s      1.67, 3.26, 0.66%
B        30 mV     60 mV     200 mV    127 568  43 s      0.89, 1.87, 0.51%
C        30 mV     30 mV     300 mV    188 538  62 s      1.86, 4.09, 0.99%
D        30 mV     60 mV     150 mV    159 460  53 s      0.67, 0.91, 0.23%   0.56, 1.51, 0.44%
reduced  30 mV     60 mV     100 mV    223 244  75 s      0.46, 0.73, 0.14%   0.42, 1.13, 0.30%
=======  ========  ========  ========  =======  ========  ==================  ==================

A and C fail the 2% check, and B and D pass it with less margin than the
reduced grid.

6. Operating point of the opamp
===============================

The operating-point report of the rendered opamp against the tables moved to
the sizing module (`vireo-sizer size --evaluate DESCRIPTION --report`, Opamp
sizing models, Section 8). With the tables at each device's own finger width,
every core device's gm/ID from the table lies within 0.7% of ngspice's at the
ten CI corners, against up to 12% when every device was read from the 5 um
table.
