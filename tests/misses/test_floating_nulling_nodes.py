# ------------------------------------------------------------------------------
# test_floating_nulling_nodes.py : a damaged cell that ngspice puts beyond the rails
# ------------------------------------------------------------------------------
# A listed miss: without rzp and rzn, zp and zn hang on the Miller capacitors
# alone. Before the benches chose their trim code in the control block, the
# supply bench's pd-low point put nbs some 29 kV beyond the rails at tt and the
# operating-point check failed the run. The trim code's own operating point is
# now solved first, and ngspice then settles the damaged cell inside the
# rails, so the check has nothing to catch. The forced-point test in
# tests/test_opcheck.py holds the check itself.

import dataclasses

from vireo_sizer import design

from test_opcheck import run_post, run_supply_deck


def test_supply_deck_with_floating_nulling_nodes_fails_the_check(tmp_path, capsys, monkeypatch, network_build):
    cell = design.load("cells/opamp/opamp.toml")
    cell = dataclasses.replace(cell, devices=[d for d in cell.devices if d.name not in ("rzp", "rzn")])
    run_supply_deck(tmp_path, cell, network_build)
    code, output = run_post("supply", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert "beyond the rails" in output.err
