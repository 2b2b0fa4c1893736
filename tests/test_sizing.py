# ------------------------------------------------------------------------------
# test_sizing.py : opamp row models, worst corners and their inputs
# ------------------------------------------------------------------------------

import copy
import json
import math

import numpy as np
import pytest

from vireo_sizer import design, kit, root, sizing

RECORD = "tests/cases/sizing/network.json"
VALUES = "tests/cases/sizing/values.csv"


# ------------------------------------------------------------------------------
# A half circuit with round numbers
# ------------------------------------------------------------------------------

def device(gm=0.0, gds=0.0, cgg=0.0, cgd=0.0, cdd=0.0, cm=0.0):
    return {"gm": gm, "gds": gds, "cgg": cgg, "cgs": cgg - cgd, "cgd": cgd, "cdd": cdd, "cm": cm,
            "sth": 0.0, "sfl": 0.0}


def hand_point(**changes):
    """1 mS input pair into 10 uS at o1, 5 mS second stage into 50 uS, no device capacitance but 0.2 pF at o1."""
    bias = {"pair": device(gm=1e-3, gds=6e-6, cdd=0.1e-12), "load": device(gds=4e-6, cdd=0.1e-12),
            "driver": device(gm=5e-3, gds=20e-6), "sink": device(gds=20e-6)}
    for name, values in changes.items():
        bias[name].update(values)
    return {"bias": bias}


def hand_network(**changes):
    values = dict(r1=1e12, code=0, c1_fixed=1e-18, c1_on=0.0, c1_off=0.0, bits_off=0, switch_tau=0.0,
                  switch_cap=0.0, dac=0.0, r2=1e12, r_x1=1e12, a1_series=1e-12)
    values.update(changes)
    return sizing.Passives(**values)


EXTRA = {"sense": 1e12, "bypass": 0.0, "nulling": 1e-3, "miller": 0.5e-12, "holds": 0.0, "tie": 1e12}


def test_dc_gain_is_the_product_of_both_stages():
    gain, _ = sizing.responses(hand_point(), hand_network(), EXTRA, np.array([1.0]))
    assert abs(gain[0]) == pytest.approx(1e-3 / 10e-6 * 5e-3 / 40e-6, rel=1e-3)


def test_gain_at_200_mhz_against_the_two_pole_hand_calculation():
    # Poles of the Miller pair with a zero-ohm nulling resistor: p1 = g1 g2 / (gm6 Cc),
    # p2 = gm6 Cc / (C1 Cc + C1 CL + Cc CL), and the right-half-plane zero gm6 / Cc
    g1, g2, gm1, gm6, c1, cl, cc = 10e-6, 40e-6, 1e-3, 5e-3, 0.2e-12, 1e-12, 0.5e-12
    p1 = g1 * g2 / (gm6 * cc)
    p2 = gm6 * cc / (c1 * cc + c1 * cl + cc * cl)
    zero = gm6 / cc
    omega = 2 * math.pi * 200e6
    hand = gm1 / g1 * gm6 / g2 * abs(1 - 1j * omega / zero) / abs((1 + 1j * omega / p1) * (1 + 1j * omega / p2))
    gain, _ = sizing.responses(hand_point(), hand_network(), EXTRA, np.array([200e6]))
    assert abs(gain[0]) == pytest.approx(hand, rel=0.03)

    # A halved Miller capacitor nearly doubles the gain there, which the model must show
    halved = dict(EXTRA, miller=0.25e-12)
    assert abs(sizing.responses(hand_point(), hand_network(), halved, np.array([200e6]))[0][0]) > 1.6 * abs(gain[0])


def test_second_pole_against_a_hand_calculation():
    point, network = hand_point(), hand_network()
    hand = 5e-3 * 0.5e-12 / (2 * math.pi * (0.2e-12 * 0.5e-12 + 0.2e-12 * 1e-12 + 0.5e-12 * 1e-12))
    assert sizing.second_pole(point, network, EXTRA) == pytest.approx(hand, rel=0.01)


def test_nulling_resistor_at_one_over_gm6_removes_the_zero():
    # With Rz = 1 / gm6 the gain at 200 MHz is the two poles' alone; the pole
    # that Rz adds with the 0.2 pF at o1 sits near 4 GHz
    g1, g2, gm1, gm6, c1, cl, cc = 10e-6, 40e-6, 1e-3, 5e-3, 0.2e-12, 1e-12, 0.5e-12
    p1 = g1 * g2 / (gm6 * cc)
    p2 = gm6 * cc / (c1 * cc + c1 * cl + cc * cl)
    omega = 2 * math.pi * 200e6
    hand = gm1 / g1 * gm6 / g2 / abs((1 + 1j * omega / p1) * (1 + 1j * omega / p2))
    nulled = sizing.responses(hand_point(), hand_network(), dict(EXTRA, nulling=1 / gm6), np.array([200e6]))[0]
    assert abs(nulled[0]) == pytest.approx(hand, rel=0.05)


def test_transcapacitance_lags_the_loop_gain():
    frequencies = np.array([200e6])
    plain = sizing.responses(hand_point(), hand_network(c1_fixed=1e-12, r1=1e5), EXTRA, frequencies)[1][0]
    lagged = sizing.responses(hand_point(pair={"cm": 0.2e-12}), hand_network(c1_fixed=1e-12, r1=1e5), EXTRA,
                              frequencies)[1][0]
    # About atan(omega cm / gm1) more lag, 14 deg here
    extra = math.degrees(np.angle(plain) - np.angle(lagged))
    assert extra == pytest.approx(math.degrees(math.atan(2 * math.pi * 200e6 * 0.2e-12 / 1e-3)), abs=2.0)


def test_crossing_is_the_last_fall_through_one():
    frequencies = np.array([1.0, 10.0, 100.0, 1000.0])
    assert sizing.crossing(frequencies, np.array([10.0, 0.5, 2.0, 0.2])) == pytest.approx(
        100 * 10 ** (math.log10(2.0) / math.log10(10.0)), rel=1e-9)
    assert sizing.crossing(frequencies, np.array([0.5, 0.4, 0.3, 0.2])) is None
    assert sizing.crossing(frequencies, np.array([5.0, 4.0, 3.0, 2.0])) is None


# ------------------------------------------------------------------------------
# Common-mode replica
# ------------------------------------------------------------------------------

def test_replica_ratio_of_the_committed_description_by_hand():
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    # loads 8 fingers of 2/0.5 against the diode's 2 fingers of 1.76/0.5
    assert sizing.replica_ratio(opamp) == pytest.approx((8 * 2.0 / 0.5) / (2 * 1.76 / 0.5), rel=1e-12)
    assert sizing.replica_ratio(opamp) == pytest.approx(4.545, abs=1e-3)


# ------------------------------------------------------------------------------
# Worst corners and limits
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_the_least_and_the_greatest_in_either_order(order):
    values = {"a": 1.0, "b": 2.0}
    values = {name: values[name] for name in order}
    assert sizing.worst(values, "min") == ("a", 1.0)
    assert sizing.worst(values, "max") == ("b", 2.0)


def test_worst_refuses_a_missing_figure():
    with pytest.raises(sizing.SizingError, match="corner b has no figure"):
        sizing.worst({"a": 1.0, "b": float("nan")}, "min")
    with pytest.raises(sizing.SizingError, match="no corner"):
        sizing.worst({}, "max")


def test_senses_follow_the_locked_limits():
    senses = sizing.senses()
    assert senses["gbw"] == ("min", 200.0)
    assert senses["phase_margin"] == ("min", 55.0)
    assert senses["supply_current"] == ("max", 1.5)
    assert senses["wakeup"] == ("max", 250.0)


def test_every_ci_corner_is_a_point_with_its_bench_parameters():
    points = {point.corner.name: point for point in sizing.ci_points()}
    assert len(points) == 10
    assert points["code15_hot"].trim_force == 15 and points["code15_hot"].res_scale == pytest.approx(0.7962)
    assert points["tt"].trim_force == -1 and points["tt"].res_scale == 1.0
    assert {(point.corner.process, point.corner.temp) for point in points.values()} == {
        ("tt", 27.0), ("ss", 125.0), ("ss", -40.0), ("tt", -40.0), ("ff", -40.0), ("ff", 125.0)}


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_values_file_is_read_and_a_missing_or_garbled_one_fails(tmp_path):
    values = sizing.read_values(root() / VALUES)
    assert values["gbw"]["code15_hot"] == pytest.approx(197.7)
    with pytest.raises(sizing.SizingError, match="no values of a sign-off run"):
        sizing.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit\ngbw,tt,fast,MHz\n")
    with pytest.raises(sizing.SizingError, match="garbled value 'fast'"):
        sizing.read_values(garbled)
    headless = tmp_path / "headless.csv"
    headless.write_text("gbw;tt;330\n")
    with pytest.raises(sizing.SizingError, match="garbled values file"):
        sizing.read_values(headless)


def test_network_record_at_a_corner_and_a_garbled_one_fails():
    record = json.loads((root() / RECORD).read_text())
    points = {point.corner.name: point for point in sizing.ci_points()}
    tt = sizing.passives(record, points["tt"])
    forced = sizing.passives(record, points["code15_hot"])
    assert tt.code == 5 and forced.code == 15
    assert forced.c1_off == 0 and forced.bits_off == 0
    assert tt.bits_off == 2                      # code 5 leaves bits 1 and 3 off
    # R1 at code15_hot is drawn at 0.7962 of its length with res low
    assert forced.r1 < 0.8 * tt.r1

    broken = copy.deepcopy(record)
    del broken["parts"]["integrator1"]["c"]
    with pytest.raises(sizing.SizingError, match="lacks parts.integrator1.c"):
        sizing.passives(broken, points["tt"])
    broken = copy.deepcopy(record)
    broken["parts"]["integrator1"]["c"]["design_f"] = "large"
    with pytest.raises(sizing.SizingError, match="design_f is 'large', not a number"):
        sizing.passives(broken, points["tt"])


def test_a_table_missing_for_a_corner_fails():
    point = sizing.ci_points()[0]
    with pytest.raises(sizing.SizingError, match="no table at tt_27 for tt"):
        sizing.condition_table([], point.corner)


# ------------------------------------------------------------------------------
# Operating point on square-law devices
# ------------------------------------------------------------------------------

class SquareLaw:
    """ID/W = K / L (VGS - VT)^2 in saturation, K (2 Vov VDS - VDS^2) / L in triode, no body effect."""

    K, VT = 100e-6, 0.5

    def __init__(self):
        from vireo_sizer import lut
        self.grid = lut.REDUCED

    def widths(self, flavour):
        return (2.0, 5.0, 10.0)

    def look_up(self, flavour, name, L, W, VGS, VDS, VSB):
        VGS, VDS = np.broadcast_arrays(np.asarray(VGS, float), np.asarray(VDS, float))
        overdrive = np.maximum(VGS - self.VT, 0.0)
        triode = VDS < overdrive
        current = self.K / L * np.where(triode, (2 * overdrive - VDS) * VDS, overdrive ** 2)
        gm = 2 * self.K / L * np.where(triode, VDS, overdrive)
        fixed = {"CGG_W": 2e-15, "CGS_W": 1.5e-15, "CGD_W": 0.3e-15, "CDD_W": 1e-15, "CM_W": 0.5e-15,
                 "STH_W": 1e-24, "SFL_W": 1e-24}
        values = {"ID_W": current, "GM_W": gm, "GDS_W": 1e-3 * current + 1e-12, "VDSAT": overdrive}
        value = values[name] if name in values else np.full(VGS.shape, fixed[name])
        return float(value) if value.ndim == 0 else value


def replica_point(cm_fingers=2):
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    for device in opamp.devices:
        if device.role == "common-mode load":
            device.nf = cm_fingers
    return opamp, sizing.operating_point(opamp, SquareLaw(), 1.8)


def test_square_law_mirrors_and_common_mode_error_by_hand():
    opamp, point = replica_point()
    currents = point["currents"]

    # Mirrors of 20 uA into the 2 x 2/0.5 diode: tail 17, second stage 62 and
    # common-mode tail 4 fingers of 2/0.5, to the solve's few parts per million
    assert currents["tail"] == pytest.approx(170e-6, rel=1e-5)
    assert currents["sink"] == pytest.approx(620e-6, rel=1e-5)
    assert currents["cm_tail"] == pytest.approx(40e-6, rel=1e-5)

    # The diode (2 x 1.76/0.5) copies the loads' (8 x 2/0.5) gate voltage, so its
    # branch carries 85 uA over the replica ratio 4.545, 18.70 uA, and the other
    # branch 21.30 uA. The pair (8 x 5/0.5, W/L = 80) then stands
    # sqrt(18.70 u / 8 m) - sqrt(21.30 u / 8 m) = -3.25 mV off vcm.
    assert currents["cm_branch"] == pytest.approx(85e-6 / sizing.replica_ratio(opamp), rel=1e-5)
    hand = math.sqrt(18.70e-6 / (100e-6 * 80)) - math.sqrt(21.30e-6 / (100e-6 * 80))
    assert currents["cm_branch"] == pytest.approx(18.70e-6, rel=1e-5)
    assert (point["voltages"]["sense"] - 0.9) == pytest.approx(hand, rel=0.01)
    assert hand == pytest.approx(-3.25e-3, abs=0.01e-3)


def test_a_larger_diode_moves_the_common_mode_the_other_way():
    # 3 fingers: ratio 3.030, branch 28.05 uA against 11.95 uA, +20.6 mV
    _, point = replica_point(cm_fingers=3)
    hand = math.sqrt(28.05e-6 / 8e-3) - math.sqrt(11.95e-6 / 8e-3)
    assert (point["voltages"]["sense"] - 0.9) == pytest.approx(hand, rel=0.01)


def test_a_diode_that_takes_the_whole_tail_fails():
    with pytest.raises(sizing.SizingError, match="common-mode loop saturates"):
        replica_point(cm_fingers=5)


@pytest.mark.parametrize("order", [("tail", "load"), ("load", "tail")])
def test_headroom_picks_the_least_in_either_order(order):
    held = {"tail": {"vds": 0.30, "vdsat": 0.25}, "load": {"vds": 0.60, "vdsat": 0.20}}
    point = {"bias": {name: held[name] for name in order}}
    room, device, _ = sizing.headroom(point)
    assert device == "tail" and room == pytest.approx(0.05)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_common_mode_error_worst_is_the_largest_magnitude(order):
    values = {"a": -6.5, "b": 3.3}
    assert sizing.worst({name: values[name] for name in order}, "abs") == ("a", -6.5)


def openloop_run(folder, gain="3.116631e+00"):
    """A sign-off's spec folder as the openloop bench leaves it at tt, with its values file."""
    run = folder / "openloop" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"gain_db = 6.398512e+01\ngbw_mhz = 3.302402e+02\ngain_200mhz_db = {gain}\n")
    (run / "openloop_op.dat").write_text(" v(outp)           v(outn)           v(vcm)\n"
                                         " 9.0221000000e-01  9.0221000000e-01  9.0000000000e-01\n")
    (folder / "values.csv").write_text((root() / VALUES).read_text())
    return folder / "values.csv"


def test_openloop_figures_beside_a_values_file_and_garbled_ones_fail(tmp_path):
    figures = sizing.openloop_figures(openloop_run(tmp_path / "good"))
    assert figures["gain_at_probe"]["tt"] == pytest.approx(10 ** (3.116631 / 20), rel=1e-9)
    assert figures["cm_error"]["tt"] == pytest.approx(2.21, rel=1e-6)
    with pytest.raises(sizing.SizingError, match="garbled gain_200mhz_db 'about 3'"):
        sizing.openloop_figures(openloop_run(tmp_path / "garbled", gain="about 3"))
    with pytest.raises(sizing.SizingError, match="no openloop run printed"):
        sizing.openloop_figures(tmp_path / "values.csv")


def test_compare_names_a_missing_corner(tmp_path):
    results = {"tt": ({row: 1.0 for row in sizing.ROWS}, {}), "nokit_hot": ({row: 1.0 for row in sizing.ROWS}, {})}
    measured = sizing.read_values(root() / VALUES)
    measured.update(sizing.openloop_figures(openloop_run(tmp_path)))
    with pytest.raises(sizing.SizingError, match="hold no gbw at nokit_hot"):
        sizing.compare(results, measured, sizing.senses())


def test_model_error_and_shift_by_hand():
    assert sizing.error_of("gbw", 220.0, 200.0) == pytest.approx(0.10)
    assert sizing.error_of("phase_margin", 62.0, 56.0) == pytest.approx(6.0)
    assert sizing.error_of("cm_error", -5.0, 2.0) == pytest.approx(-7.0)
    # 6 dB is a factor of 2, never a 9% error
    assert sizing.error_of("dc_gain", 70.0, 64.0) == pytest.approx(6.0)


# ------------------------------------------------------------------------------
# Phase margin, wake-up and the calibration
# ------------------------------------------------------------------------------

def test_phase_margin_against_a_hand_calculation():
    # beta = 0.1 pF / (0.1 + 0.1) pF at high frequency, the load 2 pF plus C1 in
    # series with the virtual ground (0.05 pF); the loop gain is beta A(s) with
    # the two poles and the right-half-plane zero of test_gain_at_200_mhz
    g1, g2, gm1, gm6, c1, cc = 10e-6, 40e-6, 1e-3, 5e-3, 0.2e-12, 0.5e-12
    cl = 2e-12 + 0.05e-12
    p1, p2, zero = g1 * g2 / (gm6 * cc), gm6 * cc / (c1 * cc + c1 * cl + cc * cl), gm6 / cc

    def loop(frequency):
        s = 2j * math.pi * frequency
        return 0.5 * gm1 / g1 * gm6 / g2 * (1 - s / zero) / ((1 + s / p1) * (1 + s / p2))

    frequencies = np.logspace(6, 10, 4001)
    magnitude = np.abs(loop(frequencies))
    unity = frequencies[np.argmin(np.abs(magnitude - 1))]
    hand = 180 + math.degrees(np.angle(loop(unity)))

    network = hand_network(c1_fixed=0.1e-12, r1=1e9, a1_series=2e-12)
    extra = dict(EXTRA, holds=0.1e-12)
    _, model = sizing.responses(hand_point(), network, extra, frequencies)
    index = np.argmin(np.abs(np.abs(model) - 1))
    assert frequencies[index] == pytest.approx(unity, rel=0.03)
    assert 180 + math.degrees(np.angle(model[index])) == pytest.approx(hand, abs=1.5)


def calibrated_rows(model, simulated, shift, model_error, row="gbw"):
    results = {"tt": ({name: model for name in sizing.ROWS}, {})}
    measured = {name: {"tt": simulated} for name in sizing.ROWS}
    calibration = {"model_error": {name: {"tt": model_error} for name in sizing.ROWS},
                   "shift": {name: {"tt": shift} for name in sizing.ROWS}}
    rows = sizing.compare(results, measured, sizing.senses(), None, calibration)
    return {entry_row["row"]: entry_row["entries"][0] for entry_row in rows}[row]


@pytest.mark.parametrize("sign", [1, -1])
def test_calibration_allowance_just_inside_and_just_past(sign):
    # Model 100 moved by a shift of -20% reads 80; with a recorded model error of
    # 3% and the floor of 5% the sign-off may lie 8% either way of that
    inside = calibrated_rows(100.0, 80.0 / (1 + sign * 0.079), -0.20, 0.03)
    past = calibrated_rows(100.0, 80.0 / (1 + sign * 0.081), -0.20, 0.03)
    assert not inside["miss"] and past["miss"]
    assert sizing.misses_of([{"row": "gbw", "entries": [past]}]) == [("gbw", "tt", past["residual"], past["allowed"])]


def test_calibration_of_an_absolute_row_moves_by_the_difference():
    entry = calibrated_rows(62.0, 55.8, -6.0, -1.0, row="phase_margin")
    assert entry["corrected"] == pytest.approx(56.0)
    assert entry["residual"] == pytest.approx(0.2)
    assert entry["allowed"] == pytest.approx(2.0)


def test_calibration_file_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(sizing.SizingError, match="cannot read"):
        sizing.read_calibration(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[model_error.gbw]\ntt = 'small'\n[shift.gbw]\ntt = -0.2\n")
    with pytest.raises(sizing.SizingError, match="model_error.gbw.tt is 'small'"):
        sizing.read_calibration(garbled)
    short = tmp_path / "short.toml"
    short.write_text("[model_error.gbw]\ntt = 0.01\n[shift.gbw]\ntt = -0.2\n")
    calibration = sizing.read_calibration(short)
    with pytest.raises(sizing.SizingError, match="no gbw at ss_hot"):
        sizing.calibration_entry(calibration, "gbw", "ss_hot")


def test_committed_calibration_covers_every_row_and_corner():
    calibration = sizing.read_calibration()
    for row in ("gbw", "gain_at_probe", "dc_gain", "phase_margin", "supply_current", "input_noise", "wakeup",
                "cm_error"):
        for point in sizing.ci_points():
            sizing.calibration_entry(calibration, row, point.corner.name)


@pytest.mark.parametrize("path, value, match", [
    (("parts", "integrator1", "c", "plate"), None, "plate is None, not a plate"),
    (("parts", "integrator1", "c", "lsb"), 2.7, "lsb is 2.7, not a whole number"),
    (("parts", "integrator1", "r_in", "l"), "drop", "lacks l"),
    (("dac_output", "w"), "drop", "lacks w"),
])
def test_garbled_record_entries_fail(path, value, match):
    record = json.loads((root() / RECORD).read_text())
    held = record
    for key in path[:-1]:
        held = held[key]
    if value == "drop":
        del held[path[-1]]
    else:
        held[path[-1]] = value
    point = sizing.ci_points()[0]
    with pytest.raises(sizing.SizingError, match=match):
        sizing.passives(record, point)


def test_gbw_row_is_the_product_at_10_mhz_and_not_the_crossing(monkeypatch):
    # 200 MHz of product with a zero at 400 MHz, which lifts the crossing to 230.9 MHz
    def lifted(op, passives_, extra, frequencies=sizing.FREQUENCIES):
        s = 1j * np.asarray(frequencies)
        gain = 200e6 / s * (1 + s / 400e6)
        return gain, gain

    monkeypatch.setattr(sizing, "responses", lifted)
    record = json.loads((root() / RECORD).read_text())
    point = {item.corner.name: item for item in sizing.ci_points()}["tt"]
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    figures, detail = sizing.evaluate_point(opamp, SquareLaw(), record, point)
    assert figures["gbw"] == pytest.approx(200 * math.hypot(1, 10e6 / 400e6), rel=1e-9)
    assert detail["gain_unity_mhz"] == pytest.approx(200 / math.sqrt(0.75), rel=1e-3)


def test_a_common_mode_outside_the_wake_up_band_reads_the_trace_end():
    record = json.loads((root() / RECORD).read_text())
    point = {item.corner.name: item for item in sizing.ci_points()}["tt"]
    readings = {}
    for fingers in (2, 1):
        opamp, _ = replica_point(cm_fingers=fingers)
        figures, detail = sizing.evaluate_point(opamp, SquareLaw(), record, point)
        readings[fingers] = (figures["wakeup"], figures["cm_error"])
    # 2 fingers: -3.25 mV, inside the 9 mV band; 1 finger: branch 9.35 uA
    # against 30.65 uA, 28 mV low
    assert abs(readings[2][1]) < 9 and readings[2][0] < 200
    hand = (math.sqrt(9.35e-6 / 8e-3) - math.sqrt(30.65e-6 / 8e-3)) * 1e3
    assert readings[1][1] == pytest.approx(hand, rel=0.01)
    assert readings[1][0] == pytest.approx(sizing.WAKEUP_TRACE_NS, rel=1e-12)


def test_cmfb_pole_by_hand():
    # 100 uS into 2 x 30 fF of load gates, 8 fF of diode gate, 4 + 6 fF of drains: 204 MHz
    bias = {"load": device(cgg=30e-15), "cm_load": device(gm=100e-6, cgg=8e-15, cdd=4e-15),
            "cm_pair": device(cdd=6e-15)}
    assert sizing.cmfb_pole({"bias": bias}) == pytest.approx(100e-6 / (2 * math.pi * 78e-15), rel=1e-9)
    assert sizing.cmfb_pole({"bias": bias}) == pytest.approx(204.0e6, rel=0.01)


def test_wake_up_estimate_by_hand():
    # 400 kOhm and 300 fF to half of 1.8 V: 120 ns ln 2 = 83.2 ns; the bias gates
    # (1 pF of sink gates, 0.2 pF else) at 0.75 V from 20 uA take 45 ns
    bias = {"tail": device(cgg=0.1e-12), "diode": device(cgg=0.05e-12), "cm_tail": device(cgg=0.05e-12),
            "sink": device(cgg=0.5e-12)}
    point = {"bias": bias, "voltages": {"nb": 0.75}}
    wake, parts = sizing.wakeup_estimate(point, {"delay_r": 400e3, "delay_c": 300e-15}, 0.9, 1.8)
    assert wake == pytest.approx(120e-9 * math.log(2), rel=1e-9)
    assert parts["bias_charge_ns"] == pytest.approx(1.2e-12 * 0.75 / 20e-6 * 1e9, rel=1e-9)
    slow = {"delay_r": 400e3, "delay_c": 30e-15}
    assert sizing.wakeup_estimate(point, slow, 0.9, 1.8)[0] == pytest.approx(45e-9, rel=1e-9)


# ------------------------------------------------------------------------------
# The loop bench's load and strips
# ------------------------------------------------------------------------------

def summing_load(passives_, frequency):
    """Capacitance and conductance that the summing branch puts on the output."""
    circuit = sizing.Circuit(["out", "sum", "sx", "ysum"])
    sizing.summing(circuit, passives_)
    solved = circuit.solve([frequency], {"out": 1.0})[0]
    admittance = 1 / solved[circuit.nodes["out"]]
    return admittance.imag / (2 * math.pi * frequency), admittance.real


def test_summing_node_against_a_hand_calculation():
    # a1 in series with the node: rest to ground, R4, and C4 times 1 + A, A one
    # pole of 2 GHz with 1000 at DC
    values = dict(a1=1.2e-12, sum_rest=1.6e-12, c4=0.5e-12, r4=390e3, summing_gbw=2e9)
    passives_ = sizing.Passives(r1=1, code=0, c1_fixed=0, c1_on=0, c1_off=0, bits_off=0, switch_tau=0,
                                switch_cap=0, dac=0, r2=1, r_x1=1, a1_series=0, **values)
    for frequency in (10e6, 120e6):
        omega = 2j * math.pi * frequency
        gain = 1 / (1 / 1000 + omega / (2 * math.pi * 2e9))
        node = omega * values["sum_rest"] + 1 / values["r4"] + omega * values["c4"] * (1 + gain)
        hand = 1 / (1 / (omega * values["a1"]) + 1 / node)
        capacitance, conductance = summing_load(passives_, frequency)
        assert capacitance == pytest.approx(hand.imag / (2 * math.pi * frequency), rel=1e-4)
        assert conductance == pytest.approx(hand.real, rel=1e-3)
    # Held below its loop's bandwidth, the node gives the output nearly all of a1
    assert summing_load(passives_, 10e6)[0] > 0.95 * values["a1"]


def test_a1_load_at_code15_hot_against_the_rendered_load():
    # An ngspice AC run of the rendered load at code15_hot read 1.857 pF per
    # output up to 10 MHz (design review, Section 13); the model draws the
    # banks without their switches, so it reads their plates alone
    record = json.loads((root() / RECORD).read_text())
    point = {item.corner.name: item for item in sizing.ci_points()}["code15_hot"]
    passives_ = sizing.passives(record, point)
    capacitance, _ = summing_load(passives_, 1e6)
    assert capacitance == pytest.approx(1.857e-12, rel=0.03)
    assert passives_.a1_series < 0.7 * capacitance


def test_the_loop_gain_takes_the_kit_nulling_resistance(monkeypatch):
    # The loop bench's nulling strip at code15_hot is the kit's (res low,
    # 125 C), about 20% under the flat strip that the openloop bench draws
    record = json.loads((root() / RECORD).read_text())
    point = {item.corner.name: item for item in sizing.ci_points()}["code15_hot"]
    opamp = design.load(root() / "cells/opamp/opamp.toml")
    seen = []
    real = sizing.responses

    def spy(op, passives_, extra, frequencies=sizing.FREQUENCIES):
        seen.append(extra["nulling"])
        return real(op, passives_, extra, frequencies)

    monkeypatch.setattr(sizing, "responses", spy)
    sizing.evaluate_point(opamp, SquareLaw(), record, point)
    resistor = kit.resistor()
    device = sizing.by_role(opamp, "nulling")[0]
    flat = resistor.resistance(device.w, device.l, "low", 125, flat=True)
    kit_ohms = resistor.resistance(device.w, device.l, "low", 125)
    assert seen[0] == pytest.approx(flat, rel=1e-12)
    assert seen[1] == pytest.approx(kit_ohms, rel=1e-12)
    assert kit_ohms < 0.85 * flat
