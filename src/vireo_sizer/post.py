# ------------------------------------------------------------------------------
# post.py : bench post scripts, figures from wrdata files
# ------------------------------------------------------------------------------

import json
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import build_folder, design, measure, network, root
from .measure import MeasureError

DESCRIPTION = Path("cells/opamp/opamp.toml")
INTEGRATOR  = Path("cells/integrator/integrator.toml")

SETTLE_BAND      = 0.01
CURRENT_FRACTION = 0.9
WAKEUP_WINDOW_S  = 300e-9
PROBE_START_S    = 20e-9
PROBE_STOP_S     = 120e-9
PROBE_BEFORE_S   = 100e-9
RAMP_BAND        = (0.9, 1.1)
GBW_HZ           = 10e6
GBW_CHECKS_HZ    = (5e6, 20e6)
GBW_SPREAD       = 0.05


# ------------------------------------------------------------------------------
# wrdata files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Vectors of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector fills two columns under one name (real, then imaginary).
    Returns the scale name and a dict of name to array, the scale included.
    """
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error}") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not a text file") from error
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")

    header, rows = lines[0], lines[1:]
    width = len(header)
    for number, row in enumerate(rows, start=2):
        if len(row) != width:
            raise MeasureError(f"{path}: line {number} has {len(row)} columns, header has {width}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds NaN or infinite values")

    vectors = {header[0]: table[:, 0]}
    column = 1
    while column < width:
        name = header[column]
        if name in vectors:
            raise MeasureError(f"{path}: vector {name} written twice")
        if column + 1 < width and header[column + 1] == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return header[0], vectors


def pick(path, vectors, names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")
    return [vectors[name] for name in names]


# ------------------------------------------------------------------------------
# Operating-point check
# ------------------------------------------------------------------------------

RAIL_ALLOWANCE_V = 0.1

# Bench nets on the cell's ports, in port order, for each checked instance
BENCH_NETS = {
    "openloop": {"xdut": ("inp", "inn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"),
                 "xrep": ("vgp", "vgn", "rep_p", "rep_n", "vcm", "ibias_rep", "pd", "vdd", "vss")},
    "loop":     {"xdut": ("vgp", "vgn", "yp", "yn", "vcm", "ibias", "pd", "vdd", "vss")},
    "noise":    {"xdut": ("ninp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss")},
    "cmstep":   {"xdut": ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss")},
    "supply":   {"xdut": ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd_cell", "vss")},
    "wakeup":   {"xdut": ("vgp", "vgn", "outp", "outn", "vcm", "ibias_dut", "pd", "vdd_dut", "vss")},
    "pdentry":  {"xdut": ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss")},
    "pdlogic":  {"xdut": ("vgp", "vgn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss")},
    "trim":     {"xdut": ("vinp", "vinn", "vgp", "vgn", "outp", "outn", "vcm_cell", "ibias", "pd",
                          "trim0", "trim1", "trim2", "trim3", "vdd", "vss")},
}

# Cells the benches hold, by bench
BENCH_CELLS = {"trim": "integrator"}

# Files holding the DC points that each bench's figures start from
OPERATING_POINTS = {
    "openloop": ("openloop_op.dat",),
    "loop":     ("loop_voltage_op.dat", "loop_current_op.dat"),
    "noise":    ("noise_op.dat",),
    "cmstep":   ("cmstep_start.dat",),
    "supply":   ("supply_pd_low.dat", "supply_pd_high.dat"),
    "wakeup":   ("wakeup_pd_low.dat", "wakeup_start.dat"),
    "pdentry":  ("pdentry_low_start.dat", "pdentry_high_start.dat"),
    "pdlogic":  ("pdlogic_start.dat",),
    "trim":     tuple(f"trim_op_{code}.dat" for code in range(16)),
}


def load_cell(name="opamp"):
    opamp = design.load(root() / DESCRIPTION)
    if name == "opamp":
        return opamp
    return design.load(root() / INTEGRATOR, sizes=network_record(), ports_of=lambda cell: opamp.ports), opamp


def cell_nodes(cell, instances, subcells=None):
    """Node names of every net of the cell and of its subcells, keyed by (instance, net)."""
    nodes = {}
    for name, nets in instances.items():
        if len(nets) != len(cell.ports):
            raise MeasureError(f"instance {name}: {len(nets)} bench nets for {len(cell.ports)} ports")
        for port, net in zip(cell.ports, nets):
            nodes[name, port] = f"v({net})"
        for net in cell.nets:
            if net not in cell.ports:
                nodes[name, net] = f"v({name}.{net})"
        for subcell in cell.subcells:
            inner = (subcells or {}).get(subcell.cell)
            if inner is None:
                raise MeasureError(f"cell {cell.cell}: no description of its subcell {subcell.cell}")
            for net in inner.nets:
                if net not in inner.ports:
                    nodes[f"{name}.{subcell.name}", net] = f"v({name}.{subcell.name}.{net})"
    return nodes


def operating_point(path, names):
    """Node voltages of a one-row wrdata file, for the names given and the supplies."""
    _, vectors = read_wrdata(path)
    wanted = list(dict.fromkeys(["v(vdd)", "v(vss)", *names]))
    values = pick(path, vectors, wanted)
    for name, value in zip(wanted, values):
        if len(value) != 1:
            raise MeasureError(f"{path}: {name} has {len(value)} rows, one operating point expected")
        if np.iscomplexobj(value):
            raise MeasureError(f"{path}: {name} is complex, not an operating point")
    return {name: float(value[0]) for name, value in zip(wanted, values)}


def check_points(folder, files, nodes):
    """Least margin inside the rails' allowance over every node of every file.

    Fails when the worst node of all lies beyond the allowance, naming that
    node, its file and its voltage. Returns the margin and the node count.
    """
    if not files:
        raise MeasureError("no operating point to check")
    worst, count = None, 0
    for name in files:
        point = operating_point(folder / name, nodes)
        vdd, vss = point.pop("v(vdd)"), point.pop("v(vss)")
        margin, node = measure.rail_margin(point, vdd, vss, RAIL_ALLOWANCE_V)
        if worst is None or margin < worst[0]:
            worst = (margin, node, name, point[node], vdd, vss)
        count += len(point)

    margin, node, name, value, vdd, vss = worst
    if margin < 0:
        raise MeasureError(f"{name}: {node} at {value:.6g} V lies beyond the rails ({vss:.4g} V, {vdd:.4g} V) "
                           f"by more than {RAIL_ALLOWANCE_V} V")
    return margin, count


def operating_check(bench, folder, cell=None):
    subcells = None
    if cell is None and BENCH_CELLS.get(bench) == "integrator":
        cell, opamp = load_cell("integrator")
        subcells = {"opamp": opamp}
    cell = load_cell() if cell is None else cell
    nodes = cell_nodes(cell, BENCH_NETS[bench], subcells)
    margin, count = check_points(folder, OPERATING_POINTS[bench], list(nodes.values()))
    return {"op_margin_mv": margin * 1e3, "op_nodes": count}


# ------------------------------------------------------------------------------
# openloop bench
# ------------------------------------------------------------------------------

def openloop(folder):
    path = folder / "openloop_gain.dat"
    scale, vectors = read_wrdata(path)
    if scale != "frequency":
        raise MeasureError(f"{path}: scale is {scale}, not frequency")
    frequency, gain = pick(path, vectors, ["frequency", "gain"])
    try:
        product, deviations = measure.gain_bandwidth(frequency, gain, GBW_HZ, GBW_CHECKS_HZ, GBW_SPREAD)
        unity = measure.last_unity_fall(frequency, gain)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from error

    figures = {"gbw_mhz": product / 1e6, "ugf_mhz": unity / 1e6}
    for check, deviation in deviations.items():
        figures[f"gbw_spread_{check / 1e6:g}mhz_pct"] = deviation * 100
    figures["gbw_spread_pct"] = max(abs(deviation) for deviation in deviations.values()) * 100
    return figures


# ------------------------------------------------------------------------------
# loop bench
# ------------------------------------------------------------------------------

PROBE_VECTORS = {
    "vx_p": "v(outp)",   "vx_n": "v(outn)",
    "vy_p": "v(yp)",     "vy_n": "v(yn)",
    "iy_p": "i(vprbp)",  "iy_n": "i(vprbn)",
    "ix_p": "i(vxmp)",   "ix_n": "i(vxmn)",
}


def probe_run(path):
    scale, vectors = read_wrdata(path)
    if scale != "frequency":
        raise MeasureError(f"{path}: scale is {scale}, not frequency")
    values = pick(path, vectors, ["frequency", *PROBE_VECTORS.values()])
    return values[0], dict(zip(PROBE_VECTORS, values[1:]))


def loop(folder):
    frequency, voltage_run = probe_run(folder / "loop_voltage.dat")
    current_frequency, current_run = probe_run(folder / "loop_current.dat")
    if len(current_frequency) != len(frequency) or not np.allclose(current_frequency, frequency, rtol=1e-9):
        raise MeasureError("the two probe runs are on different frequency grids")

    gain = measure.differential_loop_gain(voltage_run, current_run)
    margin, unity = measure.phase_margin(frequency, gain)
    return {"pm_deg": margin, "ugf_mhz": unity / 1e6}


# ------------------------------------------------------------------------------
# wakeup bench
# ------------------------------------------------------------------------------

WAKEUP_VECTORS = ["time", "v(pd)", "v(vcm)", "v(outp)", "v(outn)", "v(vgp)", "v(vgn)", "i(vidd)", "i(vibias)",
                  "v(routp)", "v(routn)", "v(xdut.hold)"]
STEADY_NODES   = ["v(vcm)", "v(outp)", "v(outn)", "v(vgp)", "v(vgn)"]


def operating_value(path, name):
    _, vectors = read_wrdata(path)
    (values,) = pick(path, vectors, [name])
    if len(values) != 1:
        raise MeasureError(f"{path}: expected one operating point, got {len(values)} rows")
    return float(np.real(values[0]))


def steady_state(folder, bias_reference):
    """True when the pd-low operating point itself meets the bands and the bias floor.

    That point is where the released cell must end up, so a cell whose own DC
    point lies outside a band drifts out of it after the trace has ended.
    """
    point = operating_point(folder / "wakeup_pd_low.dat", STEADY_NODES)
    vcm = point["v(vcm)"]
    output = abs((point["v(outp)"] + point["v(outn)"]) / 2 - vcm) <= SETTLE_BAND * abs(vcm)
    ground = abs((point["v(vgp)"] + point["v(vgn)"]) / 2 - vcm) <= SETTLE_BAND * abs(vcm)
    bias = operating_value(folder / "wakeup_op.dat", "i(vibias)") >= CURRENT_FRACTION * bias_reference
    return output and ground and bias


def wakeup(folder):
    path = folder / "wakeup.dat"
    scale, vectors = read_wrdata(path)
    if scale != "time":
        raise MeasureError(f"{path}: scale is {scale}, not time")
    time, pd, vcm, outp, outn, vgp, vgn, idd, ibias, routp, routn, hold = (
        np.real(v) for v in pick(path, vectors, WAKEUP_VECTORS))
    operating = folder / "wakeup_op.dat"
    idd_on = operating_value(operating, "i(vidd)")
    bias_reference = operating_value(operating, "ibias_ref")
    probe_at = operating_value(operating, "probe_at")
    if not idd_on > 0:
        raise MeasureError(f"pd-low operating current {idd_on:.4g} A is not positive")
    if not bias_reference > 0:
        raise MeasureError(f"bias reference {bias_reference:.4g} A is not positive")

    released = measure.falling_edge(time, pd, 0.5 * pd[0])
    if probe_at - released < WAKEUP_WINDOW_S * (1 - 1e-9):
        raise MeasureError(f"window of {(probe_at - released) * 1e9:.1f} ns after pd falls, "
                           f"{WAKEUP_WINDOW_S * 1e9:.0f} ns needed")
    if time[-1] < probe_at + PROBE_STOP_S:
        raise MeasureError(f"trace ends {(time[-1] - probe_at) * 1e9:.1f} ns after the probe step, "
                           f"{PROBE_STOP_S * 1e9:.0f} ns needed")

    # After the window the integrator must ramp with the reference integrator
    # of the same R1 and C1, or a cell whose holds never open would pass on
    # held nodes. The slope before the step is taken off, so that the drift
    # of an input offset does not count.
    def step_slope(differential):
        after = measure.slope(time, differential, probe_at + PROBE_START_S, probe_at + PROBE_STOP_S)
        before = measure.slope(time, differential, probe_at - PROBE_BEFORE_S, probe_at)
        return after - before

    alive, ratio = measure.ramps_as_expected(step_slope(outp - outn), step_slope(routp - routn), *RAMP_BAND)
    steady = steady_state(folder, bias_reference)

    # The probe step is differential, so the common modes, the currents and
    # the input holds are read to the end of the trace.
    output_cm = measure.within("output common mode", (outp + outn) / 2, vcm, SETTLE_BAND)
    ground_cm = measure.within("virtual-ground common mode", (vgp + vgn) / 2, vcm, SETTLE_BAND)
    supply = measure.at_least("vdd current", idd, CURRENT_FRACTION * idd_on)
    holds_open = measure.at_least("hold", -hold, -0.5 * pd[0])

    # An unbiased opamp has a pd-low operating point that draws next to
    # nothing, so the vdd test alone can pass it. The bias pin must also carry
    # the bench's reference current.
    bias = measure.at_least("ibias current", ibias, CURRENT_FRACTION * bias_reference)

    settle = measure.settle_time(time, [output_cm, ground_cm, supply, bias, holds_open], released)
    ground = measure.settle_time(time, [ground_cm], released)
    if not (alive and steady):
        settle = ground = time[-1] - released
    return {"settle_ns": settle * 1e9, "vg_settle_ns": ground * 1e9, "idd_on_ma": idd_on * 1e3,
            "ramp_ratio": ratio, "steady": int(steady)}


# ------------------------------------------------------------------------------
# cmstep bench
# ------------------------------------------------------------------------------

CMSTEP_VECTORS = ["time", "v(step)", "v(vcm)", "v(outp)", "v(outn)"]
CMSTEP_BAND_V  = 2e-3


def cmstep(folder):
    path = folder / "cmstep.dat"
    scale, vectors = read_wrdata(path)
    if scale != "time":
        raise MeasureError(f"{path}: scale is {scale}, not time")
    time, step, vcm, outp, outn = (np.real(v) for v in pick(path, vectors, CMSTEP_VECTORS))
    stepped = measure.falling_edge(time, -step, -0.5)
    common = (outp + outn) / 2
    before = common[time < stepped]
    if before.size == 0:
        raise MeasureError("no sample before the step")

    final = common[-1]
    settled = np.abs(common - final) <= CMSTEP_BAND_V
    settle = measure.settle_time(time, [settled], stepped)
    peak = np.max(np.abs(common[time >= stepped] - before[-1]))
    return {"cm_settle_ns": settle * 1e9, "cm_peak_mv": peak * 1e3,
            "cm_error_mv": (before[-1] - vcm[0]) * 1e3}


# ------------------------------------------------------------------------------
# pdentry bench
# ------------------------------------------------------------------------------

PDENTRY_VECTORS = ["time", "v(pd)", "v(vcm)", "v(outp)", "v(outn)", "v(xdut.hold)"]
PDENTRY_RUNS    = ("pdentry_low.dat", "pdentry_high.dat")


def pdentry_run(path):
    scale, vectors = read_wrdata(path)
    if scale != "time":
        raise MeasureError(f"{path}: scale is {scale}, not time")
    time, pd, vcm, outp, outn, hold = (np.real(v) for v in pick(path, vectors, PDENTRY_VECTORS))

    level = 0.5 * pd[-1]
    entered = measure.rising_edge(time, pd, level)
    held = measure.rising_edge(time, hold, level)
    if held < entered:
        raise MeasureError(f"{path}: hold rises {(entered - held) * 1e9:.3g} ns before pd")

    inside = [measure.within("outp", outp, vcm, SETTLE_BAND), measure.within("outn", outn, vcm, SETTLE_BAND)]
    settle = measure.settle_time(time, inside, entered)
    error = max(abs(outp[-1] - vcm[-1]), abs(outn[-1] - vcm[-1]))
    return settle, error, held - entered


def pdentry(folder):
    runs = [pdentry_run(folder / name) for name in PDENTRY_RUNS]
    settle, error, delay = (max(values) for values in zip(*runs))
    return {"entry_settle_ns": settle * 1e9, "entry_held_mv": error * 1e3, "hold_ns": delay * 1e9}


# ------------------------------------------------------------------------------
# Logic nets in power-down
# ------------------------------------------------------------------------------

# The NOR's series node floats with pd high, because both of its pfets are off.
UNDRIVEN_IN_POWER_DOWN = ("norm",)

# Rail that each driven logic net settles on with pd high
PD_HIGH_RAIL = {"pdb": "vss", "dly": "vss", "pdd": "vdd", "holdb": "vss", "hold": "vdd"}


# ------------------------------------------------------------------------------
# pdlogic bench
# ------------------------------------------------------------------------------

# The trace must outlast the pd edge by more than the row's limit, because a
# net that never reaches its level reads the trace's end.
PDLOGIC_WINDOW_S = 12e-9


def entry_delay(times, values, entered, level, rising):
    """From entered to the last crossing of level toward the pd-high side.

    A net already on that side when pd crosses, or off it at the last sample,
    has not switched in the trace and reads the trace's end.
    """
    side = (values - level) if rising else (level - values)
    if np.interp(entered, times, side) >= 0 or side[-1] <= 0:
        return float(times[-1] - entered)
    k = np.flatnonzero((side[:-1] <= 0) & (side[1:] > 0))[-1]
    fraction = -side[k] / (side[k + 1] - side[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - entered)


def logic_delays(path, cell):
    scale, vectors = read_wrdata(path)
    if scale != "time":
        raise MeasureError(f"{path}: scale is {scale}, not time")
    nets = [net for net in cell.logic_nets if net not in cell.ports and net not in UNDRIVEN_IN_POWER_DOWN]
    if not nets:
        raise MeasureError("the cell lists no logic net driven with pd high")
    unknown = [net for net in nets if net not in PD_HIGH_RAIL]
    if unknown:
        raise MeasureError(f"no pd-high rail known for {', '.join(unknown)}")

    names = ["time", "v(vdd)", "v(pd)", *(f"v(xdut.{net})" for net in nets)]
    time, vdd, pd, *traces = (np.real(v) for v in pick(path, vectors, names))
    time = measure.sweep(f"{path} time", time)
    level = 0.5 * vdd[-1]
    entered = measure.rising_edge(time, pd, level)
    if time[-1] - entered < PDLOGIC_WINDOW_S * (1 - 1e-9):
        raise MeasureError(f"{path}: trace ends {(time[-1] - entered) * 1e9:.1f} ns after pd rises, "
                           f"{PDLOGIC_WINDOW_S * 1e9:.0f} ns needed")
    return {net: entry_delay(time, values, entered, level, PD_HIGH_RAIL[net] == "vdd")
            for net, values in zip(nets, traces)}


def pdlogic(folder, cell=None):
    cell = load_cell() if cell is None else cell
    delays = logic_delays(folder / "pdlogic.dat", cell)
    figures = {f"entry_{net}_ns": delay * 1e9 for net, delay in delays.items()}
    figures["entry_logic_ns"] = max(delays.values()) * 1e9
    return figures


# ------------------------------------------------------------------------------
# supply bench
# ------------------------------------------------------------------------------


def supply(folder, cell=None):
    cell = load_cell() if cell is None else cell
    nodes = cell_nodes(cell, BENCH_NETS["supply"])
    logic = [nodes["xdut", net] for net in cell.logic_nets]
    if not logic:
        raise MeasureError("the cell lists no logic nets")

    errors = []
    for name, undriven in (("supply_pd_low.dat", ()), ("supply_pd_high.dat", UNDRIVEN_IN_POWER_DOWN)):
        point = operating_point(folder / name, logic)
        levels = {nodes["xdut", net]: point[nodes["xdut", net]] for net in cell.logic_nets if net not in undriven}
        error, _ = measure.rail_error(levels, point["v(vdd)"], point["v(vss)"])
        errors.append(error)
    return {"logic_error_mv": max(errors) * 1e3}


# ------------------------------------------------------------------------------
# Trim code
# ------------------------------------------------------------------------------

TRIM_VECTORS = ["trim_r1_ohm", "trim_plate", "trim_exact", "trim_code", "trim_forced_code", "trim_temp_c"]


def network_record():
    path = build_folder() / "network.json"
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise MeasureError(f"{path}: cannot read: {error.strerror or error}") from error
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: garbled: {error}") from error


def trim_codes(folder, record=None):
    """The code the bench ran at, and the delivered table's code for the corner ngspice shows.

    The bench's code must be ngspice's nearest code, or the corner's forced one.
    """
    path = folder / "trim.dat"
    _, vectors = read_wrdata(path)
    values = {}
    for name, value in zip(TRIM_VECTORS, pick(path, vectors, TRIM_VECTORS)):
        if len(value) != 1 or np.iscomplexobj(value):
            raise MeasureError(f"{path}: {name} is not one real value")
        values[name] = float(value[0])
    record = network_record() if record is None else record
    codes = 2 ** record["trim"]["bits"]
    code, forced = values["trim_code"], values["trim_forced_code"]
    nearest = min(max(round(values["trim_exact"]), 0), codes - 1)
    expected = forced if forced >= 0 else nearest
    if code != expected or not 0 <= code < codes or code != int(code):
        raise MeasureError(f"{path}: the bench ran at code {code:g}, not {expected:g}")
    try:
        table, _ = network.corner_codes(record, values["trim_r1_ohm"], values["trim_plate"], values["trim_temp_c"])
    except network.NetworkError as error:
        raise MeasureError(str(error)) from error
    return {"trim_code": code, "table_code": table}


# ------------------------------------------------------------------------------
# trim bench
# ------------------------------------------------------------------------------

def unity_crossing(path):
    """The one frequency where a gain trace falls through 1, interpolated in log-log."""
    scale, vectors = read_wrdata(path)
    if scale != "frequency":
        raise MeasureError(f"{path}: scale is {scale}, not frequency")
    frequency, gain = (np.real(v) for v in pick(path, vectors, ["frequency", "trim_gain"]))
    frequency = measure.sweep(f"{path} frequency", frequency)
    gain = measure.trace(f"{path} gain", gain)
    if np.any(gain <= 0):
        raise MeasureError(f"{path}: gain not positive")
    above = gain >= 1.0
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if len(falls) != 1 or len(rises):
        raise MeasureError(f"{path}: the gain crosses 1 falling {len(falls)} and rising {len(rises)} times")
    index = falls[0]
    span = np.log(gain[index + 1]) - np.log(gain[index])
    fraction = -np.log(gain[index]) / span
    return float(np.exp(np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])))


def trim(folder, record=None):
    """Each code's unity-gain frequency against the trim table's R1 and C1, in LSB."""
    record = network_record() if record is None else record
    try:
        bank = record["parts"]["integrator1"]["c"]
        codes = 2 ** record["trim"]["bits"]
        full, lsb, offset = bank["full"], bank["lsb"], bank["offset_f"]
    except (KeyError, TypeError) as error:
        raise MeasureError(f"network record is incomplete or garbled: {error}") from error

    path = folder / "trim_replica.dat"
    _, vectors = read_wrdata(path)
    r1, plate, rest = (float(np.real(v[0])) for v in pick(path, vectors, ["trim_r1_ohm", "trim_plate", "trim_rest"]))
    if not (r1 > 0 and plate > 0 and rest >= 0):
        raise MeasureError(f"{path}: replica values {r1:g} ohm, {plate:g} F, {rest:g} F")

    errors, offsets, unities = [], [], []
    for code in range(codes):
        unity = unity_crossing(folder / f"trim_{code}.dat")
        unities.append(unity)
        seen = 1.0 / (2 * np.pi * r1 * unity)
        drawn = (full + code * lsb) * plate + rest
        errors.append((seen - drawn - offset) / (lsb * plate))
        offsets.append(seen - drawn)
    worst = max(errors, key=abs)
    figures = {"trim_error_lsb": abs(worst), "trim_worst_code": errors.index(worst), "trim_codes": codes,
               "gbw_seen_mhz": 1.0 / (2 * np.pi * r1 * np.mean(offsets)) / 1e6}

    # each code's unity-gain frequency and signed error, for the datasheet's table
    for code, (unity, error) in enumerate(zip(unities, errors)):
        figures[f"trim_unity_mhz_{code}"] = unity / 1e6
        figures[f"trim_error_lsb_{code}"] = error
    return figures


# ------------------------------------------------------------------------------
# Bank levels of the trim bench
# ------------------------------------------------------------------------------

BANK_BIT    = re.compile(r"\bbit (\d+)\b")
VCM_CURRENT = "i(vcmcell)"


def bank_nodes(cell):
    """Each bank node of the cell and its bit: the top plate of every capacitor whose role names a bit."""
    nodes = {}
    for device in cell.devices:
        found = BANK_BIT.search(device.role)
        if device.kind != "cap_mim_m3_1" or not found:
            continue
        node, bit = device.pins["top"], int(found.group(1))
        if node in cell.ports:
            raise MeasureError(f"cell {cell.cell}: trim capacitor {device.name} ends on the port {node}")
        if nodes.setdefault(node, bit) != bit:
            raise MeasureError(f"cell {cell.cell}: bank node {node} is on bits {nodes[node]} and {bit}")
    if not nodes:
        raise MeasureError(f"cell {cell.cell}: no capacitor's role names a trim bit")
    return nodes


def bank(folder, cell=None):
    """Largest distance from vcm of a bank node whose bit is off, over the operating points of every code.

    Also gives the current that the cell draws from its vcm pin at the code
    where that current is largest, positive into the cell.
    """
    cell = load_cell("integrator")[0] if cell is None else cell
    nodes = bank_nodes(cell)
    files = OPERATING_POINTS["trim"]
    bits = (len(files) - 1).bit_length()
    beyond = sorted(net for net, bit in nodes.items() if bit >= bits)
    if beyond:
        raise MeasureError(f"cell {cell.cell}: bank node {', '.join(beyond)} on a bit past the bench's {bits}")
    if "vcm" not in cell.ports:
        raise MeasureError(f"cell {cell.cell}: no vcm port")
    vcm = f"v({BENCH_NETS['trim']['xdut'][cell.ports.index('vcm')]})"

    worst, current = (-1.0, None), (0.0, None)
    for code, name in enumerate(files):
        point = operating_point(folder / name, [vcm, *(f"v(xdut.{net})" for net in nodes), VCM_CURRENT])
        for net, bit in nodes.items():
            if (code >> bit) & 1:
                continue
            error = abs(point[f"v(xdut.{net})"] - point[vcm])
            if error > worst[0]:
                worst = (error, code)
        if current[1] is None or abs(point[VCM_CURRENT]) > abs(current[0]):
            current = (point[VCM_CURRENT], code)
    return {"bank_error_mv": worst[0] * 1e3, "bank_worst_code": worst[1],
            "vcm_current_ua": current[0] * 1e6, "vcm_current_code": current[1]}


def trim_bench(folder):
    return trim(folder) | bank(folder)


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such run folder")
    return folder


BENCHES = {
    "openloop": openloop,
    "loop":     loop,
    "noise":    None,
    "cmstep":   cmstep,
    "supply":   supply,
    "wakeup":   wakeup,
    "pdentry":  pdentry,
    "pdlogic":  pdlogic,
    "trim":     trim_bench,
}


def figures(bench, folder):
    """A bench's figures from its run folder, after its operating point has passed."""
    checked = operating_check(bench, folder)
    values = BENCHES[bench](folder) if BENCHES[bench] else {}
    if bench not in BENCH_CELLS:
        values |= trim_codes(folder)
    return values | checked


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m vireo_sizer.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench = argv[0]

    # The operating point is checked before any figure is read, so that a run
    # from a point beyond the rails prints no figure at all.
    try:
        values = figures(bench, run_folder())
    except (MeasureError, design.DesignError, network.NetworkError) as error:
        print(f"post {bench}: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
