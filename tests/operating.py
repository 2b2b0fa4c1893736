# ------------------------------------------------------------------------------
# operating.py : operating-point files for the post-script tests
# ------------------------------------------------------------------------------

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


def write_points(folder, bench, changes=None):
    """Writes a bench's operating-point files for a healthy cell, with changes by file."""
    for name in post.OPERATING_POINTS[bench]:
        values = healthy_point(bench, name)
        values.update((changes or {}).get(name, {}))
        write_point(folder / name, values)
