# ------------------------------------------------------------------------------
# cli.py : vireo-sizer command line
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import design, layout, lut, network, printed_path, project_path, render, root, spec
from .modulator import stages
from .outputs import Outputs

DESCRIPTION = Path("cells/opamp/opamp.toml")
INTEGRATOR  = Path("cells/integrator/integrator.toml")
EXPECTED = (spec.SpecError, design.DesignError, stages.StageError, layout.LayoutError,
            render.RenderError, network.NetworkError, lut.LutError, OSError)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def network_record(outputs, spec_path=None):
    """build/network.json; with a spec, only when it was made from that spec's [modulator]."""
    where = printed_path(outputs.path("network"))
    if spec_path is not None:
        values = spec.modulator_values(spec.load(spec_path))
        record = stages.read_record(outputs, "network", values)
        if record is None:
            raise network.NetworkError(f"{spec_path}: no {where} made from this spec; "
                                       f"run vireo-sizer network {spec_path} first")
        return record
    text = outputs.read("network")
    if text is None:
        raise network.NetworkError(f"no {where}; run vireo-sizer network SPEC first")
    try:
        return json.loads(text)
    except json.JSONDecodeError as error:
        raise network.NetworkError(f"{where}: unreadable stage record: {error}") from error


def cells(args, record):
    """The opamp and the integrator, the latter sized from the network stage's record."""
    opamp = design.load(root() / args.design)

    def ports_of(cell):
        if cell != opamp.cell:
            raise design.DesignError(f"{INTEGRATOR}: no description of subcell {cell}")
        return opamp.ports

    integrator = design.load(root() / INTEGRATOR, sizes=record, ports_of=ports_of)
    return {opamp.cell: opamp, integrator.cell: integrator}


def stage_render(args, outputs):
    record = network_record(outputs)
    sources = {"opamp": root() / args.design, "integrator": root() / INTEGRATOR}
    for name, cell in cells(args, record).items():
        text = render.schematic(cell, str(project_path(sources[name])), str(project_path(outputs.path("network"))))
        outputs.write("netlist", text, cell=name)


def stage_layout(args, outputs):
    path = root() / args.design
    opamp = design.load(path)
    try:
        layout.build(opamp, outputs)
    except layout.LayoutError as error:
        raise layout.LayoutError(f"{printed_path(path)}: {error}") from error


def stage_benches(args, outputs):
    data = spec.load(args.spec)
    record = network_record(outputs, args.spec)
    for bench, text in render.benches(data, str(project_path(args.spec)), cells(args, record), record).items():
        outputs.write("bench", text, bench=bench)


def stage_ntf(args, outputs):
    stages.ntf(args.spec, outputs)


def stage_loop(args, outputs):
    stages.loop(args.spec, outputs)


def stage_snr(args, outputs):
    stages.snr(args.spec, outputs, points=args.points)


def stage_network(args, outputs):
    network.stage(args.spec, outputs)


def stage_lut(args, outputs):
    chosen = lut.select(args.corner, args.crossings, base=lut.CI)
    grid = lut.GRIDS[args.grid]
    tables = lut.build(chosen, grid, outputs, jobs=args.jobs)
    for table in tables:
        worst = table.worst()
        loaded = table.meta.get("loaded_s")
        how = f"loaded in {loaded:.2f} s" if loaded is not None else f"swept in {table.meta['seconds']:.0f} s"
        served = ", ".join(item.name for item in chosen if lut.condition_of(item) == table.condition)
        print(f"lut {table.condition.name} ({served}): {table.meta['points']} points, {how}; worst of "
              f"{len(table.meta['check'])} checks against ngspice {100 * worst['error']:.2f}% "
              f"({worst['flavour']} W = {worst['w']:g} um {worst['quantity']} at L = {worst['l']:g} um)")
        taken = [row for row in table.meta["off_grid"] if row["passed"]]
        refused = [row for row in table.meta["off_grid"] if not row["passed"]]
        print("  taken off the grid: " + ("; ".join(f"{row['flavour']} W = {row['w']:g} um L = {row['l']:g} um"
                                                   for row in taken) or "none"))
        print("  refused off the grid: " + ("; ".join(f"{row['flavour']} W = {row['w']:g} um L = {row['l']:g} um "
                                                     f"({100 * row['error']:.2f}%)" for row in refused) or "none"))
    if args.report:
        opamp = design.load(root() / args.design)
        vcm = spec.load(args.spec)["supply"]["vcm_v"]
        held = [lut.table_for(item, tables) for item in chosen]
        print(lut.format_report(*lut.report(chosen, held, outputs, opamp, vcm, jobs=args.jobs)))


def stage_run(args, outputs):
    # Checks first, so a bad spec or a missing tool fails before any stage runs
    spec.load(args.spec, need=("noise", "loop_filter"))
    path = root() / args.design
    design.load(path)
    try:
        layout.check_tools()
    except layout.LayoutError as error:
        raise layout.LayoutError(f"{printed_path(path)}: {error}") from error

    stages.ntf(args.spec, outputs)
    stages.loop(args.spec, outputs)
    stages.snr(args.spec, outputs)
    network.stage(args.spec, outputs)
    stage_render(args, outputs)
    stage_layout(args, outputs)
    stage_benches(args, outputs)


HANDLERS = {
    "render": stage_render,
    "layout": stage_layout,
    "benches": stage_benches,
    "run": stage_run,
    "ntf": stage_ntf,
    "loop": stage_loop,
    "snr": stage_snr,
    "network": stage_network,
    "lut": stage_lut,
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="vireo-sizer")
    top.add_argument("--design", type=Path, default=DESCRIPTION,
                     help="device description, relative to the project root")
    commands = top.add_subparsers(dest="stage", required=True)

    commands.add_parser("render", help="schematic netlists of the opamp and the integrator")
    commands.add_parser("layout", help="Magic layout from the device description")
    for name, text in (("benches", "testbenches for a spec"),
                       ("run", "every built stage on a spec"),
                       ("ntf", "NTF synthesis"),
                       ("loop", "DT-to-CT loop with ELD, pulse check and scaling"),
                       ("network", "R and C of the loop, noise budget, k, trim table")):
        commands.add_parser(name, help=text).add_argument("spec")
    snr = commands.add_parser("snr", help="DT simulation, peak SNDR and MSA")
    snr.add_argument("spec")
    snr.add_argument("--points", type=int, default=None, help="record length (default 4096)")
    tables = commands.add_parser("lut", help="gm/ID tables of nfet_01v8 and pfet_01v8 per process and temperature")
    tables.add_argument("--corner", action="append", help="a corner whose condition to build (default: every "
                        f"corner of {lut.CI}, and of the crossings file when given)")
    tables.add_argument("--crossings", nargs="?", const=str(lut.CROSSINGS), default=None, metavar="FILE",
                        help=f"also the corners of a crossings file (default {lut.CROSSINGS})")
    tables.add_argument("--grid", choices=sorted(lut.GRIDS), default="full", help="bias grid (default full)")
    tables.add_argument("--jobs", type=int, default=lut.JOBS, help=f"ngspice runs at once (default {lut.JOBS})")
    tables.add_argument("--report", action="store_true", help="operating point of the opamp's core devices")
    tables.add_argument("--spec", default="specs/receiver.toml", help="spec whose vcm the report uses")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        with Outputs() as outputs:
            HANDLERS[args.stage](args, outputs)
    except EXPECTED as error:
        lines = [line.strip() for line in str(error).splitlines() if line.strip()]
        print(f"vireo-sizer: {'; '.join(lines)}", file=sys.stderr)
        return 2
    for path in outputs.written:
        print(f"wrote {printed_path(path)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
