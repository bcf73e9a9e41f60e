"""ngspice seconds of each bench and place in a signoff run folder, as a Markdown table."""

import argparse
import collections
import pathlib
import re
import sys

SAMPLE = re.compile(r"^(\w+)_sample_\d+$")
CONDITION = re.compile(r"^(\w+?)_(temp|vdd)_[\w.-]+$")


class RunError(ValueError):
    pass


def run_seconds(folder):
    """Seconds of one run: from its command file, written at the start, to its last log line.

    signoff writes NAME.log.cmd before it starts a run and NAME.log line by line as it goes.
    """
    commands = sorted(folder.glob("*.log.cmd"))
    if len(commands) != 1:
        raise RunError(f"{folder}: {len(commands)} command files, where one was expected")
    log = commands[0].with_suffix("")
    if not log.is_file():
        raise RunError(f"{folder}: {commands[0].name} has no {log.name}, so the run did not end")
    return log.stat().st_mtime - commands[0].stat().st_mtime


def bench_times(run_folder):
    """{bench: {place: (seconds, runs)}}, with a corner's mismatch samples as one place and its conditions in it."""
    spec = pathlib.Path(run_folder) / "spec"
    if not spec.is_dir():
        raise RunError(f"{spec}: no such folder, so there is no signoff run to read")
    times = collections.defaultdict(lambda: collections.defaultdict(lambda: [0.0, 0]))
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for place in sorted(path for path in bench.iterdir() if path.is_dir()):
            sample = SAMPLE.match(place.name)
            condition = CONDITION.match(place.name)
            key = f"{sample.group(1)} samples" if sample else condition.group(1) if condition else place.name
            entry = times[bench.name][key]
            entry[0] += run_seconds(place)
            entry[1] += 1
    if not times:
        raise RunError(f"{spec}: no bench runs")
    return {bench: {place: tuple(entry) for place, entry in places.items()} for bench, places in times.items()}


def table(times):
    """Benches by place, slowest bench first, with each bench's total and its share."""
    places = []
    for bench_places in times.values():
        places += [place for place in bench_places if place not in places]
    totals = {bench: sum(seconds for seconds, _ in bench_places.values()) for bench, bench_places in times.items()}
    everything = sum(totals.values())
    lines = ["| Bench | " + " | ".join(places) + " | Total (s) | Share |",
             "|---|" + "---:|" * (len(places) + 2)]
    for bench in sorted(times, key=lambda name: -totals[name]):
        cells = []
        for place in places:
            seconds, runs = times[bench].get(place, (None, 0))
            cells.append("" if seconds is None else f"{seconds:.0f}" + (f" ({runs} runs)" if runs > 1 else ""))
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {totals[bench]:.0f} | {100 * totals[bench] / everything:.0f} % |")
    lines.append("| all | " + " | ".join("" for _ in places) + f" | {everything:.0f} | 100 % |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", type=pathlib.Path, help="a signoff run folder, such as build/signoff/headstage_sky130")
    args = parser.parse_args(argv)
    try:
        print(table(bench_times(args.run_folder)))
    except (OSError, RunError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
