# ------------------------------------------------------------------------------
# test_layout.py : opamp layout generator and its device check
# ------------------------------------------------------------------------------

import dataclasses
import os
import tempfile
from pathlib import Path

import pytest

from vireo_sizer import cli, design, layout, render
from vireo_sizer.outputs import Outputs

DESCRIPTION = "cells/opamp/opamp.toml"
SMALL = "tests/cases/layout_small_design.toml"


def without(described, name):
    return dataclasses.replace(described, devices=[d for d in described.devices if d.name != name])


def resized(described, name, **sizes):
    devices = [dataclasses.replace(d, **sizes) if d.name == name else d for d in described.devices]
    return dataclasses.replace(described, devices=devices)


def schematic(described):
    return layout.netlist_devices(render.schematic(described, DESCRIPTION, template="opamp/opamp.spice.j2"))


# ------------------------------------------------------------------------------
# Script against schematic
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("path", [DESCRIPTION, SMALL])
def test_script_holds_the_schematic_devices(path):
    described = design.load(path)
    drawn = layout.drawn_devices(layout.script(described))
    assert layout.compare_devices(schematic(described), drawn) == []


def test_device_missing_from_the_layout_fails():
    small = design.load(SMALL)
    drawn = layout.drawn_devices(layout.script(without(small, "mb")))
    assert layout.compare_devices(schematic(small), drawn) == ["mb: in the schematic, not in the layout"]


def test_device_missing_from_the_schematic_fails():
    small = design.load(SMALL)
    drawn = layout.drawn_devices(layout.script(small))
    assert layout.compare_devices(schematic(without(small, "cc")), drawn) == [
        "cc: in the layout, not in the schematic"]


@pytest.mark.parametrize("name, sizes, key", [
    ("mp", {"nf": 12}, "nf"),
    ("mn", {"l": 0.2}, "l"),
    ("rb", {"w": 1.41}, "model"),
    ("cc", {"w": 6.0}, "w"),
])
def test_size_differences_fail(name, sizes, key):
    small = design.load(SMALL)
    drawn = layout.drawn_devices(layout.script(resized(small, name, **sizes)))
    differences = layout.compare_devices(schematic(small), drawn)
    assert differences and all(line.startswith(f"{name}: ") for line in differences)
    assert any(f": {key} " in line for line in differences)


def test_low_vt_device_is_drawn_and_measured_as_such():
    small = design.load(SMALL)
    low_vt = resized(small, "mp", kind="pfet_01v8_lvt", l=0.35)
    drawn = layout.drawn_devices(layout.script(low_vt))
    assert drawn["mp"]["model"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert layout.compare_devices(schematic(low_vt), drawn) == []


def test_low_vt_kind_differing_from_the_schematic_fails():
    small = design.load(SMALL)
    drawn = layout.drawn_devices(layout.script(resized(small, "mp", kind="pfet_01v8_lvt", l=0.35)))
    differences = layout.compare_devices(schematic(resized(small, "mp", l=0.35)), drawn)
    assert differences == ["mp: model sky130_fd_pr__pfet_01v8 in the schematic, sky130_fd_pr__pfet_01v8_lvt in the layout"]


def finger_centres(canvas):
    fingers = {}
    for title, rects in canvas.sections:
        word, name = (title.split() + [""])[:2]
        diffs = [r for r in rects if r.layer in ("ndiff", "pdiff")]
        for poly in rects:
            if poly.layer == "poly" and any(poly.x0 > d.x0 and poly.x1 < d.x1 and poly.y0 < d.y0 for d in diffs):
                fingers.setdefault((word, name), []).append(((poly.x0 + poly.x1) / 2, (poly.y0 + poly.y1) / 2))
    return {key: tuple(sum(axis) / len(points) for axis in zip(*points)) for key, points in fingers.items()}


def test_input_pair_shares_its_centroid():
    canvas = layout.draw(design.load(SMALL))
    centres = finger_centres(canvas)
    assert centres[("device", "mia")] == centres[("device", "mib")]
    assert sum(1 for title, _ in canvas.sections if title.startswith("dummy ")) == 4


def test_unequal_pair_is_placed_without_centroid():
    canvas = layout.draw(resized(design.load(SMALL), "mib", nf=6))
    centres = finger_centres(canvas)
    assert centres[("device", "mia")] != centres[("device", "mib")]
    assert not any(title.startswith("dummy ") for title, _ in canvas.sections)


def test_script_is_deterministic():
    assert layout.script(design.load(DESCRIPTION)) == layout.script(design.load(DESCRIPTION))


# ------------------------------------------------------------------------------
# Descriptions the generator refuses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["garbled_design.toml", "no_such_design.toml"])
def test_bad_description_fails_the_layout_stage(case, capsys):
    assert cli.main(["--design", f"tests/cases/{case}", "layout"]) == 2
    assert "cannot read device description" in capsys.readouterr().err


@pytest.mark.parametrize("name, sizes, message", [
    ("cc", {"w": 30.0}, None),
    ("cc", {"w": 30.5}, "outside"),
    ("cc", {"l": 2.0}, None),
    ("cc", {"l": 1.95}, "outside"),
    ("rb", {"l": 0.66}, None),
    ("rb", {"l": 0.65}, "too short"),
    ("mn", {"w": 1.002}, "grid"),
])
def test_size_limits(name, sizes, message):
    variant = resized(design.load(SMALL), name, **sizes)
    if message is None:
        layout.script(variant)
    else:
        with pytest.raises(layout.LayoutError, match=message):
            layout.script(variant)


def test_bulk_other_than_the_ring_net_fails():
    small = design.load(SMALL)
    moved = resized(small, "mn", pins={**small.device("mn").pins, "b": "out"})
    with pytest.raises(layout.LayoutError, match="substrate"):
        layout.script(moved)


# ------------------------------------------------------------------------------
# Magic runs
# ------------------------------------------------------------------------------

def test_build_writes_a_clean_gds(tmp_path):
    with Outputs(tmp_path) as outputs:
        gds = layout.build(design.load(SMALL), outputs)
        assert not gds.exists()
    assert gds == tmp_path / "gds" / "small.gds" and gds.stat().st_size > 0
    assert (tmp_path / "layout" / "small.mag").is_file()
    assert "vireo drc 0" in (tmp_path / "layout" / "magic.log").read_text()
    assert [path.name for path in tmp_path.iterdir() if path.name.startswith(".")] == []


def test_low_vt_device_passes_magic_drc(tmp_path):
    with Outputs(tmp_path) as outputs:
        gds = layout.build(resized(design.load(SMALL), "mp", kind="pfet_01v8_lvt", l=0.35), outputs)
    assert gds.stat().st_size > 0
    assert "pfetlvt" in (tmp_path / "layout" / "small.tcl").read_text()


def test_port_that_reaches_no_device_keeps_its_pin(tmp_path):
    small = design.load(SMALL)
    floating = dataclasses.replace(small, ports=small.ports + ["spare"])
    with Outputs(tmp_path) as outputs:
        gds = layout.build(floating, outputs)
    assert gds.stat().st_size > 0
    assert "spare" in (tmp_path / "layout" / "small.tcl").read_text()


def magic_script(body):
    return "\n".join(["units internal", "snap internal", "drc off", "load probe -silent", body,
                      "select top cell", "drc style drc(full)", "drc check", "drc catchup",
                      "puts \"vireo drc [drc list count total]\"", "puts \"vireo done\"", "quit -noprompt", ""])


def test_magic_drc_error_fails(tmp_path):
    # two metal1 shapes 0.1 um apart, under the 0.14 um spacing
    body = "box values 0 0 100 100\npaint metal1\nbox values 120 0 220 100\npaint metal1"
    with pytest.raises(layout.LayoutError, match="DRC found"):
        layout.run_magic(magic_script(body), tmp_path, "probe", [])


def test_magic_script_error_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="stopped before the end"):
        layout.run_magic(magic_script("no_such_command"), tmp_path, "probe", [])


def test_missing_output_fails(tmp_path):
    with pytest.raises(layout.LayoutError, match="wrote no"):
        layout.run_magic(magic_script(""), tmp_path, "probe", [tmp_path / "probe.gds"])


# ------------------------------------------------------------------------------
# A failed layout keeps the last good one
# ------------------------------------------------------------------------------

@pytest.fixture
def last_good(build):
    files = {build / "gds" / "opamp.gds": b"last good gds\n", build / "layout" / "opamp.mag": b"last good mag\n"}
    for path, data in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
    return files


def kept(build, files):
    return all(path.read_bytes() == data for path, data in files.items()) and not any(
        path.name.startswith(".staging") for path in build.iterdir())


@pytest.mark.parametrize("command", [["layout"], ["run", "specs/receiver.toml"]])
def test_magic_missing_from_path_keeps_the_last_layout(monkeypatch, tmp_path, capsys, build, last_good,
                                                       command):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main(command) == 2
    err = capsys.readouterr().err
    assert err == "vireo-sizer: cells/opamp/opamp.toml: magic is not on PATH; the layout stage needs Magic 8.3\n"
    assert kept(build, last_good)


def test_magic_that_fails_keeps_the_last_layout(monkeypatch, tmp_path, capsys, build, last_good):
    failing = Path("tests/cases/failing_magic").resolve()
    monkeypatch.setenv("PATH", f"{failing}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    assert cli.main(["layout"]) == 2
    err = capsys.readouterr().err
    assert err.startswith("vireo-sizer: cells/opamp/opamp.toml: magic exited with 3, see ")
    assert err.count("\n") == 1
    assert kept(build, last_good)

    log = Path(err.split(", see ")[1].strip())
    assert log.is_relative_to(tmp_path) and "failing on purpose" in log.read_text()
