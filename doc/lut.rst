.. ------------------------------------------------------------------------------
.. lut.rst : gm/ID tables of nfet_01v8 and pfet_01v8
.. ------------------------------------------------------------------------------

==============
gm/ID tables
==============

The gm/ID tables hold the small-signal parameters, capacitances and drain
noise of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8 over a grid of
length and bias, one table per corner. `vireo-sizer lut` sweeps them in
ngspice, checks them against direct operating points and stores them under
build/lut, from where the sizing stage looks them up in the manner of the
look_up function of Jespers and Murmann (Systematic Design of Analog CMOS
Circuits). The corners are those of the locked table
signoff/integrator.limits.toml (tt, ss_hot and ff_cold).

Every figure below comes from `vireo-sizer lut` at commit 12a8e00 unless
another run is named.

1. Grid
=======

Each device is drawn with one finger of W = 5 um and every stored value
except VTH and VDSAT is divided by that width. VGS, VDS and VSB are magnitudes
for both flavours, so a pfet at VGS = 0.9 V has its gate 0.9 V below its
source. The axes of the two grids are listed below.

=====  ==================================  ============  ===============
axis   values                              full grid     reduced grid
=====  ==================================  ============  ===============
L      0.15, 0.18, 0.25, 0.5, 1, 2, 4 um   7             7
VGS    0 to 1.98 V                         30 mV, 67     30 mV, 67
VDS    0 to 1.98 V                         30 mV, 67     60 mV, 34
VSB    0 to 0.6 V                          100 mV, 7     100 mV, 7
=====  ==================================  ============  ===============

A table of the full grid holds 219 961 points per flavour, 439 922 per
corner, and takes about 17 MB. The reduced grid holds 223 244 points per
corner in about 8.7 MB. CI builds the reduced grid, and `make lut` builds the
full grid (Section 5).

The quantities stored at each point are listed below. The capacitances
include the overlap capacitances, and cdd includes the drain junction.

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
vth       threshold voltage                                 V
vdsat     saturation voltage                                V
sth       thermal drain current noise at 1 MHz              A^2/Hz/um
sfl       flicker drain current noise at 1 MHz              A^2/Hz/um
========  ================================================  ===========

The kit's models are binned in W and L, so a device of another finger width
can lie in another bin than the table's 5 um devices (Section 6).

2. Sweep
========

One deck per corner sweeps every length, VGS, VDS and VSB, so the models are
loaded once per corner. The deck includes the files of the corner's process
section of the kit's combined library one by one, with the res and cap files
of the corner in place of the nominal ones. It holds one nfet and one pfet per
length. The nfets share their drain, gate and body sources. The pfets take
their gate and drain biases mirrored below ground from the nfets' sources
through two voltage-controlled sources of gain -1, and their body from a
source of its own that is set with the nfets' body.

The operating-point parameters come from a `dc` sweep of VGS and VDS together,
repeated for each VSB in a `foreach` loop of the deck's control block, with
every device's @m.X.msky130_fd_pr__FLAVOUR[PARAMETER] vector saved.

The drain noise comes from one `noise` analysis at 1 MHz per bias point. The
output of each analysis is a behavioural voltage source equal to the sum of
the currents of the nfet and pfet drain sources (1 V/A). Every gate and drain
is held by an ideal source, so each device's drain noise current flows whole
through its drain source, and ngspice's contribution vector
onoise.m.X.msky130_fd_pr__FLAVOUR is that device's drain noise in A/rtHz. sfl
is the square of its 1overf part, and sth is the squared total less sfl, so
sth holds the channel's thermal noise together with the small noise of the
device's series and body resistances. The test
test_drain_noise_matches_a_ccvs_readout reads both flavours at one point
through a current-controlled voltage source in a deck of its own and requires
the table to agree within 0.1% in sth and sfl.

Each corner runs in one ngspice process with one thread (`set num_threads=1`
and OMP_NUM_THREADS=1) in a temporary folder of its own, and at most two
corners run at once (`--jobs`, default 2). A corner that the locked table does
not hold is refused with its name and the corners that are held.
`--crossings FILE` adds the corners of a crossings file
(signoff/integrator-crossings.toml when FILE is left out), which may not
redefine a locked corner.

A table is stored as build/lut/CORNER-KEY.npz, compressed, in 32-bit floats.
KEY is a hash of the corner (name, process, supply, temperature, res and cap),
the grid, the width, the noise frequency, the file format and the SHA-256 of
every model file the deck reads (the library and each file it includes, 119
files per corner). A second call with nothing changed loads the table, while a
changed model file, grid or corner gives a new key and the table is swept
again. A missing, garbled or incomplete table file fails the command.

3. Lookup
=========

`Table.look_up(flavour, name, L, VGS=..., VDS=..., VSB=0)` returns a quantity
or a ratio at a length and bias, and `GM_ID=...` may take the place of VGS.
L is in um, the biases in V and gm/ID in 1/V. The names understood are
listed below.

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
then linearly in VDS. The drain current and the conductances grow
exponentially with VGS in weak inversion, so their logarithms interpolate
closely, while a device in triode carries a current linear in VDS and zero at
VDS = 0. With GM_ID given, VGS is found on the falling side of gm/ID past its
peak by bisection through the same interpolation, so the value found gives
GM_ID back.

A length or bias outside the grid fails with the axis, the value and the
table's range, for example::

  VGS = 2.1 is outside the table's 0 to 1.98 at tt

  GM_ID = 35 /V is outside the table's 0.9624 to 27.01 /V for nfet_01v8 at
  L = 0.5 um, VDS = 0.9 V, VSB = 0 V, tt

4. Check against ngspice
========================

The deck ends with three direct operating points of every device, taken in
the middle of a grid cell in VGS, VDS and VSB, so that each checked value is
interpolated along those three axes. The points lie on the grid's lengths,
and the interpolation in L is not checked against ngspice. At each point the
lookup must agree with the direct value within 2% in gm/ID, ID/W and cgg/W,
or the command fails and stores no table. Each corner thus has 126 checks
(3 points, 7 lengths, 2 flavours, 3 quantities).

The worst deviation at each checked point, over both flavours and all
lengths, is listed below for the full grid. The device that sets it is given
in parentheses (n or p, and L in um).

========  ====================  ==============  ==============  ==============
corner    VGS, VDS, VSB (V)     gm/ID           ID/W            cgg/W
========  ====================  ==============  ==============  ==============
tt        0.495, 0.495, 0.15    0.25% (p 0.25)  0.41% (p 1)     0.14% (p 4)
tt        0.885, 0.885, 0.25    0.45% (p 0.18)  0.73% (n 0.25)  0.10% (p 4)
tt        1.395, 1.395, 0.45    0.11% (p 2)     0.35% (p 4)     0.04% (p 4)
ss_hot    0.495, 0.495, 0.15    0.22% (n 4)     0.31% (p 0.15)  0.15% (p 4)
ss_hot    0.885, 0.885, 0.25    0.27% (p 0.5)   0.50% (n 0.25)  0.06% (p 0.5)
ss_hot    1.395, 1.395, 0.45    0.06% (p 4)     0.16% (p 4)     0.02% (p 4)
ff_cold   0.495, 0.495, 0.15    0.26% (n 1)     0.68% (p 1)     0.18% (n 4)
ff_cold   0.885, 0.885, 0.25    0.42% (p 0.5)   1.12% (p 1)     0.30% (p 2)
ff_cold   1.395, 1.395, 0.45    0.17% (p 2)     0.73% (p 4)     0.08% (p 4)
========  ====================  ==============  ==============  ==============

On the reduced grid the VDS of the checked points moves to 0.51, 0.87 and
1.41 V, and the worst deviations are 0.73% at tt, 0.51% at ss_hot and 1.13%
at ff_cold, all in ID/W (`vireo-sizer lut --grid reduced` at commit bc2d0dd).

The hand check uses the weak-inversion slope. gm/ID is the slope of ln ID over
VGS, and in weak inversion it is 1/(n UT) with n between 1 and 1.8. From the
full tt table, an nfet of L = 1 um at VDS = 0.99 V and VSB = 0 carries 0.2377
nA/um at VGS = 0.30 V and 1.1825 nA/um at 0.36 V, 4.975 times more. The slope
is ln 4.975 / 0.06 V = 26.74 /V, and the table's gm/ID at 0.33 V is 26.76 /V.
With UT = 25.86 mV at 27 C, n = 1 / (26.76 x 0.02586) = 1.44. A gm half or
twice as large would read 13.4 or 53.5 /V, against a slope of 26.74 /V, and
give n = 2.89 or 0.72, outside 1 to 1.8.

Every sweep repeats this check on its own table at the interior VGS of the
highest gm/ID, at L = 1 um, the VDS nearest 0.99 V and VSB = 0, and fails
when gm/ID and the slope differ by more than 5% or n lies outside 1 to 1.8.
The pfet sets the point at each corner, as listed below.

========  ========  ========  ========  ======
corner    VGS       gm/ID     slope     n
========  ========  ========  ========  ======
tt        0.03 V    30.09 /V  30.09 /V  1.285
ss_hot    0.03 V    22.69 /V  22.69 /V  1.285
ff_cold   0.03 V    38.71 /V  38.71 /V  1.286
========  ========  ========  ========  ======

5. Benchmark
============

This benchmark is not a timed test. The machine has eight cores shared with
other jobs, and its load average stood between 7 and 17 during the runs
below, so the wall times are upper bounds. The CPU times (user and system)
depend far less on the load.

Each corner of the full grid was swept alone, one ngspice run, into an empty
build folder (`vireo-sizer lut --corner NAME --jobs 1`), with the results
listed below. The sweep column is ngspice's own run, and the others are the
whole command's.

========  =========  =========  ==========  =========
corner    points     sweep      wall time   CPU time
========  =========  =========  ==========  =========
tt        439 922    150 s      162 s       161 s
ss_hot    439 922    405 s      417 s       195 s
ff_cold   439 922    493 s      504 s       197 s
========  =========  =========  ==========  =========

The three corners together on two cores, from an empty build/lut
(`taskset -c 0,1 vireo-sizer lut`, two corners at a time), took the times
listed below.

========  =======  ===========  =========  ============================
grid      commit   wall time    CPU time   sweep, tt / ss_hot / ff_cold
========  =======  ===========  =========  ============================
full      12a8e00  12 min 35 s  567 s      162 / 400 / 569 s
reduced   bc2d0dd  6 min 4 s    287 s      72 / 251 / 278 s
========  =======  ===========  =========  ============================

A second call of `taskset -c 0,1 vireo-sizer lut` with nothing changed
loaded each full-grid table in 0.28 to 0.32 s, and the whole command took 4.1
and 4.6 s in two calls. The rest of that time goes to starting Python,
importing the package and hashing the model files.

The reduced grid was chosen from the trial grids listed below, each swept
once by the package's sweep function from a Python script at commit 12a8e00
at tt, and the last two also at ff_cold. Every trial kept the seven lengths.
The check column is the worst deviation of gm/ID, ID/W and cgg/W.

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

At ff_cold, D took 65 s of CPU time and the reduced grid 94 s. A and C fail
the 2% check, and B and D pass it with less margin than the reduced grid,
whose worst deviation stays at the full grid's (1.13% against 1.12% at
ff_cold).

6. Operating point of the opamp
===============================

`vireo-sizer lut --report` runs the rendered schematic of the opamp
(build/netlist/opamp.spice) at each corner in unity-gain differential DC
feedback, with the benches' external bias (20 uA through a pfet mirror into
ibias) and vcm from specs/receiver.toml. It checks the operating point (no
node more than 0.1 V beyond the rails, both outputs within 20 mV of vcm) and
prints the core devices' figures from ngspice's operating point. The table
column is the lookup's gm/ID at the device's own L, VGS, VDS and VSB.

The report below is of the opamp description at commit 463c6aa, the opamp
resized for the mapped network (Opamp first cut: hand calculation,
Section 8). It comes from `vireo-sizer lut --report` at commit 0deaa42 on the
full-grid tables, and a change of the description is followed by the same
command.

========  =======  =============  =======  =======  =======  ==========  =======  ======================
corner    device   W/L x m        ID       gm/ID    table    VDS-VDSAT   fT       role
                   um             uA       /V       /V       mV          GHz
========  =======  =============  =======  =======  =======  ==========  =======  ======================
tt        m1       10/1 x 16      63.6     20.60    20.37    569         0.25     input pair
tt        m2       10/1 x 16      63.6     20.60    20.37    569         0.25     input pair
tt        mtail    2/0.5 x 14     127.2    12.34    11.96    112         2.79     tail source
tt        m3       2/0.5 x 7      63.6     7.21     7.91     670         1.78     first-stage load
tt        m4       2/0.5 x 7      63.6     7.21     7.91     670         1.78     first-stage load
tt        m6p      5/0.18 x 34    565.0    11.61    11.63    757         5.30     second-stage driver
tt        m6n      5/0.18 x 34    565.0    11.61    11.63    757         5.30     second-stage driver
tt        m7p      2/0.5 x 56     565.0    12.36    11.99    765         3.15     second-stage load
tt        m7n      2/0.5 x 56     565.0    12.36    11.99    765         3.15     second-stage load
tt        mc1      5/0.5 x 8      17.4     21.32    21.28    304         0.55     common-mode amplifier
tt        mc2      5/0.5 x 8      18.8     21.15    21.11    292         0.59     common-mode amplifier
ss_hot    m1       10/1 x 16      64.2     16.74    16.64    449         0.22     input pair
ss_hot    m2       10/1 x 16      64.2     16.74    16.64    449         0.22     input pair
ss_hot    mtail    2/0.5 x 14     128.4    10.23    9.85     104         2.40     tail source
ss_hot    m3       2/0.5 x 7      64.2     6.11     6.60     513         1.59     first-stage load
ss_hot    m4       2/0.5 x 7      64.2     6.11     6.60     513         1.59     first-stage load
ss_hot    m6p      5/0.18 x 34    563.0    9.48     9.49     546         4.54     second-stage driver
ss_hot    m6n      5/0.18 x 34    563.0    9.48     9.49     546         4.54     second-stage driver
ss_hot    m7p      2/0.5 x 56     563.0    10.32    9.97     721         2.70     second-stage load
ss_hot    m7n      2/0.5 x 56     563.0    10.32    9.97     721         2.70     second-stage load
ss_hot    mc1      5/0.5 x 8      17.6     17.24    17.20    184         0.47     common-mode amplifier
ss_hot    mc2      5/0.5 x 8      19.1     17.11    17.08    168         0.50     common-mode amplifier
ff_cold   m1       10/1 x 16      63.0     23.86    23.48    722         0.28     input pair
ff_cold   m2       10/1 x 16      63.0     23.86    23.48    722         0.28     input pair
ff_cold   mtail    2/0.5 x 14     126.0    14.62    14.31    118         3.17     tail source
ff_cold   m3       2/0.5 x 7      63.0     8.38     9.40     769         2.00     first-stage load
ff_cold   m4       2/0.5 x 7      63.0     8.38     9.40     769         2.00     first-stage load
ff_cold   m6p      5/0.18 x 34    566.9    13.85    13.90    960         6.08     second-stage driver
ff_cold   m6n      5/0.18 x 34    566.9    13.85    13.90    960         6.08     second-stage driver
ff_cold   m7p      2/0.5 x 56     566.9    14.56    14.24    794         3.62     second-stage load
ff_cold   m7n      2/0.5 x 56     566.9    14.56    14.24    794         3.62     second-stage load
ff_cold   mc1      5/0.5 x 8      17.4     24.63    24.59    454         0.61     common-mode amplifier
ff_cold   mc2      5/0.5 x 8      18.5     24.47    24.44    445         0.64     common-mode amplifier
========  =======  =============  =======  =======  =======  ==========  =======  ======================

The devices of W = 5 um (m6p, m6n, mc1, mc2) agree with the table within
0.7% in gm/ID. The others lie in other bins of the kit's models and differ by
up to 1.6% (m1, m2 at W = 10 um), 4% (mtail, m7p, m7n at W = 2 um) and 12%
(m3, m4, pfets at W = 2 um), so the sizing stage must read such devices from
tables of their own finger width.

The GBW predicted from gm1 and the Miller capacitor Cc (the MIM plate of the
corner's cap model) as gm1 / (2 pi Cc) is listed below beside the GBW
measured on the mapped network (Network mapping, Section 8, `signoff run
signoff/integrator.toml` at commit 463c6aa).

========  ========  ========  =============  ============
corner    gm1       Cc        GBW predicted  GBW measured
========  ========  ========  =============  ============
tt        1.310 mS  0.696 pF  299.8 MHz      369.7 MHz
ss_hot    1.075 mS  0.784 pF  218.3 MHz      278.3 MHz
ff_cold   1.503 mS  0.613 pF  390.4 MHz      378.7 MHz
========  ========  ========  =============  ============

The prediction lies 19% and 22% under the measured GBW at tt and ss_hot and
3% over it at ff_cold.
