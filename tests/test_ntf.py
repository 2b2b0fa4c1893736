# ------------------------------------------------------------------------------
# test_ntf.py : NTF synthesis and the ntf stage
# ------------------------------------------------------------------------------

import json

import numpy as np
import pytest

from vireo_sizer import cli
from vireo_sizer.modulator import ntf

PAPER = "specs/paper.toml"


# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order, osr, h_inf", [(4, 16, 2.0), (1, 32, 1.5), (3, 32, 1.5),
                                               (5, 16, 1.5), (8, 16, 3.0)])
def test_peak_gain_is_h_inf_and_poles_inside(order, osr, h_inf):
    result = ntf.synthesize(order, osr, h_inf)
    assert abs(result.max_gain() - h_inf) < 1e-6
    grid = np.linspace(0, np.pi, 200001)
    assert np.max(result.gain(grid)) <= h_inf + 1e-6
    assert np.all(np.abs(result.poles) < 1)
    assert abs(result(1e9) - 1) < 1e-6


def test_order_4_zeros_are_the_optimised_pair():
    result = ntf.synthesize(4, 16, 2.0)
    squares = np.sort(np.angle(result.zeros[np.angle(result.zeros) > 0]) / (np.pi / 16)) ** 2
    expected = [3 / 7 - 2 / 7 * np.sqrt(6 / 5), 3 / 7 + 2 / 7 * np.sqrt(6 / 5)]
    assert squares == pytest.approx(expected, abs=1e-12)
    assert np.allclose(np.abs(result.zeros), 1)


def test_h_inf_of_one_or_less_is_refused():
    for value in (1.0, 0.8):
        with pytest.raises(ntf.NtfError, match="must exceed 1"):
            ntf.synthesize(4, 16, value)


def test_h_inf_just_above_one_is_refused_with_the_least_gain():
    with pytest.raises(ntf.NtfError, match="too close to 1"):
        ntf.synthesize(4, 16, 1.001)


def test_h_inf_out_of_reach_is_refused():
    with pytest.raises(ntf.NtfError, match="out of reach"):
        ntf.synthesize(2, 16, 4.5)


@pytest.mark.parametrize("order", [0, 9, -1])
def test_order_outside_the_supported_range_is_refused(order):
    with pytest.raises(ntf.NtfError, match="not supported"):
        ntf.synthesize(order, 16, 2.0)


def test_order_that_is_not_an_integer_is_refused():
    with pytest.raises(ntf.NtfError, match="integer"):
        ntf.synthesize(4.0, 16, 2.0)


# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

def test_ntf_stage_writes_its_record(build, capsys):
    assert cli.main(["ntf", PAPER]) == 0
    out = capsys.readouterr().out
    assert "max_gain = 2.000000000" in out
    assert f"wrote {build / 'ntf.json'}" in out
    record = json.loads((build / "ntf.json").read_text())
    assert record["spec"] == PAPER and record["modulator"]["h_inf"] == 2.0


def test_out_of_reach_h_inf_names_the_spec(capsys):
    case = "tests/cases/specs/h_inf_out_of_reach.toml"
    assert cli.main(["ntf", case]) == 2
    assert capsys.readouterr().err.startswith(f"vireo-sizer: {case}: h_inf 4.5 is out of reach")
