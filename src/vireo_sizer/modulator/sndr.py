# ------------------------------------------------------------------------------
# sndr.py : the project's one SNDR measurement
# ------------------------------------------------------------------------------
"""SNDR of a coherent single-tone record, Hann-windowed."""

import math

import numpy as np

REFERENCE_POINTS = 4096
REFERENCE_TONE_BIN = 37
LOBE = 1
LEAKAGE_BINS = (2, 3)
FLOOR_BINS = range(4, 9)
LEAKAGE_LIMIT_DB = 10.0


class SndrError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Record geometry
# ------------------------------------------------------------------------------

def band_edge(points, osr):
    """Bin of the band edge fs/(2 OSR), which the length must place on a bin."""
    if isinstance(points, bool) or not isinstance(points, (int, np.integer)) or points < 64:
        raise SndrError(f"record length {points!r} is not a whole number of at least 64 points")
    if points & (points - 1):
        raise SndrError(f"record length {points} is not a power of two")
    edge = points / (2.0 * osr)
    if abs(edge - round(edge)) > 1e-9:
        raise SndrError(f"record length {points} does not put the band edge of OSR {osr} on a bin")
    return int(round(edge))


def check_tone(points, osr, tone):
    edge = band_edge(points, osr)
    if isinstance(tone, bool) or not isinstance(tone, (int, np.integer)):
        raise SndrError(f"tone bin {tone!r} is not an integer, so the tone is not coherent")
    if tone % 2 == 0 or math.gcd(int(tone), points) != 1:
        raise SndrError(f"tone bin {tone} must be odd and coprime with the length {points}")
    if tone - LOBE < 2:
        raise SndrError(f"tone bin {tone} overlaps the DC bins")
    if 3 * tone + LOBE > edge:
        raise SndrError(f"tone bin {tone} puts its third harmonic (bin {3 * tone}) outside "
                        f"the band edge at bin {edge}")
    return edge


def tone_bin(points, osr):
    """Bin 37 of 4096 scaled to the record, moved up to the next odd bin coprime with it."""
    band_edge(points, osr)
    tone = math.ceil(REFERENCE_TONE_BIN * points / REFERENCE_POINTS)
    if tone % 2 == 0:
        tone += 1
    while math.gcd(tone, points) != 1:
        tone += 2
    check_tone(points, osr, tone)
    return tone


def tone(points, tone, amplitude, phase=0.0):
    n = np.arange(points)
    return amplitude * np.sin(2.0 * np.pi * tone * n / points + phase)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def hann(points):
    return 0.5 - 0.5 * np.cos(2.0 * np.pi * np.arange(points) / points)


def spectrum(record, osr, tone, points=None):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise SndrError("record must be one-dimensional")
    if points is not None and len(record) != points:
        raise SndrError(f"record has {len(record)} points, expected {points}")
    if not np.all(np.isfinite(record)):
        raise SndrError("record holds values that are not finite")
    edge = check_tone(len(record), osr, tone)
    power = np.abs(np.fft.rfft(record * hann(len(record)))) ** 2
    return power[: edge + 1]


def measure(record, osr, tone, points=None):
    """SNDR in dB of a record holding a coherent tone on bin `tone`."""
    power = spectrum(record, osr, tone, points)
    edge = len(power) - 1

    signal_bins = np.arange(tone - LOBE, tone + LOBE + 1)
    noise_mask = np.zeros(edge + 1, dtype=bool)
    noise_mask[2:] = True
    noise_mask[signal_bins] = False

    signal = power[signal_bins].sum()
    noise = power[noise_mask].sum()
    if signal <= 0:
        raise SndrError(f"no signal on tone bin {tone}")

    # A coherent tone leaves nothing in the bins next to its main lobe, so
    # leakage there above the local floor means the tone is off its bin.
    loudest = 2 + int(np.argmax(power[2:]))
    if abs(loudest - tone) > LOBE:
        raise SndrError(f"the largest in-band bin is {loudest}, not the tone bin {tone}")
    leakage = np.mean([power[tone + s * d] for d in LEAKAGE_BINS for s in (-1, 1)
                       if 2 <= tone + s * d <= edge])
    floor = np.mean([power[tone + s * d] for d in FLOOR_BINS for s in (-1, 1)
                     if 2 <= tone + s * d <= edge])
    if leakage > 10 ** (LEAKAGE_LIMIT_DB / 10) * floor + 1e-20 * signal:
        raise SndrError(f"tone leaks {10 * np.log10(leakage / max(floor, 1e-300)):.1f} dB above "
                        f"the local noise floor next to bin {tone}: it is not coherent")

    if noise <= 0:
        raise SndrError("no noise in band: the record is not a modulator output")
    return 10.0 * np.log10(signal / noise)


def predicted_sndr_db(amplitude, step, inband_power_gain):
    """Linear model: tone power against step^2/12 shaped by the NTF in band."""
    noise = step ** 2 / 12.0 * inband_power_gain
    return 10.0 * np.log10(amplitude ** 2 / 2.0 / noise)


def combine(values_db):
    """SNDR of several records of one tone, from their mean noise power."""
    values_db = np.asarray(values_db, dtype=float)
    if len(values_db) == 0 or not np.all(np.isfinite(values_db)):
        raise SndrError("no finite SNDR to combine")
    return float(-10.0 * np.log10(np.mean(10.0 ** (-values_db / 10.0))))


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def _sweep(amplitudes, values, dtype, what):
    amplitudes = np.asarray(amplitudes, dtype=float)
    values = np.asarray(values, dtype=dtype)
    if len(amplitudes) != len(values) or len(values) == 0:
        raise SndrError(f"sweep is empty or its amplitudes and {what} differ in length")
    return amplitudes, values


def peak(amplitudes, values):
    """Largest finite value and its amplitude."""
    amplitudes, values = _sweep(amplitudes, values, float, "values")
    finite = np.isfinite(values)
    if not finite.any():
        raise SndrError("sweep has no finite value")
    index = int(np.flatnonzero(finite)[np.argmax(values[finite])])
    return float(values[index]), float(amplitudes[index])


def max_stable(amplitudes, stable):
    """Largest amplitude below which every run of the sweep stayed stable."""
    amplitudes, stable = _sweep(amplitudes, stable, bool, "flags")
    order = np.argsort(amplitudes)
    best = None
    for index in order:
        if not stable[index]:
            break
        best = float(amplitudes[index])
    if best is None:
        raise SndrError("no run of the sweep was stable")
    return best
