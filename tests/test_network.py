# ------------------------------------------------------------------------------
# test_network.py : network mapping, noise budget, k and trim table
# ------------------------------------------------------------------------------

import json
import math
import shutil
from dataclasses import replace

import pytest

from vireo_sizer import cli, kit, network, spec, switches
from vireo_sizer.modulator import ctloop
from vireo_sizer.modulator.ntf import Ntf
from vireo_sizer.outputs import Outputs

RECEIVER = "specs/receiver.toml"
BOLTZMANN = 1.380649e-23


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("records")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("VIREO_BUILD", str(folder))
        assert cli.main(["loop", RECEIVER]) == 0
    return {name: json.loads((folder / f"{name}.json").read_text()) for name in ("ntf", "loop")}


@pytest.fixture(scope="module")
def receiver():
    return spec.load(RECEIVER, need=("noise", "loop_filter"))


@pytest.fixture(scope="module")
def mapped(records, receiver):
    return network.design(receiver, records["loop"], records["ntf"], RECEIVER)


# ------------------------------------------------------------------------------
# Mapping against a hand calculation
# ------------------------------------------------------------------------------

def test_r1_c1_and_k_by_hand(records, receiver, mapped):
    noise, filters = receiver["noise"], receiver["loop_filter"]
    coefficients = records["loop"]["scaled"]["coefficients"]
    kappa = records["loop"]["scaled"]["volts_per_unit"]
    peak = records["loop"]["first_integrator_estimate"]["input_peak_v"]
    fs, band = 80e6, 2.5e6
    figures, switch = network.opamp_figures(), switches.load()

    # Budget 68 dB under the MSA tone at 125 C; the DAC share, with its reference
    # strip filtered at 10 kHz, binds R1
    kt = BOLTZMANN * (125 + 273.15)
    signal = peak ** 2 / 2
    total = signal / 10 ** (68 / 10)
    r1_from_r1 = 0.35 * total / (8 * kt * band)
    units_noise = 4 * kt * (2 / 3) * 3 * 4.0 * kappa * band
    reference_noise = 4 * kt / (kappa / 2) ** 2 * math.pi / 2 * 10e3 * signal
    r1_from_dac = 0.35 * total / (units_noise + reference_noise)
    assert mapped["r1_bound_ohm"] == pytest.approx(min(r1_from_r1, r1_from_dac), rel=1e-6)
    assert r1_from_dac < r1_from_r1

    # Switch capacitance of a bank at a code: LSB switch from the slow corner's Ron
    # and the cap-high LSB, on widths at con, off widths at coff
    trim = mapped["trim"]
    units, fixed = trim["units"], trim["fixed_units"]
    high = trim["plate_high"]
    ohm_um = max(switch["ron_ohm_um"].values())

    def switches_at(capacitor, code):
        width = ohm_um * capacitor / units * high * fs * 20
        return width * (code * switch["con_f_per_um"] + (15 - code) * switch["coff_f_per_um"])

    # beta1 aim 0.62 at the nominal code sets the least C1
    code = int(round(units - fixed))
    ratio = (fixed + code) / units
    cin = figures["input_cap_f"] + filters["dac_output_ff"] * 1e-15
    c1_min = 0.62 * cin / (ratio * (1 - 0.62) - 0.62 * switches_at(1.0, code))

    # The summing opamp caps k at its least feedback factor over codes 0, nominal and 15
    a = [coefficients[f"a{i}"] for i in range(5)]
    c4, need = filters["c4_f"], filters["summing_unity_hz"] / filters["summing_gbw_hz"]
    low = trim["plate_low"]
    bounds = []
    for at, factor in ((0, high), (code, 1.0), (15, low)):
        share = (fixed + at) / units * factor
        paths = (c4 * share / need - filters["summing_input_ff"] * 1e-15) / (c4 * (share + switches_at(1.0, at)))
        bounds.append((paths - 1 - a[0] - a[2] - a[3]) / a[1])
    k_sum = min(bounds)
    b1 = coefficients["b1"]
    assert c1_min * b1 * mapped["r1_bound_ohm"] * fs > k_sum
    assert mapped["k"] == pytest.approx(k_sum, rel=1e-6)

    # C1 as drawn rounds up to whole plates; R1 follows from it
    assert c1_min * 0.995 <= mapped["c1_f"] < c1_min * 1.1
    assert mapped["coefficients"]["b1"] * mapped["r1_ohm"] * mapped["c1_f"] * fs == pytest.approx(1.0)


def test_every_path_scaled_with_k(records, mapped):
    before = records["loop"]["scaled"]["coefficients"]
    after = mapped["coefficients"]
    k = mapped["k"]
    for name in ("b1", "c1", "g1"):
        assert after[name] == pytest.approx(before[name] / k)
    for name in ("c2", "a1"):
        assert after[name] == pytest.approx(before[name] * k)
    for name in ("a0", "a2", "a3", "a4", "c3", "c4", "g2"):
        assert after[name] == pytest.approx(before[name])


def test_dac_reference_follows_r1(mapped):
    dac = mapped["parts"]["dac"]
    assert dac["reference"] == mapped["parts"]["integrator1"]["r_in"]
    assert dac["unit_a"] == pytest.approx(dac["reference_v"] / mapped["r1_ohm"])


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------

def test_trim_entry_by_hand(mapped):
    # res low, cap low, 125 C: sheet 1700, heads 0.875; tc1 = -1.47e-3 - 5e-7 rs about 25 C
    strip = mapped["parts"]["integrator1"]["r_in"]
    weff = strip["w"] - 0.056
    heads = 2 * 188.2 / (weff + 1.41)

    def ohms(sheet, head_factor, temp):
        delta = temp - 25
        body = sheet * (strip["l"] - 0.0592) / weff * (1 + (-1.47e-3 - 5e-7 * sheet) * delta + 2.7e-6 * delta ** 2)
        return body + heads * head_factor * (1 - 4.3e-4 * delta - 1.3e-5 * delta ** 2)

    # cap low: 1.78 fF/um2 and 0.055 um added to each side of every plate; the
    # opamp's GBW offset stays as it is
    bank = mapped["parts"]["integrator1"]["c"]

    def farads(plate, area=1.78e-15, edge=0.055):
        return area * (plate["w"] + edge) * (plate["l"] + edge) if plate else 0.0

    plate = farads(bank["plate"])
    fixed = bank["full"] * plate + farads(bank["fraction"]) + bank["offset_f"]
    design = strip["ohm"] * bank["design_f"]
    ratio = ohms(1700, 0.875, 125) / ohms(2000, 1.0, 27)
    exact = (design / (strip["ohm"] * ratio) - fixed) / (bank["lsb"] * plate)

    entry = next(e for e in mapped["trim"]["table"] if (e["res"], e["cap"], e["temp_c"]) == ("low", "low", 125))
    assert entry["exact"] == pytest.approx(exact, abs=0.01)
    assert entry["code"] == round(exact) == 15


def test_extreme_codes(mapped):
    table = {(e["res"], e["cap"], e["temp_c"]): e["code"] for e in mapped["trim"]["table"]}
    assert table[("high", "high", -40)] == 0
    assert table[("low", "low", 125)] == 15
    simulated = [e["code"] for e in mapped["trim"]["simulated"]]
    assert 0 < min(simulated) and max(simulated) < 15


def entry(exact, code, tracking=0.0):
    return {"res": "nom", "cap": "nom", "temp_c": 27, "exact": exact, "code": code, "error_lsb": exact - code,
            "tracking_lsb": tracking}


@pytest.mark.parametrize("exact, code, fails", [
    (5.499, 5, False), (5.501, 5, True), (4.501, 5, False), (4.499, 5, True),
    (-0.499, 0, False), (-0.501, 0, True), (15.499, 15, False), (15.501, 15, True),
])
def test_trim_entry_at_half_an_lsb(exact, code, fails):
    assert bool(network.check_table([entry(exact, code)])) == fails


@pytest.mark.parametrize("tracking, fails", [(0.149, False), (0.151, True), (-0.149, False), (-0.151, True)])
def test_later_integrators_tracking_at_its_limit(tracking, fails):
    assert bool(network.check_table([entry(5.2, 5, tracking)])) == fails


def test_worst_error_in_both_orders():
    assert network.worst_error(0.2, -0.3) == -0.3
    assert network.worst_error(-0.3, 0.2) == -0.3
    assert network.worst_error(0.4, 0.1) == 0.4
    assert network.worst_error(0.1, 0.4) == 0.4


def test_spread_picks_least_and_largest():
    resistor, mim = kit.resistor(), kit.mim()
    low, high = network.spread(resistor, mim, 1.41, 30.0, 20.0)
    # least: res low, cap low, 125 C; largest: res high, cap high, -40 C
    design = resistor.resistance(1.41, 30.0, "nom", 27) * mim.capacitance(20, 20)
    assert low == pytest.approx(resistor.resistance(1.41, 30.0, "low", 125) * mim.capacitance(20, 20, "low") / design)
    assert high == pytest.approx(resistor.resistance(1.41, 30.0, "high", -40) * mim.capacitance(20, 20, "high") / design)
    assert 0.55 < low < 0.65 and 1.45 < high < 1.6


def test_realized_error_picks_the_largest_in_both_orders():
    intended = {"first": 1.0, "second": 1.0}
    assert network.realized_error({"first": 1.02, "second": 0.97}, intended) == (pytest.approx(-0.03), "second")
    assert network.realized_error({"first": 0.97, "second": 1.02}, intended) == (pytest.approx(-0.03), "first")
    with pytest.raises(network.NetworkError, match="not on both sides"):
        network.realized_error({"first": 1.0}, intended)


def test_switch_meets_ts_over_20_at_both_slow_corners(mapped):
    rc = mapped["trim"]["switch"]["rc_over_ts"]
    assert set(rc) >= {"ss_hot_nom", "ss_hot_high", "ss_cold_nom", "ss_cold_high"}
    assert max(rc.values()) < 1 / 20


# ------------------------------------------------------------------------------
# Feedback factor
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cvg, passes", [(0.999e-12, True), (1.001e-12, False)])
def test_beta1_just_over_and_under_0p6(cvg, passes):
    if passes:
        assert network.check_beta1(1.5e-12, cvg) > 0.6
    else:
        with pytest.raises(network.NetworkError, match="under 0.6"):
            network.check_beta1(1.5e-12, cvg)


def test_mapping_meets_its_limits(mapped):
    assert mapped["beta1"] >= 0.6 and mapped["beta1_nominal_code"] >= 0.6
    assert mapped["beta_summing"] * 2.0e9 >= 212e6 * (1 - 1e-9)
    assert abs(mapped["drawn_error"]) <= 0.5 / mapped["trim"]["units"]


# ------------------------------------------------------------------------------
# Pulse check on the final coefficients
# ------------------------------------------------------------------------------

def test_pulse_check_fails_on_a_partial_scale(records, mapped):
    ntf = Ntf.from_dict(records["ntf"]["ntf"])
    loop = ctloop.CiffLoop.from_dict(records["loop"]["scaled"])
    whole = network.scaled_by(loop, mapped["k"])
    assert ctloop.pulse_error(whole, ntf) < ctloop.PULSE_LIMIT
    c = loop.c.copy()
    c[1] *= mapped["k"]
    assert ctloop.pulse_error(replace(loop, c=c), ntf) > ctloop.PULSE_LIMIT


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_loop_output_fails(build, capsys):
    assert cli.main(["ntf", RECEIVER]) == 0
    assert cli.main(["network", RECEIVER]) == 2
    assert "run vireo-sizer loop" in capsys.readouterr().err


def test_garbled_loop_output_fails(build, records, capsys):
    build.mkdir(parents=True, exist_ok=True)
    (build / "ntf.json").write_text(json.dumps(records["ntf"]))
    (build / "loop.json").write_text(json.dumps(records["loop"])[:-200])
    assert cli.main(["network", RECEIVER]) == 2
    assert "loop.json" in capsys.readouterr().err


def test_loop_output_without_the_scaled_loop_fails(records):
    broken = dict(records["loop"])
    del broken["scaled"]
    with pytest.raises(network.NetworkError, match="incomplete or garbled"):
        network.loop_inputs(broken, records["ntf"], "loop.json")


def test_network_stage_writes_its_record(build, capsys):
    assert cli.main(["loop", RECEIVER]) == 0
    assert cli.main(["network", RECEIVER]) == 0
    printed = capsys.readouterr().out
    for line in ("k = ", "beta1 = ", "beta_summing = ", "pulse_error = ", "ngspice code"):
        assert line in printed
    record = json.loads((build / "network.json").read_text())
    assert record["pulse_error"] < ctloop.PULSE_LIMIT


@pytest.mark.parametrize("name", ["models_resistors.spice", "parameters_cap_low.spice"])
def test_garbled_kit_model_fails(tmp_path, monkeypatch, name):
    source = spec.pdk_root() / kit.MODELS
    copy = tmp_path / kit.MODELS
    shutil.copytree(source, copy)
    text = (copy / name).read_text()
    (copy / name).write_text(text.replace("xhigh_po_rs", "xhigh_po_sr").replace("sw_cap_mim_ca", "sw_cap_mim_xx"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError):
        kit.resistor() if "res" in name else kit.mim()


def test_missing_kit_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.mim()


@pytest.mark.parametrize("text, match", [("input_noise_nv = 13.6\n", "input_cap_ff"),
                                         ("input_noise_nv = [\n", "garbled")])
def test_garbled_opamp_figures_fail(tmp_path, monkeypatch, text, match):
    (tmp_path / "figures.toml").write_text(text)
    with pytest.raises(network.NetworkError, match=match):
        network.opamp_figures(tmp_path / "figures.toml")


# ------------------------------------------------------------------------------
# Switch figures and the reference's case
# ------------------------------------------------------------------------------

def test_switch_record_agrees_with_a_fresh_simulation():
    recorded = switches.load()
    fresh = switches.measure("ss_hot")
    assert fresh["ron_ohm_um"] == pytest.approx(recorded["ron_ohm_um"]["ss_hot"], rel=0.01)
    # about 16 kOhm um: a 30 um switch is some 530 ohm
    assert 10e3 < fresh["ron_ohm_um"] < 25e3


@pytest.mark.parametrize("text, match", [('model = "x"\nl = 0.35\n', "missing or garbled"),
                                         ("model = \n", "garbled")])
def test_garbled_switch_record_fails(tmp_path, text, match):
    (tmp_path / "switch.toml").write_text(text)
    with pytest.raises(switches.SwitchError, match=match):
        switches.load(tmp_path / "switch.toml")


def test_reference_case_is_printed_beside_the_reference(build, capsys):
    # The project's opamp is far too slow for 640 MS/s, so the mapping misses its
    # own checks; R1 and C1 are printed beside the reference's all the same.
    assert cli.main(["loop", "specs/paper.toml"]) == 0
    assert cli.main(["network", "specs/paper.toml"]) == 2
    captured = capsys.readouterr()
    assert "R1 kOhm" in captured.out and "10.93" in captured.out and "1.78" in captured.out
    assert "the mapping misses" in captured.err
    assert not (build / "network.json").exists()


def test_gbw_offset_by_hand(mapped):
    # 1/(2 pi R1 GBW), with the 243 MHz of the opamp's figures. R1 is taken
    # here from the drawn design value, which holds the offset itself, so the
    # two differ by 0.3%. abs=0, since pytest's default absolute tolerance of
    # 1e-12 would pass any value of tens of femtofarads.
    bank = mapped["parts"]["integrator1"]["c"]
    r1 = 1.0 / (mapped["coefficients"]["b1"] * bank["design_f"] * 80e6)
    assert bank["offset_f"] == pytest.approx(1.0 / (2 * math.pi * r1 * 243e6), rel=5e-3, abs=0)
    assert 30e-15 < bank["offset_f"] < 70e-15


def test_forced_corners_follow_the_table(mapped):
    import tomllib
    from pathlib import Path
    corners = {corner["name"]: corner for corner in
               tomllib.loads(Path("signoff/integrator.toml").read_text())["corner"]}
    for name, code in (("code0_cold", "0"), ("code15_hot", "15")):
        forced = mapped["trim"]["forced"][code]
        corner = corners[name]
        assert corner["params"]["trim_force"] == int(code)
        assert (corner["res"], corner["cap"], corner["temp"]) == (forced["res"], forced["cap"], forced["temp_c"])
        assert corner["params"]["res_scale"] == pytest.approx(forced["res_scale"], rel=0.005)


def test_drawn_loop_round_trip(records, mapped):
    loop = network.scaled_by(ctloop.CiffLoop.from_dict(records["loop"]["scaled"]), mapped["k"])
    rebuilt = network.drawn_loop(loop, network.intended_rates(loop))
    for name, value in loop.coefficients().items():
        assert rebuilt.coefficients()[name] == pytest.approx(value, rel=1e-12)


def test_a_drawn_loop_far_off_reads_apart(records, mapped):
    loop = network.scaled_by(ctloop.CiffLoop.from_dict(records["loop"]["scaled"]), mapped["k"])
    rates = network.intended_rates(loop)
    ideal = network.loop_sndr(loop, 4, 16.0, -5.0)
    assert mapped["sndr_at_msa"]["drawn_db"] == pytest.approx(ideal, abs=1.0)
    # g1 three times too large moves the resonator's zero out of place
    rates["g1"] *= 3
    far = network.loop_sndr(network.drawn_loop(loop, rates), 4, 16.0, -5.0)
    assert far is None or abs(far - ideal) > 1.0


# ------------------------------------------------------------------------------
# Load rule
# ------------------------------------------------------------------------------

def test_load_rule_gives_back_the_mapping(mapped):
    load = network.load_for(mapped["load_rule"], network.opamp_figures()["input_cap_f"])
    for key in ("c1_f", "r1_ohm", "cvg_f", "k", "beta1_nominal_code"):
        assert load[key] == pytest.approx(mapped[key], rel=1e-9, abs=0)
    assert load["lowered"] == mapped["lowered"]
    assert mapped["load_rule"]["nominal_code"] == mapped["nominal_code"]


def test_larger_input_capacitance_by_hand(mapped):
    # With beta1 binding, C1 = 0.62 (Cin + Cdac) / room, room fixed by the bank and
    # its switches at the nominal code, so C1 grows by 0.62 / room per farad of Cin,
    # times the plates' rounding
    fs = 80e6
    trim, switch = mapped["trim"], switches.load()
    units, fixed = trim["units"], trim["fixed_units"]
    code = int(round(units - fixed))
    ohm_um = max(switch["ron_ohm_um"].values())
    width = ohm_um / units * trim["plate_high"] * fs * 20
    slope = width * (code * switch["con_f_per_um"] + (15 - code) * switch["coff_f_per_um"])
    room = (fixed + code) / units * (1 - 0.62) - 0.62 * slope
    cin = network.opamp_figures()["input_cap_f"]
    least = 0.62 * (cin + 30e-15) / room
    rounding = mapped["c1_f"] / least
    assert rounding == pytest.approx(1.0, abs=0.01)

    rule = mapped["load_rule"]
    before = network.load_for(rule, cin)
    after = network.load_for(rule, cin + 300e-15)
    assert after["lowered"] and after["k"] == before["k"]
    assert after["c1_f"] - before["c1_f"] == pytest.approx(0.62 * 300e-15 / room * rounding, rel=1e-6, abs=0)
    assert 1.8 < 0.62 / room < 2.0
    assert after["r1_ohm"] == pytest.approx(after["k"] / (rule["b1_unscaled"] * after["c1_f"] * fs), rel=1e-12, abs=0)
    assert after["beta1_nominal_code"] == pytest.approx(before["beta1_nominal_code"], abs=0.005)


def test_load_rule_entries_follow_the_bank(mapped):
    rule = mapped["load_rule"]
    entries = {(entry["code"], entry["cap"]): entry for entry in rule["entries"]}
    nominal = mapped["nominal_code"]
    assert set(entries) == {(code, cap) for code in (0, nominal, 15) for cap in ("low", "nom", "high")}
    for key in ("c1", "a1_f", "summing_rest_f"):
        for cap in ("low", "nom", "high"):
            assert entries[(0, cap)][key] < entries[(nominal, cap)][key] < entries[(15, cap)][key]
        for code in (0, nominal, 15):
            assert entries[(code, "low")][key] < entries[(code, "nom")][key] < entries[(code, "high")][key]
    assert entries[(15, "high")]["c1"] > entries[(0, "low")]["c1"]

    # code 15 at cap high: 2.23 fF/um2 and 0.245 um on each side of every plate,
    # the GBW offset left out
    bank = mapped["parts"]["integrator1"]["c"]

    def farads(plate):
        return 2.23e-15 * (plate["w"] + 0.245) * (plate["l"] + 0.245) if plate else 0.0

    drawn = (bank["full"] + 15 * bank["lsb"]) * farads(bank["plate"]) + farads(bank["fraction"])
    assert entries[(15, "high")]["c1"] == pytest.approx(drawn / bank["design_f"], rel=1e-9, abs=0)
    assert rule["gbw_offset"] == pytest.approx(bank["offset_f"] / bank["design_f"], rel=1e-12, abs=0)

    load = network.load_for(rule, network.opamp_figures()["input_cap_f"])
    for item in load["entries"]:
        entry = entries[(item["code"], item["cap"])]
        rest = entry["summing_rest_f"] + entry["switches"] * (rule["a1_design_f"] + rule["summing_rest_design_f"])
        assert item["a1_series_f"] == pytest.approx(1 / (1 / entry["a1_f"] + 1 / rest), rel=1e-12, abs=0)
        assert item["virtual_ground_f"] == pytest.approx(30e-15 + entry["switches"] * load["c1_f"], rel=1e-12, abs=0)


def test_load_rule_holds_are_the_opamps(mapped):
    holds = mapped["load_rule"]["holds"]
    assert [(hold["name"], hold["node"]) for hold in holds] == [
        ("mhipn", "inp"), ("mhipp", "inp"), ("mhinn", "inn"), ("mhinp", "inn")]
    assert holds[1] == {"name": "mhipp", "node": "inp", "model": "sky130_fd_pr__pfet_01v8_lvt",
                        "w": 4.0, "l": 0.35, "nf": 3, "m": 1}
    assert network.load_for(mapped["load_rule"], 1e-12)["holds"] == holds


@pytest.mark.parametrize("changes, lowered, binds", [
    ({}, True, "beta1"),
    ({"k_max": 100.0}, False, "beta1"),
    ({"r1_bound_ohm": 5e3}, False, "floor"),
])
def test_load_for_picks_the_binding_bound(mapped, changes, lowered, binds):
    rule = dict(mapped["load_rule"]) | changes
    rule["c1_floor_f"] = 1 / (rule["b1_unscaled"] * rule["r1_bound_ohm"] * rule["fs_hz"])
    cin = network.opamp_figures()["input_cap_f"]
    room = rule["ratio"] * (1 - 0.62) - 0.62 * rule["switch_slope"]
    least = 0.62 * (cin + rule["dac_output_f"]) / room
    load = network.load_for(rule, cin)
    assert load["lowered"] == lowered
    expected = least if binds == "beta1" else rule["c1_floor_f"]
    assert load["c1_f"] == pytest.approx(expected * rule["rounding"], rel=1e-12, abs=0)
    if not lowered:
        assert load["r1_ohm"] == pytest.approx(rule["r1_bound_ohm"] / rule["rounding"], rel=1e-12, abs=0)
        assert load["k"] == pytest.approx(1.0 if binds == "floor" else least / rule["c1_floor_f"], rel=1e-12, abs=0)

    # a1 and r_x1 follow k
    stretch = load["k"] / rule["k"]
    entry, item = rule["entries"][4], load["entries"][4]
    rest = entry["summing_rest_f"] + entry["switches"] * (rule["a1_design_f"] * stretch + rule["summing_rest_design_f"])
    assert item["a1_series_f"] == pytest.approx(1 / (1 / (entry["a1_f"] * stretch) + 1 / rest), rel=1e-12, abs=0)
    assert item["r_x1_ohm"] == pytest.approx(rule["r_x1"]["ohm"] / stretch, rel=1e-12, abs=0)
    assert item["r2_ohm"] == rule["r2"]["ohm"]


def garble(rule, path, value):
    rule = json.loads(json.dumps(rule))
    *keys, last = path
    table = rule
    for key in keys:
        table = table[key]
    if value is KeyError:
        del table[last]
    else:
        table[last] = value
    return rule


@pytest.mark.parametrize("path, value, match", [
    (("ratio",), KeyError, "'ratio'"),
    (("entries",), KeyError, "'entries'"),
    (("holds",), KeyError, "'holds'"),
    (("r2",), KeyError, "'ohm' of r2"),
    (("entries", 4, "c1"), KeyError, "'c1' of entry 4"),
    (("holds", 0, "model"), KeyError, "'model' of hold 0"),
    (("ratio",), "1.0", "'ratio'"),
    (("k_max",), -1.7, "'k_max'"),
    (("switch_slope",), float("nan"), "'switch_slope'"),
    (("rounding",), 0.0, "'rounding'"),
    (("dac_output_f",), -1e-18, "'dac_output_f'"),
    (("k",), True, "'k'"),
    (("r_x1", "ohm"), -5.0, "'ohm' of r_x1"),
    (("entries", 2, "a1_f"), "big", "'a1_f' of entry 2"),
    (("entries", 0, "code"), 16, "'code' of entry 0"),
    (("entries", 0, "cap"), "typical", "'cap' of entry 0"),
    (("holds", 1, "nf"), float("inf"), "'nf' of hold 1"),
    (("nominal_code",), 2, "nominal code 2"),
])
def test_garbled_load_rule_fails(mapped, path, value, match):
    with pytest.raises(network.NetworkError, match=match):
        network.load_for(garble(mapped["load_rule"], path, value), 896e-15)


def test_load_rule_without_dac_capacitance_passes(mapped):
    rule = garble(mapped["load_rule"], ("dac_output_f",), 0.0)
    assert network.load_for(rule, 896e-15)["c1_f"] < mapped["c1_f"]


@pytest.mark.parametrize("cin", [0.0, -1e-15, float("nan"), float("inf"), "896e-15", None, True])
def test_bad_input_capacitance_fails(mapped, cin):
    with pytest.raises(network.NetworkError, match="input capacitance"):
        network.load_for(mapped["load_rule"], cin)


def test_opamp_without_input_holds_fails(tmp_path):
    path = tmp_path / "opamp.toml"
    path.write_text('cell = "opamp"\nports = ["inp", "vdd", "vss"]\n\n'
                    '[device.m1]\nrole = "output hold"\nkind = "nfet_01v8"\n'
                    'pins = { d = "inp", g = "vdd", s = "vss", b = "vss" }\nw = 1.0\nl = 0.15\n')
    with pytest.raises(network.NetworkError, match="input hold"):
        network.input_holds(path)
    path.write_text(path.read_text().replace("output hold", "input hold").replace('d = "inp"', 'd = "vdd"'))
    with pytest.raises(network.NetworkError, match="neither inp nor inn"):
        network.input_holds(path)
    path.write_text("cell = \n")
    with pytest.raises(network.NetworkError, match="cannot read"):
        network.input_holds(path)


# ------------------------------------------------------------------------------
# Summing node as the benches draw it
# ------------------------------------------------------------------------------

def test_summing_node_splits_c4_from_the_summed_paths(mapped, receiver):
    load, parts = mapped["load"], mapped["parts"]
    summing = parts["summation"]
    assert load["c4"]["bank"] == parts["integrator4"]["c"]
    assert load["r4"] == parts["integrator4"]["r_in"]
    assert load["rest"]["design_f"] == pytest.approx(sum(summing[name]["design_f"] for name in ("a0", "a2", "a3")),
                                                     rel=1e-12)
    assert load["summing_gbw_hz"] == receiver["loop_filter"]["summing_gbw_hz"] == 2e9

    drawn = network.bench_network(mapped)["load"]
    assert drawn["c4"]["full"] == parts["integrator4"]["c"]["full"]
    assert [bit["plates"] for bit in drawn["c4"]["bits"]] == [parts["integrator4"]["c"]["lsb"] * 2 ** bit
                                                              for bit in range(4)]
    assert drawn["r4"]["ohm"] == pytest.approx(390012.6, rel=1e-6)
