"""saunter's command line."""

import argparse
import pathlib
import subprocess
import sys

from saunter import kits, render

MAIN_BENCHES = ("op", "ac", "loop", "noise", "leak", "ramp")


def _render(args):
    kit = kits.kit(args.kit)
    out = render.render_design(args.design, kit.name, args.out)
    print(f"wrote {out}")
    return 0


def _size(args):
    # At this stage sizing is the hand sizing of hand.py: render it, then run every bench at tt.
    kit = kits.kit(args.kit)
    design = pathlib.Path(args.design)
    out = render.render_design(design, kit.name)
    print(f"wrote {out}")
    config = pathlib.Path("signoff") / f"{design.name}_{kit.config_suffix}.toml"
    if not config.exists():
        print(f"saunter: no sign-off configuration {config} for kit {kit.name}", file=sys.stderr)
        return 2
    failed = 0
    for bench in args.bench or MAIN_BENCHES:
        print(f"== {bench} at {args.corner}", flush=True)
        done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", args.corner, "--schematic"])
        failed += done.returncode != 0
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="saunter", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size a design on a kit and run its benches")
    size.add_argument("design")
    size.add_argument("--kit", default="sky130A")
    size.add_argument("--corner", default="tt")
    size.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    size.set_defaults(run=_size)

    draw = commands.add_parser("render", help="render a design's netlist from its template and sizes")
    draw.add_argument("design")
    draw.add_argument("--kit", default="sky130A")
    draw.add_argument("--out")
    draw.set_defaults(run=_render)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except kits.UnknownKit as error:
        print(f"saunter: {error}", file=sys.stderr)
        return 2
