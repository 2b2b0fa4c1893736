# ------------------------------------------------------------------------------
# test_loop.py : CT loop fit, pulse-response check, scaling, stages
# ------------------------------------------------------------------------------

import json
import shutil
from dataclasses import replace

import numpy as np
import pytest

from vireo_sizer import cli
from vireo_sizer.modulator import ctloop, dtloop, scaling, sndr, stages
from vireo_sizer.modulator.ntf import synthesize
from vireo_sizer.outputs import Outputs

PAPER = "specs/paper.toml"


@pytest.fixture(scope="module")
def paper_ntf():
    return synthesize(4, 16, 2.0)


@pytest.fixture(scope="module")
def paper_loop(paper_ntf):
    return ctloop.fit(paper_ntf)


def check_pulse(loop, ntf):
    error = ctloop.pulse_error(loop, ntf)
    assert error < ctloop.PULSE_LIMIT, (f"pulse_error = {error:.3e} exceeds "
                                        f"{ctloop.PULSE_LIMIT:.0e}")


# ------------------------------------------------------------------------------
# Pulse response
# ------------------------------------------------------------------------------

def test_pulse_response_matches_dt_loop_filter(paper_ntf, paper_loop):
    check_pulse(paper_loop, paper_ntf)


def test_pulse_response_of_fit_has_positive_coefficients(paper_loop):
    assert all(value > 0 for value in paper_loop.coefficients().values())


@pytest.mark.parametrize("index", range(5))
def test_pulse_check_fails_with_one_feedforward_sign_flipped(paper_ntf, paper_loop, index):
    signs = np.ones(5)
    signs[index] = -1
    flipped = replace(paper_loop, a=paper_loop.a * signs)
    assert ctloop.pulse_error(flipped, paper_ntf) > 1e3 * ctloop.PULSE_LIMIT


def test_pulse_check_fails_just_past_its_limit(paper_ntf, paper_loop):
    nudged = replace(paper_loop, a=paper_loop.a * (1 + np.array([0, 0, 0, 0, 1e-5])))
    error = ctloop.pulse_error(nudged, paper_ntf)
    assert ctloop.PULSE_LIMIT < error < 1e-4


@pytest.mark.parametrize("order, osr, h_inf", [(3, 32, 1.5), (5, 16, 1.5), (2, 16, 1.5)])
def test_pulse_response_of_other_orders(order, osr, h_inf):
    result = synthesize(order, osr, h_inf)
    check_pulse(ctloop.fit(result), result)


def test_exact_and_integrated_responses_agree(paper_ntf, paper_loop):
    exact = ctloop.pulse_response(paper_loop)
    integrated = ctloop.integrated_pulse_response(paper_loop)
    assert np.max(np.abs(exact - integrated)) < 1e-8 * np.max(np.abs(exact))


def test_fit_refuses_zeros_off_the_unit_circle(paper_ntf):
    off = replace(paper_ntf, zeros=paper_ntf.zeros * 0.99)
    with pytest.raises(ctloop.CtLoopError, match="unit circle"):
        ctloop.fit(off)


# ------------------------------------------------------------------------------
# Scaling
# ------------------------------------------------------------------------------

def test_allowed_swing_at_lowest_supply():
    assert scaling.allowed_swing(1.62) == pytest.approx(1.22)
    with pytest.raises(scaling.ScalingError, match="no swing"):
        scaling.allowed_swing(0.4)


def test_scaled_loop_keeps_its_pulse_response_and_hits_the_swing(paper_ntf, paper_loop):
    amplitude = float(dtloop.dbfs_to_amplitude(-5.0, 4))
    tone = sndr.tone_bin(4096, 16)
    scaled, target, peaks = scaling.scale(paper_loop, amplitude, tone, 4096, 4, 1.62,
                                          dtloop.phases(2))
    assert target == pytest.approx(0.8 * 1.22)
    assert peaks == pytest.approx(np.full(4, target), rel=1e-6)
    assert scaled.b1 == pytest.approx(scaled.c[0])
    assert scaled.a[0] == pytest.approx(paper_loop.a[0])
    check_pulse(scaled, paper_ntf)


def test_rescale_refuses_a_loop_already_in_volts(paper_loop):
    with pytest.raises(scaling.ScalingError):
        scaling.rescale(replace(paper_loop, volts_per_unit=0.3), np.ones(4), 0.3)


def test_first_integrator_by_hand():
    # 0.5 V peak is 0.125 V^2, and 68 dB below it is 1.981e-8 V^2. With 8 k T fB
    # at 300.15 K and 20 MHz = 6.630e-13 V^2/ohm, R1 = 29.88 kOhm, and C1 at
    # c1 = 0.5 and 640 MS/s is 1/(0.5 R1 fs) = 104.6 fF.
    r1, c1 = scaling.first_integrator(0.5, 20e6, 640e6, 0.5)
    assert r1 == pytest.approx(29.88e3, rel=1e-3)
    assert c1 == pytest.approx(104.6e-15, rel=1e-3)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def test_loop_and_snr_stages_on_the_paper_case(build, capsys):
    assert cli.main(["loop", PAPER]) == 0
    out = capsys.readouterr().out
    assert "Table 1" in out
    error = float(out.split("pulse_error = ")[1].split()[0])
    assert error < ctloop.PULSE_LIMIT
    record = json.loads((build / "loop.json").read_text())
    assert set(record["scaled"]["coefficients"]) == {
        "a0", "a1", "a2", "a3", "a4", "b1", "c1", "c2", "c3", "c4", "g1", "g2"}

    assert cli.main(["snr", PAPER]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line
                   and not line.startswith(" "))
    peak = float(figures["peak_sndr_db"])
    stable_peak = float(figures["stable_peak_sndr_db"])
    assert 67.0 <= peak <= 73.0
    assert stable_peak >= peak
    assert float(figures["peak_dbfs"]) <= float(figures["msa_dbfs"]) < float(figures["stable_peak_dbfs"])
    assert "reference: peak_sndr_db, the peak within the quantizer's range" in out
    record = json.loads((build / "snr.json").read_text())
    assert record["peak_sndr_db"] == pytest.approx(peak, abs=0.005)
    assert record["stable_peak_sndr_db"] == pytest.approx(stable_peak, abs=0.005)


def test_loop_stage_reads_the_ntf_staged_by_the_same_command(build):
    with Outputs() as outputs:
        stages.ntf(PAPER, outputs)
        assert not (build / "ntf.json").exists()
        stages.loop(PAPER, outputs)
        assert outputs.read("ntf") is not None
    assert (build / "ntf.json").is_file() and (build / "loop.json").is_file()


def test_loop_record_round_trips(paper_loop):
    again = ctloop.CiffLoop.from_dict(json.loads(json.dumps(paper_loop.to_dict())))
    assert again.coefficients() == paper_loop.coefficients()
    with pytest.raises(ctloop.CtLoopError, match="garbled"):
        ctloop.CiffLoop.from_dict({"coefficients": {"a0": 1.0}})


def test_snr_stage_refuses_a_bad_length(capsys):
    assert cli.main(["snr", PAPER, "--points", "5000"]) == 2
    assert capsys.readouterr().err.startswith(f"vireo-sizer: {PAPER}: record length 5000 is not a power of two")


def test_missing_reference_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(stages, "REFERENCE_TABLE", tmp_path / "absent.toml")
    with pytest.raises(stages.StageError, match="Table 1"), Outputs() as outputs:
        stages.loop(PAPER, outputs)


@pytest.mark.parametrize("record, message", [
    ("ntf_cut_short.json", "unreadable stage record"),
    ("ntf_without_zeros.json", "NTF record is incomplete or garbled"),
])
def test_garbled_stage_record_fails(build, capsys, record, message):
    build.mkdir()
    shutil.copy(f"tests/cases/records/{record}", build / "ntf.json")
    assert cli.main(["loop", PAPER]) == 2
    assert capsys.readouterr().err.startswith(f"vireo-sizer: {build / 'ntf.json'}: {message}")
