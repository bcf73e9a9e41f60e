"""Measure table and run ledger, in Markdown and CSV."""

import csv
import dataclasses
import math
import pathlib

from saunter import worst

LEDGER_FIELDS = ["run", "deck", "corner", "candidates", "seed", "status", "figures", "seconds", "problem"]


def _number(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "-"
    return f"{value:.5g}"


def _limit(row):
    parts = []
    if math.isfinite(row.minimum):
        parts.append(f"at least {row.minimum:g}")
    if math.isfinite(row.maximum):
        parts.append(f"at most {row.maximum:g}")
    return ", ".join(parts)


def _values(row, figures, place):
    return [value for value in figures.get(place, {}).get(row.figure.lower(), [])]


def _status(verdict):
    return f"{verdict.status} (stretch)" if verdict.stretch else verdict.status


def measure_rows(spec, figures, corners):
    """Rows by corner, each a dict, and the Monte Carlo rows apart, with their verdicts."""
    verdicts = {verdict.row: verdict for verdict in worst.reduce_all(spec.rows, figures, corners)}
    by_corner, by_sample = [], []
    for row in spec.rows:
        verdict = verdicts[row.name]
        if row.samples:
            places = worst.expected(row, corners)
            seeds = [int(place.rsplit(" ", 1)[1]) for place in places]
            values = [value for place in places for value in _values(row, figures, place)]
            by_sample.append({"row": row.name, "figure": row.figure, "statistic": row.statistic or "every sample",
                              "samples": row.samples, "seeds": f"{min(seeds)} to {max(seeds)}",
                              "value": verdict.worst, "least": min(values, default=math.nan),
                              "greatest": max(values, default=math.nan), "unit": row.unit, "limit": _limit(row),
                              "verdict": _status(verdict), "reason": verdict.reason})
            continue
        entry = {"row": row.name, "figure": row.figure, "unit": row.unit, "limit": _limit(row),
                 "worst": verdict.worst, "where": verdict.worst_at, "verdict": _status(verdict), "reason": verdict.reason,
                 "project": row.project, "places": {}}
        for place in worst.expected(row, corners):
            entry["places"][place] = worst.nearest(row, _values(row, figures, place))
        by_corner.append(entry)
    return by_corner, by_sample


def write_measure(folder, title, spec, figures, corners, problems=()):
    """measure.md and measure.csv in folder. Returns the verdicts."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    by_corner, by_sample = measure_rows(spec, figures, corners)

    with open(folder / "measure.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "figure", "place", "value", "unit", "limit", "verdict", "samples", "seeds"])
        for entry in by_corner:
            for place, value in entry["places"].items():
                writer.writerow([entry["row"], entry["figure"], place, _number(value), entry["unit"], entry["limit"],
                                 entry["verdict"], "", ""])
        for entry in by_sample:
            writer.writerow([entry["row"], entry["figure"], f"tt, {entry['statistic']}", _number(entry["value"]),
                             entry["unit"], entry["limit"], entry["verdict"], entry["samples"], entry["seeds"]])

    names = [corner.name for corner in corners]
    lines = [f"# {title}", "", "## Rows by corner", "",
             "| Row | Limit | Unit | " + " | ".join(names) + " | Worst | Where | Verdict |",
             "|---|---|---|" + "---|" * len(names) + "---|---|---|"]
    for entry in by_corner:
        cells = []
        for name in names:
            values = [(place, value) for place, value in entry["places"].items() if place.split()[0] == name]
            cells.append(" / ".join(_number(value) for _, value in values) if values else "")
        row = "project " if entry["project"] else ""
        lines.append(f"| {row}{entry['row']} | {entry['limit']} | {entry['unit']} | " + " | ".join(cells)
                     + f" | {_number(entry['worst'])} | {entry['where']} | {entry['verdict']} |")
    if any(len(entry["places"]) > len(names) for entry in by_corner):
        lines += ["", "A row that runs under several conditions shows one value for each, in the order of its places."]

    if by_sample:
        lines += ["", "## Monte Carlo rows", "",
                  "| Row | Statistic | Samples | Seeds | Value | Least | Greatest | Limit | Unit | Verdict |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for entry in by_sample:
            lines.append(f"| {entry['row']} | {entry['statistic']} | {entry['samples']} | {entry['seeds']} | "
                         f"{_number(entry['value'])} | {_number(entry['least'])} | {_number(entry['greatest'])} | "
                         f"{entry['limit']} | {entry['unit']} | {entry['verdict']} |")

    if spec.signoff_rows:
        lines += ["", "## Rows that signoff alone judges", "",
                  "These rows come from benches that run a command on signoff's extracted netlist, so saunter does "
                  "not measure them.", ""]
        lines += [f"- {row.name} ({row.figure}, bench command `{spec.commands[row.figure.split('.')[0]]}`)"
                  for row in spec.signoff_rows]

    failed = [entry for entry in by_corner + by_sample if entry["verdict"].startswith("failed")]
    if failed or problems:
        lines += ["", "## Problems", ""]
        lines += [f"- {entry['row']}: {entry['reason']}" for entry in failed]
        lines += [f"- {problem}" for problem in problems]
    (folder / "measure.md").write_text("\n".join(lines) + "\n")
    return worst.reduce_all(spec.rows, figures, corners)


def write_ledger(folder, ledger):
    """ledger.csv and ledger.md in folder, one line for every ngspice run, run or not."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # in the order of the plan, which the run folders' numbers keep
    entries = sorted((entry for entry in ledger if entry is not None), key=lambda entry: entry.deck)
    with open(folder / "ledger.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(LEDGER_FIELDS)
        for number, entry in enumerate(entries, 1):
            fields = dataclasses.asdict(entry)
            writer.writerow([number, *(f"{fields[name]:.2f}" if name == "seconds" else fields[name]
                                       for name in LEDGER_FIELDS[1:])])
    lines = ["# Run ledger", "", "| Run | Deck | Corner | Candidates | Seed | Status | Figures | Seconds | Problem |",
             "|---|---|---|---|---|---|---|---|---|"]
    for number, entry in enumerate(entries, 1):
        lines.append(f"| {number} | {entry.deck} | {entry.corner} | {entry.candidates} | {entry.seed} | {entry.status} | "
                     f"{entry.figures} | {entry.seconds:.1f} | {entry.problem} |")
    total = sum(entry.seconds for entry in entries)
    lines += ["", f"{len(entries)} runs, {total:.1f} s of ngspice time in all."]
    (folder / "ledger.md").write_text("\n".join(lines) + "\n")
