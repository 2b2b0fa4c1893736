# ------------------------------------------------------------------------------
# render.py : Jinja2 schematics and testbenches
# ------------------------------------------------------------------------------

import re
from contextlib import contextmanager
from pathlib import Path

import jinja2

from . import root
from .network import bench_network


class RenderError(ValueError):
    pass


def templates():
    folder = root() / "cells"
    if not folder.is_dir():
        raise RenderError(f"{folder}: no cell folder; set VIREO_ROOT to the project root")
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


# Switches drawn in no layout yet get the junctions of their drawn diffusion
DIFFUSION_UM = {"pfet_01v8_lvt": 0.29}


def params(device):
    if device.is_mos:
        junctions = ""
        if device.kind in DIFFUSION_UM:
            area = number(device.w * DIFFUSION_UM[device.kind])
            perimeter = number(2 * (device.w + DIFFUSION_UM[device.kind]))
            junctions = f" ad={area} as={area} pd={perimeter} ps={perimeter}"
        return f"w={number(device.w)} l={number(device.l)}{junctions} m={device.nf}"
    multiple = f" m={device.m}" if device.m > 1 else ""
    if device.kind == "res_xhigh_po":
        return f"l={number(device.l)}{multiple}"
    return f"w={number(device.w)} l={number(device.l)}{multiple}"


def schematic(design, source, sizes=None, template=None):
    """Netlist of a cell from its own folder's template, or from `template`."""
    name = template or f"{design.cell}/{design.cell}.spice.j2"
    with template_errors(name):
        return environment().get_template(name).render(
            design=design, source=source, sizes=sizes, params=params)


def internal_nets(cell, cells, prefix=""):
    """Every net inside a cell, its subcells' included, as instance-relative names."""
    nets = [f"{prefix}{net}" for net in cell.nets if net not in cell.ports]
    for subcell in cell.subcells:
        if subcell.cell not in cells:
            raise RenderError(f"cell {cell.cell}: no description of its subcell {subcell.cell}")
        nets += internal_nets(cells[subcell.cell], cells, f"{prefix}{subcell.name}.")
    return nets


def operating_point_nodes(cell, instances, cells=None):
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
    internal = internal_nets(cell, cells or {cell.cell: cell})
    for name, _ in instances:
        nodes += [f"{name}.{net}" for net in internal]
    return [f"v({node})" for node in nodes]


BENCH = re.compile(r"^(?P<cell>\w+)/(?P=cell)_tb-(?P<bench>\w+)\.sp\.j2$")


def benches(spec, spec_name, cells, record):
    """Deck text of every cell's bench templates, by bench name."""
    env = environment()
    context = {
        "network": bench_network(record),
        "cells": cells,
        "cell": cells["opamp"],
        "op_nodes": lambda instances, cell="opamp": operating_point_nodes(cells[cell], instances, cells),
        "vcm": spec["supply"]["vcm_v"],
        "ibias_a": 20e-6,
        "cm_step_a": 20e-6,
        "probe_at": 410e-9,
        "probe_v": 10e-3,
        "entry_ramp_at": 20e-9,
        "entry_at": 120e-9,
        "entry_drive_v": 0.45,
        "entry_window": 1380e-9,
        "logic_at": 5e-9,
        "logic_rise": 50e-12,
        "logic_window": 15e-9,
        "logic_step": 50e-12,
        "spec_name": spec_name,
    }
    decks = {}
    for name in sorted(env.list_templates()):
        found = BENCH.match(name)
        if not found:
            continue
        bench = found["bench"]
        if bench in decks:
            raise RenderError(f"{templates() / name}: a second bench named {bench}")
        with template_errors(name):
            decks[bench] = env.get_template(name).render(bench=bench, template=name, **context)
    if not decks:
        raise RenderError(f"{templates()}: no bench templates (CELL/CELL_tb-BENCH.sp.j2)")
    return decks
