"""Figures that the transient benches print in two signoff runs, side by side, against the tolerances of a bench change."""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saunter import ngspice  # noqa: E402

BENCHES = ("ramp", "slew", "settle", "cds")
CORNERS = ("tt", "ss_hot", "ff_cold")
# relative tolerance of each figure; the others are shown without one
TOLERANCES = {
    "ramp_mv": 0.001, "ramp_low_mv": 0.001, "ramp_high_mv": 0.001,
    "trim_code": 0.0,
    "rise_v_per_us": 0.02, "fall_v_per_us": 0.02, "slew_v_per_us": 0.02,
    "reset_settle_us": 0.02,
    "ktc_amplitude_uv": 0.01,
    "reset_kick_mv": 0.02,
}


class RunError(ValueError):
    pass


def printed_figures(log):
    """{name: [values in the order printed]} of a run log, read as saunter reads a bench's log."""
    try:
        return ngspice.read_log(pathlib.Path(log).read_text(), deck=log).every
    except OSError as error:
        raise RunError(f"{log}: {error.strerror}") from None
    except ngspice.DeckError as error:
        raise RunError(str(error)) from None


def change(before, after):
    """Relative change of after against before."""
    if before == 0:
        return 0.0 if after == 0 else float("inf")
    return (after - before) / abs(before)


def compare(before_run, after_run, benches=BENCHES, corners=CORNERS):
    """Rows (bench, figure, corner, before, after, change, tolerance, verdict), and whether every toleranced figure holds."""
    rows, held = [], True
    for bench in benches:
        for corner in corners:
            logs = [pathlib.Path(run) / "spec" / bench / corner / "run.log" for run in (before_run, after_run)]
            before, after = (printed_figures(log) for log in logs)
            for name in sorted(set(before) | set(after)):
                old, new = before.get(name, []), after.get(name, [])
                tolerance = TOLERANCES.get(name)
                for index in range(max(len(old), len(new))):
                    if index >= len(old) or index >= len(new):
                        verdict = "only one run" if tolerance is None else "missing"
                        held &= tolerance is None
                        rows.append((bench, name, corner, old[index] if index < len(old) else None,
                                     new[index] if index < len(new) else None, None, tolerance, verdict))
                        continue
                    relative = change(old[index], new[index])
                    verdict = "" if tolerance is None else "within" if abs(relative) <= tolerance else "outside"
                    held &= verdict != "outside"
                    rows.append((bench, name, corner, old[index], new[index], relative, tolerance, verdict))
    return rows, held


def table(rows):
    def number(value):
        return "" if value is None else f"{value:.7g}"

    def limit(tolerance):
        return "" if tolerance is None else "equal" if tolerance == 0 else f"{100 * tolerance:g} %"

    lines = ["| Bench | Figure | Corner | Before | After | Change | Tolerance | Verdict |",
             "|---|---|---|---:|---:|---:|---|---|"]
    for bench, name, corner, old, new, relative, tolerance, verdict in rows:
        shown = "" if relative is None else f"{100 * relative:+.3f} %"
        lines.append(f"| {bench} | {name} | {corner} | {number(old)} | {number(new)} | {shown} | {limit(tolerance)} | {verdict} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("before", type=pathlib.Path, help="signoff run folder of the old benches, such as build/signoff/headstage_sky130")
    parser.add_argument("after", type=pathlib.Path, help="signoff run folder of the new benches")
    parser.add_argument("--bench", action="append", help="a bench to compare (repeatable), by default ramp, slew, settle and cds")
    parser.add_argument("--corner", action="append", help="a corner to compare (repeatable), by default the three locked ones")
    args = parser.parse_args(argv)
    try:
        rows, held = compare(args.before, args.after, args.bench or BENCHES, args.corner or CORNERS)
    except RunError as error:
        print(f"compare_runs: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    if not held:
        print("compare_runs: a figure is outside its tolerance or missing", file=sys.stderr)
    return 0 if held else 1


if __name__ == "__main__":
    sys.exit(main())
