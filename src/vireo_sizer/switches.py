# ------------------------------------------------------------------------------
# switches.py : trim switch on-resistance and capacitance from ngspice
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from . import read_toml, root
from .spec import pdk_root

MODEL      = "sky130_fd_pr__pfet_01v8_lvt"
LENGTH_UM  = 0.35
WIDTH_UM   = 10.0
DIFFUSION  = 0.29     # source and drain extension beyond the gate, as drawn
VIRTUAL_V  = 0.9
CORNERS    = {"ss_hot": ("ss", 1.62, 125.0), "ss_cold": ("ss", 1.62, -40.0), "tt": ("tt", 1.80, 27.0)}
PROBE_HZ   = 1e7
RECORD     = Path("cells/integrator/switch.toml")


class SwitchError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(process, vdd, temp):
    area = WIDTH_UM * DIFFUSION
    perimeter = 2 * (WIDTH_UM + DIFFUSION)
    return f"""trim switch at the virtual ground, {process} {vdd} V {temp} C
.lib {pdk_root()}/sky130A/libs.tech/combined/sky130.lib.spice {process}
.temp {temp}
vdd vdd 0 {vdd}
vs s 0 dc {VIRTUAL_V} ac 0
vd d 0 dc {VIRTUAL_V + 0.005} ac 1
vg g 0 0
xsw d g s vdd {MODEL} w={WIDTH_UM} l={LENGTH_UM} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
.control
op
let ron_ohm_um = 0.005 / abs(i(vd)) * {WIDTH_UM}
print ron_ohm_um

* on: both ends driven together, so the channel and both junctions load them
alter vs ac = 1
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let con_f_per_um = abs(imag(i(vd) + i(vs))) / (2 * pi * {PROBE_HZ:g}) / {WIDTH_UM}
print con_f_per_um

* off: one end driven, the other at AC ground
alter vs ac = 0
alter vg dc = {vdd}
ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}
let coff_f_per_um = abs(imag(i(vd))) / (2 * pi * {PROBE_HZ:g}) / {WIDTH_UM}
print coff_f_per_um
.endc
.end
"""


def figures(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not match:
            raise SwitchError(f"ngspice printed no {name}")
        found[name] = float(match.group(1))
    return found


def measure(corner):
    process, vdd, temp = CORNERS[corner]
    with tempfile.TemporaryDirectory(prefix=f"switch-{corner}-") as folder:
        path = Path(folder) / "switch.sp"
        path.write_text(deck(process, vdd, temp))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=300, env=os.environ | {"OMP_NUM_THREADS": "1"})
    if result.returncode != 0:
        raise SwitchError(f"ngspice failed at {corner}: {result.stderr.strip()[-400:]}")
    return figures(result.stdout, ("ron_ohm_um", "con_f_per_um", "coff_f_per_um"))


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def load(path=None):
    path = root() / (path or RECORD)
    data = read_toml(path, SwitchError, "the switch record")
    try:
        record = {
            "model": str(data["model"]),
            "l": float(data["l"]),
            "ron_ohm_um": {corner: float(data["ron_ohm_um"][corner]) for corner in ("ss_hot", "ss_cold")},
            "coff_f_per_um": float(data["coff_f_per_um"]),
            "con_f_per_um": float(data["con_f_per_um"]),
        }
    except (KeyError, TypeError, ValueError) as error:
        raise SwitchError(f"{path}: missing or garbled entry: {error}") from error
    if min(record["ron_ohm_um"].values()) <= 0 or min(record["coff_f_per_um"], record["con_f_per_um"]) <= 0:
        raise SwitchError(f"{path}: on-resistance and capacitance must be positive")
    return record


def main():
    measured = {corner: measure(corner) for corner in CORNERS}
    lines = [
        "# " + "-" * 78,
        "# switch.toml : trim switch figures, written by python -m vireo_sizer.switches",
        "# " + "-" * 78,
        "",
        f'model = "{MODEL}"',
        f"l     = {LENGTH_UM}",
        "",
        f"# Capacitance per um at {PROBE_HZ / 1e6:g} MHz, largest of the corners: off, at one end,",
        "# and on, both ends together",
        f"coff_f_per_um = {max(value['coff_f_per_um'] for value in measured.values()):.5g}",
        f"con_f_per_um  = {max(value['con_f_per_um'] for value in measured.values()):.5g}",
        "",
        f"# On-resistance times width, gate at vss, body at vdd, source at {VIRTUAL_V} V",
        "[ron_ohm_um]",
    ]
    for corner, (process, vdd, temp) in CORNERS.items():
        lines.append(f"{corner:<8}= {measured[corner]['ron_ohm_um']:.5g}   # {process}, {vdd} V, {temp:g} C")
    lines.append("")
    out = root() / RECORD
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines))
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
