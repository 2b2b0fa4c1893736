# ------------------------------------------------------------------------------
# dtloop.py : DT loop simulation and amplitude sweep
# ------------------------------------------------------------------------------
"""The loop in its DT form, y = u + L1 (v - u) with L1 = 1 - 1/NTF.

This gives V = U + NTF E, a unity STF and the NTF of the synthesis. A run is
unstable when the quantizer input leaves STABILITY_LIMIT times the no-overload
range. A loop that has lost control grows without bound, so the limit only
decides how early the run is stopped. A run is in range when the quantizer
input never leaves the no-overload range +-(M+1). The MSA is the largest swept
amplitude whose runs, and the runs of every smaller amplitude, are in range.
Stable runs beyond it are kept in the sweep but do not set the peak SNDR,
because near the edge of stability the figure depends on the record length.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import sndr

STABILITY_LIMIT = 10.0
SETTLE_FRACTION = 1 / 16
PHASES = 4
SWEEP_DBFS = (-60.0, -40.0, -20.0, -12.0, -9.0, -7.0, -6.0, -5.5, -5.0, -4.5,
              -4.0, -3.5, -3.0, -2.5, -2.0, -1.0, 0.0)


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Quantizer
# ------------------------------------------------------------------------------

def full_scale(levels):
    """Outer level M of a quantizer with `levels` levels spaced by 2."""
    if isinstance(levels, bool) or not isinstance(levels, (int, np.integer)) or levels < 2:
        raise LoopError(f"quantizer levels must be an integer of at least 2, got {levels!r}")
    return levels - 1


def quantize(y, levels):
    top = full_scale(levels)
    index = np.clip(np.floor((np.asarray(y, dtype=float) + top + 1) / 2), 0, levels - 1)
    return 2 * index - top


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

@dataclass
class Run:
    v: np.ndarray
    y: np.ndarray
    stable: bool

    def in_range(self, levels):
        return self.stable and float(np.max(np.abs(self.y))) <= full_scale(levels) + 1


def simulate(ntf, u, levels):
    top = full_scale(levels)
    limit = STABILITY_LIMIT * (top + 1)
    numerator = ntf.numerator()
    feed = list(numerator - ntf.denominator())[1:]
    back = list(numerator)[1:]
    order = len(back)

    # Plain floats keep the per-sample loop fast.
    past_d = [0.0] * order
    past_w = [0.0] * order
    v = np.zeros(len(u))
    y = np.zeros(len(u))
    for n, sample in enumerate(np.asarray(u, dtype=float).tolist()):
        w = 0.0
        for k in range(order):
            w += feed[k] * past_d[k] - back[k] * past_w[k]
        level_input = sample + w
        if abs(level_input) > limit:
            return Run(v[:n], y[:n], False)
        index = min(max(math.floor((level_input + top + 1) / 2), 0), levels - 1)
        level = 2 * index - top
        y[n] = level_input
        v[n] = level
        past_d = [level - sample] + past_d[:-1]
        past_w = [w] + past_w[:-1]
    return Run(v, y, True)


def dbfs_to_amplitude(dbfs, levels):
    return full_scale(levels) * 10.0 ** (np.asarray(dbfs, dtype=float) / 20.0)


def phases(count):
    """Start phases over half a turn, since a tone of opposite sign repeats a run."""
    return np.arange(count) * np.pi / count


def run_tone(ntf, levels, points, dbfs, phase=0.0):
    """Coherent tone through the loop, keeping the last `points` samples."""
    tone = sndr.tone_bin(points, ntf.osr)
    settle = int(points * SETTLE_FRACTION)
    amplitude = float(dbfs_to_amplitude(dbfs, levels))
    n = np.arange(settle + points)
    u = amplitude * np.sin(2.0 * np.pi * tone * n / points + phase)
    run = simulate(ntf, u, levels)
    if not run.stable:
        return run, tone
    return Run(run.v[settle:], run.y[settle:], True), tone


def measure_tone(ntf, levels, points, dbfs, count=PHASES):
    """SNDR over `count` runs of different phase, noise powers averaged."""
    values, stable, in_range, tone = [], True, True, None
    for phase in phases(count):
        run, tone = run_tone(ntf, levels, points, dbfs, phase)
        stable &= run.stable
        in_range &= run.in_range(levels)
        if run.stable:
            values.append(sndr.measure(run.v, ntf.osr, tone, points))
    value = sndr.combine(values) if stable else float("nan")
    return value, stable, in_range, tone


@dataclass
class Sweep:
    dbfs: np.ndarray
    sndr_db: np.ndarray
    stable: np.ndarray
    in_range: np.ndarray
    points: int
    tone: int

    @property
    def msa_dbfs(self):
        return sndr.max_stable(self.dbfs, self.in_range)

    @property
    def peak(self):
        """Peak SNDR and its amplitude, taken at or below the MSA."""
        allowed = self.dbfs <= self.msa_dbfs
        return sndr.peak(self.dbfs[allowed], self.sndr_db[allowed])

    @property
    def stable_peak(self):
        """Peak SNDR and its amplitude over every stable run, in range or not."""
        return sndr.peak(self.dbfs[self.stable], self.sndr_db[self.stable])

    def to_dict(self):
        return {
            "points": self.points,
            "tone_bin": self.tone,
            "dbfs": self.dbfs.tolist(),
            "sndr_db": [float(x) if np.isfinite(x) else None for x in self.sndr_db],
            "stable": [bool(x) for x in self.stable],
            "in_range": [bool(x) for x in self.in_range],
        }


def sweep(ntf, levels, points, dbfs=SWEEP_DBFS, count=PHASES):
    rows = [measure_tone(ntf, levels, points, level, count) for level in dbfs]
    values, stable, in_range, tones = zip(*rows)
    return Sweep(np.asarray(dbfs, dtype=float), np.asarray(values), np.asarray(stable),
                 np.asarray(in_range), points, tones[0])
