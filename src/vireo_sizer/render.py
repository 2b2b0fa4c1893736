# ------------------------------------------------------------------------------
# render.py : Jinja2 schematics and testbenches
# ------------------------------------------------------------------------------

from contextlib import contextmanager
from pathlib import Path

import jinja2

from . import root
from .network import bench_network


class RenderError(ValueError):
    pass


def templates():
    folder = root() / "templates"
    if not folder.is_dir():
        raise RenderError(f"{folder}: no template folder; set VIREO_ROOT to the project root")
    return folder


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(templates())),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


@contextmanager
def template_errors(name):
    """Jinja2 errors raised again naming the template file."""
    try:
        yield
    except jinja2.TemplateSyntaxError as error:
        where = Path(error.filename or templates() / name)
        raise RenderError(f"{where}:{error.lineno}: {error.message}") from error
    except jinja2.TemplateError as error:
        raise RenderError(f"{templates() / name}: {error}") from error


def number(value):
    return f"{value:.6g}"


def params(device):
    if device.is_mos:
        return f"w={number(device.w)} l={number(device.l)} m={device.nf}"
    if device.kind == "res_xhigh_po":
        return f"l={number(device.l)}"
    return f"w={number(device.w)} l={number(device.l)}"


def schematic(design, source):
    with template_errors("opamp.spice.j2"):
        return environment().get_template("opamp.spice.j2").render(
            design=design, source=source, params=params)


def operating_point_nodes(cell, instances):
    """Nodes of a bench's operating-point check, as v(...) names.

    instances pairs each instance name with the bench nets on its ports, in
    the cell's port order. The supplies come first, then every bench net once,
    then the cell's internal nets under each instance.
    """
    nodes = ["vdd", "vss"]
    for name, nets in instances:
        if len(nets) != len(cell.ports):
            raise RenderError(f"instance {name}: {len(nets)} nets for the {len(cell.ports)} ports of {cell.cell}")
        nodes += [net for net in nets if net not in nodes]
    internal = [net for net in cell.nets if net not in cell.ports]
    for name, _ in instances:
        nodes += [f"{name}.{net}" for net in internal]
    return [f"v({node})" for node in nodes]


def benches(spec, spec_name, cell):
    """Deck text of every bench template, by bench name."""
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
        "spec_name": spec_name,
    }
    decks = {}
    for name in sorted(env.list_templates()):
        if not (name.startswith("benches/") and name.endswith(".sp.j2")):
            continue
        bench = Path(name).name.removesuffix(".sp.j2")
        with template_errors(name):
            decks[bench] = env.get_template(name).render(bench=bench, **context)
    if not decks:
        raise RenderError(f"{templates() / 'benches'}: no bench templates (*.sp.j2)")
    return decks
