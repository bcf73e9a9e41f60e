"""The crossing study: every bench of a kit's configuration on the extracted headstage at the crossings.

For each kit it builds the layout and the rendered netlist (make), extracts the cell with
`signoff run --only pex`, runs every deck bench at the four crossings of saunter.crossing with
saunter's own evaluation (one run folder a worker, one thread a run, two workers, no mismatch
samples), runs the model bench with parameters taken from the same crossing's figures, checks
that OUT lies inside the declared swing at every operating point, and writes doc/crossing/KIT.md.

    python scripts/crossing_study.py [--kit sky130A] [--kit ihp-sg13g2] [--workers 2]
"""

import argparse
import dataclasses
import math
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunter import crossing, evaluate, kits, model, report, search, spec  # noqa: E402

GENERATOR = "scripts/crossing_study.py"
DESIGN = pathlib.Path("designs/headstage")
KITS = ("sky130A", "ihp-sg13g2")


def run(command):
    print("$ " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def extracted(kit, folder):
    """The cell extracted by signoff from the layout just built."""
    config = f"signoff/headstage_{kit.config_suffix}.toml"
    out = folder / "signoff"
    run(["signoff", "run", config, "--only", "pex", "--out", str(out), "-j", "2"])
    netlist = out / "netlists" / "headstage.spice"
    if not netlist.is_file():
        raise SystemExit(f"crossing_study: signoff gave no extracted netlist {netlist}")
    return netlist


def by_corner(figures, corner):
    """Every figure of every place of one corner, each bench's conditions together."""
    gathered = {}
    for place, table in figures.items():
        if place.split()[0] != corner:
            continue
        for name, values in table.items():
            gathered.setdefault(name, []).extend(values)
    return gathered


def model_row(kit, table, figures, corner, netlist, folder):
    """The model bench at a crossing, with parameters from the crossing's own figures."""
    wanted = {"ramp": "ramp.ramp_mv", "trim_code": "ramp.trim_code", "dc_gain": "ac.dc_gain_db",
              "unity_gain_bandwidth": "ac.ugbw_mhz", "supply_current": "op.supply_ua"}
    missing = [figure for figure in wanted.values() if not figures.get(figure)]
    if missing:
        return None, f"no {', '.join(missing)}"
    values = {row: figures[figure][-1] for row, figure in wanted.items()}
    operating_path = DESIGN / kit.name / "operating.sp"
    try:
        parameters = model.parameters(values, model.read_operating(operating_path))
    except model.ModelError as error:
        return None, str(error)
    where = folder / "model" / corner.name
    where.mkdir(parents=True, exist_ok=True)
    params = where / "model.toml"
    params.write_text(model.params_text(kit.name, f"the crossing {corner.name} of this study", {corner.name: parameters}))
    header = where / "header.spice"
    header.write_text(kits.header(kit, corner, table.options) + f".param vdd={corner.vdd!r}\n"
                      + "".join(f'.include "{(ROOT / include).resolve()}"\n' for include in table.includes))
    try:
        result = model.run_bench(kit.name, params, ROOT / "build" / "views" / "headstage.osdi", where, header, netlist,
                                 corner.name, root=ROOT)
    except model.ModelError as error:
        return None, str(error)
    return result["ramp_error_pct"], ""


def study(kit_name, out, workers):
    # the commit is named before anything is written, since the other kit's study may write its table meanwhile
    commit = search.commit_name(ROOT)
    kit = kits.kit(kit_name)
    folder = out / kit.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlist = extracted(kit, folder)

    config = ROOT / "signoff" / f"headstage_{kit.config_suffix}.toml"
    table = spec.load(config)
    corners = crossing.corners(kit)
    rows = tuple(row for row in table.rows if not row.samples)
    table = dataclasses.replace(table, corners=tuple(corners), rows=rows)
    ledger = []
    batch = evaluate.evaluate(table, kit, ROOT / DESIGN, ROOT / DESIGN / kit.name / "sizes.toml", [{}], folder / "runs",
                              corners=[corner.name for corner in corners], samples=False, workers=workers,
                              ledger=ledger, netlist=netlist, progress=lambda line: print(line, flush=True))
    report.write_ledger(folder, ledger)
    outcome = batch.outcomes[0]
    verdicts = report.write_measure(folder, f"headstage on {kit.name} at the crossings", table, outcome.figures, corners,
                                    outcome.problems)
    by_corner_rows, _ = report.measure_rows(table, outcome.figures, corners)

    operating = model.read_operating(DESIGN / kit.name / "operating.sp")
    vcm = operating.get("vcm")
    checks, models = {}, {}
    for corner in corners:
        figures = by_corner(outcome.figures, corner.name)
        try:
            outside = crossing.outside_swing(figures, vcm, operating["swing_low"], operating["swing_high"])
            checks[corner.name] = ("inside" if not outside else
                                   "outside: " + ", ".join(f"{name} {volts:.3f} V" for name, volts in outside))
        except ValueError as error:
            checks[corner.name] = f"not read: {error}"
        models[corner.name] = model_row(kit, table, figures, corner, netlist, folder)

    seconds = sum(entry.seconds for entry in ledger)
    write_doc(kit, commit, corners, by_corner_rows, verdicts, checks, models, outcome.problems, len(ledger), seconds,
              workers)
    # an operating point outside the swing or not read, and a model bench that did not run, fail the study
    failed = [f"{kit.name} {name}: OUT {said}" for name, said in checks.items() if said != "inside"]
    failed += [f"{kit.name} {name}: model bench not run: {why}" for name, (value, why) in models.items() if value is None]
    return outcome.problems + failed


def write_doc(kit, commit, corners, rows, verdicts, checks, models, problems, runs, seconds, workers):
    names = [corner.name for corner in corners]
    lines = [f"# Crossing study, headstage on {kit.name}", "",
             f"Generated by `python {GENERATOR} --kit {kit.name}` at commit {commit}; do not edit. "
             f"The extracted cell is signoff's (`signoff run --only pex`) of the layout built at that commit. "
             f"saunter's own evaluation ran {runs} ngspice runs, {seconds:.0f} s of ngspice time, with {workers} workers, "
             "one thread a run, and no mismatch samples.", "",
             "| Crossing | Process | Supply (V) | Temperature (C) | R | C |", "|---|---|---|---|---|---|"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} | {corner.res} | {corner.cap} |"
              for corner in corners]
    lines += ["", "## Rows", "",
              "A row judged under conditions (the leakage rows' temperatures) shows one value for each.", "",
              "| Row | Limit | Unit | " + " | ".join(names) + " | Worst | Verdict |",
              "|---|---|---|" + "---|" * len(names) + "---|---|"]
    for entry in rows:
        cells = []
        for name in names:
            values = [value for place, value in entry["places"].items() if place.split()[0] == name]
            cells.append(" / ".join(_number(value) for value in values))
        kind = "project " if entry["project"] else ""
        lines.append(f"| {kind}{entry['row']} | {entry['limit']} | {entry['unit']} | " + " | ".join(cells)
                     + f" | {_number(entry['worst'])} | {entry['verdict']} |")
    errors = [value for value, _ in models.values() if value is not None]
    model_cells = [(_number(value) if value is not None else f"not run: {why}") for value, why in models.values()]
    verdict = ("met" if errors and len(errors) == len(models) and max(errors) <= 2.0 else
               "missed" if errors and max(errors) > 2.0 else "not measured at every crossing")
    lines.append("| project model_ramp_error | at most 2 | % | " + " | ".join(model_cells)
                 + f" | {_number(max(errors)) if errors else '-'} | {verdict} |")
    lines += ["", "The model row runs the model bench of saunter model-bench at each crossing, with the model's "
              "parameters taken from that crossing's own ramp, trim code, gain, bandwidth and supply current.", "",
              "## OUT at the operating points", "",
              "OUT at the operating point of the op, ac, ktc, leak, offset, loop and noise benches, against the declared "
              "swing.", "", "| Crossing | OUT |", "|---|---|"]
    lines += [f"| {name} | {checks[name]} |" for name in names]
    if problems:
        lines += ["", "## Problems", ""] + [f"- {problem}" for problem in problems]
    missed = [verdict.row for verdict in verdicts if not verdict.met]
    lines += ["", "Rows not met at some crossing: " + (", ".join(missed) if missed else "none") + "."]
    path = ROOT / "doc" / "crossing" / f"{kit.name}.md"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote {path}")


def _number(value):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "-"
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--kit", action="append", choices=KITS, help="the kit to study (repeatable; default both)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--out", default="build/crossing")
    args = parser.parse_args()
    os.chdir(ROOT)
    run(["make", "render", "layout", "model"])
    problems = []
    for name in args.kit or KITS:
        problems += study(name, ROOT / args.out, args.workers)
    for problem in problems:
        print(f"crossing_study: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
