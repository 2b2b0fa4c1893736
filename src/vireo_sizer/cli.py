# ------------------------------------------------------------------------------
# cli.py : vireo-sizer command line
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import design, layout, network, printed_path, project_path, render, root, spec
from .modulator import stages
from .outputs import Outputs

DESCRIPTION = Path("design/opamp.toml")
EXPECTED = (spec.SpecError, design.DesignError, stages.StageError, layout.LayoutError,
            render.RenderError, network.NetworkError, OSError)


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

def stage_render(args, outputs):
    path = root() / args.design
    opamp = design.load(path)
    outputs.write("netlist", render.schematic(opamp, str(project_path(path))), cell=opamp.cell)


def stage_layout(args, outputs):
    path = root() / args.design
    opamp = design.load(path)
    try:
        layout.build(opamp, outputs)
    except layout.LayoutError as error:
        raise layout.LayoutError(f"{printed_path(path)}: {error}") from error


def stage_benches(args, outputs):
    data = spec.load(args.spec, need=("network",))
    cell = design.load(root() / args.design)
    for bench, text in render.benches(data, str(project_path(args.spec)), cell).items():
        outputs.write("bench", text, bench=bench)


def stage_ntf(args, outputs):
    stages.ntf(args.spec, outputs)


def stage_loop(args, outputs):
    stages.loop(args.spec, outputs)


def stage_snr(args, outputs):
    stages.snr(args.spec, outputs, points=args.points)


def stage_network(args, outputs):
    network.stage(args.spec, outputs)


def stage_run(args, outputs):
    # Checks first, so a bad spec or a missing tool fails before any stage runs
    spec.load(args.spec, need=("network", "noise", "loop_filter"))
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
}


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="vireo-sizer")
    top.add_argument("--design", type=Path, default=DESCRIPTION,
                     help="device description, relative to the project root")
    commands = top.add_subparsers(dest="stage", required=True)

    commands.add_parser("render", help="schematic netlist from the device description")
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
