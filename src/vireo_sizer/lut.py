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
from .spec import pdk_root

LIBRARY    = Path("sky130A/libs.tech/combined/sky130.lib.spice")
LIMITS     = Path("signoff/integrator.limits.toml")
CROSSINGS  = Path("signoff/integrator-crossings.toml")
FLAVOURS   = ("nfet_01v8", "pfet_01v8")
PROCESSES  = ("tt", "ss", "ff", "sf", "fs")
WIDTH_UM   = 5.0
NOISE_HZ   = 1e6
TOLERANCE  = 0.02
SLOPE_TOLERANCE = 0.05
N_MOST     = 1.8
BOLTZMANN  = 1.380649e-23
CHARGE     = 1.602176634e-19
JOBS       = 2
FORMAT     = 1

# Stored per unit width, except the two voltages
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat", "sth", "sfl")
VOLTAGES   = ("vth", "vdsat")
PARAMETERS = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat",
              "cgso", "cgdo", "cgbo", "capbd")
CHECKED    = ("GM_ID", "ID_W", "CGG_W")

# Fractions of each bias axis at which the direct operating points are taken,
# each moved to the middle of its grid cell, so that every checked value is
# interpolated in VGS, VDS and VSB.
CHECK_FRACTIONS = (0.25, 0.45, 0.7)


class LutError(ValueError):
    pass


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

    def texts(self):
        return [f"{value:.6g}" for value in self.values]


@dataclass(frozen=True)
class Grid:
    lengths: tuple
    vgs: Axis
    vds: Axis
    vsb: Axis

    def check(self):
        if len(self.lengths) < 2 or list(self.lengths) != sorted(set(self.lengths)) or self.lengths[0] <= 0:
            raise LutError(f"lengths {self.lengths} must be two or more, positive and rising")
        for name in ("vgs", "vds", "vsb"):
            getattr(self, name).check(name.upper())
        return self

    @property
    def shape(self):
        return (len(self.lengths), self.vgs.count, self.vds.count, self.vsb.count)

    @property
    def points(self):
        return math.prod(self.shape) * len(FLAVOURS)

    def record(self):
        return {"lengths": list(self.lengths), "vgs": asdict(self.vgs), "vds": asdict(self.vds),
                "vsb": asdict(self.vsb)}

    def check_points(self):
        """(VGS, VDS, VSB) of the direct operating points, each in the middle of a cell."""
        def inside(axis, fraction):
            cell = min(int(fraction * (axis.count - 1)), axis.count - 2)
            return round(axis.start + (cell + 0.5) * axis.step, 9)
        return [(inside(self.vgs, f), inside(self.vds, f), inside(self.vsb, f)) for f in CHECK_FRACTIONS]


FULL = Grid(lengths=(0.15, 0.18, 0.25, 0.5, 1.0, 2.0, 4.0),
            vgs=Axis(0.0, 1.98, 0.03), vds=Axis(0.0, 1.98, 0.03), vsb=Axis(0.0, 0.6, 0.1))

# Every second VDS point of the full grid, built in CI
REDUCED = Grid(lengths=FULL.lengths, vgs=FULL.vgs, vds=Axis(0.0, 1.98, 0.06), vsb=FULL.vsb)
GRIDS = {"full": FULL, "reduced": REDUCED}


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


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


def corners(crossings=None):
    """Corners by name: the locked table's, then the crossings file's when it is given."""
    found = {}
    sources = [root() / LIMITS] + ([root() / crossings] if crossings else [])
    for source in sources:
        for path, entry in corner_entries(source):
            item = corner(path, entry)
            if found.get(item.name, item) != item:
                raise LutError(f"{path}: corner {item.name} differs from its first definition")
            found[item.name] = item
    return found


def select(names=None, crossings=None):
    locked = corners()
    known = corners(crossings) if crossings else locked
    if not names:
        return list(known.values())
    chosen = []
    for name in names:
        if name not in known:
            held = ", ".join(locked)
            extra = f"; {crossings} adds {', '.join(n for n in known if n not in locked) or 'none'}" if crossings else \
                "; a crossing needs --crossings"
            raise LutError(f"corner {name} is not in the locked table {LIMITS} ({held}){extra}")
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


def key(corner, grid, digest):
    record = {"format": FORMAT, "corner": asdict(corner), "grid": grid.record(), "width_um": WIDTH_UM,
              "noise_hz": NOISE_HZ, "models": digest}
    return hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:12]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def device(flavour, index):
    return f"x{flavour[0]}{index}"


def op_vector(flavour, index, parameter, prefix=""):
    return f"@m.{prefix}{device(flavour, index)}.msky130_fd_pr__{flavour}[{parameter}]"


def noise_vectors(grid):
    names = []
    for flavour in FLAVOURS:
        for index in range(len(grid.lengths)):
            total = f"onoise.m.{device(flavour, index)}.msky130_fd_pr__{flavour}"
            names += [total, f"{total}.1overf"]
    return names


def deck(corner, grid):
    vsb, vds, vgs = grid.vsb.texts(), grid.vds.texts(), grid.vgs.texts()
    lines = [
        f"lut : nfet_01v8 and pfet_01v8 at {corner.name} ({corner.process}, {corner.temp:g} C), W = {WIDTH_UM:g} um",
        corner_models(corner)[0],
        f".temp {corner.temp:g}",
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
        "* devices, one per flavour and length",
    ]
    for index, length in enumerate(grid.lengths):
        lines.append(f"{device('nfet_01v8', index)} dn gn 0 bn sky130_fd_pr__nfet_01v8 w={WIDTH_UM:g} l={length:g}")
        lines.append(f"{device('pfet_01v8', index)} dpi gp 0 bp sky130_fd_pr__pfet_01v8 w={WIDTH_UM:g} l={length:g}")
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
    # device, so the noise loop runs before the saves of the DC sweep.
    lines += [
        "* drain noise at each point, one noise analysis each",
        f"foreach vsb {' '.join(vsb)}",
        "  alter vbn dc = -$vsb",
        "  alter vbp dc = $vsb",
        f"  foreach vds {' '.join(vds)}",
        "    alter vdn dc = $vds",
        f"    foreach vgs {' '.join(vgs)}",
        "      alter vgn dc = $vgs",
        f"      noise v(read) vgn dec 1 {NOISE_HZ:g} {NOISE_HZ:g} 1",
        f"      write noise.raw {' '.join(noise_vectors(grid))}",
        "      destroy all",
        "    end",
        "  end",
        "end",
        "",
        "* op parameters over VGS and VDS at each VSB",
    ]
    saved = ["v(gn)", "v(dn)", "v(bn)"]
    for flavour in FLAVOURS:
        for index in range(len(grid.lengths)):
            saved += [op_vector(flavour, index, parameter) for parameter in PARAMETERS]
    for start in range(0, len(saved), 40):
        lines.append("save " + " ".join(saved[start:start + 40]))
    lines += [
        f"foreach vsb {' '.join(vsb)}",
        "  alter vbn dc = -$vsb",
        "  alter vbp dc = $vsb",
        f"  dc vgn {grid.vgs.start:g} {grid.vgs.stop:g} {grid.vgs.step:g} vdn {grid.vds.start:g} {grid.vds.stop:g} {grid.vds.step:g}",
        "  write sweep.raw",
        "  destroy all",
        "end",
        "",
        "* direct operating points for the table check",
    ]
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


def read_raw(path):
    """Plots of an ngspice binary raw file, each a dict of real vectors."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise LutError(f"ngspice wrote no {path.name}: {error.strerror or error}") from error
    plots, at, marker = [], 0, b"Binary:\n"
    while at < len(data):
        end = data.find(marker, at)
        if end < 0:
            raise LutError(f"{path.name}: garbled raw file at byte {at}")
        header = data[at:end].decode(errors="replace")
        counts = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", header)
        if not counts or "Variables:\n" not in header or "complex" in header.split("Variables:\n")[0]:
            raise LutError(f"{path.name}: garbled raw header at byte {at}")
        variables, points = int(counts.group(1)), int(counts.group(2))
        names = [WRAPPED.sub(r"\1", line.split()[1])
                 for line in header.split("Variables:\n", 1)[1].splitlines() if line.strip()]
        if len(names) != variables:
            raise LutError(f"{path.name}: {len(names)} names for {variables} variables")
        start = end + len(marker)
        size = variables * points * 8
        if start + size > len(data):
            raise LutError(f"{path.name}: truncated at plot {len(plots) + 1}")
        values = np.frombuffer(data, "<f8", count=variables * points, offset=start).reshape(points, variables)
        plots.append({name: values[:, column] for column, name in enumerate(names)})
        at = start + size
    return plots


def vector(plot, name, where):
    try:
        return plot[name]
    except KeyError as error:
        raise LutError(f"{where}: ngspice saved no {name}") from error


def quantities(plot, flavour, index, where):
    """The stored quantities of one device from its op parameters, not yet per width."""
    get = {parameter: vector(plot, op_vector(flavour, index, parameter), where) for parameter in PARAMETERS}
    return {
        "id": get["id"],
        "gm": get["gm"],
        "gds": get["gds"],
        "gmb": get["gmbs"],
        "cgg": get["cgg"] + get["cgso"] + get["cgdo"] + get["cgbo"],
        "cgs": -get["cgs"] + get["cgso"],
        "cgd": -get["cgd"] + get["cgdo"],
        "cdd": get["cdd"] + get["cgdo"] + get["capbd"],
        "vth": get["vth"],
        "vdsat": get["vdsat"],
    }


def per_width(values):
    return {name: value if name in VOLTAGES else value / WIDTH_UM for name, value in values.items()}


def place(axis, values, name):
    index = np.rint((values - axis.start) / axis.step).astype(int)
    if index.min() < 0 or index.max() >= axis.count or \
            np.abs(axis.start + index * axis.step - values).max() > 1e-6:
        raise LutError(f"ngspice swept {name} off the grid ({values.min():.6g} to {values.max():.6g})")
    return index


def assemble(folder, grid):
    shape = grid.shape
    arrays = {flavour: {name: np.full(shape, np.nan) for name in QUANTITIES} for flavour in FLAVOURS}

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
        for flavour in FLAVOURS:
            for index in range(len(grid.lengths)):
                for name, values in per_width(quantities(plot, flavour, index, where)).items():
                    arrays[flavour][name][index, i_vgs, i_vds, i_vsb] = values

    noise = read_raw(folder / "noise.raw")
    count = grid.vsb.count * grid.vds.count * grid.vgs.count
    if len(noise) != count:
        raise LutError(f"noise.raw holds {len(noise)} analyses, {count} expected")
    names = noise_vectors(grid)
    totals = np.array([[plot[name][0] if name in plot else np.nan for name in names] for plot in noise])
    if np.isnan(totals).any():
        raise LutError("noise.raw lacks a device's contribution")
    totals = totals.reshape(grid.vsb.count, grid.vds.count, grid.vgs.count, len(FLAVOURS),
                            len(grid.lengths), 2) ** 2
    totals = totals.transpose(3, 5, 4, 2, 1, 0)
    for position, flavour in enumerate(FLAVOURS):
        arrays[flavour]["sfl"] = totals[position, 1] / WIDTH_UM
        arrays[flavour]["sth"] = np.maximum(totals[position, 0] - totals[position, 1], 0.0) / WIDTH_UM

    for flavour in FLAVOURS:
        for name, values in arrays[flavour].items():
            if not np.isfinite(values).all():
                raise LutError(f"{flavour} {name}: the sweep left {np.count_nonzero(~np.isfinite(values))} "
                               "points unfilled")

    direct = []
    checks = read_raw(folder / "check.raw")
    if len(checks) != len(CHECK_FRACTIONS):
        raise LutError(f"check.raw holds {len(checks)} operating points, {len(CHECK_FRACTIONS)} expected")
    for plot, (vgs, vds, vsb) in zip(checks, grid.check_points()):
        for flavour in FLAVOURS:
            for index, length in enumerate(grid.lengths):
                values = per_width({name: value[0] for name, value in
                                    quantities(plot, flavour, index, "check.raw").items()})
                direct.append({"flavour": flavour, "l": length, "vgs": vgs, "vds": vds, "vsb": vsb,
                               "gm_id": values["gm"] / values["id"], "id_w": values["id"],
                               "cgg_w": values["cgg"]})
    return arrays, direct


# ------------------------------------------------------------------------------
# Sweep
# ------------------------------------------------------------------------------

ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)", re.I)


def run_ngspice(folder, name):
    (folder / ".spiceinit").write_text("set num_threads=1\nset norefvalue\n")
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


def sweep(corner, grid, digest, files):
    """One corner's tables, swept by one ngspice process in a folder of its own."""
    with tempfile.TemporaryDirectory(prefix=f"lut-{corner.name}-") as name:
        folder = Path(name)
        (folder / "lut.sp").write_text(deck(corner, grid))
        started = time.monotonic()
        try:
            run_ngspice(folder, "lut.sp")
        except LutError as error:
            raise LutError(f"corner {corner.name}: {error}") from error
        seconds = time.monotonic() - started
        try:
            arrays, direct = assemble(folder, grid)
        except LutError as error:
            raise LutError(f"corner {corner.name}: {error}") from error
    meta = {"format": FORMAT, "key": key(corner, grid, digest), "corner": asdict(corner), "grid": grid.record(),
            "width_um": WIDTH_UM, "noise_hz": NOISE_HZ, "models": digest, "model_files": len(files),
            "points": grid.points, "seconds": round(seconds, 1), "direct": direct}
    table = Table(corner=corner, grid=grid, arrays=arrays, meta=meta)
    table.meta["check"] = table.check()
    table.meta["slope"] = table.slope()
    return table


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------

PER_WIDTH = {f"{name.upper()}_W": name for name in QUANTITIES if name not in VOLTAGES}


@dataclass
class Table:
    corner: Corner
    grid: Grid
    arrays: dict
    meta: dict = field(default_factory=dict)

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
                           f"at {self.corner.name}")
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        weight = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, weight

    def interpolate(self, flavour, name, length, vgs, vds, vsb):
        """A stored quantity, log-linear in ln L, VGS and VSB where it is positive, linear in VDS.

        The drain current and the conductances grow exponentially with VGS in weak
        inversion and as a power of L, so their logarithms interpolate almost exactly,
        while a triode device's current is linear in VDS and zero at VDS = 0.
        """
        data = self.arrays[flavour][name]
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

    def value(self, flavour, name, length, vgs, vds, vsb):
        upper = name.upper()
        if upper == "FT":
            return (self.value(flavour, "GM_W", length, vgs, vds, vsb)
                    / (2 * math.pi * self.value(flavour, "CGG_W", length, vgs, vds, vsb)))
        if upper in PER_WIDTH:
            return self.interpolate(flavour, PER_WIDTH[upper], length, vgs, vds, vsb)
        if upper.lower() in VOLTAGES:
            return self.interpolate(flavour, upper.lower(), length, vgs, vds, vsb)
        parts = upper.split("_")
        if len(parts) == 2 and all(part.lower() in QUANTITIES for part in parts):
            top, bottom = (self.interpolate(flavour, part.lower(), length, vgs, vds, vsb) for part in parts)
            return top / bottom
        known = ", ".join(sorted(PER_WIDTH) + ["VTH", "VDSAT", "FT", "GM_ID", "GM_GDS", "GM_CGG", "..."])
        raise LutError(f"no quantity {name}; the table holds {known}")

    def vgs_at(self, flavour, gm_id, length, vds, vsb):
        """VGS where gm/ID reaches gm_id, on the falling side of its peak."""
        vgs = self.grid.vgs.values
        gm = self.interpolate(flavour, "gm", length, vgs, vds, vsb)
        current = self.interpolate(flavour, "id", length, vgs, vds, vsb)
        ratio = np.where(current > 0, gm / np.where(current > 0, current, 1.0), 0.0)
        peak = int(np.argmax(ratio))
        falling = np.minimum.accumulate(ratio[peak:])
        if not falling[-1] <= gm_id <= falling[0]:
            raise LutError(f"GM_ID = {gm_id:.6g} /V is outside the table's {falling[-1]:.4g} to {falling[0]:.4g} /V "
                           f"for {flavour} at L = {length:g} um, VDS = {vds:g} V, VSB = {vsb:g} V, {self.corner.name}")
        # Bisection inside the grid cell, so that the VGS found gives gm_id back
        # through the same interpolation as every other lookup
        cell = peak + max(0, min(int(np.searchsorted(-falling, -gm_id, side="right")) - 1, len(falling) - 2))
        low, high = vgs[cell], vgs[cell + 1]

        def ratio_at(value):
            return float(self.value(flavour, "GM_ID", length, value, vds, vsb))

        if (ratio_at(low) - gm_id) * (ratio_at(high) - gm_id) > 0:
            return float(np.interp(gm_id, falling[::-1], vgs[peak:][::-1]))
        for _ in range(40):
            middle = 0.5 * (low + high)
            if ratio_at(middle) > gm_id:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def look_up(self, flavour, name, L, VGS=None, GM_ID=None, VDS=None, VSB=0.0):
        """A quantity or ratio against L, VGS or GM_ID, VDS and VSB (um, V, /V), in the manner of look_up.

        Names ending in _W are per um of width (ID_W, GM_W, CGG_W, STH_W, ...); two
        stored names make a ratio (GM_ID, GM_GDS, GM_CGG); FT is gm / (2 pi cgg).
        """
        if flavour not in self.arrays:
            raise LutError(f"no flavour {flavour}; the table holds {', '.join(self.arrays)}")
        if VDS is None or (VGS is None) == (GM_ID is None):
            raise LutError("give L, VDS and exactly one of VGS and GM_ID")
        if GM_ID is not None:
            points = np.broadcast_arrays(*(np.asarray(value, float) for value in (L, GM_ID, VDS, VSB)))
            VGS = np.array([self.vgs_at(flavour, g, l, d, s) for l, g, d, s in zip(*(p.ravel() for p in points))])
            VGS = VGS.reshape(points[0].shape)
            L, VDS, VSB = points[0], points[2], points[3]
        result = self.value(flavour, name, L, VGS, VDS, VSB)
        return float(result) if np.ndim(result) == 0 else result

    # ---- check against ngspice

    def check(self):
        rows = []
        for point in self.meta.get("direct", []):
            arguments = (point["l"], point["vgs"], point["vds"], point["vsb"])
            for name in CHECKED:
                table = float(self.value(point["flavour"], name, *arguments))
                direct = point[name.lower()]
                error = abs(table / direct - 1.0) if direct else math.inf
                rows.append({"flavour": point["flavour"], "l": point["l"], "vgs": point["vgs"], "vds": point["vds"],
                             "vsb": point["vsb"], "quantity": name, "table": table, "direct": direct,
                             "error": error})
        return rows

    def slope(self):
        """The hand check: in weak inversion gm/ID is the slope of ln ID over VGS, and lies
        between 1/(1.8 UT) and 1/UT.

        The point is the interior grid VGS with the highest gm/ID of either flavour, at the
        length nearest 1 um, the VDS nearest the middle of its axis and the least VSB.
        """
        lengths = np.asarray(self.grid.lengths, float)
        il = int(np.argmin(np.abs(np.log(lengths))))
        vds = self.grid.vds.values
        idd = int(np.argmin(np.abs(vds - 0.5 * (vds[0] + vds[-1]))))
        best = None
        for flavour in FLAVOURS:
            current = self.arrays[flavour]["id"][il, :, idd, 0]
            gm = self.arrays[flavour]["gm"][il, :, idd, 0]
            ratio = np.where(current > 0, gm / np.where(current > 0, current, 1.0), 0.0)
            ig = 1 + int(np.argmax(ratio[1:-1]))
            if best is None or ratio[ig] > best[0]:
                best = (ratio[ig], flavour, ig, current)
        gm_id, flavour, ig, current = best
        if min(current[ig - 1:ig + 2]) <= 0:
            raise LutError(f"table {self.corner.name}: no positive drain current for the slope check")
        slope = (math.log(current[ig + 1]) - math.log(current[ig - 1])) / (2 * self.grid.vgs.step)
        thermal = BOLTZMANN * (self.corner.temp + 273.15) / CHARGE
        return {"flavour": flavour, "l": float(lengths[il]), "vgs": float(self.grid.vgs.values[ig]),
                "vds": float(vds[idd]), "vsb": float(self.grid.vsb.values[0]), "gm_id": float(gm_id),
                "slope": float(slope), "ut": thermal, "n": float(1.0 / (gm_id * thermal)),
                "error": float(abs(gm_id / slope - 1.0)),
                "passed": bool(abs(gm_id / slope - 1.0) <= SLOPE_TOLERANCE and 1.0 < gm_id * thermal * N_MOST
                               and gm_id * thermal < 1.0)}

    def worst(self):
        rows = self.meta.get("check") or []
        if not rows:
            raise LutError(f"table {self.corner.name} holds no check against ngspice")
        return max(rows, key=lambda row: row["error"])


# ------------------------------------------------------------------------------
# Storage
# ------------------------------------------------------------------------------

def save(table, path):
    arrays = {f"{flavour}.{name}": values.astype(np.float32) for flavour, group in table.arrays.items()
              for name, values in group.items()}
    meta = json.dumps(table.meta, sort_keys=True)
    with open(path, "wb") as handle:
        np.savez_compressed(handle, meta=np.array(meta), **arrays)


def load(path):
    """A stored table; a missing, garbled or incomplete file fails."""
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as archive:
            meta = json.loads(str(archive["meta"]))
            arrays = {flavour: {name: archive[f"{flavour}.{name}"].astype(float) for name in QUANTITIES}
                      for flavour in FLAVOURS}
    except FileNotFoundError as error:
        raise LutError(f"{path}: no such table") from error
    except OSError as error:
        raise LutError(f"{path}: cannot read table: {error.strerror or error}") from error
    except (ValueError, KeyError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
        raise LutError(f"{path}: garbled table: {error}") from error
    try:
        corner = Corner(**meta["corner"])
        record = meta["grid"]
        grid = Grid(lengths=tuple(record["lengths"]), vgs=Axis(**record["vgs"]), vds=Axis(**record["vds"]),
                    vsb=Axis(**record["vsb"])).check()
    except (KeyError, TypeError) as error:
        raise LutError(f"{path}: garbled table record: {error}") from error
    for flavour in FLAVOURS:
        for name, values in arrays[flavour].items():
            if values.shape != grid.shape:
                raise LutError(f"{path}: {flavour} {name} has shape {values.shape}, the grid {grid.shape}")
    if meta.get("format") != FORMAT:
        raise LutError(f"{path}: table format {meta.get('format')}, this vireo-sizer reads {FORMAT}")
    return Table(corner=corner, grid=grid, arrays=arrays, meta=meta)


# ------------------------------------------------------------------------------
# Build with cache
# ------------------------------------------------------------------------------

def build(chosen, grid, outputs, jobs=JOBS, echo=print):
    """Tables of the chosen corners: loaded when built from the same kit and grid, else swept."""
    grid.check()
    if jobs < 1:
        raise LutError(f"--jobs {jobs}: at least one ngspice run is needed")
    tables, missing = {}, []
    for item in chosen:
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
            tables[item.name] = table
        else:
            missing.append((item, digest, files, name))

    if missing:
        echo(f"lut: sweeping {', '.join(item.name for item, *_ in missing)} "
             f"({grid.points} points each, {min(jobs, len(missing))} at a time)")
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = [(item, name, pool.submit(sweep, item, grid, digest, files))
                       for item, digest, files, name in missing]
            results = [(item, name, future.result()) for item, name, future in futures]
        failed = []
        for item, name, table in results:
            worst = table.worst()
            if not worst["error"] <= TOLERANCE:
                failed.append(f"{item.name}: {worst['flavour']} {worst['quantity']} at L = {worst['l']:g} um, "
                              f"VGS = {worst['vgs']:g} V, VDS = {worst['vds']:g} V, VSB = {worst['vsb']:g} V "
                              f"is {worst['table']:.5g} in the table against {worst['direct']:.5g} from ngspice "
                              f"({100 * worst['error']:.2f}%, limit {100 * TOLERANCE:g}%)")
            slope = table.meta["slope"]
            if not slope["passed"]:
                failed.append(f"{item.name}: {slope['flavour']} at L = {slope['l']:g} um, VGS = {slope['vgs']:g} V "
                              f"has gm/ID = {slope['gm_id']:.4g} /V against a slope of ln ID of "
                              f"{slope['slope']:.4g} /V (limit {100 * SLOPE_TOLERANCE:g}%) and n = {slope['n']:.3g} "
                              f"(1 to {N_MOST:g})")
            tables[item.name] = table
        if failed:
            raise LutError("table check against ngspice failed: " + "; ".join(failed))
        for item, name, table in results:
            handle, temporary = tempfile.mkstemp(prefix=f"lut-{item.name}-", suffix=".npz")
            os.close(handle)
            save(table, temporary)
            os.chmod(temporary, 0o644)
            outputs.adopt("lut", temporary, corner=item.name, key=name)
    return [tables[item.name] for item in chosen]


# ------------------------------------------------------------------------------
# Operating-point report of the opamp
# ------------------------------------------------------------------------------

CORE = ("m1", "m2", "mtail", "m3", "m4", "m6p", "m6n", "m7p", "m7n", "mc1", "mc2")
MILLER = "ccp"
INPUT = "m1"
MEASURED = Path("cells/opamp/measured_gbw.toml")
OPAMP_PORTS = ["inp", "inn", "outp", "outn", "vcm", "ibias", "pd", "vdd", "vss"]
IBIAS_A = 20e-6
OUTPUT_BAND_V = 0.02
OP_PARAMETERS = ("id", "gm", "gds", "vdsat", "vds", "vgs", "vbs", "cgg", "cgso", "cgdo", "cgbo")
def measured_gbw(path=None):
    path = root() / (path or MEASURED)
    data = read_toml(path, LutError, "measured GBW")
    try:
        run = str(data["run"])
        figures = {str(name): float(value) for name, value in data["gbw_mhz"].items()}
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise LutError(f"{path}: missing or garbled entry: {error}") from error
    if not figures or min(figures.values()) <= 0:
        raise LutError(f"{path}: GBW figures must be positive")
    return run, figures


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
        corner_models(item)[0],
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


PRINTED = re.compile(r"^(\S+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M | re.I)


def operating_point(item, netlist, opamp, vcm):
    """Node voltages and core-device parameters of the opamp in unity-gain feedback at one corner."""
    text, nodes = opamp_deck(item, netlist, opamp, vcm)
    with tempfile.TemporaryDirectory(prefix=f"lut-op-{item.name}-") as name:
        folder = Path(name)
        (folder / "op.sp").write_text(text)
        try:
            log = run_ngspice(folder, "op.sp")
        except LutError as error:
            raise LutError(f"opamp operating point at {item.name}: {error}") from error
    printed = {match.group(1).lower(): float(match.group(2)) for match in PRINTED.finditer(log)}
    wanted = nodes + [f"@m.xdut.x{name}.msky130_fd_pr__{opamp.device(name).kind}[{parameter}]"
                      for name in CORE for parameter in OP_PARAMETERS]
    lost = [name for name in wanted if name.lower() not in printed]
    if lost:
        raise LutError(f"opamp operating point at {item.name}: ngspice printed no {', '.join(lost[:3])}")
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
        raise LutError(f"opamp operating point at {item.name}: {error}") from error
    if margin < 0:
        raise LutError(f"opamp operating point at {item.name}: {node} = {voltages[node]:.4g} V lies beyond "
                       f"the rails by more than {RAIL_ALLOWANCE_V:g} V")
    for node in ("v(outp)", "v(outn)"):
        if abs(voltages[node] - vcm) > OUTPUT_BAND_V:
            raise LutError(f"opamp operating point at {item.name}: {node} = {voltages[node]:.4g} V, not within "
                           f"{OUTPUT_BAND_V * 1e3:g} mV of vcm = {vcm:g} V")
    return margin


def device_rows(opamp, devices, table):
    rows = []
    for name in CORE:
        part, values = opamp.device(name), devices[name]
        capacitance = values["cgg"] + values["cgso"] + values["cgdo"] + values["cgbo"]
        try:
            predicted = table.look_up(part.kind, "GM_ID", part.l, VGS=values["vgs"], VDS=values["vds"],
                                      VSB=-values["vbs"])
        except LutError:
            predicted = None
        rows.append({"device": name, "role": part.role, "kind": part.kind, "w": part.w, "l": part.l,
                     "m": part.nf, "id_ua": values["id"] * 1e6, "gm_id": values["gm"] / values["id"],
                     "table_gm_id": predicted, "headroom_mv": (values["vds"] - values["vdsat"]) * 1e3,
                     "ft_ghz": values["gm"] / (2 * math.pi * capacitance) / 1e9, "gm": values["gm"]})
    return rows


def report(chosen, tables, outputs, opamp, vcm, jobs=JOBS):
    """Per corner: the core devices' op figures and the GBW that gm1 and Cc predict."""
    from . import kit

    netlist = outputs.path("netlist", cell="opamp")
    if not netlist.is_file():
        raise LutError(f"no {netlist}; run vireo-sizer render first")
    run, measured = measured_gbw()
    for name in CORE + (MILLER,):
        try:
            opamp.device(name)
        except KeyError as error:
            raise LutError(f"the opamp's description has no device {name}") from error
    miller = opamp.device(MILLER)
    try:
        plates = kit.mim()
    except kit.KitError as error:
        raise LutError(str(error)) from error

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [(item, pool.submit(operating_point, item, netlist, opamp, vcm)) for item in chosen]
        points = [(item, *future.result()) for item, future in futures]

    corners_out = []
    for (item, voltages, devices), table in zip(points, tables):
        margin = check_operating_point(item, voltages, vcm)
        rows = device_rows(opamp, devices, table)
        gm1 = devices[INPUT]["gm"]
        cc = plates.capacitance(miller.w, miller.l, item.cap) * max(miller.m, 1)
        corners_out.append({"corner": item, "rows": rows, "margin_mv": margin * 1e3, "gm1": gm1, "cc": cc,
                            "gbw_mhz": gm1 / (2 * math.pi * cc) / 1e6, "measured_mhz": measured.get(item.name)})
    return run, corners_out


def format_report(run, corners_out):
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
        measured = f"{entry['measured_mhz']:.1f} MHz" if entry["measured_mhz"] else "not measured"
        lines.append(f"  GBW from gm1 = {entry['gm1'] * 1e3:.3f} mS and Cc = {entry['cc'] * 1e12:.3f} pF: "
                     f"{entry['gbw_mhz']:.1f} MHz, measured {measured}")
        lines.append("")
    lines.append(f"measured GBW: {run}")
    return "\n".join(lines)
