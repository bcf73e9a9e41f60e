"""saunter's command line."""

import argparse
import dataclasses
import json
import pathlib
import shutil
import subprocess
import sys
import time
import tomllib

from saunter import crossing, evaluate, gmid, kits, model, ngspice, render, report, search, spec
from saunter import sizes as sizing


class InputError(ValueError):
    pass


def design_folder(path, template=True):
    design = pathlib.Path(path)
    if not design.is_dir():
        raise InputError(f"design folder {design} not found")
    if template and not (design / f"{design.name}.sp.j2").is_file():
        raise InputError(f"design folder {design} has no template {design.name}.sp.j2")
    return design


def sizes_file(design, kit, name):
    """A sizes file of the design's kit folder, checked. render picks the kit's devices by that folder."""
    if pathlib.PurePath(name).name != name:
        raise InputError(f"--sizes {name}: give the name of a sizes file in {design / kit.name}, such as seed.toml")
    path = design / kit.name / name
    render.checked_sizes(design / f"{design.name}.sp.j2", path)
    return path


def _render(args):
    kit = kits.kit(args.kit)
    design = design_folder(args.design)
    sizes_file(design, kit, "sizes.toml")
    out = render.render_design(design, kit.name, args.out)
    print(f"wrote {out}")
    return 0


def _sim(args):
    # the committed sizes through signoff sim on the schematic, bench by bench
    kit = kits.kit(args.kit)
    design = design_folder(args.design)
    sizes_file(design, kit, "sizes.toml")
    config = pathlib.Path("signoff") / f"{design.name}_{kit.config_suffix}.toml"
    if not config.exists():
        print(f"saunter: no sign-off configuration {config} for kit {kit.name}", file=sys.stderr)
        return 2
    out = render.render_design(design, kit.name)
    print(f"wrote {out}")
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


def configuration(design, kit, needed, corners):
    """The design's sign-off configuration for a kit, once the files a command needs and its corners are found."""
    config = pathlib.Path("signoff") / f"{design.name}_{kit.config_suffix}.toml"
    for path in (config, *needed):
        if not path.is_file():
            raise spec.SpecError(f"{path} not found for kit {kit.name}")
    table = spec.load(config)
    # the models come from the kit asked for, so a configuration of another kit would be measured unseen
    if table.kit.name != kit.name:
        raise spec.SpecError(f"{config} is written for {table.kit.name}, not {kit.name}")
    unknown = sorted(set(corners or ()) - {corner.name for corner in table.corners})
    if unknown:
        raise spec.SpecError(f"no corner {', '.join(unknown)} in {config}")
    return table


def _measure(args):
    kit = kits.kit(args.kit)
    design = design_folder(args.design)
    sizes = sizes_file(design, kit, args.sizes)
    netlist = pathlib.Path(args.netlist) if args.netlist else None
    needed = (sizes,) + ((netlist,) if netlist else ())
    if args.crossing:
        table = configuration(design, kit, needed, None)
        every = crossing.corners(kit)
        unknown = sorted(set(args.corner or ()) - {corner.name for corner in every})
        if unknown:
            raise spec.SpecError(f"no crossing {', '.join(unknown)} for kit {kit.name}")
        # the crossings stand in for the locked corners; mismatch samples belong to tt, which is not one
        table = dataclasses.replace(table, corners=tuple(every))
        args.no_samples = True
    else:
        table = configuration(design, kit, needed, args.corner)
    corners = [corner for corner in table.corners if not args.corner or corner.name in args.corner]
    if netlist and args.wiring:
        raise spec.SpecError("--wiring adds an estimate to the template, and a fixed netlist has its own wiring")
    refusal = evaluate.unknown_benches(table, args.bench or ())
    if refusal:
        raise InputError(refusal)
    if args.workers < 1:
        raise InputError(f"--workers {args.workers}: at least 1")

    # the mismatch samples run at tt alone
    sampled = [row.name for row in table.rows if row.samples and (not args.bench or row.figure.split(".")[0] in args.bench)]
    if sampled and not args.no_samples and "tt" not in [corner.name for corner in corners]:
        print(f"saunter: the mismatch samples run at tt, which --corner leaves out, so {', '.join(sampled)} "
              f"{'is' if len(sampled) == 1 else 'are'} not measured; add --corner tt to measure {'it' if len(sampled) == 1 else 'them'}")
        args.no_samples = True

    folder = kit.name if args.sizes == "sizes.toml" else f"{kit.name}-{pathlib.Path(args.sizes).stem}"
    folder += "-wiring" if args.wiring else ""
    folder += "-netlist" if netlist else ""
    folder += "-crossing" if args.crossing else ""
    cell_lines = search.wiring_lines(design, kit.name, sizes) if args.wiring else ()
    if netlist:
        evaluate.fixed_netlist(netlist, design.name)
    evaluate.prepare(table, kit, design, sizes, [{}], benches=args.bench, corners=[corner.name for corner in corners],
                     samples=not args.no_samples, max_runs=args.max_runs, netlist=netlist)

    # every input is checked; only now is the last result replaced
    out = pathlib.Path(args.out) / design.name / folder
    if out.exists():
        shutil.rmtree(out)
    rendered = render.render_design(design, kit.name, out / f"{design.name}.spice", args.sizes)
    print(f"wrote {rendered}" + (f", and measures {netlist} in its place" if netlist else ""))

    ledger = []
    try:
        batch = evaluate.evaluate(table, kit, design, sizes, [{}], out / "runs", benches=args.bench,
                                  corners=[corner.name for corner in corners], samples=not args.no_samples,
                                  workers=args.workers, max_runs=args.max_runs, ledger=ledger, cell_lines=cell_lines,
                                  netlist=netlist, progress=lambda line: print(line, flush=True))
    finally:
        report.write_ledger(out, ledger)
        print(f"wrote {out / 'ledger.md'} and ledger.csv")
    outcome = batch.outcomes[0]
    rows = tuple(row for row in table.rows if (not args.bench or row.figure.split(".")[0] in args.bench)
                 and not (row.samples and args.no_samples))
    title = f"{design.name} on {kit.name}, {args.sizes}" + (", with the layout's wiring on IN" if args.wiring else "")
    title += f", on the netlist {netlist}" if netlist else ""
    title += ", at the crossings" if args.crossing else ""
    verdicts = report.write_measure(out, title, dataclasses.replace(table, rows=rows),
                                    outcome.figures, corners, outcome.problems)
    print(f"wrote {out / 'measure.md'} and measure.csv")
    for row in table.signoff_rows:
        print(f"not measured by saunter: {row.name}, whose bench {row.figure.split('.')[0]} is a signoff command")

    for verdict in verdicts:
        if not verdict.met:
            kind = "stretch" if verdict.stretch else "binding"
            print(f"{verdict.status} ({kind}): {verdict.row} {verdict.worst:.5g} at {verdict.worst_at or '-'} {verdict.reason}")
    for problem in outcome.problems:
        print(f"saunter: {problem}", file=sys.stderr)
    # misses are the design's, reported above; a figure that could not be read is the run's
    return 1 if outcome.problems or any(verdict.status == "failed" for verdict in verdicts) else 0


def _search(args):
    kit = kits.kit(args.kit)
    design = design_folder(args.design)
    seed_path = design / kit.name / "seed.toml"
    variables = pathlib.Path(args.variables) if args.variables else design / kit.name / "variables.toml"
    roles = render.design_roles(design / f"{design.name}.sp.j2")
    seed = render.checked_sizes(design / f"{design.name}.sp.j2", seed_path, roles=roles)
    table = configuration(design, kit, (seed_path, variables), args.corner)
    space = search.load_space(variables, seed,
                              overrides={"budget": args.budget, "population": args.population, "seed": args.seed},
                              check=lambda candidate: render.checked_candidate(seed, seed_path, candidate, roles))
    search.check_widths(space, design / kit.name / "gmid.toml")
    search.check_inputs(table, space, design, kit, seed_path)
    sampled = [row.name for row in table.rows if row.samples]
    if sampled and args.corner and "tt" not in args.corner:
        print(f"saunter: the winner's mismatch samples run at tt, which --corner leaves out, so {', '.join(sampled)} "
              "will not be measured")

    # every input is checked; only now is the last report replaced
    out = pathlib.Path(args.out) / design.name / kit.name
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    commit = search.commit_name()
    result = search.run(table, kit, design, space, seed_path, out, corners=args.corner,
                        progress=lambda line: print(line, flush=True))
    corners = [corner.name for corner in table.corners if not args.corner or corner.name in args.corner]
    verdicts = search.write_outputs(out, result, space, table, kit, design, render.load_sizes(seed_path), corners, commit)
    print(f"wrote {out}: report.md, front.csv, front.png, points.csv, ledger.md"
          + (", sizes.toml, headstage.spice, measure.md" if result.winner else ""))
    print(f"{len(result.points)} evaluations in {result.seconds:.0f} s, {sum(point.failed for point in result.points)} failed; "
          f"{result.stop}")
    if result.winner is None:
        print("saunter: no candidate met every binding row at every corner", file=sys.stderr)
        return 1
    winner = result.winner
    print(f"winner: point {winner.number}, {winner.objectives[0]:.4g} uA and {winner.objectives[1]:.4g} nV/rtHz at the worst corner")
    for verdict in verdicts:
        if not verdict.met:
            kind = "stretch" if verdict.stretch else "binding"
            print(f"{verdict.status} ({kind}): {verdict.row} {verdict.worst:.5g} at {verdict.worst_at or '-'} {verdict.reason}")
    return 1 if any(verdict.status == "failed" or (not verdict.stretch and not verdict.met) for verdict in verdicts) else 0


def _check_sizes(args):
    kit = kits.kit(args.kit)
    design = design_folder(args.design)
    path = pathlib.Path(args.file) if args.file else design / kit.name / "sizes.toml"
    table = sizing.load(path, kit, sizing.load_roles(sizing.roles_path(design)))
    if args.json:
        pathlib.Path(args.json).write_text(json.dumps(table))
        print(f"{path} passes the check of a sizes file on {kit.name}; wrote {args.json}")
    else:
        print(f"{path} passes the check of a sizes file on {kit.name}")
    return 0


def _model_params(args):
    kit = kits.kit(args.kit)
    design = pathlib.Path(args.design)
    table = configuration(design, kit, (), None)
    name = f"{design.name}_{kit.config_suffix}"
    values = pathlib.Path(args.values or f"build/signoff/{name}/spec/values.csv")
    out = pathlib.Path(args.out or f"views/{design.name}/{kit.name}/model.toml")
    run = f"{values} of signoff/{name}.toml at commit {args.commit or search.commit_name()}"
    try:
        model.write_params(kit.name, values, design / kit.name / "operating.sp",
                           [corner.name for corner in table.corners], out, run)
    except model.ModelError as error:
        print(f"saunter: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


def _model_bench(args):
    kit = kits.kit(args.kit)
    params = pathlib.Path(args.params or f"views/headstage/{kit.name}/model.toml")
    try:
        corner, header, netlist, folder = model.signoff_environment()
        figures = model.run_bench(kit.name, params, args.osdi, folder, header, netlist, corner)
    except model.ModelError as error:
        print(f"saunter: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _gmid(args):
    kit = kits.kit(args.kit)
    design = design_folder(args.design, template=False)
    gmid.read_plan(design, kit.name)
    folder = pathlib.Path(args.out) / "gmid" / design.name / kit.name
    if folder.exists():
        shutil.rmtree(folder)
    began = time.monotonic()
    progress = lambda line: print(line, flush=True)

    if not args.check:
        try:
            written = gmid.sweep(design, kit.name, folder, workers=args.workers, progress=progress)
        except gmid.TableError as error:
            print(f"saunter: {error}", file=sys.stderr)
            return 1
        for path in written:
            print(f"wrote {path} ({path.stat().st_size} bytes)")
        print(f"swept in {time.monotonic() - began:.1f} s")
        return 0

    try:
        results = gmid.check(design, kit.name, folder, workers=args.workers, progress=progress)
    except gmid.TableError as error:
        print(f"saunter: a table can't be read: {error}", file=sys.stderr)
        return 1
    print(gmid.check_report(results))
    failed = [row for row in results if not row.passed]
    print(f"{len(results) - len(failed)} of {len(results)} points within {gmid.TOLERANCE:.0%} on {kit.name}, "
          f"in {time.monotonic() - began:.1f} s")
    return 1 if failed else 0


class Parser(argparse.ArgumentParser):
    """Option errors as one line with exit 2, like every other refused input."""

    def error(self, message):
        self.exit(2, f"{self.prog}: {message} (--help lists the options)\n")


def main(argv=None):
    parser = Parser(prog="saunter", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True, parser_class=Parser)

    sim = commands.add_parser("sim", help="render a design's committed sizes and run its benches through signoff sim")
    sim.add_argument("design")
    sim.add_argument("--kit", default="sky130A")
    sim.add_argument("--corner", default="tt")
    sim.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    sim.set_defaults(run=_sim)

    draw = commands.add_parser("render", help="render a design's netlist from its template and sizes")
    draw.add_argument("design")
    draw.add_argument("--kit", default="sky130A")
    draw.add_argument("--out")
    draw.set_defaults(run=_render)

    measure = commands.add_parser("measure", help="measure a design's committed sizes at every locked corner")
    measure.add_argument("design")
    measure.add_argument("--kit", default="sky130A")
    measure.add_argument("--corner", action="append", help="measure only at this corner (repeatable)")
    measure.add_argument("--bench", action="append", help="run only this bench (repeatable)")
    measure.add_argument("--no-samples", action="store_true", help="leave out the mismatch samples")
    measure.add_argument("--workers", type=int, default=2)
    measure.add_argument("--max-runs", type=int, default=200, help="refuse a batch that needs more ngspice runs")
    measure.add_argument("--sizes", default="sizes.toml", help="sizes file in the design's kit folder, such as seed.toml")
    measure.add_argument("--wiring", action="store_true", help="add the budget's wiring on IN to the cell, as the search does")
    measure.add_argument("--netlist", help="measure this fixed netlist (an extracted cell) in place of the template")
    measure.add_argument("--crossing", action="store_true",
                         help="at the crossing study's corners (saunter.crossing) in place of the locked ones")
    measure.add_argument("--out", default="build/saunter")
    measure.set_defaults(run=_measure)

    find = commands.add_parser("search", help="size a design by NSGA-II over its variables file")
    find.add_argument("design")
    find.add_argument("--kit", default="sky130A")
    find.add_argument("--variables", help="variables file (default: the design's KIT/variables.toml)")
    find.add_argument("--budget", type=int, help="evaluations, in place of the variables file's budget")
    find.add_argument("--population", type=int, help="population, in place of the variables file's")
    find.add_argument("--seed", type=int, help="the search's seed, in place of the variables file's")
    find.add_argument("--corner", action="append", help="search at this corner only (repeatable)")
    find.add_argument("--out", default="build/saunter/search")
    find.set_defaults(run=_search)

    checked = commands.add_parser("check-sizes", help="check a sizes file against the design's roles and the kit")
    checked.add_argument("design")
    checked.add_argument("--kit", default="sky130A")
    checked.add_argument("--file", help="sizes file (default: the design's KIT/sizes.toml)")
    checked.add_argument("--json", help="write the checked sizes here as JSON, for the Magic generator")
    checked.set_defaults(run=_check_sizes)

    tables = commands.add_parser("gmid", help="sweep a design's gm/ID tables from the kit, or check them")
    tables.add_argument("design", nargs="?", default="designs/headstage")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--check", action="store_true", help="check the committed tables in fresh operating points")
    tables.add_argument("--workers", type=int, default=2)
    tables.add_argument("--out", default="build/saunter", help="where the runs go")
    tables.set_defaults(run=_gmid)

    parameters = commands.add_parser("model-params", help="write the Verilog-A model's parameters from a sign-off run")
    parameters.add_argument("design")
    parameters.add_argument("--kit", default="sky130A")
    parameters.add_argument("--values", help="signoff's spec/values.csv (default: the configuration's last run)")
    parameters.add_argument("--out", help="parameter file (default: views/DESIGN/KIT/model.toml)")
    parameters.add_argument("--commit", help="the commit the sign-off run was made on (default: the work tree's)")
    parameters.set_defaults(run=_model_params)

    bench = commands.add_parser("model-bench", help="the model beside the extracted cell, as a signoff command bench")
    bench.add_argument("--kit", default="sky130A")
    bench.add_argument("--params", help="parameter file (default: views/headstage/KIT/model.toml)")
    bench.add_argument("--osdi", default="build/views/headstage.osdi")
    bench.set_defaults(run=_model_bench)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (kits.KitError, spec.SpecError, evaluate.BudgetError, evaluate.InputError, render.VariableError,
            ngspice.MergeError, gmid.PlanError, search.SearchError, sizing.SizesError, InputError) as error:
        print(f"saunter: {error}", file=sys.stderr)
        return 2
