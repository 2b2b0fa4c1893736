# ------------------------------------------------------------------------------
# test_sndr.py : SNDR function, DT loop and linear model
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from vireo_sizer.modulator import dtloop, sndr
from vireo_sizer.modulator.ntf import synthesize


@pytest.fixture(scope="module")
def paper_ntf():
    return synthesize(4, 16, 2.0)


# ------------------------------------------------------------------------------
# Measurement against known records
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("sigma", [1e-2, 3e-4])
def test_white_noise_gives_analytic_snr(sigma):
    # OSR 2 gives 4091 noise bins, so the estimate scatters by about 0.08 dB.
    points, osr, amplitude = 16384, 2, 1.0
    tone = sndr.tone_bin(points, osr)
    noise = np.random.default_rng(7).normal(0.0, sigma, points)
    record = sndr.tone(points, tone, amplitude, 0.4) + noise

    edge = points // (2 * osr)
    noise_bins = edge - 1 - 3
    analytic = 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * noise_bins / (points / 2)))
    assert sndr.measure(record, osr, tone) == pytest.approx(analytic, abs=0.3)


def test_tone_bins_of_both_lengths():
    assert sndr.tone_bin(4096, 16) == 37
    assert sndr.tone_bin(16384, 16) == 149


def test_tone_off_its_bin_is_refused():
    points = 4096
    n = np.arange(points)
    record = np.sin(2 * np.pi * 37.3 * n / points)
    record += np.random.default_rng(1).normal(0, 1e-4, points)
    with pytest.raises(sndr.SndrError, match="not coherent"):
        sndr.measure(record, 16, 37)


def test_tone_on_another_bin_is_refused():
    record = sndr.tone(4096, 29, 1.0) + np.random.default_rng(2).normal(0, 1e-4, 4096)
    with pytest.raises(sndr.SndrError, match="not the tone bin 37"):
        sndr.measure(record, 16, 37)


def test_record_of_wrong_length_is_refused():
    with pytest.raises(sndr.SndrError, match="power of two"):
        sndr.measure(np.sin(2 * np.pi * 37 * np.arange(4000) / 4000), 16, 37)
    with pytest.raises(sndr.SndrError, match="expected 16384"):
        sndr.measure(sndr.tone(4096, 37, 1.0), 16, 37, points=16384)


def test_tone_outside_the_band_is_refused():
    record = sndr.tone(4096, 41, 1.0) + np.random.default_rng(3).normal(0, 1e-4, 4096)
    assert np.isfinite(sndr.measure(record, 16, 41))
    with pytest.raises(sndr.SndrError, match="third harmonic"):
        sndr.measure(sndr.tone(4096, 43, 1.0), 16, 43)
    with pytest.raises(sndr.SndrError, match="third harmonic"):
        sndr.measure(sndr.tone(4096, 131, 1.0), 16, 131)


def test_even_or_fractional_tone_bin_is_refused():
    with pytest.raises(sndr.SndrError, match="odd"):
        sndr.measure(sndr.tone(4096, 38, 1.0), 16, 38)
    with pytest.raises(sndr.SndrError, match="not an integer"):
        sndr.measure(sndr.tone(4096, 37, 1.0), 16, 37.5)


def test_record_that_is_not_finite_is_refused():
    record = sndr.tone(4096, 37, 1.0)
    record[100] = np.nan
    with pytest.raises(sndr.SndrError, match="not finite"):
        sndr.measure(record, 16, 37)


# ------------------------------------------------------------------------------
# Sweep reduction
# ------------------------------------------------------------------------------

def test_peak_picks_the_larger_value_in_both_orders():
    assert sndr.peak([-6.0, -5.0], [69.0, 70.0]) == (70.0, -5.0)
    assert sndr.peak([-5.0, -6.0], [70.0, 69.0]) == (70.0, -5.0)
    assert sndr.peak([-6.0, -5.0, -4.0], [69.0, np.nan, 68.0]) == (69.0, -6.0)
    with pytest.raises(sndr.SndrError):
        sndr.peak([-6.0], [np.nan])


def test_max_stable_stops_at_the_first_failure_in_both_orders():
    assert sndr.max_stable([-7.0, -6.0, -5.0], [True, True, False]) == -6.0
    assert sndr.max_stable([-5.0, -6.0, -7.0], [False, True, True]) == -6.0
    assert sndr.max_stable([-7.0, -6.0, -5.0], [True, False, True]) == -7.0
    assert sndr.max_stable([-5.0, -6.0, -7.0], [True, False, True]) == -7.0
    with pytest.raises(sndr.SndrError, match="no run"):
        sndr.max_stable([-7.0, -6.0], [False, True])


@pytest.mark.parametrize("order", [[0, 1, 2, 3], [3, 2, 1, 0]])
def test_sweep_keeps_both_peaks_in_both_orders(order):
    dbfs = np.array([-6.0, -5.0, -3.0, -2.0])[order]
    values = np.array([69.0, 68.5, 72.0, np.nan])[order]
    stable = np.array([True, True, True, False])[order]
    in_range = np.array([True, True, False, False])[order]
    sweep = dtloop.Sweep(dbfs, values, stable, in_range, 4096, 37)
    assert sweep.msa_dbfs == -5.0
    assert sweep.peak == (69.0, -6.0)
    assert sweep.stable_peak == (72.0, -3.0)


def test_combine_averages_noise_power():
    assert sndr.combine([70.0, 70.0]) == pytest.approx(70.0)
    assert sndr.combine([60.0, 70.0]) == pytest.approx(-10 * np.log10((1e-6 + 1e-7) / 2))
    assert sndr.combine([70.0, 60.0]) == pytest.approx(sndr.combine([60.0, 70.0]))


# ------------------------------------------------------------------------------
# Reference loop
# ------------------------------------------------------------------------------

def test_quantizer_levels():
    y = np.array([-9.0, -2.1, -1.9, -0.1, 0.1, 1.9, 2.1, 9.0])
    assert dtloop.quantize(y, 4).tolist() == [-3, -3, -1, -1, 1, 1, 3, 3]


def test_loop_output_is_the_quantized_loop_input(paper_ntf):
    run, _ = dtloop.run_tone(paper_ntf, 4, 4096, -6.0)
    assert run.stable
    assert np.array_equal(run.v, dtloop.quantize(run.y, 4))
    assert set(np.unique(run.v)) <= {-3.0, -1.0, 1.0, 3.0}


def test_peak_sndr_of_reference_loop(paper_ntf):
    sweep = dtloop.sweep(paper_ntf, 4, 4096)
    peak, at = sweep.peak
    stable_peak, stable_at = sweep.stable_peak
    assert 67.0 <= peak <= 73.0, f"peak_sndr_db = {peak:.2f}, MSA {sweep.msa_dbfs} dBFS"
    assert at <= sweep.msa_dbfs < stable_at and stable_peak > peak


def test_linear_model_agrees_at_minus_6_dbfs(paper_ntf):
    simulated, stable, _, _ = dtloop.measure_tone(paper_ntf, 4, 4096, -6.0)
    amplitude = float(dtloop.dbfs_to_amplitude(-6.0, 4))
    predicted = sndr.predicted_sndr_db(amplitude, 2.0, paper_ntf.inband_power_gain())
    assert stable
    assert abs(simulated - predicted) <= 1.0, f"{simulated:.2f} dB against {predicted:.2f} dB"


def test_linear_model_catches_doubled_noise(paper_ntf):
    simulated, *_ = dtloop.measure_tone(paper_ntf, 4, 4096, -6.0)
    amplitude = float(dtloop.dbfs_to_amplitude(-6.0, 4))
    doubled = sndr.predicted_sndr_db(amplitude, 2.0, 2 * paper_ntf.inband_power_gain())
    assert abs(simulated - doubled) > 1.0
