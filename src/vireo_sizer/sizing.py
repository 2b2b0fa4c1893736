# ------------------------------------------------------------------------------
# sizing.py : opamp row models at every CI corner
# ------------------------------------------------------------------------------

import csv
import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import kit, lut, network, read_toml, root

CONFIG          = Path("signoff/integrator.toml")
VALUES          = Path("build/signoff/integrator/spec/values.csv")
CALIBRATION     = Path("cells/opamp/calibration.toml")
IBIAS_A         = 20e-6
VCM_V           = 0.9
PROBE_HZ        = 200e6
GBW_HZ          = 10e6     # read in the gain's -20 dB/decade region, as the openloop bench reads it
NOISE_HZ        = 1e6
HEADROOM_MIN    = 0.05     # VDS - VDSAT of every core device, V
CM_ERROR_MAX    = 0.002    # systematic output common-mode error that the replica must hold, V
SETTLE_BAND     = 0.01     # the wake-up bench's common-mode band, a share of vcm
WAKEUP_TRACE_NS = 459.95   # the wake-up bench's trace after pd falls, read by a cell that never settles
SOLVE_POINTS    = 64

# Sweep of the small-signal model, as the openloop and loop benches take it
FREQUENCIES = np.logspace(3, math.log10(3e9), 260)

# Bench figure of each modelled row, as values.csv names it
ROWS = {
    "gbw":            ("openloop.gbw_mhz", "MHz"),
    "gain_at_probe":  (None, ""),
    "dc_gain":        ("openloop.gain_db", "dB"),
    "phase_margin":   ("loop.pm_deg", "deg"),
    "supply_current": ("supply.idd_ma", "mA"),
    "input_noise":    ("noise.vn_nv", "nV/rtHz"),
    "wakeup":         ("wakeup.settle_ns", "ns"),
    "headroom":       (None, "mV"),
    "cm_error":       (None, "mV"),
    "cmfb_pole":      (None, "MHz"),
}

# Model error per row beyond which its cause must be found (phase margin in
# deg, DC gain in dB, common-mode error in mV, the rest as a fraction)
INVESTIGATE = {"gbw": 0.10, "gain_at_probe": 0.10, "dc_gain": 1.0, "supply_current": 0.10, "input_noise": 0.10,
               "wakeup": 0.10, "phase_margin": 3.0, "cm_error": 2.0}

# Added to each corner's recorded model error to make its allowance. Two runs
# of one design differ by this much: the cold corners' DC solutions follow
# their convergence path (up to 2.6% in GBW, Wire resistance in the opamp
# extraction, Section 6).
FLOOR = {"gbw": 0.05, "gain_at_probe": 0.03, "dc_gain": 0.3, "supply_current": 0.02, "input_noise": 0.02,
         "wakeup": 0.03, "phase_margin": 1.0, "cm_error": 1.0}

# Worst of the rows that no limit holds
SENSES = {"gain_at_probe": "min", "cm_error": "abs"}

# Devices by role in the opamp's description
ROLES = {
    "pair":    "input pair",
    "tail":    "tail source",
    "load":    "first-stage load",
    "driver":  "second-stage driver",
    "sink":    "second-stage load",
    "diode":   "bias diode",
    "cm_pair": "common-mode amplifier",
    "cm_load": "common-mode load",
    "cm_tail": "common-mode tail",
    "miller":  "Miller capacitor",
    "nulling": "nulling resistor",
    "sense":   "output common-mode sense",
    "bypass":  "sense bypass",
    "delay_r": "hold delay resistor",
    "delay_c": "hold delay capacitor",
    "hold":    "input hold",
    "inverter":"hold delay inverter",
    "reset":   "hold delay reset",
}


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    """A CI corner with the parameters that its benches set."""
    corner: lut.Corner
    trim_force: int = -1
    res_scale: float = 1.0


def ci_points(config=None):
    path = root() / (config or CONFIG)
    points = []
    for source, entry in lut.corner_entries(path):
        try:
            item = lut.corner(source, entry)
        except lut.LutError as error:
            raise SizingError(str(error)) from error
        params = entry.get("params", {}) or {}
        try:
            force = int(params.get("trim_force", -1))
            scale = float(params.get("res_scale", 1.0))
        except (TypeError, ValueError) as error:
            raise SizingError(f"{source}: corner {item.name}: garbled params {params!r}") from error
        points.append(Point(corner=item, trim_force=force, res_scale=scale))
    if not points:
        raise SizingError(f"{path}: no corners")
    return points


# ------------------------------------------------------------------------------
# Network at a corner
# ------------------------------------------------------------------------------

@dataclass
class Passives:
    r1: float
    code: int
    c1_fixed: float
    c1_on: float
    c1_off: float
    bits_off: int
    switch_tau: float
    switch_cap: float
    dac: float
    r2: float
    r_x1: float
    a1_series: float
    # The summing node: a1 from the output, C4 to the summing opamp's output,
    # R4 and the rest of the node to ground; no C4 leaves a1_series alone
    a1: float = 0.0
    sum_rest: float = 0.0
    c4: float = 0.0
    r4: float = math.inf
    summing_gbw: float = 0.0


def part(record, *keys):
    value = record
    try:
        for name in keys:
            value = value[name]
    except (KeyError, TypeError) as error:
        raise SizingError(f"network record lacks {'.'.join(keys)}") from error
    return value


def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"network record: {where} is {value!r}, not a number")
    return float(value)


def whole(value, where):
    value = number(value, where)
    if value != int(value) or value < 0:
        raise SizingError(f"network record: {where} is {value!r}, not a whole number")
    return int(value)


def plate_of(item, where, optional=False):
    """A MIM plate {w, l} of the record; None only where the record may leave it out."""
    if item is None and optional:
        return None
    if not isinstance(item, dict):
        raise SizingError(f"network record: {where} is {item!r}, not a plate")
    for key in ("w", "l"):
        if number(part(item, key), f"{where}.{key}") <= 0:
            raise SizingError(f"network record: {where}.{key} must be positive")
    return item


def bank_of(record, keys):
    where = ".".join(keys)
    bank = part(record, *keys)
    return network.Bank(design=number(part(bank, "design_f"), where + ".design_f"),
                        units=number(part(bank, "units"), where + ".units"),
                        plate=plate_of(part(bank, "plate"), where + ".plate"),
                        lsb=whole(part(bank, "lsb"), where + ".lsb"), full=whole(part(bank, "full"), where + ".full"),
                        fraction=plate_of(bank.get("fraction"), where + ".fraction", optional=True),
                        offset=number(part(bank, "offset_f"), where + ".offset_f"))


def plates_farads(mim, item, where, cap):
    """A {w, l, m} entry of the record at a cap corner; a missing entry is none."""
    if not item:
        return 0.0
    plate = plate_of(item, where)
    return mim.capacitance(plate["w"], plate["l"], cap) * whole(item.get("m", 1), where + ".m")


def switch_ron(corner):
    """On-resistance times width of a trim switch at a corner, from its measured record."""
    from .switches import RECORD

    path = root() / RECORD
    data = read_toml(path, SizingError, "the switch record")
    try:
        table = {name: float(value) for name, value in data["ron_ohm_um"].items()}
        name = "tt" if corner.process != "ss" else "ss_cold" if corner.temp < 27 else "ss_hot"
        return table[name]
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise SizingError(f"{path}: missing or garbled on-resistance: {error}") from error


def strip_ohms(resistor, item, point, scaled=True):
    length = number(part(item, "l"), "strip length") * (point.res_scale if scaled else 1.0)
    try:
        return resistor.resistance(number(part(item, "w"), "strip width"), length, point.corner.res,
                                   point.corner.temp, flat=True)
    except kit.KitError as error:
        raise SizingError(f"network record: {error}") from error


def passives(record, point, resistor=None, mim=None):
    """The first integrator's network as a bench draws it at one corner, code as the bench picks it."""
    resistor, mim = resistor or kit.resistor(), mim or kit.mim()
    corner = point.corner
    first = part(record, "parts", "integrator1")
    bank = bank_of(record, ("parts", "integrator1", "c"))
    r1 = strip_ohms(resistor, part(first, "r_in"), point)

    # The bench's own code: its flat R1 replica is never scaled
    if point.trim_force >= 0:
        code = point.trim_force
    else:
        replica = strip_ohms(resistor, part(first, "r_in"), point, scaled=False)
        plate = network.plate_farads(mim, bank.plate, corner.cap)
        rest = network.plate_farads(mim, bank.fraction, corner.cap)
        target = number(part(first, "r_in", "ohm"), "r_in.ohm") * bank.design
        exact = (target / replica - bank.offset - bank.full * plate - rest) / (bank.lsb * plate)
        code = int(min(max(math.floor(exact + 0.5), 0), network.CODES - 1))

    plate = network.plate_farads(mim, bank.plate, corner.cap)
    fixed = bank.full * plate + network.plate_farads(mim, bank.fraction, corner.cap)
    on = code * bank.lsb * plate
    off = (network.CODES - 1 - code) * bank.lsb * plate

    # Every bit's switch is as wide as its weight, so each on bit has the same
    # RC. The switch record holds ss hot, ss cold and tt, so an ss corner
    # takes the ss figure of its temperature and the rest take tt, which is
    # high for ff (about 17% at ff, -40 C, 1.98 V).
    from . import switches

    record_switch = switches.load()
    lsb_width = number(part(record, "trim", "switch", "lsb", "w"), "trim.switch.lsb.w")
    tau = switch_ron(corner) / lsb_width * bank.lsb * plate
    bits_on = on / (bank.lsb * plate)
    switch_cap = lsb_width * (bits_on * record_switch["con_f_per_um"]
                              + (network.CODES - 1 - bits_on) * record_switch["coff_f_per_um"])

    dac = plates_farads(mim, record.get("dac_output"), "dac_output", corner.cap)

    load = part(record, "load")
    r2 = strip_ohms(resistor, part(load, "r2"), point)
    r_x1 = strip_ohms(resistor, part(load, "r_x1"), point)
    a1 = network.bank_capacitance(mim, bank_of(record, ("load", "a1", "bank")), code, corner.cap, drawn=True)
    rest_plate = network.plate_farads(mim, plate_of(part(load, "rest", "plate"), "load.rest.plate"), corner.cap)
    rest = (whole(part(load, "rest", "full"), "load.rest.full")
            + code * whole(part(load, "rest", "lsb"), "load.rest.lsb")) * rest_plate
    rest += plates_farads(mim, load.get("input"), "load.input", corner.cap)
    c4 = network.bank_capacitance(mim, bank_of(record, ("load", "c4", "bank")), code, corner.cap, drawn=True)
    r4 = strip_ohms(resistor, part(load, "r4"), point)
    summing_gbw = number(part(load, "summing_gbw_hz"), "load.summing_gbw_hz")
    bits_off = sum(1 for bit in range(network.BITS) if not code >> bit & 1)
    return Passives(r1=r1, code=code, c1_fixed=fixed, c1_on=on, c1_off=off, bits_off=bits_off, switch_tau=tau,
                    switch_cap=switch_cap, dac=dac, r2=r2, r_x1=r_x1, a1_series=a1 * (rest + c4) / (a1 + rest + c4),
                    a1=a1, sum_rest=rest, c4=c4, r4=r4, summing_gbw=summing_gbw)


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

FLAVOUR = {"nfet_01v8": "nfet_01v8", "pfet_01v8": "pfet_01v8", "pfet_01v8_lvt": "pfet_01v8"}


def by_role(opamp, role):
    found = [device for device in opamp.devices if device.role == ROLES[role]]
    if not found:
        raise SizingError(f"the opamp's description has no {ROLES[role]}")
    return found


@dataclass
class Fet:
    """One device of the description against one table: per-um lookups times its width."""
    table: object
    flavour: str
    l: float
    w: float
    width: float
    notes: list = field(default_factory=list)

    @classmethod
    def of(cls, table, device, notes):
        flavour = FLAVOUR[device.kind]
        widths = table.widths(flavour)
        finger = device.w
        if not any(abs(finger - width) < 1e-9 for width in widths):
            nearest = min(widths, key=lambda width: abs(width - finger))
            notes.append(f"{device.name}: {finger:g} um fingers looked up at the {nearest:g} um table")
            finger = nearest
        if device.kind != flavour:
            notes.append(f"{device.name}: {device.kind} looked up as {flavour}")
        return cls(table=table, flavour=flavour, l=device.l, w=finger, width=device.w * device.nf, notes=notes)

    def get(self, name, vgs, vds, vsb=0.0):
        # A bracket of a solve can reach past the table's bias axes, where the
        # device is off or reversed; the edge values keep the search monotonic.
        grid = self.table.grid
        vgs = np.clip(vgs, grid.vgs.start, grid.vgs.stop)
        vds = np.clip(vds, grid.vds.start, grid.vds.stop)
        vsb = np.clip(vsb, grid.vsb.start, grid.vsb.stop)
        value = self.table.look_up(self.flavour, name, self.l, W=self.w, VGS=vgs, VDS=vds, VSB=vsb)
        return value * self.width if name.upper().endswith("_W") else value

    def current(self, vgs, vds, vsb=0.0):
        return self.get("ID_W", vgs, vds, vsb)

    def vgs_for(self, current, vds, vsb=0.0, diode=False):
        """Gate-source voltage that carries current; a diode's VDS follows its VGS."""
        axis = self.table.grid.vgs
        found = bisect(lambda vgs: current - self.current(vgs, vgs if diode else vds, vsb), axis.start, axis.stop)
        if found is None:
            raise SizingError(f"{self.flavour} {self.width:g}/{self.l:g} cannot carry {current * 1e6:.1f} uA "
                              f"at VDS = {vds:.3f} V inside the table")
        return found

    def small(self, vgs, vds, vsb=0.0):
        names = ("ID_W", "GM_W", "GDS_W", "CGG_W", "CGS_W", "CGD_W", "CDD_W", "CM_W", "STH_W", "SFL_W")
        values = {name[:-2].lower(): self.get(name, vgs, vds, vsb) for name in names}
        values["vdsat"] = float(self.get("VDSAT", vgs, vds, vsb))
        values.update(vgs=vgs, vds=vds, vsb=vsb)
        return values


# ------------------------------------------------------------------------------
# Operating point from the tables
# ------------------------------------------------------------------------------

def bisect(function, low, high, points=SOLVE_POINTS):
    """Root of a function that falls from positive to negative between low and high.

    The function takes an array, so each of two sweeps is one table lookup; the
    root is then interpolated inside the last cell, about a microvolt from the
    exact one.
    """
    for sweep in range(2):
        grid = np.linspace(low, high, points)
        values = np.asarray(function(grid), float)
        if sweep == 0 and (values[0] < 0 or values[-1] > 0):
            return None
        index = max(int(np.argmax(values <= 0)), 1)
        low, high, above, below = grid[index - 1], grid[index], values[index - 1], values[index]
    return float(low + (high - low) * above / (above - below)) if above != below else float(low)


def operating_point(opamp, table, vdd, vcm=VCM_V):
    notes = []
    fet = {role: Fet.of(table, by_role(opamp, role)[0], notes)
           for role in ("pair", "tail", "load", "driver", "sink", "diode", "cm_pair", "cm_load", "cm_tail")}

    # Bias diode and mirrors
    vnb = fet["diode"].vgs_for(IBIAS_A, 0.0, diode=True)

    # Second stage at the output common mode
    sink = fet["sink"].current(vnb, vcm)
    vsg6 = fet["driver"].vgs_for(sink, vdd - vcm)
    vo1 = vdd - vsg6

    # Tail node where the pair carries the tail current
    def excess(vtail):
        tail = fet["tail"].current(vnb, vtail)
        return fet["pair"].current(vcm - vtail, vo1 - vtail, vtail) - tail / 2

    vtail = bisect(excess, 0.005, vcm - 0.05)
    if vtail is None:
        raise SizingError("no tail voltage balances the input pair against the tail source")
    tail = fet["tail"].current(vnb, vtail)
    vsg3 = fet["load"].vgs_for(tail / 2, vsg6)

    # Common-mode loop: the diode copies the loads' gate voltage
    cm_branch = fet["cm_load"].current(vsg3, vsg3)
    pcr, vctail, cm_tail = vdd - vsg3, 0.0, 0.0
    for _ in range(4):
        def cm_excess(node):
            return fet["cm_pair"].current(vcm - node, pcr - node, node) + cm_branch - fet["cm_tail"].current(vnb, node)
        vctail = bisect(cm_excess, 0.005, vcm - 0.05)
        if vctail is None:
            raise SizingError("the common-mode loop saturates: its diode needs more than its tail gives")
        cm_tail = fet["cm_tail"].current(vnb, vctail)
        other = cm_tail - cm_branch
        if other <= 0:
            raise SizingError("the common-mode loop saturates: its diode takes the whole tail")
        pcr = vdd - fet["cm_load"].vgs_for(other, 0.0, diode=True)
    vsense = vctail + fet["cm_pair"].vgs_for(cm_branch, vdd - vsg3 - vctail, vctail)

    bias = {
        "pair":    fet["pair"].small(vcm - vtail, vo1 - vtail, vtail),
        "tail":    fet["tail"].small(vnb, vtail),
        "load":    fet["load"].small(vsg3, vsg6),
        "driver":  fet["driver"].small(vsg6, vdd - vcm),
        "sink":    fet["sink"].small(vnb, vcm),
        "cm_pair": fet["cm_pair"].small(vsense - vctail, vdd - vsg3 - vctail, vctail),
        "cm_load": fet["cm_load"].small(vsg3, vsg3),
        "cm_tail": fet["cm_tail"].small(vnb, vctail),
        "diode":   fet["diode"].small(vnb, vnb),
    }
    voltages = {"nb": vnb, "tail": vtail, "o1": vo1, "pcm": vdd - vsg3, "ctail": vctail, "sense": vsense}
    currents = {"tail": tail, "sink": sink, "cm_tail": cm_tail, "cm_branch": cm_branch, "bias": IBIAS_A}
    return {"fet": fet, "bias": bias, "voltages": voltages, "currents": currents, "notes": notes}


# ------------------------------------------------------------------------------
# Small-signal half circuit
# ------------------------------------------------------------------------------

class Circuit:
    """Nodal admittance of a linear half circuit, solved at many frequencies at once."""

    def __init__(self, nodes):
        self.nodes = {name: index for index, name in enumerate(nodes)}
        size = len(nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))

    def branch(self, matrix, a, b, value):
        for x, y, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if x is not None and y is not None:
                matrix[self.nodes[x], self.nodes[y]] += sign * value

    def conductance(self, a, b, value):
        self.branch(self.g, a, b, value)

    def capacitor(self, a, b, value):
        self.branch(self.c, a, b, value)

    def transconductance(self, into, control, value):
        """A current value times v(control) drawn out of node into."""
        self.g[self.nodes[into], self.nodes[control]] += value

    def cross_capacitor(self, a, b, value):
        """A capacitor from a to the inverse of b."""
        for x, y in ((a, a), (b, b), (a, b), (b, a)):
            self.c[self.nodes[x], self.nodes[y]] += value

    def transcapacitance(self, into, control, value):
        """A drain's charge that follows its gate alone (the charge partition), out of node into."""
        self.c[self.nodes[into], self.nodes[control]] -= value

    def solve(self, frequencies, sources):
        """Node voltages for current sources (node: amps) at every frequency."""
        omega = 2j * math.pi * np.asarray(frequencies)[:, None, None]
        matrix = self.g[None] + omega * self.c[None]
        vector = np.zeros((len(frequencies), len(self.nodes)), complex)
        for node, value in sources.items():
            vector[:, self.nodes[node]] += value(omega[:, 0, 0]) if callable(value) else value
        return np.linalg.solve(matrix, vector[..., None])[..., 0]


def build(op, passives_, extra, closed=False):
    """The differential half circuit, the input pair drawn non-inverting so that C1 closes the loop.

    Open (closed=False), gm1 is left out and driven by hand, so one solve gives the
    open-loop gain (at out, with C1 ending on an equal virtual ground, as the
    openloop bench's replica) and the return ratio about gm1 (at vg).
    """
    b = op["bias"]
    circuit = Circuit(["vg", "o1", "z", "out", "sw", "off", "sum", "sx", "ysum"])

    # First stage
    circuit.conductance("o1", None, b["pair"]["gds"] + b["load"]["gds"])
    circuit.capacitor("o1", None, b["pair"]["cdd"] + b["load"]["cdd"] + b["driver"]["cgg"] - b["driver"]["cgd"])
    # The pair's gate-drain capacitance ends on the other half's drain, which
    # moves against o1 in this drawing, so it is stamped cross-coupled.
    circuit.cross_capacitor("vg", "o1", b["pair"]["cgd"])
    if closed:
        circuit.transconductance("o1", "vg", -b["pair"]["gm"])
        circuit.transcapacitance("o1", "vg", -b["pair"]["cm"])

    # Second stage, compensation and output
    circuit.transconductance("out", "o1", b["driver"]["gm"])
    circuit.transcapacitance("out", "o1", b["driver"]["cm"])
    circuit.conductance("out", None, b["driver"]["gds"] + b["sink"]["gds"] + 1 / extra["sense"]
                        + 1 / passives_.r2 + 1 / passives_.r_x1)
    circuit.capacitor("out", None, b["driver"]["cdd"] + b["sink"]["cdd"] + extra["bypass"])
    summing(circuit, passives_)

    # An off bit's plates reach vcm only through its narrow tie, which barely
    # conducts with its source at vcm, so they load the output through it.
    circuit.capacitor("out", "off", max(passives_.c1_off, 1e-18))
    circuit.conductance("off", None, max(passives_.bits_off, 1) / extra["tie"])
    circuit.capacitor("o1", "out", b["driver"]["cgd"])
    circuit.conductance("o1", "z", 1 / extra["nulling"])
    circuit.capacitor("z", "out", extra["miller"])

    # C1: fixed plates, and the on bits behind their switches
    circuit.capacitor("vg", "out", passives_.c1_fixed)
    circuit.capacitor("sw", "out", max(passives_.c1_on, 1e-18))
    conductance = passives_.c1_on / passives_.switch_tau if passives_.c1_on > 0 and passives_.switch_tau > 0 else 1.0
    circuit.conductance("sw", "vg", conductance)
    circuit.conductance("vg", None, 1 / passives_.r1)
    circuit.capacitor("vg", None, input_capacitance(op, extra) + passives_.switch_cap + passives_.dac)
    return circuit


SUMMING_GAIN = 1000.0


def summing(circuit, passives_):
    """a1 into the summing node, held by a one-pole summing opamp through C4 as the benches draw it."""
    if passives_.c4 <= 0:
        circuit.capacitor("out", None, passives_.a1_series)
        for node in ("sum", "sx", "ysum"):
            circuit.conductance(node, None, 1.0)
        return
    gm = 1e-3
    circuit.capacitor("out", "sum", passives_.a1)
    circuit.capacitor("sum", None, passives_.sum_rest)
    circuit.conductance("sum", None, 1 / passives_.r4)
    circuit.capacitor("sum", "ysum", passives_.c4)
    circuit.transconductance("sx", "sum", gm)
    circuit.conductance("sx", None, gm / SUMMING_GAIN)
    circuit.capacitor("sx", None, gm / (2 * math.pi * passives_.summing_gbw))
    # An ideal output, as the benches' controlled source: ysum follows sx
    circuit.transconductance("ysum", "sx", -10.0)
    circuit.conductance("ysum", None, 10.0)


def input_capacitance(op, extra):
    """Per side, to ac ground: the pair's gate less its gate-drain part, and the holds."""
    pair = op["bias"]["pair"]
    return pair["cgg"] - pair["cgd"] + extra["holds"]


def responses(op, passives_, extra, frequencies=FREQUENCIES):
    circuit = build(op, passives_, extra)
    pair = op["bias"]["pair"]
    solved = circuit.solve(frequencies, {"o1": lambda omega: pair["gm"] - omega * pair["cm"]})
    return solved[:, circuit.nodes["out"]], -solved[:, circuit.nodes["vg"]]


def noise_density(op, passives_, extra, frequency=NOISE_HZ):
    """Differential input-referred density of the drain noise of both stages, closed loop."""
    b = op["bias"]
    circuit = build(op, passives_, extra, closed=True)
    at = [frequency]
    through = circuit.solve(at, {"o1": lambda omega: b["pair"]["gm"] - omega * b["pair"]["cm"]})[0, circuit.nodes["out"]]
    from_o1 = circuit.solve(at, {"o1": 1.0})[0, circuit.nodes["out"]]
    from_out = circuit.solve(at, {"out": 1.0})[0, circuit.nodes["out"]]
    power = sum(b[name]["sth"] + b[name]["sfl"] for name in ("pair", "load")) * abs(from_o1) ** 2 \
        + sum(b[name]["sth"] + b[name]["sfl"] for name in ("driver", "sink")) * abs(from_out) ** 2
    return math.sqrt(2 * power) / abs(through)


def second_pole(op, passives_, extra):
    """Miller second pole gm6 Cc / (C1 Cc + C1 CL + Cc CL), Hz, with CL the output's own load."""
    b = op["bias"]
    c_o1 = b["pair"]["cdd"] + b["load"]["cdd"] + b["driver"]["cgg"]
    c_out = b["driver"]["cdd"] + b["sink"]["cdd"] + extra["bypass"] + passives_.a1_series + series_c1(op, passives_, extra)
    cc = extra["miller"]
    return b["driver"]["gm"] * cc / (2 * math.pi * (c_o1 * cc + c_o1 * c_out + cc * c_out))


def series_c1(op, passives_, extra):
    """C1 in series with the virtual ground's capacitance, as the output sees it at high frequency."""
    c1 = passives_.c1_fixed + passives_.c1_on
    ground = input_capacitance(op, extra) + passives_.switch_cap + passives_.dac
    return c1 * ground / (c1 + ground)


def replica_ratio(opamp):
    """Width over length of one first-stage load against one common-mode diode."""
    load, diode = by_role(opamp, "load")[0], by_role(opamp, "cm_load")[0]
    return (load.w * load.nf / load.l) / (diode.w * diode.nf / diode.l)


def crossing(frequencies, magnitude):
    """Last fall of a magnitude through one, log-interpolated."""
    above = np.nonzero(magnitude >= 1.0)[0]
    if not len(above) or above[-1] == len(magnitude) - 1:
        return None
    index = above[-1]
    x0, x1 = math.log(frequencies[index]), math.log(frequencies[index + 1])
    y0, y1 = math.log(magnitude[index]), math.log(magnitude[index + 1])
    return math.exp(x0 + (x1 - x0) * (0 - y0) / (y1 - y0))


# ------------------------------------------------------------------------------
# Rows at one corner
# ------------------------------------------------------------------------------

def opamp_passives(opamp, point, resistor, mim, flat=True):
    """The opamp's strips and MIMs at a corner; flat strips as ngspice draws them, else the kit's."""
    corner = point.corner

    def ohms(role):
        device = by_role(opamp, role)[0]
        return resistor.resistance(device.w, device.l, corner.res, corner.temp, flat=flat) / max(device.m, 1)

    def farads(role):
        device = by_role(opamp, role)[0]
        return mim.capacitance(device.w, device.l, corner.cap) * max(device.m, 1)

    return {"miller": farads("miller"), "nulling": ohms("nulling"), "sense": ohms("sense"),
            "bypass": farads("bypass"), "delay_r": ohms("delay_r"), "delay_c": farads("delay_c")}


def holds_capacitance(opamp, table, notes, vcm=VCM_V):
    """Off input holds on one virtual ground: drain capacitance with the gate at its off rail."""
    total = 0.0
    for device in by_role(opamp, "hold"):
        fet = Fet.of(table, device, notes)
        vsb = table.grid.vsb.stop
        total += fet.get("CDD_W", 0.0, vcm, vsb)
    return total


def delay_inverter(opamp, table, notes):
    devices = [device for device in opamp.devices if device.role == ROLES["inverter"]]
    down = [Fet.of(table, device, notes) for device in devices if device.kind == "nfet_01v8"]
    up = [Fet.of(table, device, notes) for device in devices if device.kind != "nfet_01v8"]
    if len(down) != 1 or len(up) != 1:
        raise SizingError(f"the opamp's description needs one nfet and one pfet as {ROLES['inverter']}")
    return down[0], up[0]


def switching_threshold(opamp, table, vdd, notes):
    """Input level where the hold delay's inverter pulls as hard up as down."""
    down, up = delay_inverter(opamp, table, notes)
    middle = bisect(lambda level: up.current(vdd - level, vdd - level) - down.current(level, level),
                    0.05, vdd - 0.05)
    if middle is None:
        raise SizingError("the hold delay's inverter has no switching threshold inside the supply")
    return middle


def delay_load(opamp, table, vdd, threshold, notes):
    """The delay node's capacitance beyond its MIM: the inverter's gates and the reset switch's drain."""
    down, up = delay_inverter(opamp, table, notes)
    gates = down.get("CGG_W", threshold, vdd / 2) + up.get("CGG_W", vdd - threshold, vdd / 2)
    reset = [device for device in opamp.devices if device.role == ROLES["reset"]]
    drains = sum(Fet.of(table, device, notes).get("CDD_W", 0.0, threshold) for device in reset)
    return gates + drains


TIE = {"w": 0.42, "l": 0.15}


def tie_resistance(table, vdd, notes, vcm=VCM_V):
    """On-resistance of a trim bank node's tie (nfet_01v8 0.42/0.15, gate at vdd, source at vcm)."""
    widths = table.widths("nfet_01v8")
    finger = min(widths, key=lambda width: abs(width - TIE["w"]))
    notes.append(f"bank ties: {TIE['w']:g} um looked up at the {finger:g} um table")
    conductance = table.look_up("nfet_01v8", "GDS_W", TIE["l"], W=finger, VGS=vdd - vcm, VDS=0.0,
                                VSB=min(vcm, table.grid.vsb.stop)) * TIE["w"]
    return 1.0 / conductance


def wakeup_estimate(op, extra, threshold, vdd):
    """Bias gates charged by the 20 uA reference, and the hold delay's RC up to its inverter's threshold."""
    bias = op["bias"]
    gates = sum(bias[role]["cgg"] for role in ("tail", "diode", "cm_tail")) + 2 * bias["sink"]["cgg"]
    charge = gates * op["voltages"]["nb"] / IBIAS_A
    release = extra["delay_r"] * extra["delay_c"] * math.log(vdd / (vdd - threshold))
    return max(charge, release), {"bias_charge_ns": charge * 1e9, "hold_release_ns": release * 1e9,
                                  "threshold_v": threshold}


def headroom(op):
    rows = {}
    for role, values in op["bias"].items():
        rows[role] = values["vds"] - values["vdsat"]
    worst = min(rows, key=rows.get)
    return rows[worst], worst, rows


def cmfb_pole(op):
    """The diode's gm over pcm: both loads' gates, the diode's gate and drain, and the pair's drain."""
    b = op["bias"]
    capacitance = 2 * b["load"]["cgg"] + b["cm_load"]["cgg"] + b["cm_load"]["cdd"] + b["cm_pair"]["cdd"]
    return b["cm_load"]["gm"] / (2 * math.pi * capacitance)


def evaluate_point(opamp, table, record, point, resistor=None, mim=None, vcm=VCM_V):
    """Every modelled row of one description at one CI corner."""
    resistor, mim = resistor or kit.resistor(), mim or kit.mim()
    corner = point.corner
    op = operating_point(opamp, table, corner.vdd, vcm)
    network_ = passives(record, point, resistor, mim)
    extra = opamp_passives(opamp, point, resistor, mim)
    extra["holds"] = holds_capacitance(opamp, table, op["notes"], vcm)
    extra["tie"] = tie_resistance(table, corner.vdd, op["notes"], vcm)

    # The loop bench gives the opamp's strips the kit's resistance, the
    # openloop, noise and wakeup benches run them flat
    loop_extra = dict(extra)
    kit_strips = opamp_passives(opamp, point, resistor, mim, flat=False)
    loop_extra.update(nulling=kit_strips["nulling"], sense=kit_strips["sense"])
    gain, _ = responses(op, network_, extra)
    _, loop_gain = responses(op, network_, loop_extra)
    gain_unity = crossing(FREQUENCIES, np.abs(gain))
    unity = crossing(FREQUENCIES, np.abs(loop_gain))
    phase = np.unwrap(np.angle(loop_gain))
    margin = None
    if unity is not None:
        margin = 180.0 + math.degrees(float(np.interp(math.log(unity), np.log(FREQUENCIES), phase)))
    at_gbw, probe = np.abs(responses(op, network_, extra, np.array([GBW_HZ, PROBE_HZ]))[0])
    currents = op["currents"]
    supply = currents["tail"] + 2 * currents["sink"] + currents["cm_tail"] + currents["bias"]
    room, room_device, _ = headroom(op)
    threshold = switching_threshold(opamp, table, corner.vdd, op["notes"])
    extra["delay_c"] += delay_load(opamp, table, corner.vdd, threshold, op["notes"])
    wake, wake_parts = wakeup_estimate(op, extra, threshold, corner.vdd)
    # A common mode outside the wake-up bench's band never settles there, and
    # the bench reads its trace's end
    cm_error = op["voltages"]["sense"] - vcm
    if abs(cm_error) > SETTLE_BAND * vcm:
        op["notes"].append(f"{corner.name}: output common mode {cm_error * 1e3:+.1f} mV off vcm, outside the "
                           f"wake-up band of {SETTLE_BAND * vcm * 1e3:.0f} mV, so wake-up reads the trace's end")
        wake = WAKEUP_TRACE_NS * 1e-9
    figures = {
        "gbw": at_gbw * GBW_HZ / 1e6,
        "gain_at_probe": probe,
        "dc_gain": 20 * math.log10(abs(gain[0])),
        "phase_margin": margin if margin is not None else float("nan"),
        "supply_current": supply * 1e3,
        "input_noise": noise_density(op, network_, extra) * 1e9,
        "wakeup": wake * 1e9,
        "headroom": room * 1e3,
        "cm_error": (op["voltages"]["sense"] - vcm) * 1e3,
        "cmfb_pole": cmfb_pole(op) / 1e6,
    }
    detail = {"code": network_.code, "headroom_device": room_device, "loop_unity_mhz": (unity or 0) / 1e6,
              "gain_unity_mhz": gain_unity / 1e6 if gain_unity else None,
              "gm1_ms": op["bias"]["pair"]["gm"] * 1e3, "cin_ff": input_capacitance(op, extra) * 1e15,
              "miller_ff": extra["miller"] * 1e15, "second_pole_mhz": second_pole(op, network_, extra) / 1e6, "notes": sorted(set(op["notes"])), **wake_parts,
              "voltages": op["voltages"]}
    return figures, detail


# ------------------------------------------------------------------------------
# Limits, worst corners and the last sign-off's values
# ------------------------------------------------------------------------------

def senses(limits=None):
    """min or max of every locked row that the models cover."""
    path = root() / (limits or lut.LIMITS)
    data = read_toml(path, SizingError, "locked limits")
    found = {}
    for row in data.get("spec", []):
        name = row.get("name")
        if name in ROWS and ROWS[name][0]:
            if ("min" in row) == ("max" in row):
                raise SizingError(f"{path}: row {name} must hold exactly one of min and max")
            found[name] = ("min", float(row["min"])) if "min" in row else ("max", float(row["max"]))
    return found


def worst(values, sense):
    """(corner, value) of the worst corner; a missing or non-finite value fails."""
    if not values:
        raise SizingError("no corner to pick the worst from")
    for corner, value in values.items():
        if value is None or not math.isfinite(value):
            raise SizingError(f"corner {corner} has no figure ({value!r})")
    if sense not in ("min", "max", "abs"):
        raise SizingError(f"no worst sense {sense!r}")
    pick = min if sense == "min" else max
    corner = pick(values, key=(lambda name: abs(values[name])) if sense == "abs" else values.get)
    return corner, values[corner]


def read_values(path=None, netlist="layout"):
    """{row: {corner: value}} of the modelled rows from a values.csv of signoff; a missing or garbled
    file, a modelled value of another netlist than the one asked for, or one given twice fails."""
    path = Path(path) if path else root() / VALUES
    try:
        text = path.read_text()
    except OSError as error:
        raise SizingError(f"{path}: no values of a sign-off run: {error.strerror or error}") from error
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise SizingError(f"{path}: garbled values file, header {reader.fieldnames}")
    values = {}
    for line, entry in enumerate(reader, start=2):
        if entry.get("value") in (None, ""):
            continue
        try:
            value = float(entry["value"])
        except ValueError as error:
            raise SizingError(f"{path}:{line}: garbled value {entry['value']!r}") from error
        if not entry.get("row") or not entry.get("where"):
            raise SizingError(f"{path}:{line}: a value without its row or corner")
        if entry["row"] not in ROWS:
            continue
        if entry.get("netlist", netlist) != netlist:
            raise SizingError(f"{path}:{line}: {entry['row']} at {entry['where']} is of the {entry.get('netlist')} "
                              f"netlist, where the {netlist} is read")
        if entry["where"] in values.get(entry["row"], {}):
            raise SizingError(f"{path}:{line}: {entry['row']} at {entry['where']} given twice")
        values.setdefault(entry["row"], {})[entry["where"]] = value
    if not values:
        raise SizingError(f"{path}: holds no value of a modelled row")
    return values


# ------------------------------------------------------------------------------
# Evaluation of a description
# ------------------------------------------------------------------------------

def condition_table(tables, corner):
    """The table of a corner's process and temperature from a built set."""
    try:
        return lut.table_for(corner, tables)
    except lut.LutError as error:
        raise SizingError(f"{error}; run vireo-sizer lut") from error


def evaluate(opamp, tables, record, points, vcm=VCM_V):
    resistor, mim = kit.resistor(), kit.mim()
    results = {}
    for point in points:
        table = condition_table(tables, point.corner)
        try:
            results[point.corner.name] = evaluate_point(opamp, table, record, point, resistor, mim, vcm)
        except (lut.LutError, kit.KitError) as error:
            raise SizingError(f"corner {point.corner.name}: {error}") from error
    return results


PROBE_FIGURE = "gain_200mhz_db"


def openloop_figures(values_path):
    """Per corner, from the openloop runs beside a values file: the gain at 200 MHz, as a ratio,
    and the output common mode's distance from vcm at the operating point, mV."""
    folder = Path(values_path).parent / "openloop"
    gains, modes = {}, {}
    for run in sorted(path for path in folder.glob("*") if path.is_dir()):
        log = run / "run.log"
        for line in (log.read_text(errors="replace").splitlines() if log.is_file() else []):
            name, _, value = line.partition("=")
            if name.strip() == PROBE_FIGURE:
                try:
                    gains[run.name] = 10 ** (float(value) / 20)
                except ValueError as error:
                    raise SizingError(f"{log}: garbled {PROBE_FIGURE} {value.strip()!r}") from error
        point = run / "openloop_op.dat"
        if point.is_file():
            lines = point.read_text().split("\n")
            try:
                held = dict(zip(lines[0].split(), (float(value) for value in lines[1].split())))
                modes[run.name] = ((held["v(outp)"] + held["v(outn)"]) / 2 - held["v(vcm)"]) * 1e3
            except (IndexError, KeyError, ValueError) as error:
                raise SizingError(f"{point}: garbled operating point: {error}") from error
    if not gains or not modes:
        raise SizingError(f"{folder}: no openloop run printed {PROBE_FIGURE} and kept its operating point")
    return {"gain_at_probe": gains, "cm_error": modes}


ABSOLUTE = ("phase_margin", "cm_error", "dc_gain")


def error_of(row, model, simulated):
    if row in ABSOLUTE:
        return model - simulated
    return model / simulated - 1.0 if simulated else math.inf


def corrected(row, model, shift):
    """The model moved by the extraction's recorded shift, as the sign-off should read it."""
    return model + shift if row in ABSOLUTE else model * (1.0 + shift)


def compare(results, measured, limits, schematic=None, calibration=None):
    """Model against the last sign-off and, when given, a schematic run, row by row and corner by corner.

    The model's own error is taken against the schematic, and the shift from the
    schematic to the extraction is the sign-off's against the schematic's.
    """
    rows = []
    for row, (_, unit) in ROWS.items():
        if row not in limits and row not in SENSES:
            continue
        seen = measured.get(row)
        if seen is None:
            raise SizingError(f"the sign-off's values hold no row {row}")
        drawn = None
        if schematic is not None:
            drawn = schematic.get(row)
            if drawn is None:
                raise SizingError(f"the schematic run's values hold no row {row}")
        entries = []
        for corner, (figures, _) in results.items():
            for held, what in ((seen, "sign-off"), (drawn, "schematic run")):
                if held is not None and corner not in held:
                    raise SizingError(f"the {what}'s values hold no {row} at {corner}")
            model, simulated = figures[row], seen[corner]
            entry = {"corner": corner, "model": model, "simulated": simulated,
                     "error": error_of(row, model, simulated)}
            if drawn is not None:
                entry.update(schematic=drawn[corner], model_error=error_of(row, model, drawn[corner]),
                             shift=error_of(row, simulated, drawn[corner]))
            if calibration is not None:
                recorded = calibration_entry(calibration, row, corner)
                moved = corrected(row, model, recorded["shift"])
                residual = error_of(row, moved, simulated)
                allowed = abs(recorded["model_error"]) + FLOOR[row]
                entry.update(corrected=moved, residual=residual, allowed=allowed, miss=abs(residual) > allowed)
            entries.append(entry)
        sense = limits[row][0] if row in limits else SENSES[row]
        rows.append({"row": row, "unit": unit, "sense": sense, "limit": limits.get(row, (None, None))[1],
                     "entries": entries, "allowance": INVESTIGATE[row],
                     "model_worst": worst({entry["corner"]: entry["model"] for entry in entries}, sense),
                     "simulated_worst": worst({entry["corner"]: entry["simulated"] for entry in entries}, sense)})
    return rows


def misses_of(rows):
    return [(row["row"], entry["corner"], entry["residual"], entry["allowed"])
            for row in rows for entry in row["entries"] if entry.get("miss")]


def read_calibration(path=None):
    """model_error and shift by row and corner; a missing or garbled file fails."""
    path = Path(path) if path else root() / CALIBRATION
    data = read_toml(path, SizingError, "the opamp model's calibration")
    record = {}
    for key in ("model_error", "shift"):
        table = data.get(key)
        if not isinstance(table, dict):
            raise SizingError(f"{path}: no [{key}] tables")
        record[key] = {}
        for row, corners in table.items():
            if not isinstance(corners, dict):
                raise SizingError(f"{path}: [{key}.{row}] is not a table of corners")
            for corner, value in corners.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SizingError(f"{path}: {key}.{row}.{corner} is {value!r}, not a number")
            record[key][row] = {corner: float(value) for corner, value in corners.items()}
    record["path"] = path
    return record


def calibration_entry(calibration, row, corner):
    try:
        return {key: calibration[key][row][corner] for key in ("model_error", "shift")}
    except KeyError as error:
        raise SizingError(f"{calibration.get('path', 'the calibration')}: no {row} at {corner} ({error}); "
                          "calibrate again with --schematic-values and --calibration") from error


def format_evaluation(results, rows, description, values_path, schematic_path=None):
    lines = [f"size --evaluate {description}: modelled rows at {len(results)} CI corners",
             f"sign-off values: {values_path}"]
    if schematic_path:
        lines.append(f"schematic values: {schematic_path}")
    lines.append("")
    for row in rows:
        degrees = row["row"] in ABSOLUTE

        def shown(value):
            return f"{value:+.1f}" if degrees else f"{value * 100:+.1f}%"

        bound = f", {row['sense']} {row['limit']:g}" if row["limit"] is not None else ""
        threshold = f"{row['allowance']:g} {row['unit']}" if degrees else f"{row['allowance'] * 100:g}%"
        lines.append(f"{row['row']} ({row['unit'] or 'ratio'}{bound}; cause sought beyond {threshold})")
        header = f"  {'corner':<19}{'model':>9}{'sign-off':>10}{'error':>9}"
        if schematic_path:
            header += f"{'schematic':>11}{'model err':>11}{'shift':>9}"
        calibrated = all("residual" in entry for entry in row["entries"])
        if calibrated:
            header += f"{'corrected':>11}{'residual':>10}{'allowed':>9}"
        lines.append(header)
        for entry in row["entries"]:
            line = f"  {entry['corner']:<19}{entry['model']:>9.4g}{entry['simulated']:>10.4g}{shown(entry['error']):>9}"
            flags = []
            if schematic_path:
                if abs(entry["model_error"]) > row["allowance"]:
                    flags.append("model error to be found")
                line += f"{entry['schematic']:>11.4g}{shown(entry['model_error']):>11}{shown(entry['shift']):>9}"
            if calibrated:
                line += f"{entry['corrected']:>11.4g}{shown(entry['residual']):>10}{shown(entry['allowed']):>9}"
                if entry["miss"]:
                    flags.append("outside the allowance")
            lines.append(line + ("  " + ", ".join(flags) if flags else ""))
        (mc, mv), (sc, sv) = row["model_worst"], row["simulated_worst"]
        lines.append(f"  worst: model {mv:.4g} at {mc}, sign-off {sv:.4g} at {sc}")
        lines.append("")
    misses = misses_of(rows)
    if any("residual" in entry for row in rows for entry in row["entries"]):
        total = sum(len(row["entries"]) for row in rows)
        lines.append(f"calibration: {total - len(misses)} of {total} figures within their allowance")
        lines.append("")
    lines.append("other modelled figures")
    lines.append(f"  {'corner':<19}{'code':>5}{'headroom':>16}{'CM error':>10}{'CMFB pole':>11}{'p2':>9}"
                 f"{'Cin':>8}{'gm1':>9}{'hold':>9}{'0 dB':>10}")
    for corner, (figures, detail) in results.items():
        flags = []
        if figures["headroom"] < HEADROOM_MIN * 1e3:
            flags.append(f"headroom under {HEADROOM_MIN * 1e3:.0f} mV")
        if abs(figures["cm_error"]) > CM_ERROR_MAX * 1e3:
            flags.append(f"common mode over {CM_ERROR_MAX * 1e3:.0f} mV")
        unity = detail["gain_unity_mhz"]
        lines.append(f"  {corner:<19}{detail['code']:>5}{figures['headroom']:>6.0f} mV {detail['headroom_device']:<7}"
                     f"{figures['cm_error']:>7.2f} mV{figures['cmfb_pole']:>7.0f} MHz{detail['second_pole_mhz']:>5.0f} MHz"
                     f"{detail['cin_ff']:>5.0f} fF{detail['gm1_ms']:>6.3f} mS{detail['hold_release_ns']:>6.1f} ns"
                     + (f"{unity:>6.0f} MHz" if unity else f"{'none':>10}")
                     + ("  " + ", ".join(flags) if flags else ""))
    notes = sorted({note for _, detail in results.values() for note in detail["notes"]})
    if notes:
        lines.append("")
        lines += [f"note: {note}" for note in notes]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Operating-point report of the opamp
# ------------------------------------------------------------------------------

CORE = ("m1", "m2", "mtail", "m3", "m4", "m6p", "m6n", "m7p", "m7n", "mc1", "mc2")
MILLER = "ccp"
INPUT = "m1"
OPAMP_PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"]
OUTPUT_BAND_V = 0.02
OP_PARAMETERS = ("id", "gm", "gds", "vdsat", "vds", "vgs", "vbs", "cgg", "cgso", "cgdo", "cgbo")


def opamp_deck(item, netlist, opamp, vcm):
    from .render import operating_point_nodes

    nodes = operating_point_nodes(opamp, [("xdut", OPAMP_PORTS)])
    logic = {"pdb": item.vdd, "dly": item.vdd, "pdd": 0.0, "norm": item.vdd, "holdb": item.vdd, "hold": 0.0}
    guesses = [f"v(outp)={vcm:g}", f"v(outn)={vcm:g}"]
    if "sense" in opamp.nets:
        guesses.append(f"v(xdut.sense)={vcm:g}")
    guesses += [f"v(xdut.{net})={level:g}" for net, level in logic.items() if net in opamp.logic_nets]
    lines = [
        f"opamp operating point at {item.name} ({item.process}, {item.vdd:g} V, {item.temp:g} C, "
        f"res {item.res}, cap {item.cap})",
        lut.corner_models(item)[0],
        f".temp {item.temp:g}",
        f".include {netlist}",
        "",
        "* supplies and the benches' external bias",
        f"vsup vdd 0 {item.vdd:g}",
        "vgnd vss 0 0",
        f"vcmr vcm 0 {vcm:g}",
        "vpd pd 0 0",
        f"iref nbref 0 {IBIAS_A:g}",
        "xmbref nbref nbref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2",
        "xmbout ibias nbref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=2",
        "xdut inp inn outp outn vcm ibias pd vdd vss opamp",
        "",
        "* unity-gain DC feedback, differential mode only",
        "efbp inp vcm outn outp 0.5",
        "efbn inn vcm outp outn 0.5",
        ".nodeset " + " ".join(guesses),
        "",
        ".control",
        "op",
    ]
    lines += [f"print {node}" for node in nodes]
    for name in CORE:
        kind = opamp.device(name).kind
        lines += [f"print @m.xdut.x{name}.msky130_fd_pr__{kind}[{parameter}]" for parameter in OP_PARAMETERS]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), nodes




def simulated_point(item, netlist, opamp, vcm):
    """Node voltages and core-device parameters of the opamp in unity-gain feedback at one corner."""
    text, nodes = opamp_deck(item, netlist, opamp, vcm)
    with tempfile.TemporaryDirectory(prefix=f"lut-op-{item.name}-") as name:
        folder = Path(name)
        (folder / "op.sp").write_text(text)
        try:
            log = lut.run_ngspice(folder, "op.sp")
        except SizingError as error:
            raise SizingError(f"opamp operating point at {item.name}: {error}") from error
    printed = {match.group(1).lower(): float(match.group(2)) for match in lut.PRINTED.finditer(log)}
    wanted = nodes + [f"@m.xdut.x{name}.msky130_fd_pr__{opamp.device(name).kind}[{parameter}]"
                      for name in CORE for parameter in OP_PARAMETERS]
    lost = [name for name in wanted if name.lower() not in printed]
    if lost:
        raise SizingError(f"opamp operating point at {item.name}: ngspice printed no {', '.join(lost[:3])}")
    voltages = {name: printed[name.lower()] for name in nodes}
    devices = {name: {parameter: printed[f"@m.xdut.x{name}.msky130_fd_pr__{opamp.device(name).kind}"
                                         f"[{parameter}]"]
                      for parameter in OP_PARAMETERS} for name in CORE}
    return voltages, devices


def check_operating_point(item, voltages, vcm):
    from .measure import MeasureError, rail_margin
    from .post import RAIL_ALLOWANCE_V

    try:
        margin, node = rail_margin(voltages, item.vdd, 0.0, RAIL_ALLOWANCE_V)
    except MeasureError as error:
        raise SizingError(f"opamp operating point at {item.name}: {error}") from error
    if margin < 0:
        raise SizingError(f"opamp operating point at {item.name}: {node} = {voltages[node]:.4g} V lies beyond "
                       f"the rails by more than {RAIL_ALLOWANCE_V:g} V")
    for node in ("v(outp)", "v(outn)"):
        if abs(voltages[node] - vcm) > OUTPUT_BAND_V:
            raise SizingError(f"opamp operating point at {item.name}: {node} = {voltages[node]:.4g} V, not within "
                           f"{OUTPUT_BAND_V * 1e3:g} mV of vcm = {vcm:g} V")
    return margin


def device_rows(opamp, devices, table):
    rows = []
    for name in CORE:
        part, values = opamp.device(name), devices[name]
        capacitance = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        try:
            predicted = table.look_up(part.kind, "GM_ID", part.l, W=part.w, VGS=values["vgs"],
                                      VDS=values["vds"], VSB=-values["vbs"])
        except lut.LutError:
            predicted = None
        rows.append({"device": name, "role": part.role, "kind": part.kind, "w": part.w, "l": part.l,
                     "m": part.nf, "id_ua": values["id"] * 1e6, "gm_id": values["gm"] / values["id"],
                     "table_gm_id": predicted, "headroom_mv": (values["vds"] - values["vdsat"]) * 1e3,
                     "ft_ghz": values["gm"] / (2 * math.pi * capacitance) / 1e9, "gm": values["gm"]})
    return rows


def report(chosen, tables, outputs, opamp, vcm, jobs=lut.JOBS):
    """Per corner: the core devices' ngspice op figures beside the tables, and gm1 / 2 pi Cc."""
    netlist = outputs.path("netlist", cell="opamp")
    if not netlist.is_file():
        raise SizingError(f"no {netlist}; run vireo-sizer render first")
    for name in CORE + (MILLER,):
        try:
            opamp.device(name)
        except KeyError as error:
            raise SizingError(f"the opamp's description has no device {name}") from error
    miller = opamp.device(MILLER)
    try:
        plates = kit.mim()
    except kit.KitError as error:
        raise SizingError(str(error)) from error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(item, pool.submit(simulated_point, item, netlist, opamp, vcm)) for item in chosen]
        points = [(item, *future.result()) for item, future in futures]

    corners_out = []
    for item, voltages, devices in points:
        table = lut.table_for(item, tables)
        margin = check_operating_point(item, voltages, vcm)
        rows = device_rows(opamp, devices, table)
        gm1 = devices[INPUT]["gm"]
        cc = plates.capacitance(miller.w, miller.l, item.cap) * max(miller.m, 1)
        corners_out.append({"corner": item, "rows": rows, "margin_mv": margin * 1e3, "gm1": gm1, "cc": cc,
                            "gbw_mhz": gm1 / (2 * math.pi * cc) / 1e6})
    return corners_out


def format_report(corners_out):
    lines = []
    for entry in corners_out:
        item = entry["corner"]
        lines.append(f"{item.name}: {item.process}, {item.vdd:g} V, {item.temp:g} C, res {item.res}, cap {item.cap}"
                     f" (op margin {entry['margin_mv']:.0f} mV)")
        lines.append(f"  {'device':<7}{'W/L x m':>16}{'ID uA':>9}{'gm/ID':>8}{'table':>8}{'VDS-VDSAT':>11}"
                     f"{'fT GHz':>9}  role")
        for row in entry["rows"]:
            size = f"{row['w']:g}/{row['l']:g} x {row['m']}"
            table = f"{row['table_gm_id']:.2f}" if row["table_gm_id"] is not None else "outside"
            lines.append(f"  {row['device']:<7}{size:>16}{row['id_ua']:>9.1f}{row['gm_id']:>8.2f}{table:>8}"
                         f"{row['headroom_mv']:>9.0f}mV{row['ft_ghz']:>9.2f}  {row['role']}")
        lines.append(f"  GBW from gm1 = {entry['gm1'] * 1e3:.3f} mS and Cc = {entry['cc'] * 1e12:.3f} pF: "
                     f"{entry['gbw_mhz']:.1f} MHz")
        lines.append("")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Calibration record
# ------------------------------------------------------------------------------

def format_calibration(rows, command, runs):
    """Per row and corner, the model's error against the schematic and the extraction's shift."""
    import textwrap

    name = "calibration.toml"
    about = (f"Generated by {command}, from {runs}; do not edit. Phase margin, DC gain and common-mode error "
             "are differences (deg, dB, mV), the rest fractions.")
    lines = ["# " + "-" * 78, f"# {name} : opamp model error and extraction shift by corner", "# " + "-" * 78]
    lines += ["# " + line for line in textwrap.wrap(about, 78, break_on_hyphens=False)] + [""]
    for key, label in (("model_error", "model against the schematic"), ("shift", "extraction against the schematic")):
        for row in rows:
            if not all(key in entry for entry in row["entries"]):
                raise SizingError("a calibration needs the schematic run's values (--schematic-values)")
            lines.append(f"# {row['row']}: {label}")
            lines.append(f"[{key}.{row['row']}]")
            width = max(len(entry["corner"]) for entry in row["entries"])
            lines += [f"{entry['corner']:<{width}} = {entry[key]:+.4f}" for entry in row["entries"]]
            lines.append("")
    return "\n".join(lines)
