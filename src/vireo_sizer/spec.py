# ------------------------------------------------------------------------------
# spec.py : modulator spec files and their schema
# ------------------------------------------------------------------------------

import math
import os
import tomllib
from pathlib import Path

KITS = ("sky130A",)

# The snr and loop stages measure on records of this length (or a longer
# power of two), which must put the band edge N/(2 OSR) on a bin.
RECORD_POINTS = 4096


class SpecError(ValueError):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


# ------------------------------------------------------------------------------
# Schema
# ------------------------------------------------------------------------------

def number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def text(value):
    return isinstance(value, str)


KINDS = {number: "a finite number", integer: "an integer", text: "a string"}


def positive(value):
    return value > 0


# h_inf has a lower bound only, because NTF(inf) = 1 keeps the peak gain above
# 1. The stable range depends on the order and the levels, so the loop stage
# judges it. Measured with dtloop.sweep at 4096 points, order 4 with 4 levels
# at OSR 16 has its MSA at -5 dBFS for h_inf 2.0, -7 for 2.5, -20 for 3.0 and
# -60 for 3.2, and no amplitude in range from 3.3, while 16 levels keep MSAs
# of -2.5 and -5 dBFS at h_inf 4 and 6.
SECTIONS = {
    "modulator": {
        "order":      (integer, lambda v: 1 <= v <= 8,  "from 1 to 8"),
        "osr":        (number,  lambda v: v > 1,        "above 1"),
        "h_inf":      (number,  lambda v: v > 1,        "above 1"),
        "levels":     (integer, lambda v: v >= 2,       "at least 2"),
        "fs_hz":      (number,  positive,               "positive"),
        "band_hz":    (number,  positive,               "positive"),
        "eld_clocks": (integer, lambda v: v == 1,       "1, the one delay the loop stage compensates"),
        "dac":        (text,    lambda v: v.lower() == "nrz", '"nrz", the one DAC pulse the loop stage fits'),
    },
    "supply": {
        "vdd_v":      (number,  positive,               "positive"),
        "vdd_min_v":  (number,  positive,               "positive"),
        "vcm_v":      (number,  positive,               "positive"),
    },
    "noise": {
        "sndr_db":       (number, positive,                  "positive"),
        "margin_db":     (number, lambda v: v >= 0,          "0 or more"),
        "temperature_c": (number, lambda v: -55 <= v <= 150, "from -55 to 150"),
        "r1_share":      (number, lambda v: 0 < v < 1,       "between 0 and 1"),
        "dac_share":     (number, lambda v: 0 < v < 1,       "between 0 and 1"),
        "opamp_share":   (number, lambda v: 0 < v < 1,       "between 0 and 1"),
        "second_share":  (number, lambda v: 0 < v < 1,       "between 0 and 1"),
        "dac_gm_id":     (number, lambda v: 0 < v <= 30,     "above 0 and at most 30 /V"),
        "dac_reference_hz": (number, positive,               "positive"),
    },
    "loop_filter": {
        "r2_ohm":           (number, positive,               "positive"),
        "c3_f":             (number, positive,               "positive"),
        "c4_f":             (number, positive,               "positive"),
        "summing_gbw_hz":   (number, positive,               "positive"),
        "summing_unity_hz": (number, positive,               "positive"),
        "dac_output_ff":    (number, lambda v: v >= 0,       "0 or more"),
        "summing_input_ff": (number, lambda v: v >= 0,       "0 or more"),
    },
}

REQUIRED = ("modulator", "supply")

REASONS = {
    "noise": "the network stage sizes R1 from this thermal-noise budget",
    "loop_filter": "the network stage sizes the later integrators and bounds k by the summing opamp from these",
}


def check_kit(data, path):
    kit = data.get("kit")
    if kit is None:
        raise SpecError(f"{path}: no kit named")
    if kit not in KITS:
        raise SpecError(f"{path}: kit {kit!r} is not supported; vireo-sizer knows {', '.join(KITS)}")
    if not (pdk_root() / kit).is_dir():
        raise SpecError(f"{path}: kit {kit} is not installed under {pdk_root()}")


def check_section(name, table):
    problems = []
    fields = SECTIONS[name]
    for key in table:
        if key not in fields:
            problems.append(f"unknown key {key} in [{name}]")
    for key, (kind, within, allowed) in fields.items():
        if key not in table:
            problems.append(f"[{name}] lacks {key}")
        elif not kind(table[key]):
            problems.append(f"{key} must be {KINDS[kind]}, got {table[key]!r}")
        elif not within(table[key]):
            problems.append(f"{key} must be {allowed}, got {table[key]!r}")
    return problems


def check_modulator(table):
    fs, band, osr = table["fs_hz"], table["band_hz"], table["osr"]
    if band >= fs / 2:
        return [f"band_hz = {band:g} is not below fs_hz / 2 = {fs / 2:g}"]
    problems = []
    ratio = fs / (2.0 * band)
    if abs(ratio - osr) > 1e-6 * osr:
        problems.append(f"fs_hz / (2 band_hz) = {ratio:.6g} differs from osr = {osr:.6g}")
    edge = RECORD_POINTS / (2.0 * osr)
    if abs(edge - round(edge)) > 1e-9:
        problems.append(f"osr = {osr:g} does not put the band edge of a {RECORD_POINTS}-point "
                        f"record on a bin")
    return problems


def check_supply(table):
    problems = []
    if table["vdd_min_v"] > table["vdd_v"]:
        problems.append(f"vdd_min_v = {table['vdd_min_v']:g} is above vdd_v = {table['vdd_v']:g}")
    if not table["vcm_v"] < table["vdd_min_v"]:
        problems.append(f"vcm_v = {table['vcm_v']:g} is not inside the lowest supply "
                        f"vdd_min_v = {table['vdd_min_v']:g}")
    return problems


def check_noise(table):
    shares = sum(table[f"{name}_share"] for name in ("r1", "dac", "opamp", "second"))
    if abs(shares - 1.0) > 1e-9:
        return [f"the four noise shares add up to {shares:.6g}, not 1"]
    return []


def check(data, path, need=()):
    """Every problem of a parsed spec, raised as one SpecError naming the file."""
    check_kit(data, path)

    problems = []
    for key, value in data.items():
        if key == "kit":
            continue
        if key not in SECTIONS:
            problems.append(f"unknown section [{key}]" if isinstance(value, dict)
                            else f"unknown key {key}")
        elif not isinstance(value, dict):
            problems.append(f"{key} must be a section [{key}], got {value!r}")
    for name in SECTIONS:
        if name not in data:
            if name in REQUIRED:
                problems.append(f"missing [{name}]")
            elif name in need:
                keys = ", ".join(SECTIONS[name])
                problems.append(f"missing [{name}] with {keys}: {REASONS[name]}")
        elif isinstance(data[name], dict):
            section = check_section(name, data[name])
            problems += section
            if not section and name == "modulator":
                problems += check_modulator(data[name])
            if not section and name == "supply":
                problems += check_supply(data[name])
            if not section and name == "noise":
                problems += check_noise(data[name])

    if problems:
        raise SpecError(f"{path}: " + "; ".join(problems))


# ------------------------------------------------------------------------------
# Loading
# ------------------------------------------------------------------------------

def load(path, need=()):
    """A checked spec; `need` names the optional sections the command uses."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SpecError(f"{path}: cannot read spec: {error.strerror or error}") from error
    except UnicodeDecodeError as error:
        raise SpecError(f"{path}: not a text file: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not a valid TOML spec: {error}") from error

    check(data, path, need)
    data["path"] = str(path)
    return data


def modulator_values(data):
    """The [modulator] and supply figures the modulator stages use."""
    table = data["modulator"]
    return {
        "order": table["order"],
        "osr": float(table["osr"]),
        "h_inf": float(table["h_inf"]),
        "levels": table["levels"],
        "fs_hz": float(table["fs_hz"]),
        "band_hz": float(table["band_hz"]),
        "eld_clocks": table["eld_clocks"],
        "dac": table["dac"].lower(),
        "vdd_min_v": float(data["supply"]["vdd_min_v"]),
    }
