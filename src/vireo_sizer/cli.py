# ------------------------------------------------------------------------------
# cli.py : vireo-sizer command line
# ------------------------------------------------------------------------------

import argparse
import json
import sys
from pathlib import Path

from . import design, layout, lut, network, printed_path, project_path, render, root, sizing, spec
from .modulator import stages
from .outputs import Outputs

DESCRIPTION = Path("cells/opamp/opamp.toml")
INTEGRATOR  = Path("cells/integrator/integrator.toml")
EXPECTED = (spec.SpecError, design.DesignError, stages.StageError, layout.LayoutError,
            render.RenderError, network.NetworkError, lut.LutError, sizing.SizingError, OSError)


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


def stage_size(args, outputs):
    if not args.evaluate:
        raise sizing.SizingError("the search is not built yet; vireo-sizer size --evaluate DESCRIPTION prints the "
                                 "modelled rows of a description at every CI corner")
    if args.calibration and not args.schematic_values:
        raise sizing.SizingError("--calibration needs --schematic-values")

    # Every input is read before the tables, which may have to be swept
    opamp = design.load(root() / args.evaluate)
    record = network_record(outputs, args.spec)
    vcm = spec.load(args.spec)["supply"]["vcm_v"]
    values = root() / (args.values or sizing.VALUES)
    measured = sizing.read_values(values)
    measured.update(sizing.openloop_figures(values))
    schematic = None
    if args.schematic_values:
        schematic = {}
        for path in args.schematic_values:
            schematic.update(sizing.read_values(root() / path, netlist="schematic"))
        schematic.update(sizing.openloop_figures(root() / args.schematic_values[0]))
    points = sizing.ci_points()
    calibration = None if args.calibration else sizing.read_calibration(
        root() / args.calibrated if args.calibrated else None)

    tables = lut.build([point.corner for point in points], lut.GRIDS[args.grid], outputs, jobs=args.jobs,
                       echo=print)
    results = sizing.evaluate(opamp, tables, record, points, vcm)
    rows = sizing.compare(results, measured, sizing.senses(), schematic, calibration)
    print(sizing.format_evaluation(results, rows, args.evaluate, printed_path(values),
                                   ", ".join(args.schematic_values or []) or None))
    if args.calibration:
        words = args.argv
        if "--runs" in words:
            at = words.index("--runs")
            words = words[:at] + words[at + 2:]
        # Values files of another checkout are named from its build folder on
        command = "vireo-sizer " + " ".join("build/" + word.split("/build/", 1)[1] if "/build/" in word else word
                                             for word in words)
        runs = args.runs or f"{printed_path(values)} and {', '.join(args.schematic_values or [])}"
        path = root() / args.calibration
        path.write_text(sizing.format_calibration(rows, command, runs) + "\n")
        print(f"wrote {printed_path(path)}")
    if args.report:
        chosen = [point.corner for point in points]
        print()
        print(sizing.format_report(sizing.report(chosen, tables, outputs, opamp, vcm, jobs=args.jobs)))
    misses = sizing.misses_of(rows)
    if misses:
        shown = "; ".join(f"{row} at {corner} {residual:+.3g} against {allowed:.3g}"
                          for row, corner, residual, allowed in misses[:4])
        raise sizing.SizingError(f"{len(misses)} modelled figures lie outside their allowance once moved by the "
                                 f"extraction's recorded shift ({shown}); find why, or calibrate again")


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
    "size": stage_size,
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
    size = commands.add_parser("size", help="opamp row models at every CI corner")
    size.add_argument("--evaluate", metavar="DESCRIPTION", help="a device description to model, beside the last "
                      "sign-off's values")
    size.add_argument("--values", default=None, help=f"sign-off values file (default {sizing.VALUES})")
    size.add_argument("--schematic-values", action="append", metavar="FILE", help="values of signoff sim "
                      "--schematic on the same design, for the model's own error and the extraction's shift; "
                      "the first file's folder must hold the openloop runs")
    size.add_argument("--grid", choices=sorted(lut.GRIDS), default="reduced", help="table grid (default reduced)")
    size.add_argument("--jobs", type=int, default=lut.JOBS, help=f"ngspice runs at once (default {lut.JOBS})")
    size.add_argument("--report", action="store_true", help="ngspice operating point of the rendered opamp's "
                      "core devices beside the tables")
    size.add_argument("--spec", default="specs/receiver.toml", help="spec of the network record, and its vcm "
                      "(default specs/receiver.toml)")
    size.add_argument("--calibrated", metavar="FILE", help=f"calibration to hold the model to (default "
                      f"{sizing.CALIBRATION})")
    size.add_argument("--calibration", metavar="FILE", help="write each row's model error and extraction shift "
                      "by corner (needs --schematic-values)")
    size.add_argument("--runs", help="words naming the runs of the values files, for the calibration's banner")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    args.argv = list(argv) if argv is not None else sys.argv[1:]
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
