# ------------------------------------------------------------------------------
# test_tempco.py : opamp strips at the kit's resistance in a command bench
# ------------------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from vireo_sizer import kit, tempco
from vireo_sizer.spec import pdk_root
from vireo_sizer.tempco import TempcoError

CASES = Path(__file__).parent / "cases" / "tempco"

CELLS = """
.subckt other a b
xr0 a b b sky130_fd_pr__res_xhigh_po_0p35 l=5
.ends other
.subckt opamp a b vss
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=17.5
XR2 b vss vss sky130_fd_pr__res_xhigh_po_5p73
+ l=2.5
xr3 a vss vss sky130_fd_pr__res_xhigh_po w=0.69 l=10
xm1 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends opamp
"""

DECK = """title line
xdut a b 0 opamp
xrep c d 0 opamp
.param trim_force = -1
.control
op
.endc
.end
"""

GOOD_LOG = "Note: Compatibility modes selected: hs a\nDoing analysis at TEMP = 125.000000 and TNOM = 27.000000\n"


# ------------------------------------------------------------------------------
# Netlist and deck
# ------------------------------------------------------------------------------

def test_strips_of_the_cell_only():
    assert tempco.strips(CELLS) == [("xr1", "sky130_fd_pr__res_xhigh_po_0p35"),
                                    ("xr2", "sky130_fd_pr__res_xhigh_po_5p73"),
                                    ("xr3", "sky130_fd_pr__res_xhigh_po")]


def test_body_sources_follow_the_wrappers():
    assert tempco.body_source("xdut", "x93", "sky130_fd_pr__res_xhigh_po_5p73") == "b.xdut.x93.x0.brbody"
    assert tempco.body_source("xdut", "xr3", "sky130_fd_pr__res_xhigh_po") == "b.xdut.xr3.brbody"


@pytest.mark.parametrize("text, says", [
    (".subckt other a b\n.ends other\n", "no subcircuit opamp"),
    (".subckt opamp a b\nxm1 a b b b sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends opamp\n", "no res_xhigh_po"),
    (".subckt opamp a b\n.subckt inner a\n.ends inner\n.ends opamp\n", "nested"),
    (".subckt opamp a b\nxr1 a b b sky130_fd_pr__res_xhigh_po_0p35 l=5\n", "no .ends"),
    ("+ l=5\n.subckt opamp a b\n.ends opamp\n", "continuation"),
    (".subckt opamp a b\nxr1 l=5\n.ends opamp\n", "without a model"),
    (".subckt opamp a\n.ends\n.subckt opamp a\n.ends\n", "defined twice"),
])
def test_garbled_netlists_fail(text, says):
    with pytest.raises(TempcoError, match=says):
        tempco.strips(text)


def test_instances_of_the_cell():
    assert tempco.cell_instances(DECK) == ["xdut", "xrep"]
    with pytest.raises(TempcoError, match="no instance"):
        tempco.cell_instances("title\nxdut a b 0 other\n.end\n")


def test_alters_carry_the_corner_sheet():
    resistor = kit.resistor()
    lines = tempco.alters(resistor, "high", ["xdut"], [("xr1", "sky130_fd_pr__res_xhigh_po_0p35")])
    assert lines == [f"alter @b.xdut.xr1.x0.brbody[tc1] = {resistor.tc1('high'):.6g}",
                     f"alter @b.xdut.xr1.x0.brbody[tc2] = {resistor.tc2:.6g}",
                     f"alter @b.xdut.xr1.x0.brbody[dtemp] = {27 - resistor.tnom:.6g}"]
    assert resistor.tc1("low") > resistor.tc1("high")
    with pytest.raises(TempcoError, match="resistor corner"):
        tempco.alters(resistor, "nokit", ["xdut"], [("xr1", "sky130_fd_pr__res_xhigh_po_0p35")])


def test_compose_puts_alters_first_and_the_corner_last():
    header = "* corner\n.temp 125\n.param trim_force=15\n"
    text = tempco.compose(DECK, header, "cells.spice", ["alter x"]).splitlines()
    assert text[:4] == ["title line", "* corner", ".temp 125", ".param trim_force=15"]
    assert text[text.index(".control") + 2] == "alter x"
    assert text[-2:] == [".param trim_force=15", ".end"]
    assert text.index(".param trim_force = -1") < len(text) - 2


@pytest.mark.parametrize("deck, says", [
    ("title\n.end\n", "0 .control"),
    ("title\n.control\n.endc\n.control\n.endc\n.end\n", "2 .control"),
    ("title\n.control\n.endc\n", "does not end"),
    ("title\n.control\n.endc\n.end\nr1 a b 1\n", "does not end"),
])
def test_compose_refuses_odd_decks(deck, says):
    with pytest.raises(TempcoError, match=says):
        tempco.compose(deck, "", "cells.spice", [])


@pytest.mark.parametrize("log, says", [
    (GOOD_LOG + "Error: no such device or model name b.xdut.xr1.x0.brbody\n", "no such device"),
    (GOOD_LOG.replace("hs a", "none"), "HSPICE"),
    ("Note: Compatibility modes selected: hs a\n", "no analysis"),
    (GOOD_LOG.replace("TNOM = 27", "TNOM = 25"), "TNOM"),
    (GOOD_LOG.replace("TEMP = 125", "TEMP = 27"), "the corner is at 125"),
])
def test_logs_that_fail(log, says):
    with pytest.raises(TempcoError, match=says):
        tempco.check_log(log, 125)
    tempco.check_log(GOOD_LOG, 125)


@pytest.mark.parametrize("missing", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_RES",
                                     "SIGNOFF_TEMP"])
def test_missing_environment_fails(tmp_path, monkeypatch, missing):
    setup(tmp_path, monkeypatch, "low", 125)
    monkeypatch.delenv(missing)
    with pytest.raises(TempcoError, match=missing):
        tempco.environment()


def test_missing_netlist_file_fails(tmp_path, monkeypatch):
    setup(tmp_path, monkeypatch, "low", 125)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    with pytest.raises(TempcoError, match="no such file"):
        tempco.environment()


# ------------------------------------------------------------------------------
# Against the kit's own resistance
# ------------------------------------------------------------------------------

def setup(tmp_path, monkeypatch, res, temp):
    """A run folder laid out as the sign-off's command benches find theirs."""
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    spice = tmp_path / "spice"
    spice.mkdir(exist_ok=True)
    (spice / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    combined = pdk_root() / "sky130A/libs.tech/combined"
    rescap = {"low": "res_low__cap_low", "nom": "res_typical__cap_typical", "high": "res_high__cap_high"}[res]
    files = [f"continuous/{name}" for name in ("parameters_fet_tt", f"parameters_res_{res}",
                                                f"parameters_cap_{res}", "models_global", "models_fet",
                                                "models_resistors", "models_capacitors")]
    files += ["corners/tt", "corners/tt/specialized_cells", f"rescap/{rescap}", f"rescap/{rescap}__lin"]
    header = [f"* {res} {temp}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1",
              *(f".include {combined / name}.spice" for name in files), f".temp {temp}"]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    shutil.copy(CASES / "cells.spice", folder / "cells.spice")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(spice))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_RES", {"nom": "typ"}.get(res, res))
    monkeypatch.setenv("SIGNOFF_TEMP", str(temp))
    return folder


def simulated(folder):
    text = (folder / "ngspice.log").read_text()
    return {name: float(value) for name, value in re.findall(r"^(r_\w+) = (\S+)", text, re.M)}


@pytest.mark.parametrize("res, temp", [("low", 125), ("high", -40), ("nom", 27)])
def test_strips_read_the_kit_resistance(tmp_path, monkeypatch, res, temp):
    setup(tmp_path, monkeypatch, res, temp)
    values = simulated(tempco.simulate(CASES / "strips.sp"))
    resistor = kit.resistor()
    for name, w, l in (("r_narrow", 0.35, 17.5), ("r_wide", 5.73, 2.5), ("r_plain", 0.69, 10.0)):
        expected = resistor.resistance(w, l, res, temp)
        flat = resistor.resistance(w, l, res, temp, flat=True)
        assert values[name] == pytest.approx(expected, rel=2e-3), name
        if temp != 27:
            assert abs(flat / expected - 1) > 0.1


def test_command_line(tmp_path, monkeypatch, capsys):
    assert tempco.main(["loop"]) == 2
    assert tempco.main(["nokit", "build/bench/loop.sp"]) == 2
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert tempco.main(["loop", "build/bench/loop.sp"]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
