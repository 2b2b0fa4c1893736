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
build (netlist, layout, decks) 3 s         2 s         2 min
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
shared with other workers) it took 47 s.

Commit 6238b44 made five mended crossings corners of
signoff/integrator.toml, eight corners in all. Its `signoff run
signoff/integrator.toml` took 15 min 16 s on eight cores while a
`make crossings` run and other workers' simulations shared the machine (load
average about 12): spec 215 s, faults 698 s. The wakeup deck took 156 to
167 s of that at each corner, against 26 s for one wakeup run started alone.

The estimates also counted the gm/ID tables, the offset bench, the modulator bench
and four layout faults, none of which is built yet. The step named misses, the
listed-miss suite, came after runs A and B and adds about 5 s.
