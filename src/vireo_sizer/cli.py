# ------------------------------------------------------------------------------
# cli.py : vireo-sizer command line
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import BUILD, ROOT, design, render, spec

DESCRIPTION = Path("design/opamp.toml")


def stage_render(args):
    opamp = design.load(ROOT / args.design)
    out = render.render_schematic(opamp, args.design, BUILD / "netlist" / f"{opamp.cell}.spice")
    print(f"wrote {out.relative_to(ROOT)}")


def stage_layout(args):
    from . import layout

    opamp = design.load(ROOT / args.design)
    out = layout.build(opamp, BUILD)
    print(f"wrote {Path(out).resolve().relative_to(ROOT)}")


def stage_benches(args):
    cell = design.load(ROOT / args.design)
    written = render.render_benches(spec.load(args.spec), BUILD / "bench", cell)
    for path in written:
        print(f"wrote {path.relative_to(ROOT)}")


def stage_run(args):
    spec.load(args.spec)
    for stage in (stage_ntf, stage_loop):
        status = stage(args)
        if status:
            return status
    args.points = None
    status = stage_snr(args)
    if status:
        return status
    stage_render(args)
    stage_layout(args)
    stage_benches(args)
    return 0


def stage_ntf(args):
    from .modulator import stages
    return stages.ntf(args.spec)


def stage_loop(args):
    from .modulator import stages
    return stages.loop(args.spec)


def stage_snr(args):
    from .modulator import stages
    return stages.snr(args.spec, points=args.points)


def parser():
    top = argparse.ArgumentParser(prog="vireo-sizer")
    top.add_argument("--design", type=Path, default=DESCRIPTION,
                     help="device description, relative to the project root")
    stages = top.add_subparsers(dest="stage", required=True)

    stages.add_parser("render", help="schematic netlist from the device description")
    stages.add_parser("layout", help="Magic layout from the device description")
    for name, text in (("benches", "testbenches for a spec"),
                       ("run", "every built stage on a spec"),
                       ("ntf", "NTF synthesis"),
                       ("loop", "DT-to-CT loop with ELD, pulse check and scaling")):
        stages.add_parser(name, help=text).add_argument("spec")
    snr = stages.add_parser("snr", help="DT simulation, peak SNDR and MSA")
    snr.add_argument("spec")
    snr.add_argument("--points", type=int, default=None, help="record length (default 4096)")
    return top


HANDLERS = {
    "render": stage_render,
    "layout": stage_layout,
    "benches": stage_benches,
    "run": stage_run,
    "ntf": stage_ntf,
    "loop": stage_loop,
    "snr": stage_snr,
}


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        status = HANDLERS[args.stage](args)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"vireo-sizer: {error}", file=sys.stderr)
        return 2
    return status or 0


if __name__ == "__main__":
    sys.exit(main())
