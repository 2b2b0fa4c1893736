# ------------------------------------------------------------------------------
# test_openloop.py : gain-bandwidth product and 0 dB crossing
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from vireo_sizer import measure, post
from vireo_sizer.measure import MeasureError

from operating import AC_SWEEP, two_pole, write_gain, write_points

DC, FIRST, SECOND = 2000.0, 100e3, 600e6


def run_post(folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main(["openloop"])
    return code, capsys.readouterr()


def figures_of(text):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in text.splitlines())}


# ------------------------------------------------------------------------------
# Two-pole gain against a hand calculation
# ------------------------------------------------------------------------------

def hand_product(frequency):
    return DC * frequency / math.hypot(1, frequency / FIRST) / math.hypot(1, frequency / SECOND)


def hand_crossing():
    # |A| = 1 is a quadratic in f^2: f^4 / (p1 p2)^2 + f^2 (1 / p1^2 + 1 / p2^2) + 1 - A0^2 = 0
    a, b, c = 1 / (FIRST * SECOND) ** 2, 1 / FIRST ** 2 + 1 / SECOND ** 2, 1 - DC ** 2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def test_two_pole_product_and_crossing_by_hand():
    gain = two_pole(AC_SWEEP, DC, FIRST, SECOND)
    product, deviations = measure.gain_bandwidth(AC_SWEEP, gain, 10e6, (5e6, 20e6), 0.05)
    crossing = measure.last_unity_fall(AC_SWEEP, gain)

    # 199.96 MHz and 190.61 MHz, against a grid step of 5.9%
    assert product == pytest.approx(hand_product(10e6), rel=1e-6)
    assert crossing == pytest.approx(hand_crossing(), rel=3e-4)
    for check, deviation in deviations.items():
        assert deviation == pytest.approx(hand_product(check) / hand_product(10e6) - 1, abs=1e-6)


def test_post_prints_each_figure_once(tmp_path, capsys, monkeypatch):
    write_points(tmp_path, "openloop")
    write_gain(tmp_path, two_pole(AC_SWEEP, DC, FIRST, SECOND))
    code, output = run_post(tmp_path, capsys, monkeypatch)
    assert code == 0, output.err

    lines = [line.partition(" = ")[0] for line in output.out.splitlines()]
    assert len(lines) == len(set(lines))
    figures = figures_of(output.out)
    assert figures["gbw_mhz"] == pytest.approx(hand_product(10e6) / 1e6, rel=1e-5)
    assert figures["ugf_mhz"] == pytest.approx(hand_crossing() / 1e6, rel=3e-4)
    assert figures["gbw_spread_pct"] == pytest.approx(abs(figures["gbw_spread_20mhz_pct"]))


def test_the_last_fall_is_the_crossing():
    s = 1j * AC_SWEEP / 1e9
    gain = two_pole(AC_SWEEP, DC, FIRST, SECOND) / (1 + s / 50 + s ** 2)
    crossings = measure.unity_crossings(AC_SWEEP, gain)
    assert [direction for _, _, direction in crossings] == ["fall", "rise", "fall"]
    assert measure.last_unity_fall(AC_SWEEP, gain) == crossings[-1][0]


# ------------------------------------------------------------------------------
# Spread of |A| f about 10 MHz
# ------------------------------------------------------------------------------

def bent(check, deviation):
    """200 MHz of |A| f, bent in log-log from 10 MHz so that check reads deviation."""
    slope = math.log10(1 + deviation) / math.log10(check / 10e6)
    bend = np.where((AC_SWEEP > 10e6) == (check > 10e6), (AC_SWEEP / 10e6) ** slope, 1.0)
    return 200e6 / (1j * AC_SWEEP) * bend


@pytest.mark.parametrize("check", [5e6, 20e6])
@pytest.mark.parametrize("deviation", [0.049, -0.049, 0.051, -0.051])
def test_spread_just_inside_and_just_past(check, deviation):
    gain = bent(check, deviation)
    if abs(deviation) < 0.05:
        product, deviations = measure.gain_bandwidth(AC_SWEEP, gain, 10e6, (5e6, 20e6), 0.05)
        assert product == pytest.approx(200e6, rel=5e-4)
        assert deviations[check] == pytest.approx(deviation, abs=5e-4)
    else:
        with pytest.raises(MeasureError, match=rf"at {check / 1e6:g} MHz is \{deviation * 100:+.0f}\.0\d% off"):
            measure.gain_bandwidth(AC_SWEEP, gain, 10e6, (5e6, 20e6), 0.05)


def test_spread_past_the_limit_fails_the_post(tmp_path, capsys, monkeypatch):
    write_points(tmp_path, "openloop")
    write_gain(tmp_path, bent(20e6, 0.08))
    code, output = run_post(tmp_path, capsys, monkeypatch)
    assert code == 1 and output.out == ""
    (line,) = output.err.splitlines()
    assert "20 MHz" in line and "beyond 5%" in line


# ------------------------------------------------------------------------------
# Gains without a crossing, missing and garbled files
# ------------------------------------------------------------------------------

def test_a_gain_that_never_falls_through_0_db_fails(tmp_path, capsys, monkeypatch):
    # 10 GHz of product still reads 10.5 dB at 3 GHz
    gain = 10e9 / (1j * AC_SWEEP)
    assert measure.gain_bandwidth(AC_SWEEP, gain, 10e6, (5e6, 20e6), 0.05)[0] == pytest.approx(10e9)
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        measure.last_unity_fall(AC_SWEEP, gain)

    write_points(tmp_path, "openloop")
    write_gain(tmp_path, gain)
    code, output = run_post(tmp_path, capsys, monkeypatch)
    assert code == 1 and output.out == ""
    assert "never falls through 0 dB" in output.err


def test_a_sweep_that_misses_20_mhz_fails():
    frequency = AC_SWEEP[AC_SWEEP < 15e6]
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.gain_bandwidth(frequency, two_pole(frequency), 10e6, (5e6, 20e6), 0.05)


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "nan":
        lines[150] = lines[150].rsplit(" ", 1)[0] + " nan"
    elif how == "short row":
        lines[150] = lines[150].rsplit(" ", 1)[0]
    elif how == "text":
        lines[150] = lines[150].replace("e", "x", 2)
    elif how == "no gain":
        lines[0] = lines[0].replace("gain", "v(outp)")
    elif how == "time scale":
        lines[0] = lines[0].replace("frequency", "time")
    elif how == "header only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("how", ["missing", "nan", "short row", "text", "no gain", "time scale", "header only",
                                 "empty"])
def test_missing_or_garbled_gain_file_fails(tmp_path, capsys, monkeypatch, how):
    write_points(tmp_path, "openloop")
    write_gain(tmp_path)
    if how == "missing":
        (tmp_path / "openloop_gain.dat").unlink()
    else:
        garble(tmp_path / "openloop_gain.dat", how)
    code, output = run_post(tmp_path, capsys, monkeypatch)
    assert code == 1 and output.out == ""
    (line,) = output.err.splitlines()
    assert "openloop_gain.dat" in line
