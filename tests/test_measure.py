# ------------------------------------------------------------------------------
# test_measure.py : settle search, loop-gain crossing and post scripts
# ------------------------------------------------------------------------------

import dataclasses
import math
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from vireo_sizer import measure, post
from vireo_sizer.measure import MeasureError

from operating import write_points

LINEAR_LOOP = Path("tests/cases/loop_linear")

VCM      = 0.9
IDD_ON   = 1.05e-3
IBIAS    = 20e-6
START    = 100e-9
STEP     = 0.5e-9
END      = 1.4e-6
WINDOW   = END - START


def time_axis():
    return np.arange(0.0, END + STEP / 2, STEP)


def approach(times, initial, final, tau, start=START):
    """Exponential approach from initial to final, beginning at start."""
    elapsed = np.clip(times - start, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


def entry_time(initial, final, bound, tau):
    """Instant after START at which approach() passes bound."""
    return tau * math.log((final - initial) / (final - bound))


def first_sample_after(instant):
    return math.ceil(round(instant / STEP, 6)) * STEP


# ------------------------------------------------------------------------------
# Settle search: tolerance edges
# ------------------------------------------------------------------------------

def test_output_band_just_inside_settles():
    times = time_axis()
    final = VCM * 1.0099
    common = approach(times, 0.5, final, 80e-9)
    held = measure.within("output common mode", common, VCM, 0.01)

    expected = entry_time(0.5, final, VCM * 0.99, 80e-9)
    settle = measure.settle_time(times, [held], START)
    assert settle == pytest.approx(first_sample_after(expected), abs=STEP)
    assert settle < 0.5 * WINDOW


def test_output_band_just_past_reads_window_end():
    times = time_axis()
    common = approach(times, 0.5, VCM * 1.0101, 80e-9)
    held = measure.within("output common mode", common, VCM, 0.01)
    assert measure.settle_time(times, [held], START) == pytest.approx(WINDOW)


def test_band_follows_the_vcm_trace():
    times = time_axis()
    vcm = np.full(times.shape, VCM)
    vcm[times > 600e-9] = VCM * 1.02
    common = np.full(times.shape, VCM)
    held = measure.within("output common mode", common, vcm, 0.01)
    assert measure.settle_time(times, [held], START) == pytest.approx(WINDOW)


def test_current_just_above_ninety_percent_settles():
    times = time_axis()
    final = 0.9001 * IDD_ON
    current = approach(times, 0.0, final, 50e-9)
    held = measure.at_least("vdd current", current, 0.9 * IDD_ON)

    expected = entry_time(0.0, final, 0.9 * IDD_ON, 50e-9)
    settle = measure.settle_time(times, [held], START)
    assert settle == pytest.approx(first_sample_after(expected), abs=STEP)
    assert settle < WINDOW


def test_current_just_below_ninety_percent_reads_window_end():
    times = time_axis()
    current = approach(times, 0.0, 0.8999 * IDD_ON, 50e-9)
    held = measure.at_least("vdd current", current, 0.9 * IDD_ON)
    assert measure.settle_time(times, [held], START) == pytest.approx(WINDOW)


# ------------------------------------------------------------------------------
# Settle search: shapes of the traces
# ------------------------------------------------------------------------------

def test_never_settling_reads_window_end():
    times = time_axis()
    dead = np.zeros(times.shape)
    held = measure.at_least("vdd current", dead, 0.9 * IDD_ON)
    assert measure.settle_time(times, [held], START) == pytest.approx(WINDOW)


def test_true_at_first_then_leaving_reports_last_entry():
    times = time_axis()
    common = np.full(times.shape, VCM)
    ringing = (times > 250e-9) & (times < 420e-9)
    common[ringing] = VCM * 0.95
    held = measure.within("output common mode", common, VCM, 0.01)

    settle = measure.settle_time(times, [held], START)
    assert settle == pytest.approx(first_sample_after(420e-9) - START, abs=STEP)
    assert settle > 300e-9


def test_true_throughout_reads_zero():
    times = time_axis()
    held = np.ones(times.shape, dtype=bool)
    assert measure.settle_time(times, [held], START) == 0.0


def test_samples_before_start_are_ignored():
    times = time_axis()
    held = times >= 40e-9
    assert measure.settle_time(times, [held], START) == 0.0


@pytest.mark.parametrize("output_first", [True, False], ids=["output_first", "current_first"])
def test_later_condition_sets_the_time(output_first):
    times = time_axis()
    early, late = 150e-9, 520e-9
    output_at, current_at = (early, late) if output_first else (late, early)
    output = times >= output_at
    current = times >= current_at

    forward = measure.settle_time(times, [output, current], START)
    backward = measure.settle_time(times, [current, output], START)
    assert forward == backward == pytest.approx(first_sample_after(late) - START, abs=STEP)


def test_one_condition_false_at_the_end_reads_window_end():
    times = time_axis()
    settled = times >= 200e-9
    dropped = times < 1.3e-6
    assert measure.settle_time(times, [settled, dropped], START) == pytest.approx(WINDOW)


# ------------------------------------------------------------------------------
# Settle search: missing or garbled input
# ------------------------------------------------------------------------------

def test_empty_arrays_fail():
    with pytest.raises(MeasureError):
        measure.settle_time([], [np.array([], dtype=bool)], 0.0)


def test_unequal_lengths_fail():
    times = time_axis()
    with pytest.raises(MeasureError):
        measure.settle_time(times, [np.ones(len(times) - 1, dtype=bool)], START)
    with pytest.raises(MeasureError):
        measure.within("output common mode", np.full(5, VCM), np.full(4, VCM), 0.01)


def test_non_monotonic_time_fails():
    times = time_axis()
    times[10], times[11] = times[11], times[10]
    with pytest.raises(MeasureError):
        measure.settle_time(times, [np.ones(times.shape, dtype=bool)], START)


def test_repeated_time_fails():
    times = time_axis()
    times[11] = times[10]
    with pytest.raises(MeasureError):
        measure.settle_time(times, [np.ones(times.shape, dtype=bool)], START)


def test_nan_fails():
    times = time_axis()
    common = np.full(times.shape, VCM)
    common[300] = np.nan
    with pytest.raises(MeasureError):
        measure.within("output common mode", common, VCM, 0.01)
    times[5] = np.nan
    with pytest.raises(MeasureError):
        measure.settle_time(times, [np.ones(times.shape, dtype=bool)], START)
    with pytest.raises(MeasureError):
        measure.at_least("vdd current", np.full(3, IDD_ON), np.nan)


def test_no_condition_fails():
    with pytest.raises(MeasureError):
        measure.settle_time(time_axis(), [], START)


def test_non_boolean_condition_fails():
    times = time_axis()
    with pytest.raises(MeasureError):
        measure.settle_time(times, [np.ones(times.shape)], START)


def test_start_outside_the_trace_fails():
    times = time_axis()
    held = np.ones(times.shape, dtype=bool)
    for start in (-1e-9, times[-1], times[-1] + 1e-9, np.nan):
        with pytest.raises(MeasureError):
            measure.settle_time(times, [held], start)


def test_falling_edge_is_interpolated_and_required():
    times = time_axis()
    pd = np.where(times < 100e-9, 1.8, 0.0)
    assert measure.falling_edge(times, pd, 0.9) == pytest.approx(99.75e-9)
    with pytest.raises(MeasureError):
        measure.falling_edge(times, np.full(times.shape, 1.8), 0.9)


# ------------------------------------------------------------------------------
# Crossing search
# ------------------------------------------------------------------------------

def frequency_axis(start=1e5, stop=3e9, per_decade=100):
    decades = math.log10(stop / start)
    return np.logspace(math.log10(start), math.log10(stop), int(round(decades * per_decade)) + 1)


def two_pole(frequency, gain, first, second):
    s = 1j * np.asarray(frequency)
    return gain / ((1 + s / first) * (1 + s / second))


def two_pole_margin(gain, first, second):
    magnitude = lambda f: gain / math.hypot(1, f / first) / math.hypot(1, f / second) - 1
    crossing = brentq(magnitude, first, 1e12, xtol=1e-6, rtol=1e-14)
    return 180 - math.degrees(math.atan(crossing / first)) - math.degrees(math.atan(crossing / second)), crossing


@pytest.mark.parametrize("second", [150e6, 300e6, 1e9])
def test_two_pole_margin_matches_analysis(second):
    frequency = frequency_axis()
    gain = two_pole(frequency, 1000, 200e3, second)
    margin, unity = measure.phase_margin(frequency, gain)

    expected_margin, expected_unity = two_pole_margin(1000, 200e3, second)
    assert margin == pytest.approx(expected_margin, abs=0.05)
    assert unity == pytest.approx(expected_unity, rel=1e-3)


def test_margin_below_and_above_55_degrees():
    frequency = frequency_axis()
    low = brentq(lambda p: two_pole_margin(1000, 200e3, p)[0] - 54.9, 10e6, 10e9)
    high = brentq(lambda p: two_pole_margin(1000, 200e3, p)[0] - 55.1, 10e6, 10e9)
    assert measure.phase_margin(frequency, two_pole(frequency, 1000, 200e3, low))[0] < 55
    assert measure.phase_margin(frequency, two_pole(frequency, 1000, 200e3, high))[0] > 55


def test_no_crossing_fails():
    frequency = frequency_axis()
    with pytest.raises(MeasureError, match="0 unity crossings"):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 200e3, 300e6))
    with pytest.raises(MeasureError, match="0 unity crossings"):
        measure.phase_margin(frequency, two_pole(frequency, 1e9, 1e12, 1e13))


def test_loop_without_dc_path_gives_two_crossings_and_fails():
    frequency = frequency_axis(start=1e3)
    s = 1j * frequency
    feedback = s * 2 * math.pi * 150e-9 / (1 + s * 2 * math.pi * 150e-9)
    gain = two_pole(frequency, 1000, 200e3, 300e6) * feedback
    assert [direction for _, _, direction in measure.unity_crossings(frequency, gain)] == ["rise", "fall"]
    with pytest.raises(MeasureError, match="2 unity crossings"):
        measure.phase_margin(frequency, gain)


def test_peak_past_crossover_fails():
    frequency = frequency_axis()
    s = 1j * frequency / 1e9
    resonance = 1 / (1 + s / 50 + s ** 2)
    gain = two_pole(frequency, 1000, 200e3, 300e6) * resonance
    assert [direction for _, _, direction in measure.unity_crossings(frequency, gain)] == ["fall", "rise", "fall"]
    with pytest.raises(MeasureError, match="3 unity crossings"):
        measure.phase_margin(frequency, gain)


def test_single_rising_crossing_fails():
    frequency = frequency_axis()
    with pytest.raises(MeasureError, match="rising"):
        measure.phase_margin(frequency, 1j * frequency / 1e7)


def test_crossing_search_rejects_garbled_input():
    frequency = frequency_axis()
    gain = two_pole(frequency, 1000, 200e3, 300e6)

    with pytest.raises(MeasureError):
        measure.phase_margin([], [])
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[:-1], gain)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], gain)
    with pytest.raises(MeasureError):
        measure.phase_margin(-frequency[::-1], gain)

    broken = gain.copy()
    broken[40] = complex(np.nan, 0)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, broken)

    zero = gain.copy()
    zero[40] = 0
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, zero)


# ------------------------------------------------------------------------------
# Tian's combination of the two probe runs
# ------------------------------------------------------------------------------

def probe_runs(frequency, forward, entry, source):
    """Both probe runs of a loop whose driving side is a controlled source
    (gain forward, impedance source) and whose entry side is a passive
    impedance entry. The n side is driven in antiphase."""
    vx = 1 / (1 + forward + source / entry)
    voltage = {"vx_p": vx, "vy_p": vx - 1, "ix_p": vx / entry}
    voltage["iy_p"] = -voltage["ix_p"]

    ix = 1 / (1 + entry * (1 + forward) / source)
    v = entry * ix
    current = {"vx_p": v, "vy_p": v, "ix_p": ix, "iy_p": 1 - ix}

    for run in (voltage, current):
        for key in list(run):
            run[key] = np.broadcast_to(np.asarray(run[key], dtype=complex), frequency.shape)
            run[key.replace("_p", "_n")] = -run[key]
    return voltage, current


def test_tian_recovers_the_return_ratio():
    frequency = frequency_axis()
    s = 2j * np.pi * frequency
    forward = 2000 / (1 + s / (2 * np.pi * 150e3))
    entry = 1 / (s * 3e-12 + 1 / 50e3)
    source = 300 + s * 2e-9
    voltage, current = probe_runs(frequency, forward, entry, source)

    gain = measure.differential_loop_gain(voltage, current)
    expected = forward * entry / (entry + source)
    assert np.allclose(gain, expected, rtol=1e-10, atol=0)


def test_tian_rejects_missing_or_garbled_runs():
    frequency = frequency_axis()
    voltage, current = probe_runs(frequency, 100.0, 1e4, 100.0)

    incomplete = {key: value for key, value in voltage.items() if key != "iy_n"}
    with pytest.raises(MeasureError, match="iy_n"):
        measure.differential_loop_gain(incomplete, current)

    short = dict(current, ix_p=current["ix_p"][:-3])
    with pytest.raises(MeasureError):
        measure.differential_loop_gain(voltage, short)

    broken = dict(voltage, vy_p=np.where(frequency > 1e8, np.nan, voltage["vy_p"]))
    with pytest.raises(MeasureError):
        measure.differential_loop_gain(broken, current)


# ------------------------------------------------------------------------------
# Loop post script on an ngspice run of a linear loop
# ------------------------------------------------------------------------------

def linear_loop_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    forward = 2 * 500 / (1 + s * 1e3 * 795.77e-12)
    entry = 1 / (1 / 120e3 + s * 1e-12 + 1 / (1 / (s * 2.5e-12) + 60e3))
    feedback = 60e3 / (60e3 + 1 / (s * 2.5e-12))
    return forward * entry / (entry + 200) * feedback


def test_loop_post_on_the_linear_case():
    figures = post.loop(LINEAR_LOOP)

    frequency = np.logspace(5, math.log10(3e9), 200001)
    margin, unity = measure.phase_margin(frequency, linear_loop_gain(frequency))
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=2e-3)


def test_wrdata_reader_pairs_complex_columns():
    scale, vectors = post.read_wrdata(LINEAR_LOOP / "loop_voltage.dat")
    assert scale == "frequency"
    assert vectors["frequency"].dtype == float
    assert np.iscomplexobj(vectors["v(outp)"])
    assert set(post.PROBE_VECTORS.values()) <= set(vectors)


def copy_case(folder):
    for name in ("loop_voltage.dat", "loop_current.dat"):
        (folder / name).write_text((LINEAR_LOOP / name).read_text())
    write_points(folder, "loop")


def garble(path, how):
    lines = path.read_text().splitlines()
    if how == "nan":
        words = lines[30].split()
        words[3] = "nan"
        lines[30] = " ".join(words)
    elif how == "short row":
        lines[30] = " ".join(lines[30].split()[:-2])
    elif how == "text":
        lines[30] = lines[30].replace("e", "x", 3)
    elif how == "header only":
        lines = lines[:1]
    elif how == "empty":
        lines = []
    elif how == "vector missing":
        lines = [" ".join(line.split()[:-4]) for line in lines]
    path.write_text("\n".join(lines) + "\n")


def run_post(bench, folder, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main([bench])
    return code, capsys.readouterr()


def test_loop_post_prints_figures(tmp_path, capsys, monkeypatch):
    copy_case(tmp_path)
    code, output = run_post("loop", tmp_path, capsys, monkeypatch)
    assert code == 0
    assert "pm_deg = " in output.out and "ugf_mhz = " in output.out


def test_loop_post_fails_on_different_grids(tmp_path, capsys, monkeypatch):
    copy_case(tmp_path)
    path = tmp_path / "loop_current.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-5]) + "\n")
    code, output = run_post("loop", tmp_path, capsys, monkeypatch)
    assert code != 0
    assert " = " not in output.out


def test_post_fails_without_a_run_folder(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["loop"]) != 0
    code, output = run_post("loop", tmp_path / "absent", capsys, monkeypatch)
    assert code != 0
    assert " = " not in output.out


def test_post_command_exits_non_zero(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH="src")
    result = subprocess.run([sys.executable, "-m", "vireo_sizer.post", "loop"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert result.stdout == ""


# ------------------------------------------------------------------------------
# Wake-up post script on written traces
# ------------------------------------------------------------------------------

def write_wrdata(path, vectors):
    names = list(vectors)
    length = len(next(iter(vectors.values())))
    lines = [" ".join(f"{name:<16s}" for name in names)]
    for k in range(length):
        lines.append(" ".join(f"{value[k]: .8e}" for value in vectors.values()))
    path.write_text("\n".join(lines) + "\n")


PROBE_AT = 410e-9
PROBE_V  = 10e-3
R1C1     = 150e-9
WAKE_END = PROBE_AT + 150e-9


PD_EDGE  = 0.1e-9
RELEASED = START + PD_EDGE / 2


def wakeup_case(folder, alive=True, end=WAKE_END, op_current=IDD_ON, ramp=1.0, probe_at=PROBE_AT, drift=0.0,
                hold_at=START + 60e-9, output_shift=None, point=None):
    """Wake-up files of the deck's form, pd falling from START over the deck's 0.1 ns edge.

    hold_at is when the input holds let go (None: never), output_shift a pair
    (instant, volts) moving the output common mode from then on, and point
    changes to the operating-point files by file.
    """
    times = np.union1d(np.arange(0.0, end + STEP / 2, STEP), [START + PD_EDGE])
    pd = np.interp(times, [0.0, START, START + PD_EDGE, end], [1.8, 1.8, 0.0, 0.0])
    if alive:
        output = approach(times, 0.2, VCM, 15e-9, START + 50e-9)
        output[times < START + 50e-9] = VCM
        ground = approach(times, 0.4, VCM, 25e-9, START + 50e-9)
        ground[times < START + 50e-9] = VCM
        supply = approach(times, 0.0, IDD_ON, 20e-9)
        bias = np.where(times < START, 0.0, IBIAS)
    else:
        output = np.full(times.shape, VCM)
        ground = np.full(times.shape, VCM)
        supply = np.full(times.shape, 2e-9)
        bias = np.zeros(times.shape)
    hold = np.full(times.shape, 1.8) if hold_at is None else np.where(times < hold_at, 1.8, 0.0)
    if output_shift:
        output = output + np.where(times >= output_shift[0], output_shift[1], 0.0)

    # differential ramps after the probe step: the reference integrator's, and
    # the cell's at ramp times it, on top of an offset drift from the window on
    reference = -2 * PROBE_V / R1C1 * np.clip(times - probe_at, 0.0, None)
    differential = ramp * reference + drift * np.clip(times - (probe_at - 200e-9), 0.0, None)
    write_wrdata(folder / "wakeup.dat", {
        "time": times, "v(pd)": pd, "v(vcm)": np.full(times.shape, VCM),
        "v(outp)": output + differential / 2, "v(outn)": output - differential / 2,
        "v(vgp)": ground, "v(vgn)": ground, "i(vidd)": supply, "i(vibias)": bias,
        "v(routp)": VCM + reference / 2, "v(routn)": VCM - reference / 2, "v(xdut.hold)": hold,
    })
    operating = {"vdd": [1.8], "i(vidd)": [op_current], "i(vibias)": [IBIAS if alive else 0.0],
                 "ibias_ref": [IBIAS], "probe_at": [probe_at]}
    operating.update((point or {}).pop("wakeup_op.dat", {}))
    write_wrdata(folder / "wakeup_op.dat", operating)
    write_points(folder, "wakeup", point)
    return times


def trace_length(times):
    return (times[-1] - RELEASED) * 1e9


def test_wakeup_post_on_a_live_trace(tmp_path):
    wakeup_case(tmp_path)
    figures = post.wakeup(tmp_path)

    ground_entry = 50e-9 + entry_time(0.4, VCM, VCM * 0.99, 25e-9)
    assert figures["vg_settle_ns"] == pytest.approx(ground_entry * 1e9, abs=1.0)
    assert figures["settle_ns"] == pytest.approx(figures["vg_settle_ns"], abs=1.0)
    assert figures["idd_on_ma"] == pytest.approx(IDD_ON * 1e3)


def test_wakeup_post_on_a_dead_opamp_reads_window_end(tmp_path):
    times = wakeup_case(tmp_path, alive=False, op_current=1e-9, ramp=0.0)
    figures = post.wakeup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(trace_length(times))
    assert figures["vg_settle_ns"] == pytest.approx(trace_length(times))


def test_wakeup_post_needs_a_long_window(tmp_path):
    short = RELEASED + post.WAKEUP_WINDOW_S - 0.5e-9
    wakeup_case(tmp_path, probe_at=short, end=short + 150e-9)
    with pytest.raises(MeasureError, match="window"):
        post.wakeup(tmp_path)


def test_wakeup_window_just_long_enough(tmp_path):
    probe_at = RELEASED + post.WAKEUP_WINDOW_S + 0.5e-9
    wakeup_case(tmp_path, probe_at=probe_at, end=probe_at + 150e-9)
    assert post.wakeup(tmp_path)["settle_ns"] < 250


def wakeup_row_limit():
    limits = tomllib.loads(Path("signoff/integrator.limits.toml").read_text())
    (row,) = [row for row in limits["spec"] if row["name"] == "wakeup"]
    return row["max"]


def test_wakeup_window_outlasts_the_row():
    # A live cell that never settles reads at least the window's length,
    # which must fail the row by itself.
    assert post.WAKEUP_WINDOW_S * 1e9 > wakeup_row_limit()


def test_wakeup_waits_for_the_input_holds(tmp_path):
    wakeup_case(tmp_path, hold_at=RELEASED + 330e-9)
    figures = post.wakeup(tmp_path)
    assert figures["settle_ns"] == pytest.approx(330.0, abs=1.0)
    assert figures["settle_ns"] > wakeup_row_limit()


def test_wakeup_holds_that_never_let_go_read_the_trace(tmp_path):
    times = wakeup_case(tmp_path, hold_at=None)
    assert post.wakeup(tmp_path)["settle_ns"] == pytest.approx(trace_length(times))


@pytest.mark.parametrize("shift, settled", [(8.9e-3, True), (9.1e-3, False), (-9.1e-3, False)])
def test_wakeup_reads_the_common_mode_to_the_trace_end(tmp_path, shift, settled):
    # the output common mode leaves vcm after the probe step, by just inside
    # and just past the 1% band
    times = wakeup_case(tmp_path, output_shift=(PROBE_AT + 60e-9, shift))
    figures = post.wakeup(tmp_path)
    assert bool(figures["settle_ns"] < 250) is settled
    if not settled:
        assert figures["settle_ns"] == pytest.approx(trace_length(times))


@pytest.mark.parametrize("node", ["v(outp)", "v(vgn)"])
@pytest.mark.parametrize("offset, steady", [(17.5e-3, True), (18.5e-3, False), (-18.5e-3, False)])
def test_wakeup_steady_point_must_meet_the_bands(tmp_path, node, offset, steady):
    # one node of a pair moves its common mode by half the offset, so 18 mV
    # on one node is the 9 mV band on the pair
    times = wakeup_case(tmp_path, point={"wakeup_pd_low.dat": {node: VCM + offset}})
    figures = post.wakeup(tmp_path)
    assert figures["steady"] == int(steady)
    assert bool(figures["settle_ns"] < trace_length(times) - 1.0) is steady


@pytest.mark.parametrize("fraction, steady", [(0.91, True), (0.89, False)])
def test_wakeup_steady_bias_current(tmp_path, fraction, steady):
    wakeup_case(tmp_path, point={"wakeup_op.dat": {"i(vibias)": [fraction * IBIAS]}})
    assert post.wakeup(tmp_path)["steady"] == int(steady)


def test_wakeup_without_the_hold_trace_fails(tmp_path):
    wakeup_case(tmp_path)
    text = (tmp_path / "wakeup.dat").read_text().splitlines()
    header = text[0].split()
    column = header.index("v(xdut.hold)")
    rows = [" ".join(word for k, word in enumerate(line.split()) if k != column) for line in text]
    (tmp_path / "wakeup.dat").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="hold"):
        post.wakeup(tmp_path)


def test_wakeup_with_a_garbled_steady_point_fails(tmp_path):
    wakeup_case(tmp_path)
    (tmp_path / "wakeup_pd_low.dat").write_text("v(vdd) v(outp)\n1.8 not-a-number\n")
    with pytest.raises(MeasureError):
        post.wakeup(tmp_path)


def test_wakeup_post_needs_the_probe_ramp(tmp_path):
    wakeup_case(tmp_path, end=PROBE_AT + 100e-9)
    with pytest.raises(MeasureError, match="after the probe step"):
        post.wakeup(tmp_path)


@pytest.mark.parametrize("ramp, alive", [(0.0, False), (-1.0, False), (0.76, False), (0.89, False),
                                         (0.91, True), (1.09, True), (1.11, False)])
def test_wakeup_reads_window_end_unless_the_integrator_ramps(tmp_path, ramp, alive):
    times = wakeup_case(tmp_path, ramp=ramp)
    figures = post.wakeup(tmp_path)
    assert bool(figures["settle_ns"] < trace_length(times) - 1.0) is alive
    assert figures["ramp_ratio"] == pytest.approx(ramp, abs=1e-3)


def test_ramp_check_limits_in_both_orders():
    assert measure.ramps_as_expected(-0.91, -1.0, 0.9, 1.1)[0]
    assert not measure.ramps_as_expected(-0.89, -1.0, 0.9, 1.1)[0]
    assert measure.ramps_as_expected(1.09, 1.0, 0.9, 1.1)[0]
    assert not measure.ramps_as_expected(1.11, 1.0, 0.9, 1.1)[0]
    with pytest.raises(MeasureError):
        measure.ramps_as_expected(1.0, 0.0, 0.9, 1.1)


@pytest.mark.parametrize("drift", [-0.5e5, 0.5e5])
def test_offset_drift_does_not_move_the_ramp_ratio(tmp_path, drift):
    # 0.5e5 V/s is about the ramp of a 4 mV input offset through R1 C1
    wakeup_case(tmp_path, drift=drift)
    assert post.wakeup(tmp_path)["ramp_ratio"] == pytest.approx(1.0, abs=1e-3)


def test_slope_needs_samples():
    times = np.arange(0.0, 1e-6, 1e-9)
    assert measure.slope(times, 3.0 * times, 1e-7, 2e-7) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="fewer than 3"):
        measure.slope(times, times, 2e-7, 2.005e-7)


def test_unknown_bench_is_refused(capsys):
    assert post.main(["offset"]) == 2
    assert " = " not in capsys.readouterr().out


# ------------------------------------------------------------------------------
# Common-mode step post script on written traces
# ------------------------------------------------------------------------------

STEP_AT = 50e-9


def cmstep_case(folder, tau=5e-9, excursion=4e-3, end=450e-9, final_shift=0.0):
    times = np.arange(0.0, end + STEP / 2, STEP)
    step = np.where(times < STEP_AT, 0.0, 1.0)
    common = np.full(times.shape, VCM + 3e-3)
    after = times >= STEP_AT
    decay = np.exp(-(times[after] - STEP_AT) / tau)
    common[after] = VCM + 3e-3 + final_shift + excursion * decay
    write_wrdata(folder / "cmstep.dat", {
        "time": times, "v(step)": step, "v(vcm)": np.full(times.shape, VCM),
        "v(outp)": common, "v(outn)": common,
    })
    write_points(folder, "cmstep")


def test_cmstep_post_reads_settling_and_peak(tmp_path):
    cmstep_case(tmp_path)
    figures = post.cmstep(tmp_path)
    # 4 mV decaying into a 2 mV band: tau ln 2 after the step
    assert figures["cm_settle_ns"] == pytest.approx(5.0 * np.log(2.0), abs=STEP * 1e9 * 1.5)
    assert figures["cm_peak_mv"] == pytest.approx(4.0, abs=0.05)
    assert figures["cm_error_mv"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("excursion, settle_ns", [(1.9e-3, 0.0), (2.1e-3, 100.0)])
def test_cmstep_band_edge(tmp_path, excursion, settle_ns):
    times = np.arange(0.0, 450e-9 + STEP / 2, STEP)
    common = np.where((times >= STEP_AT) & (times < STEP_AT + 100e-9), VCM + excursion, VCM)
    write_wrdata(tmp_path / "cmstep.dat", {
        "time": times, "v(step)": np.where(times < STEP_AT, 0.0, 1.0), "v(vcm)": np.full(times.shape, VCM),
        "v(outp)": common, "v(outn)": common,
    })
    assert post.cmstep(tmp_path)["cm_settle_ns"] == pytest.approx(settle_ns, abs=STEP * 1e9 * 1.5)


def test_cmstep_post_without_a_step_fails(tmp_path):
    cmstep_case(tmp_path)
    text = (tmp_path / "cmstep.dat").read_text().splitlines()
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[1] = "0.0"
    (tmp_path / "cmstep.dat").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasureError, match="falling edge"):
        post.cmstep(tmp_path)


# ------------------------------------------------------------------------------
# Power-down logic post script on written traces
# ------------------------------------------------------------------------------

LOGIC_AT    = 5e-9
LOGIC_RISE  = 50e-12
LOGIC_STEP  = 10e-12
LOGIC_END   = 45e-9
LOGIC_EDGE  = 0.2e-9
PD_CROSSES  = LOGIC_AT + LOGIC_RISE / 2
LOGIC_DELAY = {"pdb": 0.2e-9, "dly": 0.7e-9, "pdd": 1.1e-9, "hold": 0.4e-9, "holdb": 0.15e-9}


def entry_row_limit():
    rows = tomllib.loads(Path("signoff/integrator.toml").read_text())["spec"]
    (row,) = [row for row in rows if row["name"] == "entry_logic"]
    return row["max"]


def ramp(times, start, end, at, width=LOGIC_EDGE):
    """Linear edge from start to end, through the midpoint at `at`."""
    fraction = np.clip((times - at) / width + 0.5, 0.0, 1.0)
    return start + (end - start) * fraction


def pdlogic_case(folder, delays=None, end=LOGIC_END, traces=None):
    """pdlogic.dat with each net's edge at its delay after pd; None never switches."""
    times = np.arange(0.0, end + LOGIC_STEP / 2, LOGIC_STEP)
    vectors = {"time": times, "v(vdd)": np.full(times.shape, 1.8),
               "v(pd)": ramp(times, 0.0, 1.8, PD_CROSSES, LOGIC_RISE)}
    for net, delay in (LOGIC_DELAY | (delays or {})).items():
        low, high = (1.8, 0.0) if post.PD_HIGH_RAIL[net] == "vss" else (0.0, 1.8)
        vectors[f"v(xdut.{net})"] = np.full(times.shape, low) if delay is None else ramp(times, low, high, PD_CROSSES + delay)
    vectors["v(xdut.norm)"] = np.where(times < PD_CROSSES, 1.8, VCM)
    vectors |= {name: trace(times) for name, trace in (traces or {}).items()}
    write_wrdata(folder / "pdlogic.dat", vectors)
    write_points(folder, "pdlogic")
    return times


def test_pdlogic_reads_every_driven_net(tmp_path):
    pdlogic_case(tmp_path)
    figures = post.pdlogic(tmp_path)
    for net, delay in LOGIC_DELAY.items():
        assert figures[f"entry_{net}_ns"] == pytest.approx(delay * 1e9, abs=1e-6)
    assert figures["entry_logic_ns"] == pytest.approx(1.1, abs=1e-6)
    assert "entry_norm_ns" not in figures


@pytest.mark.parametrize("offset, over", [(-0.01e-9, False), (0.01e-9, True)], ids=["inside", "past"])
def test_entry_logic_near_the_row_limit(tmp_path, offset, over):
    limit_ns = entry_row_limit()
    pdlogic_case(tmp_path, {"dly": limit_ns * 1e-9 + offset})
    figure = post.pdlogic(tmp_path)["entry_logic_ns"]
    assert figure == pytest.approx(limit_ns + offset * 1e9, abs=1e-6)
    assert bool(figure > limit_ns) is over


@pytest.mark.parametrize("pdb, hold", [(3e-9, 1.5e-9), (1.5e-9, 3e-9)])
def test_entry_logic_takes_the_later_net_in_both_orders(tmp_path, pdb, hold):
    pdlogic_case(tmp_path, {"pdb": pdb, "hold": hold})
    figures = post.pdlogic(tmp_path)
    assert figures["entry_logic_ns"] == pytest.approx(3.0, abs=1e-6)
    assert figures["entry_pdb_ns"] == pytest.approx(pdb * 1e9, abs=1e-6)
    assert figures["entry_hold_ns"] == pytest.approx(hold * 1e9, abs=1e-6)


@pytest.mark.parametrize("net", sorted(LOGIC_DELAY))
def test_net_that_never_switches_reads_the_trace_end(tmp_path, net):
    times = pdlogic_case(tmp_path, {net: None})
    figures = post.pdlogic(tmp_path)
    window_ns = (times[-1] - PD_CROSSES) * 1e9
    assert figures[f"entry_{net}_ns"] == pytest.approx(window_ns, abs=1e-6)
    assert figures["entry_logic_ns"] == pytest.approx(window_ns, abs=1e-6)
    assert figures["entry_logic_ns"] > entry_row_limit()


def test_net_already_at_its_pd_high_level_reads_the_trace_end(tmp_path):
    times = pdlogic_case(tmp_path, traces={"v(xdut.hold)": lambda times: np.full(times.shape, 1.8)})
    assert post.pdlogic(tmp_path)["entry_hold_ns"] == pytest.approx((times[-1] - PD_CROSSES) * 1e9, abs=1e-6)


def test_net_that_falls_back_reads_the_trace_end(tmp_path):
    times = pdlogic_case(tmp_path, traces={
        "v(xdut.pdb)": lambda times: ramp(times, 1.8, 0.0, PD_CROSSES + 0.2e-9) + ramp(times, 0.0, 1.8, 20e-9)})
    assert post.pdlogic(tmp_path)["entry_pdb_ns"] == pytest.approx((times[-1] - PD_CROSSES) * 1e9, abs=1e-6)


def test_a_glitch_counts_from_the_last_crossing(tmp_path):
    pdlogic_case(tmp_path, traces={"v(xdut.pdd)": lambda times: (
        ramp(times, 0.0, 1.8, PD_CROSSES + 0.5e-9) - ramp(times, 0.0, 1.8, PD_CROSSES + 1.5e-9)
        + ramp(times, 0.0, 1.8, PD_CROSSES + 4e-9))})
    assert post.pdlogic(tmp_path)["entry_pdd_ns"] == pytest.approx(4.0, abs=1e-6)


def test_floating_norm_is_not_read(tmp_path):
    pdlogic_case(tmp_path, traces={"v(xdut.norm)": lambda times: np.where(times < PD_CROSSES, 1.8, 0.4)})
    assert post.pdlogic(tmp_path)["entry_logic_ns"] == pytest.approx(1.1, abs=1e-6)


def test_pdlogic_window_outlasts_the_row():
    assert post.PDLOGIC_WINDOW_S * 1e9 > entry_row_limit()


def test_pdlogic_needs_the_window(tmp_path):
    pdlogic_case(tmp_path, end=PD_CROSSES + post.PDLOGIC_WINDOW_S - 1e-9)
    with pytest.raises(MeasureError, match="needed"):
        post.pdlogic(tmp_path)


def test_pdlogic_needs_a_pd_edge(tmp_path):
    pdlogic_case(tmp_path, traces={"v(pd)": lambda times: np.zeros(times.shape)})
    with pytest.raises(MeasureError, match="rising edge"):
        post.pdlogic(tmp_path)


def test_pdlogic_needs_a_rail_for_every_driven_net(tmp_path):
    pdlogic_case(tmp_path)
    cell = post.load_cell()
    grown = dataclasses.replace(cell, logic_nets=[*cell.logic_nets, "tail"])
    with pytest.raises(MeasureError, match="no pd-high rail known for tail"):
        post.pdlogic(tmp_path, grown)


@pytest.mark.parametrize("vector", ["v(xdut.hold)", "v(pd)", "v(vdd)"])
def test_pdlogic_post_fails_on_a_missing_vector(tmp_path, capsys, monkeypatch, vector):
    pdlogic_case(tmp_path)
    path = tmp_path / "pdlogic.dat"
    rows = [line.split() for line in path.read_text().splitlines()]
    column = rows[0].index(vector)
    path.write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    code, output = run_post("pdlogic", tmp_path, capsys, monkeypatch)
    assert code == 1
    assert output.out == ""
    assert f"missing {vector}" in output.err


def test_pdlogic_post_prints_figures(tmp_path, capsys, monkeypatch):
    pdlogic_case(tmp_path)
    code, output = run_post("pdlogic", tmp_path, capsys, monkeypatch)
    assert code == 0, output.err
    assert "entry_logic_ns = 1.1\n" in output.out and "entry_hold_ns = 0.4\n" in output.out
    assert "op_nodes = 24\n" in output.out


# ------------------------------------------------------------------------------
# Garbled files, every post script
# ------------------------------------------------------------------------------

GARBLED_CASES = {
    "loop":   (copy_case,   "loop_current.dat"),
    "wakeup": (wakeup_case, "wakeup.dat"),
    "cmstep": (cmstep_case, "cmstep.dat"),
    "pdlogic": (pdlogic_case, "pdlogic.dat"),
}


@pytest.mark.parametrize("how", ["nan", "short row", "text", "header only", "empty", "vector missing"])
@pytest.mark.parametrize("bench", sorted(GARBLED_CASES))
def test_post_fails_on_a_garbled_file(tmp_path, capsys, monkeypatch, bench, how):
    write_case, name = GARBLED_CASES[bench]
    write_case(tmp_path)
    garble(tmp_path / name, how)
    code, output = run_post(bench, tmp_path, capsys, monkeypatch)
    assert code != 0
    assert " = " not in output.out


MISSING_CASES = [
    ("loop", copy_case, "loop_voltage.dat"),
    ("loop", copy_case, "loop_current.dat"),
    ("wakeup", wakeup_case, "wakeup.dat"),
    ("wakeup", wakeup_case, "wakeup_op.dat"),
    ("pdlogic", pdlogic_case, "pdlogic.dat"),
    ("pdlogic", pdlogic_case, "pdlogic_start.dat"),
]


@pytest.mark.parametrize("bench, write_case, missing", MISSING_CASES, ids=lambda item: getattr(item, "__name__", item))
def test_post_fails_on_a_missing_file(tmp_path, capsys, monkeypatch, bench, write_case, missing):
    write_case(tmp_path)
    (tmp_path / missing).unlink()
    code, output = run_post(bench, tmp_path, capsys, monkeypatch)
    assert code != 0
    assert " = " not in output.out
    if bench == "loop":
        assert missing in output.err
