# ------------------------------------------------------------------------------
# test_design.py : device description and schematic rendering
# ------------------------------------------------------------------------------

import re

import pytest

from vireo_sizer import design, render

DESCRIPTION = "cells/opamp/opamp.toml"


def netlist_devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            sizes = dict(re.findall(r"(\w+)=([\d.e+-]+)", line))
            found[words[0][1:]] = sizes
    return found


def test_schematic_holds_every_device():
    opamp = design.load(DESCRIPTION)
    text = render.schematic(opamp, DESCRIPTION)
    devices = netlist_devices(text)
    assert set(devices) == {device.name for device in opamp.devices}
    for device in opamp.devices:
        if device.is_mos:
            assert float(devices[device.name]["w"]) == device.w
            assert int(devices[device.name]["m"]) == device.nf
        assert float(devices[device.name]["l"]) == device.l


def test_schematic_ports_in_order():
    opamp = design.load(DESCRIPTION)
    text = render.schematic(opamp, DESCRIPTION)
    assert ".subckt opamp inp inn outp outn vcm ibias pd vdd vss" in text


def test_topology_as_planned():
    opamp = design.load(DESCRIPTION)
    kinds = {device.kind for device in opamp.devices}
    assert kinds == {"nfet_01v8", "pfet_01v8", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po"}
    for name in ("m1", "m2"):
        assert opamp.device(name).kind == "nfet_01v8"
        assert opamp.device(name).l >= 1.0
    assert opamp.device("mrel").pins["d"] == "ibias"


@pytest.mark.parametrize("kind, length, message", [
    ("nfet_01v8", 0.15, None),
    ("nfet_01v8", 0.14, "below 0.15 um"),
    ("pfet_01v8_lvt", 0.35, None),
    ("pfet_01v8_lvt", 0.34, "below 0.35 um"),
    ("pfet_01v8_lvt", 0.15, "below 0.35 um"),
])
def test_shortest_channel_of_each_kind(kind, length, message):
    entry = {"kind": kind, "pins": {"d": "a", "g": "b", "s": "c", "b": "vdd"}, "w": 1.0, "l": length}
    if message is None:
        assert design._device("case", "mx", entry).model == f"sky130_fd_pr__{kind}"
    else:
        with pytest.raises(design.DesignError, match=message):
            design._device("case", "mx", entry)


@pytest.mark.parametrize("case, message", [
    ("garbled_design.toml", "cannot read"),
    ("bad_width_design.toml", "not one of"),
    ("bad_pins_design.toml", "pins"),
    ("pins_not_a_table_design.toml", "pins 3 but nfet_01v8"),
    ("device_not_a_table_design.toml", "'device' must hold tables"),
    ("no_such_design.toml", "cannot read"),
])
def test_bad_description_fails(case, message):
    with pytest.raises(design.DesignError, match=message):
        design.load(f"tests/cases/{case}")
