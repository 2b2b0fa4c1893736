# ------------------------------------------------------------------------------
# design.py : a cell's one device description
# ------------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

PINS = {
    "nfet_01v8":     ("d", "g", "s", "b"),
    "pfet_01v8":     ("d", "g", "s", "b"),
    "pfet_01v8_lvt": ("d", "g", "s", "b"),
    "res_xhigh_po":  ("p", "n", "b"),
    "cap_mim_m3_1":  ("top", "bot"),
}

# Shortest channel of each MOS kind, um
MIN_LENGTH = {"nfet_01v8": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}

RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
MOS_KINDS = tuple(MIN_LENGTH)


class DesignError(ValueError):
    pass


@dataclass
class Device:
    name: str
    kind: str
    pins: dict
    w: float
    l: float
    nf: int = 1
    role: str = ""
    m: int = 1

    @property
    def nodes(self):
        return [self.pins[p] for p in PINS[self.kind]]

    @property
    def is_mos(self):
        return self.kind in MOS_KINDS

    @property
    def model(self):
        if self.kind == "res_xhigh_po":
            return f"sky130_fd_pr__res_xhigh_po_{RES_WIDTHS[self.w]}"
        return f"sky130_fd_pr__{self.kind}"


@dataclass
class Subcell:
    name: str
    cell: str
    pins: dict


@dataclass
class Design:
    cell: str
    ports: list
    devices: list = field(default_factory=list)
    logic_nets: list = field(default_factory=list)
    subcells: list = field(default_factory=list)

    def device(self, name):
        for device in self.devices:
            if device.name == name:
                return device
        raise KeyError(name)

    @property
    def nets(self):
        found = []
        groups = [device.nodes for device in self.devices] + [list(sub.pins.values()) for sub in self.subcells]
        for nodes in groups:
            for net in nodes:
                if net not in found:
                    found.append(net)
        return found


def load(path, sizes=None, ports_of=None):
    """A cell's description. Sizes written as size = "a.b.c" are looked up in `sizes`
    (the network stage's parts), and a subcell's pins are checked against `ports_of(cell)`.
    """
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DesignError(f"{path}: cannot read device description: {error}") from error

    for key in ("cell", "ports", "device"):
        if key not in data:
            raise DesignError(f"{path}: missing '{key}'")
    if not isinstance(data["device"], dict) or not isinstance(data["ports"], list):
        raise DesignError(f"{path}: 'device' must hold tables and 'ports' must be a list")

    devices = []
    for name, entry in data["device"].items():
        if not isinstance(entry, dict):
            raise DesignError(f"{path}: device {name} is not a table")
        if "size" in entry:
            entry = sized(path, name, entry, sizes)
            if entry is None:
                continue
        devices.append(_device(path, name, entry))

    subcells = [_subcell(path, name, entry, ports_of) for name, entry in data.get("subcell", {}).items()]
    design = Design(cell=data["cell"], ports=list(data["ports"]), devices=devices,
                    logic_nets=list(data.get("logic_nets", [])), subcells=subcells)
    _check_ports(path, design)
    unknown = [net for net in design.logic_nets if net not in design.nets]
    if unknown:
        raise DesignError(f"{path}: logic net {', '.join(unknown)} reaches no device")
    return design


def _device(path, name, entry):
    kind = entry.get("kind")
    if kind not in PINS:
        raise DesignError(f"{path}: device {name}: unknown kind {kind!r}")

    pins = entry.get("pins", {})
    if not isinstance(pins, dict) or set(pins) != set(PINS[kind]):
        given = sorted(pins) if isinstance(pins, dict) else pins
        raise DesignError(f"{path}: device {name}: pins {given!r} but {kind} has {list(PINS[kind])}")

    try:
        w = float(entry["w"])
        l = float(entry["l"])
        nf = int(entry.get("nf", 1))
        m = int(entry.get("m", 1))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: device {name}: bad size: {error}") from error
    if w <= 0 or l <= 0 or nf < 1 or m < 1:
        raise DesignError(f"{path}: device {name}: sizes must be positive")
    if kind == "res_xhigh_po" and w not in RES_WIDTHS:
        raise DesignError(f"{path}: device {name}: res_xhigh_po width {w} is not one of {sorted(RES_WIDTHS)}")
    if kind in MIN_LENGTH and l < MIN_LENGTH[kind]:
        raise DesignError(f"{path}: device {name}: length {l} is below {MIN_LENGTH[kind]} um")

    return Device(name=name, kind=kind, pins=dict(pins), w=w, l=l, nf=nf, m=m, role=entry.get("role", ""))


def lookup(sizes, reference):
    value = sizes
    for key in reference.split("."):
        if not isinstance(value, dict) or key not in value:
            raise KeyError(reference)
        value = value[key]
    return value


def sized(path, name, entry, sizes):
    """The entry with w, l and m from the network stage's parts; None for an absent optional part.

    A plate array takes m from the count named by `count` (times `times`), a
    transistor its nf the same way.
    """
    if sizes is None:
        raise DesignError(f"{path}: device {name}: size {entry['size']!r} needs the network stage's output")
    try:
        part = lookup(sizes, entry["size"])
        if part is None and entry.get("optional", False):
            return None
        count = int(lookup(sizes, entry["count"])) if "count" in entry else 1
        count *= int(entry.get("times", 1))
        filled = {key: value for key, value in entry.items() if key not in ("size", "count", "times", "optional")}
        filled["w"], filled["l"] = part["w"], part["l"]
        filled["nf" if entry.get("kind") in MOS_KINDS else "m"] = count
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{path}: device {name}: size {entry['size']!r} not in the network stage's "
                          f"output: {error}") from error
    if count < 1:
        return None
    return filled


def _subcell(path, name, entry, ports_of):
    if not isinstance(entry, dict) or not isinstance(entry.get("pins"), dict) or "cell" not in entry:
        raise DesignError(f"{path}: subcell {name} needs a cell and a table of pins")
    if ports_of is not None:
        ports = ports_of(entry["cell"])
        if set(entry["pins"]) != set(ports):
            raise DesignError(f"{path}: subcell {name}: pins {sorted(entry['pins'])} but {entry['cell']} "
                              f"has {list(ports)}")
        pins = {port: entry["pins"][port] for port in ports}
    else:
        pins = dict(entry["pins"])
    return Subcell(name=name, cell=entry["cell"], pins=pins)


def _check_ports(path, design):
    if len(set(design.ports)) != len(design.ports):
        raise DesignError(f"{path}: a port is listed twice")
    for supply in ("vdd", "vss"):
        if supply not in design.ports:
            raise DesignError(f"{path}: no {supply} port")
