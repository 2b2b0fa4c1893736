# ------------------------------------------------------------------------------
# test_sizing_review.py : a review's cases on the model's strips and summing load
# ------------------------------------------------------------------------------

import json

import pytest

from vireo_sizer import design, kit, network, root, sizing

RECORD = "tests/cases/sizing/network.json"


def code15_hot():
    return {point.corner.name: point for point in sizing.ci_points()}["code15_hot"]


# ------------------------------------------------------------------------------
# Opamp strips
# ------------------------------------------------------------------------------

def test_the_nulling_resistor_is_the_kit_resistance_the_loop_bench_draws():
    # The loop bench sets the kit's body coefficients on the opamp's strips,
    # 619.8 Ohm for the nulling strip at code15_hot against 769.7 Ohm flat.
    point, resistor = code15_hot(), kit.resistor()
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    values = sizing.opamp_passives(opamp, point, resistor, kit.mim())
    device = sizing.by_role(opamp, "nulling")[0]
    kit_ohms = resistor.resistance(device.w, device.l, point.corner.res, point.corner.temp) / max(device.m, 1)
    assert values["nulling"] == pytest.approx(kit_ohms, rel=2e-3)


# ------------------------------------------------------------------------------
# Summing node
# ------------------------------------------------------------------------------

def test_the_a1_load_sees_the_summing_node_held_by_its_opamp():
    # With C4 around the summing opamp the node is a virtual ground below
    # about 200 MHz, so each output carries nearly all of a1 (1.857 pF in an
    # ngspice AC run of the rendered load at code15_hot up to 10 MHz, 1.667 pF
    # with 0.28 mS at 100 MHz), not a1 in series with C4 taken to ground.
    record = json.loads((root() / RECORD).read_text())
    point = code15_hot()
    passives = sizing.passives(record, point)
    a1 = network.bank_capacitance(kit.mim(), sizing.bank_of(record, ("load", "a1", "bank")), passives.code,
                                  point.corner.cap, drawn=True)
    assert passives.a1_series >= 0.85 * a1
