# ------------------------------------------------------------------------------
# test_spec.py : spec schema, refused specs and the build they leave
# ------------------------------------------------------------------------------

import tomllib
from pathlib import Path

import pytest

from vireo_sizer import cli, spec

CASES = Path("tests/cases/specs")
RECEIVER = Path("specs/receiver.toml")
COMMANDS = ["benches", "run", "ntf", "loop", "snr", "network"]

REFUSED = [
    ("no_such_spec.toml",      "cannot read spec"),
    ("empty.toml",             "no kit named"),
    ("garbled.toml",           "not a valid TOML"),
    ("nokit.toml",             "kit 'nokit' is not supported"),
    ("order_0.toml",           "order must be from 1 to 8, got 0"),
    ("order_9.toml",           "order must be from 1 to 8, got 9"),
    ("order_float.toml",       "order must be an integer, got 4.0"),
    ("osr_0.toml",             "osr must be above 1, got 0"),
    ("osr_mismatch.toml",      "fs_hz / (2 band_hz) = 16 differs from osr = 32"),
    ("osr_off_bin.toml",       "osr = 12 does not put the band edge"),
    ("fs_negative.toml",       "fs_hz must be positive, got -80000000.0"),
    ("band_above_nyquist.toml", "band_hz = 5e+07 is not below fs_hz / 2 = 4e+07"),
    ("number_string.toml",     "fs_hz must be a finite number, got '80e6'"),
    ("number_bool.toml",       "osr must be a finite number, got True"),
    ("number_infinite.toml",   "fs_hz must be a finite number, got inf"),
    ("levels_1.toml",          "levels must be at least 2, got 1"),
    ("h_inf_1.toml",           "h_inf must be above 1, got 1.0"),
    ("eld_2.toml",             "eld_clocks must be 1, the one delay"),
    ("dac_rz.toml",            "dac must be \"nrz\""),
    ("missing_key.toml",       "[modulator] lacks levels"),
    ("unknown_key.toml",       "unknown key bandwidth_hz in [modulator]"),
    ("unknown_section.toml",   "unknown section [filter]"),
    ("missing_supply.toml",    "missing [supply]"),
    ("supply_order.toml",      "vdd_min_v = 1.9 is above vdd_v = 1.8"),
    ("vcm_outside.toml",       "vcm_v = 1.7 is not inside the lowest supply"),
    ("loop_filter_string.toml", "r2_ohm must be a finite number, got '60k'"),
    ("loop_filter_partial.toml", "[loop_filter] lacks c4_f"),
    ("loop_filter_negative.toml", "c3_f must be positive"),
    ("noise_shares.toml",      "the four noise shares add up to 1.05, not 1"),
    ("network_hand.toml",      "unknown section [network]"),
]

MARKED = ["ntf.json", "loop.json", "snr.json", "network.json", "netlist/opamp.spice",
          "netlist/integrator.spice", "gds/opamp.gds", "layout/opamp.mag", "bench/loop.sp"]


def snapshot(folder):
    return {str(path.relative_to(folder)): path.read_bytes() if path.is_file() else None
            for path in sorted(folder.rglob("*"))}


@pytest.fixture
def marker(build):
    """A build written before the command, and its contents."""
    for name in MARKED:
        path = build / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"marker build: {name}\n")
    return snapshot(build)


def refused(capsys, case, message):
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "Traceback" not in err, err
    assert err.startswith(f"vireo-sizer: {case}: "), err
    assert message in err, err


def receiver():
    return tomllib.loads(RECEIVER.read_text())


# ------------------------------------------------------------------------------
# Accepted specs
# ------------------------------------------------------------------------------

def test_receiver_spec_loads():
    data = spec.load(RECEIVER, need=("noise", "loop_filter"))
    assert data["kit"] == "sky130A"
    assert data["modulator"]["osr"] == 16


def test_specs_hold_no_hand_network():
    for path in (RECEIVER, Path("specs/paper.toml")):
        assert "network" not in spec.load(path)


# Each pair holds a value just inside a limit and one just past it.
@pytest.mark.parametrize("section, key, inside, past", [
    ("modulator", "order",     1,      0),
    ("modulator", "order",     8,      9),
    ("modulator", "levels",    2,      1),
    ("modulator", "h_inf",     1.001,  1.0),
    ("modulator", "dac",       "NRZ",  "rz"),
    ("supply",    "vdd_min_v", 1.8,    1.8001),
    ("supply",    "vcm_v",     1.6199, 1.62),
    ("loop_filter", "r2_ohm",  1e-3,   0.0),
    ("noise",     "temperature_c", 150, 150.1),
    ("noise",     "dac_gm_id", 30,     30.01),
    ("noise",     "margin_db", 0.0,    -0.001),
])
def test_limits_both_sides(section, key, inside, past):
    data = receiver()
    data[section][key] = inside
    spec.check(data, "variant.toml", need=("noise", "loop_filter"))
    data[section][key] = past
    with pytest.raises(spec.SpecError, match=key):
        spec.check(data, "variant.toml", need=("noise", "loop_filter"))


@pytest.mark.parametrize("r1_share, fails", [(0.35, False), (0.3500001, True), (0.3499999, True)])
def test_noise_shares_add_up_to_one(r1_share, fails):
    data = receiver()
    data["noise"]["r1_share"] = r1_share
    if fails:
        with pytest.raises(spec.SpecError, match="add up to"):
            spec.check(data, "variant.toml", need=("noise",))
    else:
        spec.check(data, "variant.toml", need=("noise",))


def test_band_just_below_half_the_clock():
    data = receiver()
    data["modulator"]["band_hz"] = 39.9e6
    with pytest.raises(spec.SpecError) as caught:
        spec.check(data, "variant.toml")
    assert "differs from osr" in str(caught.value) and "not below" not in str(caught.value)
    data["modulator"]["band_hz"] = 40e6
    with pytest.raises(spec.SpecError, match="not below fs_hz / 2"):
        spec.check(data, "variant.toml")


def test_every_problem_is_named_at_once():
    data = receiver()
    data["modulator"]["bandwidth_hz"] = 1.0
    data["supply"]["vcm_v"] = "0.9"
    with pytest.raises(spec.SpecError) as caught:
        spec.check(data, "variant.toml")
    assert "bandwidth_hz" in str(caught.value) and "vcm_v" in str(caught.value)


def test_kit_not_installed(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spec.SpecError, match="not installed"):
        spec.load(RECEIVER)


# ------------------------------------------------------------------------------
# Refused specs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", REFUSED)
def test_bad_spec_is_refused_by_name(case, message):
    with pytest.raises(spec.SpecError) as caught:
        spec.load(CASES / case)
    assert str(caught.value).startswith(f"{CASES / case}: ")
    assert message in str(caught.value)


@pytest.mark.parametrize("command", COMMANDS)
@pytest.mark.parametrize("case, message", REFUSED)
def test_bad_spec_fails_every_command_and_keeps_the_build(capsys, build, marker, command, case,
                                                          message):
    assert cli.main([command, str(CASES / case)]) == 2
    refused(capsys, CASES / case, message)
    assert snapshot(build) == marker


@pytest.mark.parametrize("command", ["network", "run"])
def test_spec_without_loop_filter_is_refused_by_network_and_run(capsys, build, marker, command):
    case = CASES / "loop_filter_missing.toml"
    assert cli.main([command, str(case)]) == 2
    refused(capsys, case, "missing [loop_filter] with r2_ohm, c3_f, c4_f")
    assert snapshot(build) == marker


def test_spec_without_loop_filter_runs_the_ntf_stage(build):
    assert cli.main(["ntf", str(CASES / "loop_filter_missing.toml")]) == 0
    assert (build / "ntf.json").is_file()


def test_benches_without_a_network_record_are_refused(capsys, build):
    assert cli.main(["benches", str(RECEIVER)]) == 2
    refused(capsys, RECEIVER, "run vireo-sizer network")
    assert not build.exists()


# ------------------------------------------------------------------------------
# A spec the loop stage refuses
# ------------------------------------------------------------------------------

def test_unstable_h_inf_is_refused_by_the_loop_stage(capsys, build, marker):
    case = CASES / "h_inf_4.toml"
    assert cli.main(["run", str(case)]) == 2
    refused(capsys, case, "the loop is unstable at every swept amplitude with h_inf = 4;")
    assert snapshot(build) == marker


def test_unstable_h_inf_still_has_an_ntf(capsys, build):
    case = CASES / "h_inf_4.toml"
    assert cli.main(["ntf", str(case)]) == 0
    assert cli.main(["loop", str(case)]) == 2
    refused(capsys, case, "h_inf = 4;")
