# ------------------------------------------------------------------------------
# test_tempco_review.py : a review's strips, instances and logs for tempco
# ------------------------------------------------------------------------------

import pytest

from vireo_sizer import tempco
from vireo_sizer.tempco import TempcoError

from test_tempco import CASES, GOOD_LOG, setup


# ------------------------------------------------------------------------------
# Strips in every spelling ngspice reads
# ------------------------------------------------------------------------------

# ngspice reads each of these lines as a 0.35 um res_xhigh_po strip (checked
# with ngspice 45 at 125 C: 64.29 kOhm each for l = 8.75).
SPELLINGS = """
.subckt opamp a b c d e vss
xr1 a vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75
XR2 b vss vss SKY130_FD_PR__RES_XHIGH_PO_0P35 l=8.75
xr3 c vss vss sky130_fd_pr__res_xhigh_po_0p35 l = 8.75
xr4 d vss vss sky130_fd_pr__res_xhigh_po_0p35 l={ 8.75 * 1 }
xr5 e vss vss sky130_fd_pr__res_xhigh_po_0p35 l=8.75 ; nulling
.ends opamp
"""


def test_strips_of_every_spelling():
    assert [name for name, _ in tempco.strips(SPELLINGS)] == ["xr1", "xr2", "xr3", "xr4", "xr5"]


SUBCELL = """
.subckt bias nb nbs vss
xrnbs nb nbs vss sky130_fd_pr__res_xhigh_po_0p35 l=2.6
.ends bias
.subckt opamp o1n zp nb nbs vss
xrzp o1n zp vss sky130_fd_pr__res_xhigh_po_5p73 l=2.5
xbias nb nbs vss bias
.ends opamp
"""


def test_a_strip_inside_a_subcell_is_reached_or_refused():
    try:
        found = tempco.strips(SUBCELL)
    except TempcoError:
        return
    assert any("xrnbs" in name for name, _ in found), found


DECK_WITH_WRAPPER = """title line
.subckt wrap a b vss
xinner a b vss opamp
.ends wrap
xdut a b 0 opamp
xwrapped c d 0 wrap
.control
op
.endc
.end
"""


def test_an_opamp_inside_a_deck_subcircuit_is_reached_or_refused():
    try:
        names = tempco.cell_instances(DECK_WITH_WRAPPER)
    except TempcoError:
        return
    assert any(name.startswith("xwrapped") for name in names), names


# ------------------------------------------------------------------------------
# Logs that the sign-off counts as failed runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "ac simulation(s) aborted",
    "Warning from checkvalid: vector trim_code is not available or has zero length.",
    "wrdat: no such command available in ngspice",
    "Undefined parameter [res_scale]",
    "Warning : IC on non-existent node - sense, ignored",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
])
def test_logs_that_signoff_counts_as_failed(line):
    with pytest.raises(TempcoError):
        tempco.check_log(GOOD_LOG + line + "\n", 125)


# ------------------------------------------------------------------------------
# Temperature of the run
# ------------------------------------------------------------------------------

def test_a_deck_temperature_over_the_corner_fails(tmp_path, monkeypatch):
    # A deck's own .temp comes after the header's and wins, so the alters'
    # coefficients then act at 27 C in a run that reports the 125 C corner.
    setup(tmp_path, monkeypatch, "low", 125)
    deck = (CASES / "strips.sp").read_text().replace(".control", ".temp 27\n.control")
    path = tmp_path / "strips_27.sp"
    path.write_text(deck)
    with pytest.raises(TempcoError):
        tempco.simulate(path)
