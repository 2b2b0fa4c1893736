# ------------------------------------------------------------------------------
# measure.py : loop-gain and settling measurements on bench data
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def trace(name, values, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric: {error}") from error
    if array.ndim != 1:
        raise MeasureError(f"{name}: expected one dimension, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name}: empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds NaN or infinite values")
    return array


def sweep(name, values, minimum_points=2):
    array = trace(name, values)
    if array.size < minimum_points:
        raise MeasureError(f"{name}: {array.size} points, at least {minimum_points} needed")
    if not np.all(np.diff(array) > 0):
        raise MeasureError(f"{name}: not strictly increasing")
    return array


def same_length(reference_name, reference, **others):
    for name, array in others.items():
        if len(array) != len(reference):
            raise MeasureError(f"{name}: {len(array)} points against {len(reference)} in {reference_name}")


def conditions_list(conditions, length):
    if isinstance(conditions, np.ndarray) and conditions.ndim == 1:
        conditions = [conditions]
    conditions = list(conditions)
    if not conditions:
        raise MeasureError("no condition given")
    checked = []
    for index, condition in enumerate(conditions):
        array = np.asarray(condition)
        if array.dtype != bool:
            raise MeasureError(f"condition {index}: expected booleans, got {array.dtype}")
        if array.ndim != 1 or len(array) != length:
            raise MeasureError(f"condition {index}: {array.shape} against {length} time points")
        checked.append(array)
    return checked


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def tian_loop_gain(tv, ti):
    """Loop gain from the two probe runs.

    tv is -v(y)/v(x) with the voltage probe driven, ti is i(y)/i(x) with the
    current probe driven, x being the side that the loop enters and y the side
    that drives it, and both currents flowing away from the probe.
    """
    tv = trace("tv", tv, complex)
    ti = trace("ti", ti, complex)
    same_length("tv", tv, ti=ti)
    denominator = 2 + tv + ti
    if np.any(denominator == 0):
        raise MeasureError("probe runs give a singular loop gain")
    return (tv * ti - 1) / denominator


def differential_loop_gain(voltage_run, current_run):
    """Differential loop gain from balanced probes on the p and n sides.

    Each run maps vx_p, vx_n, vy_p, vy_n, iy_p, iy_n, ix_p, ix_n to complex
    arrays on one frequency grid.
    """
    keys = ("vx_p", "vx_n", "vy_p", "vy_n", "iy_p", "iy_n", "ix_p", "ix_n")
    for label, run in (("voltage run", voltage_run), ("current run", current_run)):
        missing = [key for key in keys if key not in run]
        if missing:
            raise MeasureError(f"{label}: missing {', '.join(missing)}")

    v = {key: trace(f"voltage run {key}", voltage_run[key], complex) for key in keys}
    i = {key: trace(f"current run {key}", current_run[key], complex) for key in keys}
    same_length("voltage run vx_p", v["vx_p"], **{f"voltage run {k}": a for k, a in v.items()},
                **{f"current run {k}": a for k, a in i.items()})

    vx = v["vx_p"] - v["vx_n"]
    ix = i["ix_p"] - i["ix_n"]
    if np.any(vx == 0) or np.any(ix == 0):
        raise MeasureError("a probe run reads zero at the loop's entry side")
    tv = -(v["vy_p"] - v["vy_n"]) / vx
    ti = (i["iy_p"] - i["iy_n"]) / ix
    return tian_loop_gain(tv, ti)


def unity_crossings(frequency, gain):
    """Every crossing of |gain| = 1, as (frequency, phase in degrees, 'fall' or 'rise').

    The phase is unwrapped from the first point of the sweep, and both the
    frequency and the phase are interpolated linearly against log frequency.
    """
    frequency = sweep("frequency", frequency)
    gain = trace("loop gain", gain, complex)
    same_length("frequency", frequency, **{"loop gain": gain})
    if np.any(frequency <= 0):
        raise MeasureError("frequency: not positive")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain: zero magnitude")

    level = np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    log_frequency = np.log10(frequency)
    above = level > 0

    crossings = []
    for k in np.flatnonzero(above[:-1] != above[1:]):
        fraction = level[k] / (level[k] - level[k + 1])
        at = 10 ** (log_frequency[k] + fraction * (log_frequency[k + 1] - log_frequency[k]))
        angle = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((float(at), float(angle), "fall" if above[k] else "rise"))
    return crossings


def phase_margin(frequency, gain):
    """Phase margin in degrees and unity-gain frequency in Hz.

    The sweep must hold exactly one crossing of unity, and it must be falling.
    A second crossing (the low-frequency one of an integrator without a DC
    path, or a peak past the crossover) makes the reading ambiguous.
    """
    crossings = unity_crossings(frequency, gain)
    if len(crossings) != 1:
        listed = ", ".join(f"{at:.4g} Hz ({direction})" for at, _, direction in crossings) or "none"
        raise MeasureError(f"{len(crossings)} unity crossings in the sweep, exactly one needed: {listed}")
    at, angle, direction = crossings[-1]
    if direction != "fall":
        raise MeasureError(f"the only unity crossing, at {at:.4g} Hz, is rising")
    return 180.0 + angle, at


# ------------------------------------------------------------------------------
# Open-loop gain
# ------------------------------------------------------------------------------

def magnitude_at(frequency, gain, at):
    """|gain| at a frequency inside the sweep, interpolated in log-log."""
    frequency = sweep("frequency", frequency)
    magnitude = np.abs(trace("gain", gain, complex))
    same_length("frequency", frequency, gain=magnitude)
    if frequency[0] <= 0:
        raise MeasureError("frequency: not positive")
    if np.any(magnitude == 0):
        raise MeasureError("gain: zero magnitude")
    at = float(at)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    return float(10 ** np.interp(np.log10(at), np.log10(frequency), np.log10(magnitude)))


def gain_bandwidth(frequency, gain, at, checks, tolerance):
    """|gain| f at the frequency at, and each check frequency's |gain| f against it.

    Returns the product in Hz and a dict of check frequency to its fractional
    deviation. A deviation beyond tolerance fails, because the gain then does
    not fall at 20 dB per decade about at and the product is not the GBW.
    """
    product = magnitude_at(frequency, gain, at) * float(at)
    deviations = {check: magnitude_at(frequency, gain, check) * float(check) / product - 1 for check in checks}
    for check, deviation in deviations.items():
        if abs(deviation) > tolerance:
            raise MeasureError(f"|A| f at {check / 1e6:g} MHz is {deviation * 100:+.2f}% off its "
                               f"{product / 1e6:.4g} MHz at {at / 1e6:g} MHz, beyond {tolerance * 100:g}%, "
                               f"so the gain does not fall at 20 dB/decade there")
    return product, deviations


def last_unity_fall(frequency, gain):
    """Frequency of the last fall of |gain| through 1, interpolated in log-log.

    A gain that never falls through 1 in the sweep fails, since it either
    stays above unity to the sweep's end or never reaches it.
    """
    falls = [at for at, _, direction in unity_crossings(frequency, gain) if direction == "fall"]
    if not falls:
        magnitude = np.abs(np.asarray(gain))
        raise MeasureError(f"the gain never falls through 0 dB in the sweep ({20 * np.log10(magnitude[0]):.1f} dB "
                           f"at its start, {20 * np.log10(magnitude[-1]):.1f} dB at its end)")
    return falls[-1]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def within(name, values, reference, fraction):
    """True where values lie within fraction of the reference (a trace or a number)."""
    values = trace(name, values)
    reference = trace(f"{name} reference", np.atleast_1d(reference))
    if reference.size == 1:
        reference = np.full(values.shape, reference[0])
    same_length(name, values, **{f"{name} reference": reference})
    fraction = float(fraction)
    if not (np.isfinite(fraction) and fraction > 0):
        raise MeasureError(f"{name}: tolerance {fraction} is not a positive number")
    return np.abs(values - reference) <= fraction * np.abs(reference)


def at_least(name, values, floor):
    values = trace(name, values)
    floor = float(floor)
    if not np.isfinite(floor):
        raise MeasureError(f"{name}: floor is not finite")
    return values >= floor


def falling_edge(times, values, level):
    """First instant at which values fall through level, interpolated."""
    times = sweep("time", times)
    values = trace("edge trace", values)
    same_length("time", times, **{"edge trace": values})
    high = values >= level
    falls = np.flatnonzero(high[:-1] & ~high[1:])
    if falls.size == 0:
        raise MeasureError(f"no falling edge through {level:.4g}")
    k = falls[0]
    fraction = (values[k] - level) / (values[k] - values[k + 1])
    return float(times[k] + fraction * (times[k + 1] - times[k]))


def rising_edge(times, values, level):
    """First instant at which values rise through level, interpolated."""
    values = trace("edge trace", values)
    try:
        return falling_edge(times, -values, -level)
    except MeasureError:
        raise MeasureError(f"no rising edge through {level:.4g}") from None


def settle_time(times, conditions, start):
    """Time from start after which every condition holds to the window's end.

    The window runs from start to the last sample. The settling instant is the
    first sample of the final stretch in which all conditions hold, and not
    earlier than start. When any condition is false at the last sample, the
    window's length is returned, so a circuit that never settles reads as the
    whole window.
    """
    times = sweep("time", times)
    conditions = conditions_list(conditions, len(times))
    start = float(start)
    if not np.isfinite(start) or not times[0] <= start < times[-1]:
        raise MeasureError(f"start {start:.4g} s lies outside the trace {times[0]:.4g} to {times[-1]:.4g} s")

    window = times >= start
    held = np.logical_and.reduce(conditions)[window]
    window_times = times[window]
    window_length = times[-1] - start
    if not held[-1]:
        return window_length

    false_at = np.flatnonzero(~held)
    if false_at.size == 0:
        return 0.0
    return float(window_times[false_at[-1] + 1] - start)


# ------------------------------------------------------------------------------
# Integrator response
# ------------------------------------------------------------------------------

def slope(times, values, start, stop):
    """Least-squares slope of values over [start, stop]."""
    times = sweep("time", times)
    values = trace("slope trace", values)
    same_length("time", times, **{"slope trace": values})
    start, stop = float(start), float(stop)
    inside = (times >= start) & (times <= stop)
    if not stop > start or np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 samples between {start:.4g} and {stop:.4g} s")
    return float(np.polyfit(times[inside], values[inside], 1)[0])


def ramps_as_expected(measured, expected, low, high):
    """True when measured has the sign of expected and lies within low to high times it."""
    expected = float(expected)
    if not np.isfinite(expected) or expected == 0:
        raise MeasureError(f"expected slope {expected} is not a non-zero number")
    ratio = float(measured) / expected
    return bool(np.isfinite(ratio) and low <= ratio <= high), ratio


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

def rail_margin(voltages, vdd, vss, allowance):
    """Least distance of any node inside the rails widened by allowance.

    voltages maps node names to volts. Returns the margin in volts and the
    node that sets it. A negative margin is a node beyond the allowance.
    """
    if not voltages:
        raise MeasureError("no node to check")
    vdd, vss, allowance = float(vdd), float(vss), float(allowance)
    if not (np.isfinite(vdd) and np.isfinite(vss) and vdd > vss):
        raise MeasureError(f"rails {vss:.4g} V and {vdd:.4g} V are not a supply")
    if not (np.isfinite(allowance) and allowance >= 0):
        raise MeasureError(f"allowance {allowance} is not a non-negative number")

    worst, worst_node = None, None
    for node, value in voltages.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"{node}: {value} is not a voltage")
        margin = min(value - (vss - allowance), (vdd + allowance) - value)
        if worst is None or margin < worst:
            worst, worst_node = margin, node
    return worst, worst_node


def rail_error(voltages, vdd, vss):
    """Largest distance of any node from its nearer rail, and that node."""
    if not voltages:
        raise MeasureError("no node to check")
    vdd, vss = float(vdd), float(vss)
    if not (np.isfinite(vdd) and np.isfinite(vss) and vdd > vss):
        raise MeasureError(f"rails {vss:.4g} V and {vdd:.4g} V are not a supply")

    worst, worst_node = None, None
    for node, value in voltages.items():
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"{node}: {value} is not a voltage")
        error = min(abs(value - vss), abs(vdd - value))
        if worst is None or error > worst:
            worst, worst_node = error, node
    return worst, worst_node
