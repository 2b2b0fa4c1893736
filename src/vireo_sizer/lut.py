# ------------------------------------------------------------------------------
# lut.py : gm/ID tables of the kit's core transistors from ngspice
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import subprocess
import tempfile
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import read_toml, root
from .layout import SD
from .spec import pdk_root

LIBRARY    = Path("sky130A/libs.tech/combined/sky130.lib.spice")
LIMITS     = Path("signoff/integrator.limits.toml")
CI         = Path("signoff/integrator.toml")
CROSSINGS  = Path("signoff/integrator-crossings.toml")
FLAVOURS   = ("nfet_01v8", "pfet_01v8")
PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
WIDTHS     = {"nfet_01v8": (2.0, 5.0, 10.0), "pfet_01v8": (2.0, 5.0)}
OFF_GRID   = (0.3, 0.7, 1.2)
NOISE_HZ   = 1e6
NOISE_STRIDE = 3
TOLERANCE  = 0.02
SLOPE_TOLERANCE = 0.05
N_MOST     = 1.8
BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
JOBS       = 2
FORMAT     = 5

# ngspice's start-up lines. The sign-off's benches run with HSPICE behaviour
# (ngbehavior=hsa), which moves the kit's devices (a diode-connected 4/0.5 nfet
# at 20 uA, ff, 125 C, by 1.4 mV), so the tables and the report run with it too.
STARTUP    = ("set num_threads=1", "set norefvalue", "set ngbehavior=hsa")

# One inner finger of the layout generator, as Magic extracts it: half of each
# shared source/drain stripe, its edge along the gate and the stripe's width.
# Magic writes no nrd or nrs, so the kit's own default of 0.14/W squares holds.
SD_UM      = SD / 1000
SQUARES_UM = 0.14

# Stored per unit width, except the two voltages
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "cm", "vth", "vdsat", "sth", "sfl")
VOLTAGES   = ("vth", "vdsat")
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdg", "cdd", "vth", "vdsat",
              "cgso", "cgdo", "cgbo", "capbd")
CHECKED    = ("GM_ID", "ID_W", "CGG_W", "GDS_W", "CDD_W", "CM_W")

# Fractions of each bias axis at which the direct operating points are taken,
# each moved to the middle of its grid cell, so that every checked value is
# interpolated in VGS, VDS and VSB.
CHECK_FRACTIONS = (0.25, 0.45, 0.7)


class LutError(ValueError):
    pass


def same(value, held):
    return abs(value - held) <= 1e-6 * max(1.0, abs(held))


# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Axis:
    start: float
    stop: float
    step: float

    @property
    def count(self):
        return round((self.stop - self.start) / self.step) + 1

    @property
    def values(self):
        return self.start + self.step * np.arange(self.count)

    def check(self, name):
        if not self.step > 0 or not self.stop > self.start:
            raise LutError(f"{name} axis {self.start:g} to {self.stop:g} by {self.step:g} is empty")
        spans = (self.stop - self.start) / self.step
        if abs(spans - round(spans)) > 1e-6 or self.count < 2:
            raise LutError(f"{name} axis {self.start:g} to {self.stop:g} is not a whole number of {self.step:g} steps")

    def texts(self, picked=None):
        values = self.values if picked is None else self.values[picked]
        return [f"{value:.6g}" for value in values]


def thinned(count, stride):
    """Every stride-th index of an axis, and its last."""
    return np.array(sorted(set(range(0, count, stride)) | {count - 1}))


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: Axis
    vds: Axis
    vsb: Axis
    checked: tuple = OFF_GRID
    noise_stride: int = NOISE_STRIDE

    def check(self):
        if len(self.lengths) < 2 or list(self.lengths) != sorted(set(self.lengths)) or self.lengths[0] <= 0:
            raise LutError(f"lengths {self.lengths} must be two or more, positive and rising")
        for name in ("vgs", "vds", "vsb"):
            getattr(self, name).check(name.upper())
        for length in self.checked:
            if not self.lengths[0] < length < self.lengths[-1] or any(same(length, held) for held in self.lengths):
                raise LutError(f"checked length {length:g} um must lie between grid lengths "
                               f"{self.lengths[0]:g} and {self.lengths[-1]:g} um and be none of them")
        if isinstance(self.noise_stride, bool) or not isinstance(self.noise_stride, int) or self.noise_stride < 1:
            raise LutError(f"noise stride {self.noise_stride!r} must be a whole number of at least 1")
        return self

    @property
    def shape(self):
        return (len(self.lengths), self.vgs.count, self.vds.count, self.vsb.count)

    @property
    def points(self):
        return math.prod(self.shape) * sum(len(widths) for widths in WIDTHS.values())

    @property
    def noise_vds(self):
        return thinned(self.vds.count, self.noise_stride)

    @property
    def noise_vsb(self):
        return thinned(self.vsb.count, self.noise_stride)

    def record(self):
        return {"lengths": list(self.lengths), "vgs": asdict(self.vgs), "vds": asdict(self.vds),
                "vsb": asdict(self.vsb), "checked": list(self.checked), "noise_stride": self.noise_stride}

    def check_points(self):
        """(VGS, VDS, VSB) of the direct operating points, each in the middle of a cell."""
        def inside(axis, fraction):
            cell = min(int(fraction * (axis.count - 1)), axis.count - 2)
            return round(axis.start + (cell + 0.5) * axis.step, 9)
        return [(inside(self.vgs, f), inside(self.vds, f), inside(self.vsb, f)) for f in CHECK_FRACTIONS]


FULL = Grid(lengths=(0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 4.0),
            vgs=Axis(0.0, 1.98, 0.03), vds=Axis(0.0, 1.98, 0.03), vsb=Axis(0.0, 0.6, 0.1))

# Every second VDS point of the full grid, built in CI
REDUCED = Grid(lengths=FULL.lengths, vgs=FULL.vgs, vds=Axis(0.0, 1.98, 0.06), vsb=FULL.vsb)
GRIDS = {"full": FULL, "reduced": REDUCED}


def geometry(width):
    """Junction and contact parameters of one inner finger of width `width` um."""
    return {"ad": SD_UM / 2 * width, "as": SD_UM / 2 * width, "pd": width + SD_UM, "ps": width + SD_UM,
            "nrd": SQUARES_UM / width, "nrs": SQUARES_UM / width}


def instance(flavour, width, length):
    drawn = " ".join(f"{name}={value:.6g}" for name, value in geometry(width).items())
    return f"sky130_fd_pr__{flavour} w={width:g} l={length:g} {drawn}"


# ------------------------------------------------------------------------------
# Corners and conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


@dataclass(frozen=True)
class Condition:
    """What a transistor table depends on: the process and the temperature.

    The tables read the nominal resistor and capacitor files, which hold no
    transistor parameter, and no supply enters a table.
    """
    process: str
    temp: float
    res = "nom"
    cap = "nom"

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}".replace("-", "m")


def condition_of(item):
    return Condition(process=item.process, temp=float(item.temp))


def conditions(items):
    """The distinct conditions of corners or conditions, in order of first use."""
    found = []
    for item in items:
        held = condition_of(item)
        if held not in found:
            found.append(held)
    return found


def table_for(item, tables):
    """The table of a corner or condition among built tables."""
    wanted = condition_of(item)
    for table in tables:
        if table.condition == wanted:
            return table
    built = ", ".join(table.condition.name for table in tables) or "none"
    raise LutError(f"no table at {wanted.name} for {item.name} among the tables built ({built})")


def corner_entries(path, seen=()):
    """[[corner]] entries of a signoff file and of the files it includes."""
    if path in seen:
        raise LutError(f"{path}: includes itself")
    data = read_toml(path, LutError, "corner table")
    entries = []
    include = data.get("include")
    if include is not None:
        if not isinstance(include, str):
            raise LutError(f"{path}: include must be a path")
        entries += corner_entries(root() / include, (*seen, path))
    table = data.get("corner", [])
    if not isinstance(table, list):
        raise LutError(f"{path}: corner must be a list of [[corner]] tables")
    return entries + [(path, entry) for entry in table]


def corner(path, entry):
    try:
        name, process = str(entry["name"]), str(entry["process"])
        vdd, temp = entry["vdd"], entry["temp"]
    except (KeyError, TypeError) as error:
        raise LutError(f"{path}: a corner lacks {error}") from error
    for value in (vdd, temp):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LutError(f"{path}: corner {name}: vdd and temp must be numbers, got {value!r}")
    if process not in PROCESSES:
        raise LutError(f"{path}: corner {name}: process {process!r} is not one of {', '.join(PROCESSES)}")
    res, cap = str(entry.get("res", "nom")), str(entry.get("cap", "nom"))
    for value in (res, cap):
        if value not in ("low", "nom", "high"):
            raise LutError(f"{path}: corner {name}: res and cap must be low, nom or high, got {value!r}")
    return Corner(name=name, process=process, vdd=float(vdd), temp=float(temp), res=res, cap=cap)


def corners(crossings=None, base=LIMITS):
    """Corners by name: the base file's (the locked table unless told), then the crossings file's."""
    found = {}
    sources = [root() / base] + ([root() / crossings] if crossings else [])
    for source in sources:
        for path, entry in corner_entries(source):
            item = corner(path, entry)
            if found.get(item.name, item) != item:
                raise LutError(f"{path}: corner {item.name} differs from its first definition")
            found[item.name] = item
    return found


def ci_corners(crossings=None):
    """The corners that CI signs off, from its signoff file and the locked table it includes."""
    return list(corners(crossings, base=CI).values())


def select(names=None, crossings=None, base=LIMITS):
    held = corners(base=base)
    known = corners(crossings, base=base) if crossings else held
    if not names:
        return list(known.values())
    chosen = []
    for name in names:
        if name not in known:
            where = f"the locked table {LIMITS}" if Path(base) == LIMITS else str(base)
            extra = f"; {crossings} adds {', '.join(n for n in known if n not in held) or 'none'}" if crossings \
                else "; a crossing needs --crossings"
            raise LutError(f"corner {name} is not in {where} ({', '.join(held)}){extra}")
        chosen.append(known[name])
    return chosen


# ------------------------------------------------------------------------------
# Kit
# ------------------------------------------------------------------------------

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?', re.M | re.I)


def library():
    return pdk_root() / LIBRARY


def section(process):
    path = library()
    try:
        text = path.read_text()
    except OSError as error:
        raise LutError(f"{path}: cannot read the kit's model library: {error.strerror or error}") from error
    found = re.search(rf"^\.lib\s+{process}\s*$(.*?)^\.endl\s+{process}\b", text, re.M | re.S)
    if not found:
        raise LutError(f"{path}: no .lib section {process}")
    return path, found.group(1)


RESCAP = {"low": "low", "nom": "typical", "high": "high"}


def corner_models(item):
    """Model lines of a corner: its process section with the res and cap files of its corner.

    The section's own lines are included one by one, since ngspice takes about
    10 s to read the library through .lib and half a second this way.
    """
    path, text = section(item.process)
    text = text.replace("parameters_res_nom", f"parameters_res_{item.res}")
    text = text.replace("parameters_cap_nom", f"parameters_cap_{item.cap}")
    text = text.replace("res_typical__cap_typical", f"res_{RESCAP[item.res]}__cap_{RESCAP[item.cap]}")
    lines, files = [], []
    for line in text.splitlines():
        found = INCLUDE.match(line)
        if found:
            target = path.parent / found.group(1)
            if not target.is_file():
                raise LutError(f"{target}: no such model file for corner {item.name}")
            files.append(target)
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines), files


def model_files(item):
    """The library and every model file that a corner's deck reads, in reading order."""
    path, _ = section(item.process)
    _, included = corner_models(item)
    files = [path.resolve()]

    def follow(target):
        target = target.resolve()
        if target in files:
            return
        try:
            body = target.read_text(errors="replace")
        except OSError as error:
            raise LutError(f"{target}: cannot read a model file of corner {item.name}: "
                           f"{error.strerror or error}") from error
        files.append(target)
        for child in INCLUDE.findall(body):
            follow(target.parent / child)

    for target in included:
        follow(target)
    return files


def model_digest(files):
    digest = hashlib.sha256()
    for path in files:
        digest.update(str(path.relative_to(pdk_root().resolve()) if path.is_relative_to(pdk_root().resolve())
                          else path).encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def key(condition, grid, digest):
    record = {"format": FORMAT, "condition": asdict(condition), "grid": grid.record(), "startup": list(STARTUP),
              "widths": {flavour: list(widths) for flavour, widths in WIDTHS.items()},
              "geometry": {"sd_um": SD_UM, "squares_um": SQUARES_UM}, "noise_hz": NOISE_HZ, "models": digest}
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:12]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    flavour: str
    width: float
    length: float
    name: str
    on_grid: bool


def devices(grid):
    """Every device of the deck: the table's at the grid lengths, then those only checked."""
    found = []
    lengths = [(length, True) for length in grid.lengths] + [(length, False) for length in grid.checked]
    for flavour in FLAVOURS:
        for column, width in enumerate(WIDTHS[flavour]):
            for row, (length, on_grid) in enumerate(lengths):
                found.append(Device(flavour, width, length, f"x{flavour[0]}{column}_{row}", on_grid))
    return found


def op_vector(item, parameter):
    return f"@m.{item.name}.msky130_fd_pr__{item.flavour}[{parameter}]"


def noise_vectors(grid):
    names = []
    for item in devices(grid):
        if item.on_grid:
            total = f"onoise.m.{item.name}.msky130_fd_pr__{item.flavour}"
            names += [total, f"{total}.1overf"]
    return names


def saves(items):
    saved = [op_vector(item, parameter) for item in items for parameter in PARAMETERS]
    return ["save " + " ".join(saved[start:start + 40]) for start in range(0, len(saved), 40)]


def preamble(condition, items, what):
    widths = "; ".join(f"{flavour} W = {', '.join(f'{width:g}' for width in WIDTHS[flavour])} um"
                       for flavour in FLAVOURS)
    lines = [
        f"lut {what} : nfet_01v8 and pfet_01v8 at {condition.name} ({condition.process}, {condition.temp:g} C), "
        f"{widths}",
        corner_models(condition)[0],
        f".temp {condition.temp:g}",
        "",
        "* bias: nfet terminals against a grounded source, pfet mirrored below ground",
        "vgn gn 0 dc 0 ac 1",
        "vdn dn 0 dc 0",
        "vbn bn 0 dc 0",
        "vbp bp 0 dc 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "vdpa dp dpi dc 0",
        "",
        "* devices, one per flavour, width and length, each one finger of the layout",
    ]
    for item in items:
        drain, gate, bulk = ("dn", "gn", "bn") if item.flavour == "nfet_01v8" else ("dpi", "gp", "bp")
        lines.append(f"{item.name} {drain} {gate} 0 {bulk} {instance(item.flavour, item.width, item.length)}")
    return lines


def deck(condition, grid):
    """The sweep of the table's devices: noise on the thinned axes, then op parameters."""
    tabled = [item for item in devices(grid) if item.on_grid]
    lines = preamble(condition, tabled, "sweep")
    lines += [
        "",
        "* drain currents read out as one voltage for the noise analysis",
        "bread read 0 v = i(vdn) + i(vdpa)",
        "",
        ".control",
        "set appendwrite",
        "",
    ]

    # A save list, once given, drops the noise analysis's contributions of each
    # device, so the noise loop runs before the saves of the DC sweep. Each
    # analysis writes its whole plot because naming the vectors to write costs
    # a search of the plot per name, which took longer than the analyses.
    lines += [
        "* drain noise on the thinned VDS and VSB axes, one noise analysis each",
        f"foreach vsb {' '.join(grid.vsb.texts(grid.noise_vsb))}",
        "  alter vbn dc = -$vsb",
        "  alter vbp dc = $vsb",
        f"  foreach vds {' '.join(grid.vds.texts(grid.noise_vds))}",
        "    alter vdn dc = $vds",
        f"    foreach vgs {' '.join(grid.vgs.texts())}",
        "      alter vgn dc = $vgs",
        f"      noise v(read) vgn dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        "      write noise.raw",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "",
        "* op parameters over VGS and VDS at each VSB",
        "save v(gn) v(dn) v(bn)",
    ]
    lines += saves(tabled)
    lines += [
        f"foreach vsb {' '.join(grid.vsb.texts())}",
        "  alter vbn dc = -$vsb",
        "  alter vbp dc = $vsb",
        f"  dc vgn {grid.vgs.start:g} {grid.vgs.stop:g} {grid.vgs.step:g} vdn {grid.vds.start:g} {grid.vds.stop:g} {grid.vds.step:g}",
        "  write sweep.raw",
        "  destroy all",
        "end",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def check_deck(condition, grid):
    """Direct operating points of every device, the table's and those at checked lengths.

    The checked lengths have a deck of their own, since in the sweep's deck
    they would cost a quarter more time and give nothing to the table.
    """
    every = devices(grid)
    lines = preamble(condition, every, "check")
    lines += ["", ".control", "set appendwrite"] + saves(every)
    for point_vgs, point_vds, point_vsb in grid.check_points():
        lines += [
            f"alter vgn dc = {point_vgs:g}",
            f"alter vdn dc = {point_vds:g}",
            f"alter vbn dc = {-point_vsb:g}",
            f"alter vbp dc = {point_vsb:g}",
            "op",
            "write check.raw",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Raw files
# ------------------------------------------------------------------------------

# ngspice writes a saved current or voltage parameter as i(@...) or v(@...)
WRAPPED = re.compile(r"^[iv]\((@.*)\)$")


def raw_plots(path):
    """(names, values) of each plot of an ngspice binary raw file, values a points x names array.

    The names are parsed again only when a plot's layout differs from the one
    before, since a noise loop writes thousands of plots of hundreds of vectors.
    """
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LutError(f"ngspice wrote no {path.name}: {error.strerror or error}") from error
    at, count, marker, layout, names = 0, 0, b"Binary:\n", None, None
    while at < len(data):
        end = data.find(marker, at)
        if end < 0:
            raise LutError(f"{path.name}: garbled raw file at byte {at}")
        header = data[at:end]

        # Title and date lines may differ between plots of one layout
        shape = header[header.find(b"Plotname:"):]
        if shape != layout:
            text = header.decode(errors="replace")
            counts = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
            if not counts or "Variables:\n" not in text or "complex" in text.split("Variables:\n")[0]:
                raise LutError(f"{path.name}: garbled raw header at byte {at}")
            variables, points = int(counts.group(1)), int(counts.group(2))
            names = [WRAPPED.sub(r"\1", line.split()[1])
                     for line in text.split("Variables:\n", 1)[1].splitlines() if line.strip()]
            if len(names) != variables:
                raise LutError(f"{path.name}: {len(names)} names for {variables} variables")
            layout = shape
        start = end + len(marker)
        size = variables * points * 8
        count += 1
        if start + size > len(data):
            raise LutError(f"{path.name}: truncated at plot {count}")
        yield names, np.frombuffer(data, "<f8", count=variables * points, offset=start).reshape(points, variables)
        at = start + size


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of real vectors."""
    return [{name: values[:, column] for column, name in enumerate(names)} for names, values in raw_plots(path)]


def read_first_points(path, wanted):
    """The first point of the wanted vectors in every plot of a raw file, plots by vectors."""
    rows, held, columns = [], None, None
    for names, values in raw_plots(path):
        if names is not held:
            lookup = {name: column for column, name in enumerate(names)}
            lost = [name for name in wanted if name not in lookup]
            if lost:
                raise LutError(f"{path.name} lacks {lost[0]}")
            held, columns = names, [lookup[name] for name in wanted]
        rows.append(values[0, columns])
    return np.array(rows).reshape(len(rows), len(wanted))


def vector(plot, name, where):
    try:
        return plot[name]
    except KeyError as error:
        raise LutError(f"{where}: ngspice saved no {name}") from error



def quantities(plot, item, where):
    """The stored quantities of one device from its op parameters, not yet per width."""
    get = {parameter: vector(plot, op_vector(item, parameter), where) for parameter in PARAMETERS}
    return {
        "id": get["id"],
        "gm": get["gm"],
        "gds": get["gds"],
        "gmb": get["gmbs"],
        "cgg": get["cgg"] + get["cgso"] + get["cgdo"] + get["cgbo"],
        "cgs": -get["cgs"] + get["cgso"],
        "cgd": -get["cgd"] + get["cgdo"],
        "cdd": get["cdd"] + get["cgdo"] + get["capbd"],
        # The drain's charge that follows the gate beyond the reciprocal gate-drain
        # capacitance (the charge partition), which lags a stage's gm at high
        # frequency by about atan(omega cm / gm)
        "cm": get["cgd"] - get["cdg"],
        "vth": get["vth"],
        "vdsat": get["vdsat"],
    }


def per_width(values, width):
    return {name: value if name in VOLTAGES else value / width for name, value in values.items()}


def place(axis, values, name):
    index = np.rint((values - axis.start) / axis.step).astype(int)
    if index.min() < 0 or index.max() >= axis.count or \
            np.abs(axis.start + index * axis.step - values).max() > 1e-6:
        raise LutError(f"ngspice swept {name} off the grid ({values.min():.6g} to {values.max():.6g})")
    return index


# ------------------------------------------------------------------------------
# Noise on the thinned axes
# ------------------------------------------------------------------------------

def spread(values, picked, count, axis):
    """Values held at the indices `picked` of an axis, linear onto all `count` of its indices."""
    full = np.arange(count)
    cell = np.clip(np.searchsorted(picked, full, side="right") - 1, 0, len(picked) - 2)
    low, high = picked[cell], picked[cell + 1]
    weight = (full - low) / (high - low)
    shape = [1] * values.ndim
    shape[axis] = count
    weight = weight.reshape(shape)
    below, above = np.take(values, cell, axis=axis), np.take(values, cell + 1, axis=axis)

    # An undefined value is used only where its weight is not zero
    with np.errstate(invalid="ignore"):
        mixed = (1 - weight) * below + weight * above
    return np.where(weight == 0, below, np.where(weight == 1, above, mixed))


def fill_noise(density, gm, grid, power):
    """A noise density held on the noise axes, over the whole grid.

    The density is carried as density / gm**power, the thermal noise's excess
    factor or the flicker noise referred to the gate, which vary slowly with VDS
    and VSB in saturation. At VDS = 0 the channel is a resistor and gm is zero
    but for rounding (1e-35 S against a gds of 1e-12 S), so there, and wherever
    gm is not positive, the density itself is interpolated.
    """
    vds, vsb = grid.noise_vds, grid.noise_vsb
    held = gm[:, :, vds][:, :, :, vsb]
    usable = (held > 0) & (grid.vds.values[vds] != 0).reshape(1, 1, -1, 1)
    ratio = np.full(density.shape, np.nan)
    np.divide(density, held ** power, out=ratio, where=usable)

    def onto_grid(values):
        return spread(spread(values, vds, grid.vds.count, 2), vsb, grid.vsb.count, 3)

    ratio, plain = onto_grid(ratio), onto_grid(density)
    usable = np.isfinite(ratio) & (gm > 0)
    return np.where(usable, np.where(usable, ratio, 0.0) * gm ** power, plain)


# ------------------------------------------------------------------------------
# Assembly
# ------------------------------------------------------------------------------

def assemble(folder, grid):
    every = devices(grid)
    tabled = [item for item in every if item.on_grid]
    arrays = {flavour: {width: {name: np.full(grid.shape, np.nan) for name in QUANTITIES}
                        for width in WIDTHS[flavour]} for flavour in FLAVOURS}

    sweeps = read_raw(folder / "sweep.raw")
    if len(sweeps) != grid.vsb.count:
        raise LutError(f"sweep.raw holds {len(sweeps)} sweeps, {grid.vsb.count} expected")
    for plot in sweeps:
        where = "sweep.raw"
        i_vgs = place(grid.vgs, vector(plot, "v(gn)", where), "VGS")
        i_vds = place(grid.vds, vector(plot, "v(dn)", where), "VDS")
        i_vsb = place(grid.vsb, -vector(plot, "v(bn)", where), "VSB")
        if len(i_vgs) != grid.vgs.count * grid.vds.count:
            raise LutError(f"a DC sweep holds {len(i_vgs)} points, {grid.vgs.count * grid.vds.count} expected")
        for item in tabled:
            index = grid.lengths.index(item.length)
            for name, values in per_width(quantities(plot, item, where), item.width).items():
                arrays[item.flavour][item.width][name][index, i_vgs, i_vds, i_vsb] = values

    # noise.raw holds one analysis per point, VSB outermost and VGS innermost
    totals = read_first_points(folder / "noise.raw", noise_vectors(grid))
    axes = (len(grid.noise_vsb), len(grid.noise_vds), grid.vgs.count)
    if len(totals) != math.prod(axes):
        raise LutError(f"noise.raw holds {len(totals)} analyses, {math.prod(axes)} expected")
    totals = (totals.reshape(*axes, len(tabled), 2) ** 2).transpose(3, 4, 2, 1, 0)
    for flavour in FLAVOURS:
        for width in WIDTHS[flavour]:
            rows = [position for position, item in enumerate(tabled) if (item.flavour, item.width) == (flavour, width)]
            total, flicker = totals[rows, 0], totals[rows, 1]
            group = arrays[flavour][width]
            group["sth"] = fill_noise(np.maximum(total - flicker, 0.0) / width, group["gm"], grid, 1)
            group["sfl"] = fill_noise(flicker / width, group["gm"], grid, 2)

    for flavour in FLAVOURS:
        for width in WIDTHS[flavour]:
            for name, values in arrays[flavour][width].items():
                if not np.isfinite(values).all():
                    raise LutError(f"{flavour} W = {width:g} um {name}: the sweep left "
                                   f"{np.count_nonzero(~np.isfinite(values))} points unfilled")

    direct = []
    checks = read_raw(folder / "check.raw")
    if len(checks) != len(CHECK_FRACTIONS):
        raise LutError(f"check.raw holds {len(checks)} operating points, {len(CHECK_FRACTIONS)} expected")
    for plot, (vgs, vds, vsb) in zip(checks, grid.check_points()):
        for item in every:
            values = per_width({name: value[0] for name, value in quantities(plot, item, "check.raw").items()},
                               item.width)
            direct.append({"flavour": item.flavour, "w": item.width, "l": item.length, "vgs": vgs, "vds": vds,
                           "vsb": vsb, "gm_id": values["gm"] / values["id"], "id_w": values["id"],
                           "cgg_w": values["cgg"], "gds_w": values["gds"], "cdd_w": values["cdd"],
                           "cm_w": values["cm"]})
    return arrays, direct




# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

PRINTED    = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M | re.I)
ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)", re.I)


def run_ngspice(folder, name):
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    env = os.environ | {"OMP_NUM_THREADS": "1"}
    try:
        with open(folder / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=env)
    except FileNotFoundError as error:
        raise LutError("ngspice is not on PATH") from error
    text = (folder / "ngspice.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line)]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or text.strip()[-300:]
        raise LutError(f"ngspice failed on {name} (status {result.returncode}): {detail}")
    return text



def sweep(condition, grid, digest, files):
    """One condition's tables, swept by one ngspice process in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix=f"lut-{condition.name}-") as name:
        folder = Path(name)
        (folder / "lut.sp").write_text(deck(condition, grid))
        (folder / "check.sp").write_text(check_deck(condition, grid))
        started = time.monotonic()
        try:
            run_ngspice(folder, "lut.sp")
            run_ngspice(folder, "check.sp")
        except LutError as error:
            raise LutError(f"condition {condition.name}: {error}") from error
        seconds = time.monotonic() - started
        try:
            arrays, direct = assemble(folder, grid)
        except LutError as error:
            raise LutError(f"condition {condition.name}: {error}") from error
    meta = {"format": FORMAT, "key": key(condition, grid, digest), "condition": asdict(condition),
            "grid": grid.record(), "widths": {flavour: list(widths) for flavour, widths in WIDTHS.items()},
            "geometry": {"sd_um": SD_UM, "squares_um": SQUARES_UM}, "noise_hz": NOISE_HZ, "models": digest,
            "model_files": len(files), "points": grid.points, "seconds": round(seconds, 1), "direct": direct}
    table = Table(condition=condition, grid=grid, arrays=arrays, meta=meta)
    table.assess()
    return table


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

PER_WIDTH = {f"{name.upper()}_W": name for name in QUANTITIES if name not in VOLTAGES}


def verdicts(rows):
    """Per flavour, width and length the worst of its checked values, passed or not."""
    groups = {}
    for row in rows:
        groups.setdefault((row["flavour"], row["w"], row["l"]), []).append(row)
    found = []
    for (flavour, width, length), group in groups.items():
        worst = max(group, key=lambda row: row["error"])
        found.append(worst | {"passed": bool(worst["error"] <= TOLERANCE)})
    return found


@dataclass
class Table:
    condition: Condition
    grid: Grid
    arrays: dict
    meta: dict = field(default_factory=dict)

    # ---- widths and lengths

    def widths(self, flavour):
        return tuple(self.arrays[flavour])

    def width(self, flavour, width):
        for held in self.widths(flavour):
            if same(width, held):
                return held
        raise LutError(f"W = {width:g} um is not a width of the {flavour} table at {self.condition.name}; "
                       f"it holds W = {', '.join(f'{held:g}' for held in self.widths(flavour))} um")

    def checked_lengths(self, flavour, width):
        """Off-grid lengths whose check against ngspice passed at this flavour and width."""
        return tuple(row["l"] for row in self.meta.get("off_grid", [])
                     if row["flavour"] == flavour and same(row["w"], width) and row["passed"])

    def require_length(self, flavour, width, length):
        if any(same(length, held) for held in self.grid.lengths + self.checked_lengths(flavour, width)):
            return
        failed = [row for row in self.meta.get("off_grid", []) if row["flavour"] == flavour
                  and same(row["w"], width) and same(row["l"], length)]
        why = f"; its check failed by {100 * failed[0]['error']:.2f}% in {failed[0]['quantity']}" if failed else ""
        grid = ", ".join(f"{held:g}" for held in self.grid.lengths)
        checked = ", ".join(f"{held:g}" for held in self.checked_lengths(flavour, width)) or "none"
        raise LutError(f"L = {length:.6g} um is neither a grid length ({grid}) nor a checked one ({checked}) "
                       f"for {flavour} W = {width:g} um at {self.condition.name}{why}")

    # ---- interpolation

    def axes(self):
        return (np.log(np.asarray(self.grid.lengths, float)), self.grid.vgs.values, self.grid.vds.values,
                self.grid.vsb.values)

    def bracket(self, axis, values, name, shown):
        low, high = axis[0], axis[-1]
        span = 1e-9 * max(1.0, abs(high - low))
        outside = (values < low - span) | (values > high + span)
        if outside.any():
            bad = float(np.asarray(shown)[outside].flat[0])
            limits = (math.exp(low), math.exp(high)) if name == "L" else (low, high)
            raise LutError(f"{name} = {bad:.6g} is outside the table's {limits[0]:.6g} to {limits[1]:.6g} "
                           f"at {self.condition.name}")
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        weight = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, weight

    def interpolate(self, flavour, width, name, length, vgs, vds, vsb):
        """A stored quantity, log-linear in ln L, VGS and VSB where it is positive, linear in VDS.

        The drain current and the conductances grow exponentially with VGS in weak
        inversion and as a power of L, so their logarithms interpolate almost exactly,
        while a triode device's current is linear in VDS and zero at VDS = 0.
        """
        data = self.arrays[flavour][width][name]
        length, vgs, vds, vsb = np.broadcast_arrays(*(np.asarray(value, float) for value in (length, vgs, vds, vsb)))
        if (length <= 0).any():
            raise LutError(f"L = {length.min():.6g} is not positive")
        axes = self.axes()
        brackets = [self.bracket(axes[0], np.log(length), "L", length),
                    self.bracket(axes[1], vgs, "VGS", vgs),
                    self.bracket(axes[2], vds, "VDS", vds),
                    self.bracket(axes[3], vsb, "VSB", vsb)]
        planes = []
        for drain in (0, 1):
            values, weights = [], []
            for a in (0, 1):
                for b in (0, 1):
                    for d in (0, 1):
                        (il, wl), (ig, wg), (idd, _), (isb, ws) = brackets
                        values.append(data[il + a, ig + b, idd + drain, isb + d])
                        weights.append((wl if a else 1 - wl) * (wg if b else 1 - wg) * (ws if d else 1 - ws))
            values, weights = np.array(values), np.array(weights)
            positive = (values > 0).all(axis=0)
            logarithmic = np.exp((weights * np.log(np.where(values > 0, values, 1.0))).sum(axis=0))
            planes.append(np.where(positive, logarithmic, (weights * values).sum(axis=0)))
        weight = brackets[2][1]
        return (1 - weight) * planes[0] + weight * planes[1]

    # ---- quantities and ratios

    def value(self, flavour, width, name, length, vgs, vds, vsb):
        upper = name.upper()
        bias = (length, vgs, vds, vsb)
        if upper == "FT":
            return (self.value(flavour, width, "GM_W", *bias)
                    / (2 * math.pi * self.value(flavour, width, "CGG_W", *bias)))
        if upper in PER_WIDTH:
            return self.interpolate(flavour, width, PER_WIDTH[upper], *bias)
        if upper.lower() in VOLTAGES:
            return self.interpolate(flavour, width, upper.lower(), *bias)
        parts = upper.split("_")
        if len(parts) == 2 and all(part.lower() in QUANTITIES for part in parts):
            top, bottom = (self.interpolate(flavour, width, part.lower(), *bias) for part in parts)
            return top / bottom
        known = ", ".join(sorted(PER_WIDTH) + ["VTH", "VDSAT", "FT", "GM_ID", "GM_GDS", "GM_CGG", "..."])
        raise LutError(f"no quantity {name}; the table holds {known}")

    def vgs_at(self, flavour, width, gm_id, length, vds, vsb):
        """VGS where gm/ID reaches gm_id, on the falling side of its peak."""
        vgs = self.grid.vgs.values
        gm = self.interpolate(flavour, width, "gm", length, vgs, vds, vsb)
        current = self.interpolate(flavour, width, "id", length, vgs, vds, vsb)
        ratio = np.where(current > 0, gm / np.where(current > 0, current, 1.0), 0.0)
        peak = int(np.argmax(ratio))
        falling = np.minimum.accumulate(ratio[peak:])
        if not falling[-1] <= gm_id <= falling[0]:
            raise LutError(f"GM_ID = {gm_id:.6g} /V is outside the table's {falling[-1]:.4g} to {falling[0]:.4g} /V "
                           f"for {flavour} W = {width:g} um at L = {length:g} um, VDS = {vds:g} V, "
                           f"VSB = {vsb:g} V, {self.condition.name}")
        # Bisection inside the grid cell, so that the VGS found gives gm_id back
        # through the same interpolation as every other lookup
        cell = peak + max(0, min(int(np.searchsorted(-falling, -gm_id, side="right")) - 1, len(falling) - 2))
        low, high = vgs[cell], vgs[cell + 1]

        def ratio_at(value):
            return float(self.value(flavour, width, "GM_ID", length, value, vds, vsb))

        if (ratio_at(low) - gm_id) * (ratio_at(high) - gm_id) > 0:
            return float(np.interp(gm_id, falling[::-1], vgs[peak:][::-1]))
        for _ in range(40):
            middle = 0.5 * (low + high)
            if ratio_at(middle) > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def look_up(self, flavour, name, L, *, W, VGS=None, GM_ID=None, VDS=None, VSB=0.0):
        """A quantity or ratio of one finger of width W against L, VGS or GM_ID, VDS and VSB
        (um, V, /V), in the manner of look_up.

        Names ending in _W are per um of width (ID_W, GM_W, CGG_W, STH_W, ...); two
        stored names make a ratio (GM_ID, GM_GDS, GM_CGG); FT is gm / (2 pi cgg).
        W must be a width of the table and L a grid length or a checked one.
        """
        if flavour not in self.arrays:
            raise LutError(f"no flavour {flavour}; the table holds {', '.join(self.arrays)}")
        width = self.width(flavour, W)
        if VDS is None or (VGS is None) == (GM_ID is None):
            raise LutError("give L, VDS and exactly one of VGS and GM_ID")
        lengths = np.asarray(L, float)
        if (lengths <= 0).any():
            raise LutError(f"L = {lengths.min():.6g} is not positive")
        self.bracket(self.axes()[0], np.log(lengths), "L", lengths)
        for length in set(lengths.ravel().tolist()):
            self.require_length(flavour, width, length)
        if GM_ID is not None:
            points = np.broadcast_arrays(*(np.asarray(value, float) for value in (L, GM_ID, VDS, VSB)))
            VGS = np.array([self.vgs_at(flavour, width, g, l, d, s)
                            for l, g, d, s in zip(*(p.ravel() for p in points))])
            VGS = VGS.reshape(points[0].shape)
            L, VDS, VSB = points[0], points[2], points[3]
        result = self.value(flavour, width, name, L, VGS, VDS, VSB)
        return float(result) if np.ndim(result) == 0 else result

    # ---- check against ngspice

    def check(self):
        """Every direct operating point against the table, at grid lengths and checked ones."""
        rows = []
        for point in self.meta.get("direct", []):
            arguments = (point["l"], point["vgs"], point["vds"], point["vsb"])
            on_grid = any(same(point["l"], held) for held in self.grid.lengths)
            for name in CHECKED:
                table = float(self.value(point["flavour"], point["w"], name, *arguments))
                direct = point[name.lower()]
                error = abs(table / direct - 1.0) if direct else math.inf
                rows.append({"flavour": point["flavour"], "w": point["w"], "l": point["l"], "vgs": point["vgs"],
                             "vds": point["vds"], "vsb": point["vsb"], "quantity": name, "table": table,
                             "direct": direct, "error": error, "on_grid": on_grid})
        return rows

    def assess(self):
        """The check, the verdicts on the off-grid lengths and the slope checks, into meta."""
        rows = self.check()
        self.meta["check"] = [row for row in rows if row["on_grid"]]
        self.meta["off_grid"] = verdicts([row for row in rows if not row["on_grid"]])
        self.meta["slope"] = self.slope()
        return self

    def worst(self):
        rows = self.meta.get("check") or []
        if not rows:
            raise LutError(f"table {self.condition.name} holds no check against ngspice")
        return max(rows, key=lambda row: row["error"])

    def slope(self):
        """The hand check: in weak inversion gm/ID is the slope of ln ID over VGS, and lies
        between 1/(1.8 UT) and 1/UT.

        The point is the interior grid VGS with the highest gm/ID of any flavour and width,
        at the length nearest 1 um, the VDS nearest the middle of its axis and the least VSB.
        """
        lengths = np.asarray(self.grid.lengths, float)
        il = int(np.argmin(np.abs(np.log(lengths))))
        vds = self.grid.vds.values
        idd = int(np.argmin(np.abs(vds - 0.5 * (vds[0] + vds[-1]))))
        best = None
        for flavour in FLAVOURS:
            for width, group in self.arrays[flavour].items():
                current = group["id"][il, :, idd, 0]
                gm = group["gm"][il, :, idd, 0]
                ratio = np.where(current > 0, gm / np.where(current > 0, current, 1.0), 0.0)
                ig = 1 + int(np.argmax(ratio[1:-1]))
                if best is None or ratio[ig] > best[0]:
                    best = (ratio[ig], flavour, width, ig, current)
        gm_id, flavour, width, ig, current = best
        if min(current[ig - 1:ig + 2]) <= 0:
            raise LutError(f"table {self.condition.name}: no positive drain current for the slope check")
        slope = (math.log(current[ig + 1]) - math.log(current[ig - 1])) / (2 * self.grid.vgs.step)
        thermal = BOLTZMANN * (self.condition.temp + 273.15) / CHARGE
        return {"flavour": flavour, "w": width, "l": float(lengths[il]), "vgs": float(self.grid.vgs.values[ig]),
                "vds": float(vds[idd]), "vsb": float(self.grid.vsb.values[0]), "gm_id": float(gm_id),
                "slope": float(slope), "ut": thermal, "n": float(1.0 / (gm_id * thermal)),
                "error": float(abs(gm_id / slope - 1.0)),
                "passed": bool(abs(gm_id / slope - 1.0) <= SLOPE_TOLERANCE and 1.0 < gm_id * thermal * N_MOST
                               and gm_id * thermal < 1.0)}


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def save(table, path):
    arrays = {f"{flavour}.{width:g}.{name}": values.astype(np.float32) for flavour, group in table.arrays.items()
              for width, quantities in group.items() for name, values in quantities.items()}
    meta = json.dumps(table.meta, sort_keys=True)
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(meta), **arrays)


def load(path):
    """A stored table; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))
            widths = {flavour: [float(width) for width in meta["widths"][flavour]] for flavour in FLAVOURS}
            arrays = {flavour: {width: {name: archive[f"{flavour}.{width:g}.{name}"].astype(float)
                                        for name in QUANTITIES} for width in widths[flavour]}
                      for flavour in FLAVOURS}
    except FileNotFoundError as error:
        raise LutError(f"{path}: no such table") from error
    except OSError as error:
        raise LutError(f"{path}: cannot read table: {error.strerror or error}") from error
    except (ValueError, KeyError, TypeError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise LutError(f"{path}: garbled table: {error}") from error
    try:
        condition = Condition(**meta["condition"])
        record = meta["grid"]
        grid = Grid(lengths=tuple(record["lengths"]), vgs=Axis(**record["vgs"]), vds=Axis(**record["vds"]),
                    vsb=Axis(**record["vsb"]), checked=tuple(record["checked"]),
                    noise_stride=record["noise_stride"]).check()
    except (KeyError, TypeError) as error:
        raise LutError(f"{path}: garbled table record: {error}") from error
    for flavour in FLAVOURS:
        for width, group in arrays[flavour].items():
            for name, values in group.items():
                if values.shape != grid.shape:
                    raise LutError(f"{path}: {flavour} W = {width:g} um {name} has shape {values.shape}, "
                                   f"the grid {grid.shape}")
    if meta.get("format") != FORMAT:
        raise LutError(f"{path}: table format {meta.get('format')}, this vireo-sizer reads {FORMAT}")
    return Table(condition=condition, grid=grid, arrays=arrays, meta=meta)


# ------------------------------------------------------------------------------
# Build with cache
# ------------------------------------------------------------------------------

def failures(table):
    """Why a swept table fails its check: a grid length past the tolerance, or a slope check."""
    name = table.condition.name
    found = []
    worst = table.worst()
    if not worst["error"] <= TOLERANCE:
        found.append(f"{name}: {worst['flavour']} W = {worst['w']:g} um {worst['quantity']} at L = {worst['l']:g} um, "
                     f"VGS = {worst['vgs']:g} V, VDS = {worst['vds']:g} V, VSB = {worst['vsb']:g} V "
                     f"is {worst['table']:.5g} in the table against {worst['direct']:.5g} from ngspice "
                     f"({100 * worst['error']:.2f}%, limit {100 * TOLERANCE:g}%)")
    slope = table.meta["slope"]
    if not slope["passed"]:
        found.append(f"{name}: {slope['flavour']} W = {slope['w']:g} um at L = {slope['l']:g} um, "
                         f"VGS = {slope['vgs']:g} V has gm/ID = {slope['gm_id']:.4g} /V against a slope of ln ID "
                         f"of {slope['slope']:.4g} /V (limit {100 * SLOPE_TOLERANCE:g}%) and n = {slope['n']:.3g} "
                         f"(1 to {N_MOST:g})")
    return found


def build(chosen, grid, outputs, jobs=JOBS, echo=print):
    """Tables of the conditions of the chosen corners: loaded when built from the same kit and
    grid, else swept. One table per condition, in order of first use; table_for finds a corner's."""
    grid.check()
    if jobs < 1:
        raise LutError(f"--jobs {jobs}: at least one ngspice run is needed")
    wanted = conditions(chosen)
    tables, missing = {}, []
    for item in wanted:
        files = model_files(item)
        digest = model_digest(files)
        name = key(item, grid, digest)
        path = outputs.path("lut", corner=item.name, key=name)
        if path.is_file():
            started = time.monotonic()
            table = load(path)
            if table.meta.get("key") != name or table.meta.get("models") != digest:
                raise LutError(f"{path}: its record does not match its name; delete it to rebuild")
            table.meta["loaded_s"] = time.monotonic() - started
            tables[item] = table
        else:
            missing.append((item, digest, files, name))

    if missing:
        echo(f"lut: sweeping {', '.join(item.name for item, *_ in missing)} "
             f"({grid.points} points each, {min(jobs, len(missing))} at a time)")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [(item, name, pool.submit(sweep, item, grid, digest, files))
                       for item, digest, files, name in missing]
            results = [(item, name, future.result()) for item, name, future in futures]
        failed = [line for item, name, table in results for line in failures(table)]
        if failed:
            raise LutError("table check against ngspice failed: " + "; ".join(failed))
        for item, name, table in results:
            handle, temporary = tempfile.mkstemp(prefix=f"lut-{item.name}-", suffix=".npz")
            os.close(handle)
            save(table, temporary)
            os.chmod(temporary, 0o644)
            outputs.adopt("lut", temporary, corner=item.name, key=name)
            tables[item] = table
    return [tables[item] for item in wanted]
