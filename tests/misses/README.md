# Listed misses

The tests in this folder fail on this machine for a known reason that the
project cannot mend. They run in `make test` after the gating suite, and their
result is printed without failing CI.

| test | what it checks | why it fails |
| --- | --- | --- |
| test_res_drift.py | a res_xhigh_po strip at -40, 27 and 125 C drifts as the kit's body coefficient (about -2.5e-3/K) says | ngspice 45 drops the body temperature coefficient, because the kit writes the body as a voltage-dependent expression: the strip reads 128.86 kOhm at every temperature |
| test_floating_nulling_nodes.py | the supply bench on a cell without rzp and rzn lands beyond the rails and the operating-point check fails it | the benches now solve the trim code's operating point first, and from there ngspice settles the damaged cell inside the rails; the check is held by a forced-point test in tests/test_opcheck.py |
