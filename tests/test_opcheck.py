# ------------------------------------------------------------------------------
# test_opcheck.py : operating-point check, logic levels, power-down entry
# ------------------------------------------------------------------------------

import dataclasses
import json
import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from vireo_sizer import design, measure, post, render, spec
from vireo_sizer.measure import MeasureError

from operating import VCM, VDD, healthy_point, write_gain, write_point, write_points

ALLOWANCE = post.RAIL_ALLOWANCE_V
# The opamp's benches; the integrator's trim bench has its own tests below
OPAMP_BENCHES = sorted(bench for bench in post.OPERATING_POINTS if bench not in post.BENCH_CELLS)
POINT_FILES = [(bench, name) for bench in OPAMP_BENCHES for name in post.OPERATING_POINTS[bench]]


def run_post(bench, folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    return code, capsys.readouterr()


def spec_row(name):
    rows = tomllib.loads(Path("signoff/integrator.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == name]
    return row


# ------------------------------------------------------------------------------
# Rail margin
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("excess, inside", [(1e-3, False), (-1e-3, True)], ids=["past", "inside"])
def test_node_near_the_allowance_above_vdd(excess, inside):
    voltages = {"v(outp)": VCM, "v(xdut.sense)": VDD + ALLOWANCE + excess}
    margin, node = measure.rail_margin(voltages, VDD, 0.0, ALLOWANCE)
    assert node == "v(xdut.sense)"
    assert margin == pytest.approx(-excess, abs=1e-12)
    assert bool(margin >= 0) is inside


@pytest.mark.parametrize("excess, inside", [(1e-3, False), (-1e-3, True)], ids=["past", "inside"])
def test_node_near_the_allowance_below_vss(excess, inside):
    voltages = {"v(xdut.nb)": -ALLOWANCE - excess, "v(outn)": VCM}
    margin, node = measure.rail_margin(voltages, VDD, 0.0, ALLOWANCE)
    assert node == "v(xdut.nb)"
    assert margin == pytest.approx(-excess, abs=1e-12)
    assert bool(margin >= 0) is inside


@pytest.mark.parametrize("above, below, worst", [(0.3, 0.5, "v(xdut.sense)"), (0.6, 0.2, "v(outp)")])
def test_worst_of_unequal_violations_in_both_orders(above, below, worst):
    high = ("v(outp)", VDD + above)
    low = ("v(xdut.sense)", -below)
    for order in ([high, low], [low, high]):
        margin, node = measure.rail_margin(dict(order), VDD, 0.0, ALLOWANCE)
        assert node == worst
        assert margin == pytest.approx(ALLOWANCE - max(above, below))


def test_rail_margin_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.rail_margin({}, VDD, 0.0, ALLOWANCE)
    with pytest.raises(MeasureError):
        measure.rail_margin({"v(outp)": np.nan}, VDD, 0.0, ALLOWANCE)
    with pytest.raises(MeasureError):
        measure.rail_margin({"v(outp)": VCM}, 0.0, VDD, ALLOWANCE)
    with pytest.raises(MeasureError):
        measure.rail_margin({"v(outp)": VCM}, VDD, 0.0, -ALLOWANCE)


# ------------------------------------------------------------------------------
# Check of each bench's files
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("bench", OPAMP_BENCHES)
def test_healthy_points_pass_with_every_node_counted(tmp_path, bench):
    write_points(tmp_path, bench)
    figures = post.operating_check(bench, tmp_path)

    cell = post.load_cell()
    nodes = set(post.cell_nodes(cell, post.BENCH_NETS[bench]).values()) - {"v(vdd)", "v(vss)"}
    assert figures["op_nodes"] == len(nodes) * len(post.OPERATING_POINTS[bench])
    assert figures["op_margin_mv"] == pytest.approx(ALLOWANCE * 1e3)


NEAR_THE_ALLOWANCE = [
    ("v(xdut.sense)", VDD + ALLOWANCE + 1e-3, False),
    ("v(xdut.sense)", VDD + ALLOWANCE - 1e-3, True),
    ("v(xdut.o1p)", -ALLOWANCE - 1e-3, False),
    ("v(xdut.o1p)", -ALLOWANCE + 1e-3, True),
]
NEAR_IDS = ["above_past", "above_inside", "below_past", "below_inside"]


@pytest.mark.parametrize("bench, name", POINT_FILES)
@pytest.mark.parametrize("node, value, inside", NEAR_THE_ALLOWANCE, ids=NEAR_IDS)
def test_check_judges_each_file(tmp_path, bench, name, node, value, inside):
    write_points(tmp_path, bench, {name: {node: value}})
    if inside:
        assert post.operating_check(bench, tmp_path)["op_margin_mv"] == pytest.approx(1.0)
    else:
        with pytest.raises(MeasureError) as failure:
            post.operating_check(bench, tmp_path)
        assert node in str(failure.value) and name in str(failure.value)


@pytest.mark.parametrize("bench, name", POINT_FILES)
def test_post_fails_with_one_line_naming_the_node(tmp_path, capsys, monkeypatch, bench, name):
    value = VDD + ALLOWANCE + 1e-3
    write_points(tmp_path, bench, {name: {"v(xdut.sense)": value}})
    code, output = run_post(bench, tmp_path, capsys, monkeypatch)
    assert code == 1
    assert output.out == ""
    (line,) = output.err.splitlines()
    assert f"v(xdut.sense) at {value:.6g} V" in line and name in line


@pytest.mark.parametrize("bench", ["openloop", "noise", "supply", "pdentry"])
def test_post_prints_the_check(tmp_path, capsys, monkeypatch, bench):
    write_points(tmp_path, bench, {post.OPERATING_POINTS[bench][0]: {"v(xdut.sense)": VDD + ALLOWANCE - 1e-3}})
    if bench == "pdentry":
        entry_traces(tmp_path)
    if bench == "openloop":
        write_gain(tmp_path)
    code, output = run_post(bench, tmp_path, capsys, monkeypatch)
    assert code == 0, output.err
    assert "op_margin_mv = 1\n" in output.out and "op_nodes = " in output.out


@pytest.mark.parametrize("first, second, worst", [(0.3, 0.5, "v(xdut.nbs)"), (0.6, 0.2, "v(xdut.sense)")])
def test_worst_over_both_supply_points_in_both_orders(tmp_path, first, second, worst):
    low = {"v(xdut.sense)": VDD + first}
    high = {"v(xdut.nbs)": -second}
    for changes in ({"supply_pd_low.dat": low, "supply_pd_high.dat": high},
                    {"supply_pd_low.dat": high, "supply_pd_high.dat": low}):
        write_points(tmp_path, "supply", changes)
        with pytest.raises(MeasureError, match=re.escape(worst)):
            post.operating_check("supply", tmp_path)


@pytest.mark.parametrize("bench, name", POINT_FILES)
def test_missing_file_fails(tmp_path, bench, name):
    write_points(tmp_path, bench)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match=name):
        post.operating_check(bench, tmp_path)


@pytest.mark.parametrize("node", ["v(xdut.sense)", "v(xdut.holdb)", "v(outp)", "v(vss)"])
def test_missing_node_fails(tmp_path, node):
    write_points(tmp_path, "noise")
    values = healthy_point("noise", "noise_op.dat")
    del values[node]
    write_point(tmp_path / "noise_op.dat", values)
    with pytest.raises(MeasureError, match="missing"):
        post.operating_check("noise", tmp_path)


def test_replica_nodes_are_required(tmp_path):
    write_points(tmp_path, "openloop")
    values = healthy_point("openloop", "openloop_op.dat")
    del values["v(xrep.pcm)"]
    write_point(tmp_path / "openloop_op.dat", values)
    with pytest.raises(MeasureError, match=r"xrep\.pcm"):
        post.operating_check("openloop", tmp_path)


def garble_point(path, how):
    lines = path.read_text().splitlines()
    if how == "nan":
        words = lines[1].split()
        words[5] = "nan"
        lines[1] = " ".join(words)
    elif how == "text":
        lines[1] = lines[1].replace("e", "x", 3)
    elif how == "short row":
        lines[1] = " ".join(lines[1].split()[:-2])
    elif how == "two rows":
        lines.append(lines[1])
    elif how == "header only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["nan", "text", "short row", "two rows", "header only", "empty"])
@pytest.mark.parametrize("bench, name", [("openloop", "openloop_op.dat"), ("wakeup", "wakeup_start.dat"),
                                         ("supply", "supply_pd_high.dat")])
def test_garbled_file_fails(tmp_path, capsys, monkeypatch, bench, name, how):
    write_points(tmp_path, bench)
    garble_point(tmp_path / name, how)
    with pytest.raises(MeasureError):
        post.operating_check(bench, tmp_path)
    if bench != "wakeup":
        code, output = run_post(bench, tmp_path, capsys, monkeypatch)
        assert code == 1
        assert output.out == ""


def test_rendered_node_list_follows_the_cell():
    cell = post.load_cell()
    replica = ("vgp", "vgn", "rep_p", "rep_n", "vcm", "ibias_rep", "pd", "vdd", "vss")
    nodes = render.operating_point_nodes(cell, [("xdut", post.BENCH_NETS["openloop"]["xdut"]), ("xrep", replica)])
    assert len(nodes) == len(set(nodes))
    assert set(nodes) == set(post.cell_nodes(cell, post.BENCH_NETS["openloop"]).values())

    smaller = dataclasses.replace(cell, devices=[d for d in cell.devices if d.name not in ("rsp", "rsn", "csp", "csn", "mc1")])
    assert "v(xdut.sense)" not in render.operating_point_nodes(smaller, [("xdut", replica)])
    with pytest.raises(render.RenderError, match="8 nets for the 9 ports"):
        render.operating_point_nodes(cell, [("xdut", replica[:-1])])


def test_bench_nets_fit_the_cell():
    cell = post.load_cell()
    for bench in OPAMP_BENCHES:
        post.cell_nodes(cell, post.BENCH_NETS[bench])
    short = {"xdut": post.BENCH_NETS["loop"]["xdut"][:-1]}
    with pytest.raises(MeasureError, match="8 bench nets for 9 ports"):
        post.cell_nodes(cell, short)


# ------------------------------------------------------------------------------
# Logic levels
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, over", [(-1e-4, False), (1e-4, True)], ids=["inside", "past"])
def test_logic_error_near_the_row_limit(tmp_path, offset, over):
    limit_mv = spec_row("logic_levels")["max"]
    error = limit_mv * 1e-3 + offset
    write_points(tmp_path, "supply", {"supply_pd_low.dat": {"v(xdut.holdb)": VDD - error}})
    figure = post.supply(tmp_path)["logic_error_mv"]
    assert figure == pytest.approx(error * 1e3, abs=1e-6)
    assert bool(figure > limit_mv) is over


@pytest.mark.parametrize("low_error, high_error", [(0.05, 0.12), (0.12, 0.05)])
def test_logic_error_takes_the_worst_point_in_both_orders(tmp_path, low_error, high_error):
    write_points(tmp_path, "supply", {
        "supply_pd_low.dat": {"v(xdut.hold)": low_error},
        "supply_pd_high.dat": {"v(xdut.pdb)": high_error},
    })
    assert post.supply(tmp_path)["logic_error_mv"] == pytest.approx(120.0)


@pytest.mark.parametrize("first, second", [(0.03, 0.07), (0.07, 0.03)])
def test_logic_error_takes_the_worst_net_in_both_orders(tmp_path, first, second):
    write_points(tmp_path, "supply", {"supply_pd_low.dat": {"v(xdut.dly)": VDD - first, "v(xdut.pdd)": second}})
    assert post.supply(tmp_path)["logic_error_mv"] == pytest.approx(70.0)


def test_undriven_net_counts_only_with_pd_low(tmp_path):
    write_points(tmp_path, "supply", {"supply_pd_high.dat": {"v(xdut.norm)": VCM}})
    assert post.supply(tmp_path)["logic_error_mv"] == pytest.approx(0.0, abs=1e-9)
    write_points(tmp_path, "supply", {"supply_pd_low.dat": {"v(xdut.norm)": VCM}})
    assert post.supply(tmp_path)["logic_error_mv"] == pytest.approx(VCM * 1e3)


def test_supply_post_prints_the_logic_error(tmp_path, capsys, monkeypatch):
    write_points(tmp_path, "supply", {"supply_pd_low.dat": {"v(xdut.holdb)": 0.983}})
    code, output = run_post("supply", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert "logic_error_mv = 817\n" in output.out
    assert "op_nodes = 50\n" in output.out


def test_rail_error_refuses_garbled_input():
    with pytest.raises(MeasureError):
        measure.rail_error({}, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.rail_error({"v(xdut.hold)": np.inf}, VDD, 0.0)
    with pytest.raises(MeasureError):
        measure.rail_error({"v(xdut.hold)": 0.0}, np.nan, 0.0)


def test_logic_error_needs_every_logic_net(tmp_path):
    write_points(tmp_path, "supply")
    values = healthy_point("supply", "supply_pd_high.dat")
    del values["v(xdut.hold)"]
    write_point(tmp_path / "supply_pd_high.dat", values)
    with pytest.raises(MeasureError, match="missing"):
        post.supply(tmp_path)


# ------------------------------------------------------------------------------
# Power-down entry
# ------------------------------------------------------------------------------

ENTRY_AT   = 20e-9
ENTRY_STEP = 0.1e-9
ENTRY_END  = 1.2e-6
OFFSET     = 0.3


def write_trace(path, vectors):
    names = list(vectors)
    lines = [" ".join(f"{name:<16s}" for name in names)]
    for k in range(len(vectors["time"])):
        lines.append(" ".join(f"{vectors[name][k]: .10e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def entry_run(path, tau, delay, sign=1.0, final=0.0):
    times = np.arange(0.0, ENTRY_END + ENTRY_STEP / 2, ENTRY_STEP)
    pd = np.where(times < ENTRY_AT, 0.0, VDD)
    hold = np.where(times < ENTRY_AT + delay, 0.0, VDD)
    elapsed = np.clip(times - ENTRY_AT, 0.0, None)
    away = OFFSET * np.exp(-elapsed / tau) + final
    write_trace(path, {"time": times, "v(pd)": pd, "v(vcm)": np.full(times.shape, VCM),
                       "v(outp)": VCM - sign * away, "v(outn)": VCM + sign * away, "v(xdut.hold)": hold})


def entry_settle(tau):
    return tau * np.log(OFFSET / (0.01 * VCM))


def entry_traces(folder, low=(40e-9, 0.4e-9), high=(40e-9, 0.4e-9)):
    entry_run(folder / "pdentry_low.dat", *low)
    entry_run(folder / "pdentry_high.dat", *high, sign=-1.0)


def pdentry_case(folder, low=(40e-9, 0.4e-9), high=(40e-9, 0.4e-9)):
    entry_traces(folder, low, high)
    write_points(folder, "pdentry")


@pytest.mark.parametrize("low, high", [(40e-9, 90e-9), (90e-9, 40e-9)])
def test_entry_settle_is_the_slower_run_in_both_orders(tmp_path, low, high):
    pdentry_case(tmp_path, (low, 0.4e-9), (high, 0.4e-9))
    figures = post.pdentry(tmp_path)
    # the edges are steps, so the entry instant is interpolated half a sample early
    assert figures["entry_settle_ns"] == pytest.approx(entry_settle(90e-9) * 1e9, abs=0.2)


@pytest.mark.parametrize("low, high", [(0.4e-9, 1.4e-9), (1.4e-9, 0.4e-9)])
def test_hold_delay_is_the_later_run_in_both_orders(tmp_path, low, high):
    pdentry_case(tmp_path, (40e-9, low), (40e-9, high))
    assert post.pdentry(tmp_path)["hold_ns"] == pytest.approx(1.4, abs=0.11)


@pytest.mark.parametrize("band, settles", [(0.0099, True), (0.0101, False)])
def test_entry_band_edge(tmp_path, band, settles):
    entry_run(tmp_path / "pdentry_low.dat", 40e-9, 0.4e-9, final=band * VCM)
    entry_run(tmp_path / "pdentry_high.dat", 40e-9, 0.4e-9, sign=-1.0)
    write_points(tmp_path, "pdentry")
    figures = post.pdentry(tmp_path)
    window = (ENTRY_END - ENTRY_AT) * 1e9
    assert bool(figures["entry_settle_ns"] < window - 1.0) is settles
    assert figures["entry_held_mv"] == pytest.approx(band * VCM * 1e3, rel=1e-3)


def test_hold_before_pd_fails(tmp_path):
    pdentry_case(tmp_path, high=(40e-9, -2e-9))
    with pytest.raises(MeasureError, match="before pd"):
        post.pdentry(tmp_path)


@pytest.mark.parametrize("name", ["pdentry_low.dat", "pdentry_high.dat"])
def test_entry_run_missing_fails(tmp_path, capsys, monkeypatch, name):
    pdentry_case(tmp_path)
    (tmp_path / name).unlink()
    code, output = run_post("pdentry", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert output.out == ""


@pytest.mark.parametrize("how", ["nan", "text", "header only", "empty"])
def test_entry_run_garbled_fails(tmp_path, how):
    pdentry_case(tmp_path)
    path = tmp_path / "pdentry_high.dat"
    lines = path.read_text().splitlines()
    if how == "nan":
        lines[40] = lines[40].replace(lines[40].split()[3], "nan")
    elif how == "text":
        lines[40] = lines[40].replace("e", "x", 3)
    elif how == "header only":
        lines = lines[:1]
    else:
        lines = []
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        post.pdentry(tmp_path)


# ------------------------------------------------------------------------------
# ngspice on the rendered opamp
# ------------------------------------------------------------------------------

def run_supply_deck(folder, cell, records, extra=()):
    netlist = folder / "opamp.spice"
    netlist.write_text(render.schematic(cell, "cells/opamp/opamp.toml"))
    record = json.loads((records / "network.json").read_text())
    integrator = design.load("cells/integrator/integrator.toml", sizes=record, ports_of=lambda name: cell.ports)
    decks = render.benches(spec.load("specs/receiver.toml"), "specs/receiver.toml",
                           {"opamp": cell, "integrator": integrator}, record)
    title, *body = decks["supply"].splitlines()
    control = body.index(".control")
    body[control:control] = list(extra)
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    (folder / "run.sp").write_text("\n".join([
        title, f".lib {kit} tt", ".param vdd=1.8", ".temp 27", f".include {netlist}", *body]) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_supply_deck_on_the_opamp_passes_the_check(tmp_path, capsys, monkeypatch, network_build):
    run_supply_deck(tmp_path, design.load("cells/opamp/opamp.toml"), network_build)
    code, output = run_post("supply", tmp_path, capsys, monkeypatch)
    assert code == 0, output.err
    assert "op_margin_mv = " in output.out and "op_nodes = 50\n" in output.out


def test_supply_deck_forced_beyond_the_rails_fails_the_check(tmp_path, capsys, monkeypatch, network_build):
    # A 1 ohm path to 2.5 V holds outp 0.7 V above vdd, a point the bench
    # never has in use.
    run_supply_deck(tmp_path, design.load("cells/opamp/opamp.toml"), network_build,
                    ["vforce force 0 2.5", "rforce force outp 1"])
    code, output = run_post("supply", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert output.out == ""
    assert "supply_pd_" in output.err and "v(outp)" in output.err and "beyond the rails" in output.err


# ------------------------------------------------------------------------------
# The integrator's bench
# ------------------------------------------------------------------------------

def integrator_point(network_build, changes=None):
    integrator, opamp = post.load_cell("integrator")
    nodes = post.cell_nodes(integrator, post.BENCH_NETS["trim"], {"opamp": opamp})
    values = {"v(vdd)": VDD, "v(vss)": 0.0}
    values.update((node, VCM) for node in nodes.values() if node not in values)
    values.update(changes or {})
    return values, nodes


def test_trim_bench_checks_the_integrator_and_its_opamp(tmp_path, network_build):
    values, nodes = integrator_point(network_build)
    assert "v(xdut.xopamp.sense)" in values and "v(xdut.sb3p)" in values
    for name in post.OPERATING_POINTS["trim"]:
        write_point(tmp_path / name, values)
    figures = post.operating_check("trim", tmp_path)
    assert figures["op_nodes"] == (len(values) - 2) * len(post.OPERATING_POINTS["trim"])


@pytest.mark.parametrize("node", ["v(xdut.xopamp.nbs)", "v(xdut.sb0n)"])
def test_trim_bench_fails_on_a_nested_node_beyond_the_rails(tmp_path, network_build, node):
    values, _ = integrator_point(network_build)
    for name in post.OPERATING_POINTS["trim"]:
        write_point(tmp_path / name, values)
    bad = dict(values)
    bad[node] = VDD + ALLOWANCE + 1e-3
    write_point(tmp_path / "trim_op_7.dat", bad)
    with pytest.raises(MeasureError, match="trim_op_7.dat"):
        post.operating_check("trim", tmp_path)
