.. ------------------------------------------------------------------------------
.. ci_budget.rst : measured time of each CI step
.. ------------------------------------------------------------------------------

==========================
CI budget, measured
==========================

1. Runs
=======

`.ci/run` was run twice on this machine, each time in a fresh clone with an
empty HOME and a copy of the shared folder beside it. The first run had all
eight cores. The second ran under `taskset -c 0,1`, so its processes had two
cores. A design-review simulation of another worker shared the machine during
both runs, so the figures are upper bounds rather than quiet-machine times.

==========  =============================================  ===========
run         commit                                         cores
==========  =============================================  ===========
A           Pending list: unbuilt cells, benches, stages   8
B           Design review table (adds the cmstep bench)    2
==========  =============================================  ===========

2. Step times
=============

The steps below are those that `.ci/run` and `make test` time. Run B has one
bench more than run A.

=============================  ==========  ==========  ===============
step                           run A       run B       estimate
=============================  ==========  ==========  ===============
apt-get                        4 s         3 s
tool check                     2 s         1 s
virtual environment            18 s        19 s
pytest (168 and 178 tests)     21 s        22 s        3 min
build                          3 s         2 s         2 min
signoff: drc, lvs, pex         20 s        13 s        6 min
signoff: spec, 3 corners       36 s        65 s        8 min
signoff: faults, 4             57 s        94 s        12 min
whole run                      2 min 23 s  3 min 27 s  50 min
=============================  ==========  ==========  ===============

A later run (commit "Review table: ratio range", eight cores) with five
faults, the listed-miss step and the common-mode step bench took 3 min 5 s:
pytest 22 s, signoff 108 s (spec 32 s, faults 74 s), cmstep 22 s.

`.ci/run` now runs the README's set-up as written, a bare `make` and then
`make test`, and has no virtual-environment step of its own. The first `make`
builds the environment, installs the package and runs every stage on the
default spec. In a fresh clone at commit 2864772 on this machine (eight cores,
shared with other workers) it took 47 s. Run E of Section 3 is a whole CI run
with this step.

Commit 6238b44 made five mended crossings corners of
signoff/integrator.toml, eight corners in all. Its `signoff run
signoff/integrator.toml` took 15 min 16 s on eight cores while a
`make crossings` run and other workers' simulations shared the machine (load
average about 12): spec 215 s, faults 698 s. The wakeup deck took 156 to
167 s of that at each corner, against 26 s for one wakeup run started alone.

Runs A and B stayed far inside the 60-minute limit on two cores, while run E
of Section 3, with the benches, corners and faults of its commit, took 49
minutes. The estimates also counted the offset bench, the modulator bench and
four layout faults, none of which is built yet, and the gm/ID tables, which
Section 3 times. The step named misses, the listed-miss suite, came after runs
A and B and adds about 5 s.

3. gm/ID tables
===============

The step named lut builds the gm/ID tables of tt, ss_hot and ff_cold and
prints the opamp's operating-point report (gm/ID tables, Sections 5 and 6).
CI allows this step about 5 minutes on its two cores. Runs C and D timed
the step alone as `taskset -c 0,1 vireo-sizer lut` from an empty build/lut,
two ngspice runs at a time, and run E is the step inside a whole `.ci/run`
(below). Other jobs loaded the machine (load average 4 to 17 on eight
cores), so the wall times are upper bounds.

=====  ========  =======  ===========  ============
run    grid      commit   wall time    CPU time
=====  ========  =======  ===========  ============
C      full      12a8e00  12 min 35 s  567 s
D      reduced   bc2d0dd  6 min 4 s    287 s
E      reduced   d6b303f  3 min 46 s   not measured
=====  ========  =======  ===========  ============

The full grid takes longer than the step is allowed, so `make test` builds the
reduced grid (`vireo-sizer lut --grid reduced --report`), and `make lut`
builds the full grid. From the CPU times of single-corner runs (gm/ID
tables, Section 5), two idle cores would sweep the three corners in about 6
minutes on the full grid and about 3 minutes on the reduced grid, since tt
and ff_cold run one after the other beside ss_hot. A second call with the
tables in place loads each table in about 0.3 s.

Run E was a whole `.ci/run` under `taskset -c 0,1` in a fresh clone at
commit d6b303f, with an empty HOME and a copy of the shared folder beside it,
while the load average stood between 4 and 10. It exited with 0 (SIGNOFF
OPEN, every open item on the pending list) after 49 min 24 s, about 11
minutes inside the limit. With the full grid's 12 min 35 s (run C) in place
of its lut step, it would have come to about 58 minutes. Its steps took the
times listed below.

=======================  ===========
step                     run E
=======================  ===========
apt-get                  6 s
tool check               2 s
make                     59 s
misses                   43 s
pytest (700 tests)       2 min 43 s
build                    12 s
lut (reduced grid)       3 min 46 s
signoff                  27 min 12 s
cmstep                   4 min 45 s
pdentry                  8 min 56 s
whole run                49 min 24 s
=======================  ===========

Within signoff, spec took 585 s and faults 1045 s.

4. Ten corners
==============

The mapped network added the two forced-code corners to the eight of commit
6238b44, and `make test` runs cmstep and pdentry, which no row reads, at the
specification's three corners only. Run F was a whole `.ci/run` under
`taskset -c 0,1` in a fresh clone of main at commit 7b8d38b, with an empty
HOME and the shared folder beside it, on a machine otherwise nearly idle
(other jobs ran on other cores). It exited with 0 (SIGNOFF OPEN, the trim
row's schematic item on the pending list) after 50 min 37 s, about 9 minutes
inside the limit. Its steps took the times listed below.

=========================  ===========
step                       run F
=========================  ===========
apt-get                    4 s
tool check                 3 s
make                       57 s
misses                     50 s
pytest (713 tests)         2 min 5 s
build                      11 s
lut (reduced grid)         3 min 9 s
signoff                    36 min 45 s
cmstep and pdentry         6 min 17 s
whole run                  50 min 37 s
=========================  ===========

Within signoff, spec took 843 s and faults 1360 s. The faults dominate, as
each of the six runs its row at all ten corners, and the two wake-up faults
run the longest deck at every corner.

5. Wire resistance
==================

Since the sign-off extracts the opamp with wire resistance, each deck costs
more (Wire resistance in the opamp extraction, Sections 5 and 6). The
wake-up window was cut to 310 ns, the trim code is read from the operating
point of the one-point AC run, so every deck solves one DC point less, and
the AC and DC decks step their sources in place of gmin. The pdlogic bench
and the bank-level figure of the trim bench joined, with two faults.

Run G was a whole `.ci/run` under `taskset -c 0,1` in a fresh clone of main
at commit 213fa87, with an empty HOME and the shared folder beside it. Other
simulations ran on other cores of the eight. Its sign-off ended SIGNOFF FAIL
after 63 min 47 s, because the half_input_pair fault cannot be judged while
the gbw row misses without it, so `make test` stopped there. That fault now
stands in signoff/pending. The steps took the times listed below.

=========================  ===========
step                       run G
=========================  ===========
apt-get                    5 s
tool check                 2 s
make                       52 s
misses                     43 s
pytest                     2 min 25 s
build                      10 s
lut (reduced grid)         2 min 50 s
signoff                    56 min 40 s
whole run                  63 min 47 s
=========================  ===========

Within signoff, the spec check took 1455 s. The faults run two at a time,
and the table below gives each fault's time from its folder's first to its
last file.

========================  ==========  ========================
fault                     time        item it must fail
========================  ==========  ========================
flip_feedforward          11 s        own pulse test
half_input_pair           6 min 48 s  spec:gbw
half_miller               6 min 12 s  spec:phase_margin
no_release_switch         16 min 10 s spec:wakeup
stuck_hold                16 min 12 s spec:wakeup
norc_source_on_zn         8 min 3 s   spec:logic_levels
minvn_drain_on_nb         7 min 12 s  spec:entry_logic
tie3n_drain_gate_swapped  2 min 6 s   spec:bank_levels
========================  ==========  ========================

The last step of `make test` ran cmstep and pdentry at the specification's
three corners. It did not run in run G, and a run of it alone on two other
cores from run G's build (`signoff sim signoff/integrator.toml cmstep
pdentry --corner tt,ss_hot,ff_cold`) ran its cmstep runs at tt and ss_hot
for 31 minutes without a figure, past signoff's 30 min time-out. Those
benches gate nothing, so `make test` no longer runs them and `make
crossings` does. Without that step the whole run fits in
about 64 minutes on two cores, 26 minutes inside the budget.

Run H, on commit f0aa81d, was a whole `.ci/run` in a fresh clone under `taskset -c 0-5`,
six cores, so that its verdict was known within the working time. Against
run G's commit it adds the pending row and drops the last step; the rest of
the difference is documents, a refactor of tests/test_solver.py and a
comment in the trim deck. It exited with 0 after 25 min 18 s, with SIGNOFF OPEN (every failing
item on the pending list: gbw at code15_hot, the half_input_pair fault that
it blocks, and the two rows held on the integrator's schematic). 807 tests
passed, and the listed misses failed as listed. Its sign-off took 19 min 2 s
(spec 386 s, faults 729 s).

6. Tables for sizing and the model's calibration
================================================

The lut step now builds six tables, one per process and temperature of the
ten CI corners, each with five finger widths and ten lengths (gm/ID tables,
Section 5), and no longer prints the operating-point report. A new last
step, evaluate, runs `vireo-sizer size --evaluate cells/opamp/opamp.toml
--report` on the sign-off's values: the model at the ten corners, held to
its calibration, and the report at each corner (Opamp sizing models,
Sections 5 and 6).

Run I was a whole `.ci/run` under `taskset -c 0,1` in a fresh clone of main
at commit bc9403a, with an empty HOME and the shared folder beside it. Other
work ran on the other six cores. It exited with 0 after 43 min 11 s, with
SIGNOFF OPEN (every failing item pending) and 80 of 80 calibrated figures
within their allowance. 900 tests passed, and the two listed misses failed as
listed. The steps took the times listed below.

=========================  ===========
step                       run I
=========================  ===========
apt-get                    4 s
tool check                 2 s
make                       36 s
misses                     30 s
pytest                     1 min 38 s
build                      6 s
lut (reduced grid)         2 min 45 s
signoff                    37 min 21 s
evaluate                   8 s
whole run                  43 min 11 s
=========================  ===========

Within the sign-off the spec check took 1030 s and the faults 1210 s, against
1455 s and 1942 s in run G on the same two cores. The benches and the design
are those of run G, so the difference is the machine's load, which was
lighter during run I. The whole run stays 47 minutes inside the budget.
