"""Batch against one ngspice process per candidate and bench, on the same 16 candidates of the SKY130 headstage."""

import argparse
import concurrent.futures
import itertools
import math
import pathlib
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunter import evaluate, kits, spec  # noqa: E402

DESIGN = ROOT / "designs" / "headstage"
SIZES = DESIGN / "sky130A" / "sizes.toml"
SEARCH_BENCHES = ["op", "ac", "loop", "noise", "leak", "offset"]


def candidates():
    """16 sizings of one geometry: the variables a search steps by alterparam."""
    currents = [0.22, 0.25, 0.28, 0.31]
    fingers = [(12, 8), (16, 10), (20, 12), (24, 14)]
    return [{"operating.ibias_ua": current, "pair.fingers": pair, "cc.units": units}
            for current, (pair, units) in itertools.product(currents, fingers)]


def quiet(line):
    pass


def figures_of(outcome):
    return {(place, name): values for place, figures in outcome.figures.items() for name, values in figures.items()
            if not name.split(".", 1)[1].startswith(("onoise_", "inoise_"))}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--merged-corner", default="tt", help="corner of the merged-deck run, or none")
    parser.add_argument("--out", default="build/benchmark")
    args = parser.parse_args()

    table = spec.load(ROOT / "signoff" / "headstage_sky130.toml")
    kit = kits.kit("sky130A")
    corners = [corner.name for corner in table.corners]
    batch_of = candidates()
    out = pathlib.Path(args.out)
    if out.exists():
        shutil.rmtree(out)
    print(f"{len(batch_of)} candidates, benches {', '.join(SEARCH_BENCHES)}, corners {', '.join(corners)}, "
          f"{args.workers} workers", flush=True)

    # saunter's batch
    began = time.monotonic()
    batch = evaluate.evaluate(table, kit, DESIGN, SIZES, batch_of, out / "batch", benches=SEARCH_BENCHES, corners=corners,
                              samples=False, workers=args.workers, progress=quiet)
    batch_seconds = time.monotonic() - began
    batch_runs = len(batch.ledger)
    print(f"batch: {batch_seconds:.1f} s, {batch_runs} ngspice starts and model loads", flush=True)

    # one process for each candidate, bench and corner
    jobs = list(itertools.product(range(len(batch_of)), SEARCH_BENCHES, corners))

    def single(job):
        index, bench, corner = job
        return job, evaluate.evaluate(table, kit, DESIGN, SIZES, [batch_of[index]], out / "single" / f"{index}_{bench}_{corner}",
                                      benches=[bench], corners=[corner], samples=False, workers=1, progress=quiet)

    began = time.monotonic()
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.workers) as pool:
        singles = list(pool.map(single, jobs))
    single_seconds = time.monotonic() - began
    single_runs = sum(len(result.ledger) for _, result in singles)
    print(f"single: {single_seconds:.1f} s, {single_runs} ngspice starts and model loads", flush=True)

    # the same figures both ways
    worst_difference, compared, problems = 0.0, 0, 0
    for (index, _, _), result in singles:
        problems += len(result.outcomes[0].problems)
        theirs = figures_of(batch.outcomes[index])
        for key, values in figures_of(result.outcomes[0]).items():
            for mine, other in zip(values, theirs.get(key, [])):
                compared += 1
                if other:
                    worst_difference = max(worst_difference, abs(mine - other) / abs(other))
    problems += sum(len(outcome.problems) for outcome in batch.outcomes)

    # every search bench merged into one deck, at one corner
    merged_seconds = merged_runs = None
    if args.merged_corner != "none":
        began = time.monotonic()
        merged = evaluate.evaluate(table, kit, DESIGN, SIZES, batch_of, out / "merged", benches=SEARCH_BENCHES,
                                   corners=[args.merged_corner], samples=False, merged=SEARCH_BENCHES, workers=1, progress=quiet)
        merged_seconds = time.monotonic() - began
        merged_runs = len(merged.ledger)
        problems += sum(len(outcome.problems) for outcome in merged.outcomes)
        print(f"merged at {args.merged_corner}: {merged_seconds:.1f} s, {merged_runs} ngspice start", flush=True)

    lines = [f"candidates {len(batch_of)}, benches {len(SEARCH_BENCHES)}, corners {len(corners)}, workers {args.workers}",
             f"batch  {batch_seconds:8.1f} s  {batch_runs:4d} ngspice starts and model loads",
             f"single {single_seconds:8.1f} s  {single_runs:4d} ngspice starts and model loads",
             f"ratio  {single_seconds / batch_seconds:8.2f}  (single over batch)",
             f"figures compared {compared}, greatest relative difference {worst_difference:.2e}, problems {problems}"]
    if merged_seconds is not None:
        share = batch_seconds * args.workers / len(corners)
        lines.append(f"merged {merged_seconds:8.1f} s  {merged_runs:4d} ngspice start at {args.merged_corner} alone "
                     f"(the batch spends about {share:.0f} s of one worker on a corner)")
    print("\n".join(lines))
    (out / "result.txt").write_text("\n".join(lines) + "\n")
    return 1 if problems or not math.isfinite(worst_difference) else 0


if __name__ == "__main__":
    sys.exit(main())
