# ------------------------------------------------------------------------------
# stages.py : ntf, loop and snr stages of the flow
# ------------------------------------------------------------------------------

import json
import tomllib
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from .. import root, spec
from . import ctloop, dtloop, scaling, sndr
from .ntf import Ntf, NtfError, synthesize

DEFAULT_POINTS = spec.RECORD_POINTS
LINEAR_CHECK_DBFS = -6.0
LINEAR_LIMIT_DB = 1.0
REFERENCE = "Systematic design of a low-power, wideband, multi-bit continuous-time delta-sigma modulator"
REFERENCE_TABLE = Path("tests/fixtures/reference_table1.toml")
MODULATOR_ERRORS = (NtfError, ctloop.CtLoopError, dtloop.LoopError, scaling.ScalingError,
                    sndr.SndrError)


class StageError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spec
# ------------------------------------------------------------------------------

def load_spec(spec_path):
    return spec.modulator_values(spec.load(spec_path))


@contextmanager
def about(spec_path):
    """Errors of the modulator code, raised again naming the spec that led to them."""
    try:
        yield
    except MODULATOR_ERRORS as error:
        raise StageError(f"{spec_path}: {error}") from error


def swept(result, values, points, spec_path):
    """DT sweep and its MSA; an unstable loop is refused naming h_inf."""
    try:
        sweep = dtloop.sweep(result, values["levels"], points)
    except sndr.SndrError as error:
        raise StageError(f"{spec_path}: the DT sweep with h_inf = {values['h_inf']:g} cannot be "
                         f"measured: {error}") from error
    try:
        msa = sweep.msa_dbfs
    except sndr.SndrError as error:
        raise StageError(f"{spec_path}: the loop is unstable at every swept amplitude with "
                         f"h_inf = {values['h_inf']:g}; order {values['order']} with "
                         f"{values['levels']} levels needs a lower h_inf or more levels") from error
    return sweep, msa


# ------------------------------------------------------------------------------
# Build records
# ------------------------------------------------------------------------------

def write_record(outputs, name, spec_path, values, body):
    record = {"spec": str(spec_path), "modulator": values} | body
    return outputs.write(name, json.dumps(record, indent=2) + "\n")


def read_record(outputs, name, values):
    """A stage's record if it exists and was made from the same [modulator]."""
    text = outputs.read(name)
    if text is None:
        return None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise StageError(f"{outputs.path(name)}: unreadable stage record: {error}") from error
    if not isinstance(record, dict) or record.get("modulator") != json.loads(json.dumps(values)):
        return None
    return record


def upstream(outputs, name, spec_path, values):
    """The record of an earlier stage, run again first when missing or stale."""
    record = read_record(outputs, name, values)
    if record is None:
        {"ntf": ntf, "loop": loop}[name](spec_path, outputs)
        record = read_record(outputs, name, values)
    return record


def parsed(outputs, name, parse, data):
    """A record's contents through their own parser, errors naming the record."""
    try:
        return parse(data)
    except (NtfError, ctloop.CtLoopError) as error:
        raise StageError(f"{outputs.path(name)}: {error}") from error


def reference_table():
    path = root() / REFERENCE_TABLE
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise StageError(f"{path}: cannot read the reference's Table 1: "
                         f"{error.strerror or error}") from error
    except tomllib.TOMLDecodeError as error:
        raise StageError(f"{path}: garbled reference table: {error}") from error


# ------------------------------------------------------------------------------
# ntf
# ------------------------------------------------------------------------------

def ntf(spec_path, outputs):
    values = load_spec(spec_path)
    with about(spec_path):
        result = synthesize(values["order"], values["osr"], values["h_inf"])
        power_gain = result.inband_power_gain()

    print(f"ntf: order {result.order}, osr {result.osr:g}, h_inf {result.h_inf:g}")
    for label, points in (("zero", result.zeros), ("pole", result.poles)):
        for point in points:
            print(f"  {label}  {point.real:+.9f} {point.imag:+.9f}j   |{abs(point):.9f}|")
    print(f"max_gain = {result.max_gain():.9f}")
    print(f"inband_power_gain = {power_gain:.6e}")

    write_record(outputs, "ntf", spec_path, values, {
        "ntf": result.to_dict(),
        "max_gain": result.max_gain(),
        "inband_power_gain": power_gain,
    })


# ------------------------------------------------------------------------------
# loop
# ------------------------------------------------------------------------------

def comparison_rows(scaled, first, reference, same_case):
    rows = []
    ours = scaled.coefficients()
    table = reference.get("coefficients", {})
    for name in ours:
        rows.append((name, f"{ours[name]:.4f}", f"{table[name]:.2f}" if name in table else "-"))
    paper = reference.get("first_integrator", {})
    r1_ref = f"{paper['r1_ohm'] / 1e3:.2f}" if same_case and "r1_ohm" in paper else "-"
    c1_ref = f"{paper['c1_f'] * 1e12:.2f}" if same_case and "c1_f" in paper else "-"
    rows.append(("R1 kOhm", f"{first[0] / 1e3:.2f}", r1_ref))
    rows.append(("C1 pF", f"{first[1] * 1e12:.4f}", c1_ref))
    return rows


def loop(spec_path, outputs):
    values = load_spec(spec_path)
    reference = reference_table()
    with about(spec_path):
        result = parsed(outputs, "ntf", Ntf.from_dict,
                        upstream(outputs, "ntf", spec_path, values).get("ntf"))

        # Fit and the independent pulse check, before anything relies on the fit
        fitted = ctloop.fit(result)
        error = ctloop.pulse_error(fitted, result)
        if error >= ctloop.PULSE_LIMIT:
            print(f"pulse_error = {error:.3e}")
            raise ctloop.CtLoopError(f"pulse response of the CT loop misses L1: pulse_error = "
                                     f"{error:.3e}, limit {ctloop.PULSE_LIMIT:.0e}")

        # MSA from the DT sweep, then scaling at the MSA
        _, msa = swept(result, values, DEFAULT_POINTS, spec_path)
        amplitude = float(dtloop.dbfs_to_amplitude(msa, values["levels"]))
        tone = sndr.tone_bin(DEFAULT_POINTS, values["osr"])
        scaled, target, peaks = scaling.scale(fitted, amplitude, tone, DEFAULT_POINTS,
                                              values["levels"], values["vdd_min_v"],
                                              dtloop.phases(dtloop.PHASES))
        scaled_error = ctloop.pulse_error(scaled, result)
        error = max(error, scaled_error)
        if error >= ctloop.PULSE_LIMIT:
            print(f"pulse_error = {error:.3e}")
            raise ctloop.CtLoopError(f"pulse response of the scaled CT loop misses L1: "
                                     f"pulse_error = {error:.3e}, limit {ctloop.PULSE_LIMIT:.0e}")

        input_peak = amplitude * scaled.volts_per_unit
        first = scaling.first_integrator(input_peak, values["band_hz"], values["fs_hz"],
                                         scaled.c[0])
        swing = scaling.allowed_swing(values["vdd_min_v"])

    case = reference.get("case", {})
    same_case = (case.get("fs_hz") == values["fs_hz"] and case.get("band_hz") == values["band_hz"])

    print(f"loop: CIFF order {fitted.order}, NRZ DAC, {values['eld_clocks']} clock ELD, direct path a0")
    print(f"msa_dbfs = {msa:.2f}")
    print(f"scaling: states at {target:.4f} V of {swing:.3f} V "
          f"allowed, {scaled.volts_per_unit:.4f} V per quantizer unit")
    print(f"input_peak_v = {input_peak:.4f}")
    print("")
    print(f"  {'coefficient':<12}{'vireo-sizer':>14}{'Table 1':>12}")
    for name, ours, theirs in comparison_rows(scaled, first, reference, same_case):
        print(f"  {name:<12}{ours:>14}{theirs:>12}")
    print(f"  R1 holds the MSA tone {scaling.SNDR_TARGET_DB + scaling.THERMAL_MARGIN_DB:.0f} dB above "
          f"8 k T R1 fB at {scaling.ESTIMATE_TEMPERATURE_K:.2f} K, and C1 = 1/(c1 R1 fs)")
    print("")
    print(f"pulse_error = {error:.3e}")

    write_record(outputs, "loop", spec_path, values, {
        "unscaled": fitted.to_dict(),
        "scaled": scaled.to_dict(),
        "msa_dbfs": msa,
        "scaling": {
            "allowed_swing_v": swing,
            "target_v": target,
            "peaks_v": peaks.tolist(),
            "substeps": scaling.SUBSTEPS,
            "points": DEFAULT_POINTS,
            "tone_bin": tone,
        },
        "pulse_error": error,
        "first_integrator_estimate": {
            "input_peak_v": input_peak,
            "r1_ohm": first[0],
            "c1_f": first[1],
            "temperature_k": scaling.ESTIMATE_TEMPERATURE_K,
        },
    })


# ------------------------------------------------------------------------------
# snr
# ------------------------------------------------------------------------------

def ct_sndr(scaled, levels, osr, points, dbfs, spec_path):
    tone = sndr.tone_bin(points, osr)
    amplitude = float(dtloop.dbfs_to_amplitude(dbfs, levels))
    values = []
    for phase in dtloop.phases(dtloop.PHASES):
        run = ctloop.simulate(scaled, amplitude, tone, points, levels, substeps=1,
                              settle=points // 16, phase=phase)
        if not run.stable:
            raise StageError(f"{spec_path}: scaled CT loop is unstable at {dbfs} dBFS")
        values.append(sndr.measure(run.v, osr, tone, points))
    return sndr.combine(values)


def snr(spec_path, outputs, points=None):
    values = load_spec(spec_path)
    points = DEFAULT_POINTS if points is None else points
    with about(spec_path):
        sndr.band_edge(points, values["osr"])
        result = parsed(outputs, "ntf", Ntf.from_dict,
                        upstream(outputs, "ntf", spec_path, values).get("ntf"))
        scaled = parsed(outputs, "loop", ctloop.CiffLoop.from_dict,
                        upstream(outputs, "loop", spec_path, values).get("scaled"))

        sweep, msa = swept(result, values, points, spec_path)
        peak, at = sweep.peak
        stable_peak, stable_at = sweep.stable_peak

        check, *_ = dtloop.measure_tone(result, values["levels"], points, LINEAR_CHECK_DBFS)
        amplitude = float(dtloop.dbfs_to_amplitude(LINEAR_CHECK_DBFS, values["levels"]))
        predicted = sndr.predicted_sndr_db(amplitude, 2.0, result.inband_power_gain())
        ct_value = ct_sndr(scaled, values["levels"], values["osr"], points, msa, spec_path)

    print(f"snr: {points} points, tone bin {sweep.tone}, Hann, {dtloop.PHASES} phases per amplitude")
    print(f"  {'dBFS':>7}{'SNDR dB':>10}  {'stable':<8}{'in range':<8}")
    for level, value, stable, in_range in zip(sweep.dbfs, sweep.sndr_db, sweep.stable,
                                              sweep.in_range):
        shown = f"{value:.2f}" if np.isfinite(value) else "-"
        print(f"  {level:>7.1f}{shown:>10}  {'yes' if stable else 'no':<8}"
              f"{'yes' if in_range else 'no':<8}")
    print(f"peak_sndr_db = {peak:.2f}")
    print(f"peak_dbfs = {at:.2f}")
    print(f"stable_peak_sndr_db = {stable_peak:.2f}")
    print(f"stable_peak_dbfs = {stable_at:.2f}")
    print(f"msa_dbfs = {msa:.2f}")
    print(f"reference: peak_sndr_db, the peak within the quantizer's range, is compared with "
          f"the \"about 70 dB\" of {REFERENCE}, Section 2.2.4, because past the MSA the SNDR "
          f"depends on the record length and the loop is at the edge of stability")
    print(f"sndr_minus6_db = {check:.2f}")
    print(f"linear_model_minus6_db = {predicted:.2f}")
    print(f"linear_model_error_db = {check - predicted:+.2f}")
    print(f"ct_sndr_at_msa_db = {ct_value:.2f}")

    if abs(check - predicted) > LINEAR_LIMIT_DB:
        raise StageError(f"{spec_path}: simulated SNDR {check:.2f} dB at {LINEAR_CHECK_DBFS} dBFS "
                         f"is more than {LINEAR_LIMIT_DB} dB from the linear model's "
                         f"{predicted:.2f} dB")

    write_record(outputs, "snr", spec_path, values, {
        "sweep": sweep.to_dict(),
        "peak_sndr_db": peak,
        "peak_dbfs": at,
        "stable_peak_sndr_db": stable_peak,
        "stable_peak_dbfs": stable_at,
        "msa_dbfs": msa,
        "linear_check": {"dbfs": LINEAR_CHECK_DBFS, "simulated_db": check,
                         "predicted_db": predicted},
        "ct_sndr_at_msa_db": ct_value,
    })
