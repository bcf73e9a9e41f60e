"""A bench deck run in place of the one in a signoff run's decks, on the same header, extracted cell and corner."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saunter import ngspice  # noqa: E402


class RunError(ValueError):
    pass


def swapped(written, deck, params=()):
    """signoff's deck with its bench part replaced by another deck's, and params set after it.

    signoff writes its header up to `.include cells.spice`, then the bench, then the corner's
    supply and spare parameters after `.endc`; the header and that tail are kept.
    """
    lines = pathlib.Path(written).read_text().splitlines()
    try:
        head = next(index for index, line in enumerate(lines) if line.strip() == ".include cells.spice")
        end = max(index for index, line in enumerate(lines) if line.strip().lower() == ".endc")
    except (StopIteration, ValueError):
        raise RunError(f"{written}: no '.include cells.spice' or no .endc, so it is not a deck signoff wrote") from None
    _, _, body = pathlib.Path(deck).read_text().partition("\n")
    try:
        body = ngspice.resolve_includes(body, pathlib.Path(deck).parent, deck)
    except ngspice.DeckError as error:
        raise RunError(str(error)) from None
    bench = [line for line in body.splitlines() if line.strip().lower() != ".end"]
    overrides = [f".param {name}={value}" for name, value in params]
    return "\n".join(lines[:head + 1] + bench + overrides + lines[end + 1:]) + "\n"


def rerun(run_folder, bench, deck, out, corner, params=()):
    """Writes and runs the swapped deck at one corner; the run's figures are in its run.log."""
    source = pathlib.Path(run_folder) / "spec" / bench / corner
    if not (source / "run.sp").is_file():
        raise RunError(f"{source}: no run.sp of the {bench} bench at {corner}")
    folder = pathlib.Path(out) / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(source / "cells.spice", folder)
    shutil.copy(pathlib.Path(run_folder) / "spice" / ".spiceinit", folder)
    (folder / "run.sp").write_text(swapped(source / "run.sp", deck, params))
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
    if done.returncode != 0:
        raise RunError(f"{folder}: ngspice exited with {done.returncode}")
    return folder / "run.log"


def parameter(text):
    name, _, value = text.partition("=")
    if not re.fullmatch(r"\w+", name) or not value:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=VALUE")
    return name, value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=pathlib.Path, help="a signoff run folder, such as build/signoff/headstage_sky130")
    parser.add_argument("bench", help="the bench whose decks are taken, such as ramp")
    parser.add_argument("deck", type=pathlib.Path, help="the bench deck to run in their place")
    parser.add_argument("--out", type=pathlib.Path, required=True, help="run folder, laid out as signoff's")
    parser.add_argument("--corner", action="append", help="a corner (repeatable), by default tt, ss_hot and ff_cold")
    parser.add_argument("--param", action="append", type=parameter, default=[], help="NAME=VALUE set after the deck (repeatable)")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    if not args.deck.is_file():
        print(f"rerun_bench: deck {args.deck} not found", file=sys.stderr)
        return 2
    corners = args.corner or ["tt", "ss_hot", "ff_cold"]
    failed = False
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {pool.submit(rerun, args.run_folder, args.bench, args.deck, args.out, corner, args.param): corner
                   for corner in corners}
        for future in concurrent.futures.as_completed(futures):
            try:
                print(f"{futures[future]}: {future.result()}")
            except (OSError, RunError) as error:
                print(f"rerun_bench: {futures[future]}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
