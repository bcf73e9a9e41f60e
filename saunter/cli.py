"""saunter's command line."""

import argparse
import pathlib
import subprocess
import sys
import tomllib

from saunter import kits, render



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
    broken, missed = [], []
    with open(config, "rb") as handle:
        benches = [entry["name"] for entry in tomllib.load(handle).get("bench", [])]
    for bench in args.bench or benches:
        print(f"== {bench} at {args.corner}", flush=True)
        done = subprocess.run(["signoff", "sim", str(config), bench, "--corner", args.corner, "--schematic"],
                              capture_output=True, text=True)
        print(done.stdout, end="", flush=True)
        print(done.stderr, end="", file=sys.stderr, flush=True)
        verdicts = summary(done.stdout)
        missed += verdicts["missed"]
        broken += verdicts["broken"]
        if done.returncode and not verdicts["missed"] and not verdicts["broken"]:
            broken.append(f"{bench}: signoff sim exited {done.returncode}")
    for row in missed:
        print(f"missed on the schematic: {row}")
    for problem in broken:
        print(f"saunter: {problem}", file=sys.stderr)
    return 1 if broken else 0


def summary(text):
    """Rows that missed, and runs or rows without figures, in the output of `signoff sim`."""
    missed, broken = [], []
    for line in text.splitlines():
        if line.startswith("row "):
            name, _, verdict = line[4:].partition(", ")
            if verdict.startswith("missed"):
                missed.append(name)
            elif not verdict.startswith("met"):
                broken.append(f"row {name}: {verdict}")
        elif "runs failed" in line or "ngspice:" in line:
            broken.append(line)
    return {"missed": missed, "broken": broken}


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
