# ------------------------------------------------------------------------------
# operating.py : operating-point files for the post-script tests
# ------------------------------------------------------------------------------

import json
import math
import os
from pathlib import Path

import numpy as np

from vireo_sizer import post

VDD = 1.8
VCM = 0.9

# Logic levels of a healthy cell with pd low and pd high
PD_LOW  = {"pd": 0.0, "pdb": VDD, "dly": VDD, "pdd": 0.0, "norm": VDD, "holdb": VDD, "hold": 0.0}
PD_HIGH = {"pd": VDD, "pdb": 0.0, "dly": 0.0, "pdd": VDD, "norm": 1.65, "holdb": 0.0, "hold": VDD}

POWERED_DOWN = {"supply_pd_high.dat", "wakeup_start.dat"}


def write_point(path, values, scale="vdd"):
    names = list(values)
    lines = [" ".join(f"{name:<18s}" for name in [scale, *names]),
             " ".join(f"{value: .10e}" for value in [values[names[0]], *values.values()])]
    path.write_text("\n".join(lines) + "\n")


def healthy_point(bench, name, cell=None):
    cell = post.load_cell() if cell is None else cell
    nodes = post.cell_nodes(cell, post.BENCH_NETS[bench])
    levels = PD_HIGH if name in POWERED_DOWN else PD_LOW
    values = {"v(vdd)": VDD, "v(vss)": 0.0}
    for (_, net), node in nodes.items():
        if node not in values:
            values[node] = levels.get(net, VCM)
    values[nodes["xdut", "vdd"]] = VDD
    values[nodes["xdut", "vss"]] = 0.0
    return values


# A trim table of the network stage's form, cut down: the code rises as R C falls
R1_FLAT = {"low": 11.0e3, "nom": 13.0e3, "high": 15.0e3}
PLATE   = {"low": 14.0e-15, "nom": 17.0e-15, "high": 20.0e-15}
TEMPERATURES = (-40.0, 27.0, 125.0)


def trim_record():
    table = []
    for res_index, res in enumerate(R1_FLAT):
        for cap_index, cap in enumerate(PLATE):
            for temp_index, temp in enumerate(TEMPERATURES):
                table.append({"res": res, "cap": cap, "temp_c": temp,
                              "code": 13 - 4 * res_index - 3 * cap_index + 2 * temp_index})
    return {"trim": {"bits": 4, "table": table, "identify": {"r1_flat": R1_FLAT, "plate": PLATE}}}


def write_trim(folder, code=5, exact=5.2, forced=-1, r1=R1_FLAT["nom"], plate=PLATE["nom"], temp=27.0):
    """trim.dat as the benches write it, and a network record in the build folder for the post."""
    build = Path(os.environ["VIREO_BUILD"])
    build.mkdir(parents=True, exist_ok=True)
    (build / "network.json").write_text(json.dumps(trim_record()))
    names = ["frequency", "trim_r1_ohm", "trim_plate", "trim_exact", "trim_code", "trim_forced_code", "trim_temp_c"]
    values = [1e6, r1, plate, exact, code, forced, temp]
    (folder / "trim.dat").write_text(" ".join(names) + "\n" + " ".join(f"{value:.10e}" for value in values) + "\n")


def write_points(folder, bench, changes=None):
    """Writes a bench's operating-point files for a healthy cell, with changes by file."""
    write_trim(folder)
    for name in post.OPERATING_POINTS[bench]:
        values = healthy_point(bench, name)
        values.update((changes or {}).get(name, {}))
        write_point(folder / name, values)


# The openloop bench's sweep (ac dec 40 1k 3g), spread by ngspice to end on 3 GHz
AC_SWEEP = np.logspace(3, math.log10(3e9), 260)


def two_pole(frequency, dc=2000.0, first=100e3, second=600e6):
    s = 1j * np.asarray(frequency)
    return dc / ((1 + s / first) * (1 + s / second))


def write_gain(folder, gain=None, frequency=AC_SWEEP):
    """openloop_gain.dat as the openloop bench writes it, a 200 MHz two-pole gain unless given."""
    gain = two_pole(frequency) if gain is None else gain
    lines = [" frequency         gain              gain"]
    lines += [f" {f: .10e} {g.real: .10e} {g.imag: .10e}" for f, g in zip(frequency, gain)]
    (folder / "openloop_gain.dat").write_text("\n".join(lines) + "\n")
