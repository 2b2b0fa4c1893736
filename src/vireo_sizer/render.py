# ------------------------------------------------------------------------------
# render.py : Jinja2 schematics and testbenches
# ------------------------------------------------------------------------------

from pathlib import Path

import jinja2

from . import TEMPLATES


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def number(value):
    return f"{value:.6g}"


def params(device):
    if device.is_mos:
        return f"w={number(device.w)} l={number(device.l)} m={device.nf}"
    if device.kind == "res_xhigh_po":
        return f"l={number(device.l)}"
    return f"w={number(device.w)} l={number(device.l)}"


def render_schematic(design, source, out_path):
    template = environment().get_template("opamp.spice.j2")
    text = template.render(design=design, source=source, params=params)
    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    return out_path


def operating_point_nodes(cell, instances):
    """Nodes of a bench's operating-point check, as v(...) names.

    instances pairs each instance name with the bench nets on its ports, in
    the cell's port order. The supplies come first, then every bench net once,
    then the cell's internal nets under each instance.
    """
    nodes = ["vdd", "vss"]
    for name, nets in instances:
        if len(nets) != len(cell.ports):
            raise ValueError(f"instance {name}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.cell}")
        nodes += [net for net in nets if net not in nodes]
    internal = [net for net in cell.nets if net not in cell.ports]
    for name, _ in instances:
        nodes += [f"{name}.{net}" for net in internal]
    return [f"v({node})" for node in nodes]


def render_benches(spec, out_dir, cell):
    from .network import bench_network

    env = environment()
    context = {
        "network": bench_network(spec),
        "cell": cell,
        "op_nodes": lambda instances: operating_point_nodes(cell, instances),
        "vcm": spec["supply"]["vcm_v"],
        "ibias_a": 20e-6,
        "cm_step_a": 20e-6,
        "probe_at": 1.35e-6,
        "probe_v": 10e-3,
        "entry_ramp_at": 20e-9,
        "entry_at": 120e-9,
        "entry_drive_v": 0.45,
        "entry_window": 1380e-9,
        "spec_name": spec["path"],
    }
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in sorted(env.list_templates()):
        if not (name.startswith("benches/") and name.endswith(".sp.j2")):
            continue
        bench = Path(name).name.removesuffix(".sp.j2")
        text = env.get_template(name).render(bench=bench, **context)
        path = out_dir / f"{bench}.sp"
        path.write_text(text)
        written.append(path)
    return written
