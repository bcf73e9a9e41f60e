"""NSGA-II search of a design's variables, every figure from saunter's batch ngspice runs.

Candidates are indices into each variable's list of values, so finger counts, grids and the layout's
rules hold by construction. The loop judges the cheap benches at every corner; the transients run
on the front's cheapest points that keep the noise margin, and the winner gets the mismatch samples.
"""

import collections
import csv
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import time
import tomllib

import numpy

from saunter import sizes as sizing
from saunter import evaluate, kits, ngspice, render, report, worst

LOOP_BENCHES = ("op", "ac", "loop", "noise", "leak", "offset")
OBJECTIVES = ("supply_current", "input_noise")
NOISE_ROW = "input_noise"
FAILED = 1e3
GENERATOR = "saunter search"


class SearchError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Variable:
    name: str
    values: tuple


@dataclasses.dataclass
class Space:
    path: pathlib.Path
    variables: list
    settings: dict
    seed_index: tuple
    margins: dict = dataclasses.field(default_factory=dict)
    widths: dict = dataclasses.field(default_factory=dict)

    def decode(self, index):
        return {variable.name: variable.values[int(position)] for variable, position in zip(self.variables, index)}


@dataclasses.dataclass
class Point:
    """One evaluated candidate: its variables, its loop figures and what the search made of them."""
    number: int
    generation: int
    candidate: dict
    figures: dict
    problems: list
    objectives: tuple = (FAILED, FAILED)
    violations: tuple = ()
    stretch: float = FAILED
    missed: tuple = ()

    @property
    def failed(self):
        return bool(self.problems)

    @property
    def feasible(self):
        return not self.failed and all(value <= 0 for value in self.violations)


SETTINGS = {"seed": int, "population": int, "neighbours": int, "budget": int, "workers": int, "noise_margin": float,
            "contenders": int, "rounds": int, "tie": float}


def _read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SearchError(f"{what} {path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SearchError(f"{what} {path} is not TOML: {error}") from None


def _values(path, name, entry):
    if not isinstance(entry, dict):
        raise SearchError(f"{path}: {name} must be a table of values or of least, most and step")
    if "values" in entry:
        if set(entry) != {"values"} or not isinstance(entry["values"], list) or not entry["values"]:
            raise SearchError(f"{path}: {name} takes values alone, as a list of at least one number")
        values = entry["values"]
    else:
        if not {"least", "most"} <= set(entry) or set(entry) - {"least", "most", "step"}:
            raise SearchError(f"{path}: {name} takes least, most and an optional step")
        least, most, step = entry["least"], entry["most"], entry.get("step", 1)
        numbers = (least, most, step)
        if any(isinstance(number, bool) or not isinstance(number, (int, float)) for number in numbers):
            raise SearchError(f"{path}: {name} has a bound or step that is not a number")
        if step <= 0 or most < least:
            raise SearchError(f"{path}: {name} runs from {least} to {most} in steps of {step}")
        count = int(math.floor((most - least) / step + 1e-9)) + 1
        whole = all(isinstance(number, int) for number in numbers)
        values = [least + k * step if whole else round(least + k * step, 6) for k in range(count)]
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"{path}: {name} = {value!r} is not a number")
    if len(set(values)) != len(values):
        raise SearchError(f"{path}: {name} lists a value twice")
    return tuple(values)


def _check_value(path, name, value, layout):
    """The layout's rules for one value: whole counts, the grid, multiples and allowed values."""
    key = name.rpartition(".")[2]
    if name.startswith("operating."):
        if value <= 0:
            raise SearchError(f"{path}: {name} = {value}: not above 0")
        return
    if key in ("fingers", "units"):
        if not isinstance(value, int) or value < 1:
            raise SearchError(f"{path}: {name} = {value}: not a whole number of at least 1")
    elif key in ("w", "l"):
        grid = layout["grid"]
        if value <= 0 or abs(value / grid - round(value / grid)) > 1e-6:
            raise SearchError(f"{path}: {name} = {value}: off the {grid * 1000:g} nm grid")
    multiple = layout.get("multiple", {}).get(name)
    if multiple and value % multiple:
        raise SearchError(f"{path}: {name} = {value}: not a multiple of {multiple}, which the layout draws")
    allowed = layout.get("allowed", {}).get(name)
    if allowed is not None and not any(abs(value - choice) < 1e-9 for choice in allowed):
        raise SearchError(f"{path}: {name} = {value}: the layout draws only {', '.join(f'{choice:g}' for choice in allowed)}")


def load_space(path, seed_sizes, root=".", overrides=None, check=None):
    """The variables of a search, checked against the seed's sizes and the layout's roles and rules.

    overrides replace settings of [search] (budget, population, seed) before they are checked.
    check, when given, takes a candidate ({name: value}) and raises SizesError where the seed with it
    put in is no buildable sizes file; every value of every variable goes through it.
    """
    path = pathlib.Path(path)
    data = _read_toml(path, "variables")
    for table in ("search", "widths", "layout", "variables"):
        if not isinstance(data.get(table), dict):
            raise SearchError(f"{path} has no [{table}] table")
    unknown = sorted(set(data) - {"search", "widths", "layout", "variables", "margins"})
    if unknown:
        raise SearchError(f"{path}: unknown table {', '.join(unknown)}")

    settings = {}
    for key, kind in SETTINGS.items():
        value = data["search"].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SearchError(f"{path}: search.{key} must be {'a whole number' if kind is int else 'a number'}, not {value!r}")
        settings[key] = kind(value)
    extra = sorted(set(data["search"]) - set(SETTINGS))
    if extra:
        raise SearchError(f"{path}: unknown setting search.{', search.'.join(extra)}")
    settings.update({key: value for key, value in (overrides or {}).items() if value is not None})
    if settings["population"] < 2 or settings["budget"] < settings["population"]:
        raise SearchError(f"{path}: the budget ({settings['budget']}) must hold one population ({settings['population']}) of at least 2")
    if not 0 <= settings["noise_margin"] < 1 or not 0 <= settings["tie"] < 1:
        raise SearchError(f"{path}: noise_margin and tie are fractions from 0 to 1")
    if settings["neighbours"] < 0:
        raise SearchError(f"{path}: search.neighbours must be 0 or more")
    if settings["contenders"] < 1 or settings["rounds"] < 1 or settings["workers"] < 1:
        raise SearchError(f"{path}: contenders, rounds and workers must be at least 1")

    layout = data["layout"]
    if not isinstance(layout.get("grid"), (int, float)) or layout["grid"] <= 0:
        raise SearchError(f"{path}: layout.grid must be a length in um")
    roles_path = pathlib.Path(root) / str(layout.get("roles", ""))
    try:
        plan = json.loads(roles_path.read_text())
        roles, kinds, not_drawn = plan["roles"], plan["kinds"], plan["not_drawn"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SearchError(f"{path}: the layout's roles {layout.get('roles')} can't be read: {error}") from None

    seed_values = render.variables(seed_sizes)
    variables = []
    for name, entry in data["variables"].items():
        section, _, key = name.partition(".")
        if section not in not_drawn:
            if section not in roles:
                raise SearchError(f"{path}: {name}: [{section}] is no role that the layout draws ({roles_path})")
            if key not in kinds.get(roles[section], ()):
                raise SearchError(f"{path}: {name}: {key} is no key that the layout draws for [{section}] ({roles_path})")
        if name not in seed_values:
            raise SearchError(f"{path}: {name} is not a design variable of the seed")
        if key == "w" and section in seed_sizes and seed_sizes[section].get("model") in data["widths"]:
            raise SearchError(f"{path}: {name} is a fixed finger width ([widths])")
        values = _values(path, name, entry)
        for value in values:
            _check_value(path, name, value, layout)
            if check is not None:
                try:
                    check({name: value})
                except sizing.SizesError as error:
                    raise SearchError(f"{path}: {name} = {value}: {error.reason}") from None
        if not any(abs(value - seed_values[name]) < 1e-9 for value in values):
            raise SearchError(f"{path}: the seed's {name} = {seed_values[name]} is not one of its values")
        variables.append(Variable(name, values))
    if not variables:
        raise SearchError(f"{path} names no variable")

    # the devices the search sizes keep their class's finger width
    for section in dict.fromkeys(variable.name.partition(".")[0] for variable in variables):
        table = seed_sizes.get(section, {})
        if table.get("model") in data["widths"] and "w" in table:
            width = data["widths"][table["model"]]
            if abs(table["w"] - width) > 1e-9:
                raise SearchError(f"{path}: the seed's {section}.w = {table['w']} is not the finger width {width} of {table['model']}")
    margins = data.get("margins", {})
    if not isinstance(margins, dict):
        raise SearchError(f"{path}: [margins] must be a table of rows")
    for name, margin in margins.items():
        if isinstance(margin, bool) or not isinstance(margin, (int, float)) or not margin >= 0:
            raise SearchError(f"{path}: margins.{name} = {margin!r} is not a margin of 0 or more in the row's unit")

    seed_index = tuple(next(position for position, value in enumerate(variable.values)
                            if abs(value - seed_values[variable.name]) < 1e-9) for variable in variables)
    return Space(path, variables, settings, seed_index, dict(margins), dict(data["widths"]))


def with_margins(spec, margins):
    """The specification with each named binding row's limits drawn in by its margin, for the search's verdicts."""
    names = {row.name: row for row in spec.rows}
    for name in margins:
        if name not in names or names[name].stretch:
            raise SearchError(f"margins.{name} is no binding row of the specification")
    rows = []
    for row in spec.rows:
        margin = margins.get(row.name, 0.0)
        if margin:
            row = dataclasses.replace(row, minimum=row.minimum + margin, maximum=row.maximum - margin)
        rows.append(row)
    return dataclasses.replace(spec, rows=tuple(rows))


def check_widths(space, tables_plan):
    """The [widths] of the variables file against the gm/ID plan's finger widths."""
    plan = _read_toml(tables_plan, "gm/ID plan")
    widths = {device["model"]: device["width"] for device in plan.get("device", [])}
    for model, width in space.widths.items():
        if model not in widths:
            raise SearchError(f"{space.path}: {model} has no gm/ID table ({tables_plan})")
        if abs(widths[model] - width) > 1e-9:
            raise SearchError(f"{space.path}: {model} is {width} um wide here and {widths[model]} um in {tables_plan}")


# verdicts

def violation(row, verdict):
    """How far a verdict lies beyond its row's limits, as a fraction of the limit: at most 0 when met."""
    if verdict.status == "failed":
        return FAILED
    sides = []
    if math.isfinite(row.minimum):
        sides.append((row.minimum - verdict.least) / (abs(row.minimum) or 1.0))
    if math.isfinite(row.maximum):
        sides.append((verdict.greatest - row.maximum) / (abs(row.maximum) or 1.0))
    return max(sides) if sides else FAILED


def loop_rows(spec, benches=LOOP_BENCHES):
    return [row for row in spec.rows if row.figure.split(".")[0] in benches and not row.samples]


def judge(point, spec, corners, benches=LOOP_BENCHES):
    """Objectives, constraint violations and the stretch score of a point from its loop figures."""
    rows = loop_rows(spec, benches)
    binding = [row for row in rows if not row.stretch]
    if point.failed:
        point.objectives = (FAILED, FAILED)
        point.violations = tuple(FAILED for _ in binding)
        point.stretch = FAILED
        point.missed = ("no figures",)
        return point
    verdicts = {row.name: worst.reduce(row, point.figures, corners) for row in rows}
    objectives = []
    for name in OBJECTIVES:
        verdict = verdicts.get(name)
        if verdict is None:
            raise SearchError(f"the objective {name} is no row of the loop's benches")
        objectives.append(verdict.greatest if verdict.status != "failed" else FAILED)
    point.objectives = tuple(objectives)
    point.violations = tuple(violation(row, verdicts[row.name]) for row in binding)
    point.missed = tuple(row.name for row in binding if verdicts[row.name].status != "met")
    point.stretch = sum(max(0.0, violation(row, verdicts[row.name])) for row in rows if row.stretch)
    return point


def front(points):
    """The points that no other feasible point beats on both objectives, by current."""
    feasible = sorted((point for point in points if point.feasible), key=lambda point: (point.objectives, point.number))
    chosen, best_noise = [], math.inf
    for point in feasible:
        if point.objectives[1] < best_noise:
            chosen.append(point)
            best_noise = point.objectives[1]
    return chosen


def contenders(points, noise_limit, margin, tie):
    """Feasible points with the noise margin, cheapest first; within a tie of current the stretch rows decide."""
    left = sorted((point for point in points if point.feasible and point.objectives[1] <= noise_limit * (1 - margin)),
                  key=lambda point: (point.objectives[0], point.number))
    ordered = []
    while left:
        bound = left[0].objectives[0] * (1 + tie)
        group = [point for point in left if point.objectives[0] <= bound]
        ordered += sorted(group, key=lambda point: (point.stretch, point.objectives[1], point.objectives[0], point.number))
        left = [point for point in left if point.objectives[0] > bound]
    return ordered


# the run

@dataclasses.dataclass
class Result:
    points: list
    front: list
    tried: list
    winner: object
    figures: dict
    generations: int
    stop: str
    seconds: float
    ledger: list
    load_seconds: dict
    samples: dict


def _algorithm(space):
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.operators.crossover.sbx import SBX
    from pymoo.operators.mutation.pm import PM
    from pymoo.operators.repair.rounding import RoundingRepair

    # The seed first, then its neighbours (one to three variables moved by one or two steps), and
    # the rest drawn over the whole space, all from the search's own seed. With random draws
    # alone, the seed stayed the one feasible point for two generations.
    random = numpy.random.default_rng(space.settings["seed"])
    highest = numpy.array([len(variable.values) - 1 for variable in space.variables])
    first = random.integers(0, highest + 1, size=(space.settings["population"], len(space.variables)))
    first[0] = space.seed_index
    taken = {tuple(space.seed_index)}
    for row in range(1, 1 + min(space.settings["neighbours"], space.settings["population"] - 1)):
        for _ in range(100):
            near = numpy.array(space.seed_index)
            for position in random.choice(len(near), size=min(len(near), int(random.integers(1, 4))), replace=False):
                near[position] = min(max(near[position] + random.choice([-2, -1, 1, 2]), 0), highest[position])
            if tuple(near) not in taken:
                break
        taken.add(tuple(near))
        first[row] = near
    return NSGA2(pop_size=space.settings["population"], sampling=first.astype(float),
                 crossover=SBX(prob=0.9, eta=15, vtype=float, repair=RoundingRepair()),
                 mutation=PM(eta=20, vtype=float, repair=RoundingRepair()),
                 eliminate_duplicates=True)


def _problem(space, constraints):
    from pymoo.core.problem import Problem

    highest = numpy.array([len(variable.values) - 1 for variable in space.variables], dtype=float)
    return Problem(n_var=len(space.variables), n_obj=len(OBJECTIVES), n_ieq_constr=constraints,
                   xl=numpy.zeros(len(space.variables)), xu=highest, vtype=int)


def first_population(space):
    """The index rows the search starts from, for a look without running ngspice."""
    algorithm = _algorithm(space)
    algorithm.setup(_problem(space, 1), seed=space.settings["seed"], termination=("n_gen", 1))
    return [tuple(int(value) for value in row) for row in numpy.rint(algorithm.ask().get("X"))]


def load_seconds(kit, corners, folder, executable="ngspice"):
    """Wall time of a deck that only loads a corner's models, once per corner."""
    found = {}
    for corner in corners:
        where = pathlib.Path(folder) / f"load_{corner.name}"
        where.mkdir(parents=True, exist_ok=True)
        deck = where / "load.sp"
        deck.write_text("\n".join([f"* model load alone at {corner.name}", kits.header(kit, corner, "").rstrip("\n"),
                                   "v1 a 0 1", "r1 a 0 1k", ".control", "op", "quit 0", ".endc", ".end", ""]))
        completed = ngspice.execute(deck, where, 1, executable, ngspice.TIMEOUT_SECONDS, kit.spiceinit_lines())
        problem = ngspice.exit_problem(completed)
        if problem:
            raise SearchError(f"the model load at {corner.name} failed: {problem}")
        found[corner.name] = completed.seconds
    return found


def wiring_lines(design, kit_name, seed_path):
    """The layout's wiring on IN that the schematic lacks, from the budget, as capacitors in the cell.

    C_F's wiring goes from IN to FB, and each trim unit adds its share from IN to its plate, so the
    schematic's trim code comes out as the extracted layout's.
    """
    budget_file = pathlib.Path(design) / kit_name / "budget.toml"
    feedback = _read_toml(budget_file, "budget").get("feedback", {})
    figures = {}
    for key in ("cf_wiring_ff", "trim_wiring_ff"):
        value = feedback.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise SearchError(f"{budget_file} gives no [feedback] {key} in fF")
        figures[key] = value
    bits = render.load_sizes(seed_path).get("trim", {}).get("bits", 0)
    lines = [f"Csaunter_wiring IN FB {figures['cf_wiring_ff']:g}f"] if figures["cf_wiring_ff"] else []
    if figures["trim_wiring_ff"]:
        lines += [f"Csaunter_plate{bit} IN plate{bit} {figures['trim_wiring_ff'] * 2 ** bit:g}f" for bit in range(bits)]
    netlist = render.render(pathlib.Path(design) / f"{pathlib.Path(design).name}.sp.j2", seed_path)
    for line in lines:
        for node in line.split()[1:3]:
            if not re.search(rf"(?<![\w\[\]]){re.escape(node)}(?![\w\[\]])", netlist):
                raise SearchError(f"the wiring estimate names {node}, which is no node of the cell")
    return [f"* the layout's wiring on IN, which the schematic lacks ({budget_file.name})"] + lines if lines else []


def check_inputs(spec, space, design, kit, seed_path):
    """What run would refuse on the way, so that a command can refuse it before it clears its folder."""
    missing = [name for name in LOOP_BENCHES if name not in spec.benches]
    if missing:
        raise SearchError(f"the configuration has no bench {', '.join(missing)}")
    if NOISE_ROW not in {row.name for row in spec.rows}:
        raise SearchError(f"the configuration has no row {NOISE_ROW}, the search's second objective")
    try:
        with_margins(spec, space.margins)
    except SearchError as error:
        raise SearchError(f"{space.path}: {error}") from None
    wiring_lines(design, kit.name, seed_path)


def run(spec, kit, design, space, seed_path, folder, corners=None, progress=print, executable="ngspice"):
    """The whole search: loop, contenders' transients and the winner's mismatch samples.

    Every other size comes from seed_path, the sizes file of the seed.
    """
    from pymoo.core.evaluator import Evaluator
    from pymoo.problems.static import StaticProblem

    began = time.monotonic()
    kit = kits.kit(kit) if isinstance(kit, str) else kit
    settings = space.settings
    corners = [corner for corner in spec.corners if corners is None or corner.name in corners]
    if not corners:
        raise SearchError("no corner to search at")
    names = [corner.name for corner in corners]
    missing = [name for name in (*LOOP_BENCHES,) if name not in spec.benches]
    if missing:
        raise SearchError(f"the configuration has no bench {', '.join(missing)}")
    final_benches = [name for name in spec.benches if name not in LOOP_BENCHES]
    noise_row = spec.row(NOISE_ROW)
    measured = spec
    spec = with_margins(spec, space.margins)
    binding = [row for row in loop_rows(spec) if not row.stretch]

    cell_lines = wiring_lines(design, kit.name, seed_path)

    folder = pathlib.Path(folder)
    ledger = []
    loads = load_seconds(kit, corners, folder / "runs" / "load", executable)
    progress("model load alone: " + ", ".join(f"{name} {seconds:.2f} s" for name, seconds in loads.items()))

    def batch(candidates, label, benches, samples=False, where=names):
        return evaluate.evaluate(measured, kit, design, seed_path, candidates, folder / "runs" / label, benches=benches,
                                 corners=where, samples=samples, workers=settings["workers"], ledger=ledger,
                                 progress=lambda line: None, executable=executable, cell_lines=cell_lines)

    # loop
    algorithm = _algorithm(space)
    algorithm.setup(_problem(space, len(binding)), seed=settings["seed"], termination=("n_gen", 10 ** 9))
    archive, points = {}, []
    generation, idle, stop = 0, 0, ""
    while True:
        offspring = algorithm.ask()
        rows = [tuple(int(value) for value in row) for row in numpy.rint(offspring.get("X"))]
        fresh = list(dict.fromkeys(row for row in rows if row not in archive))
        if len(points) + len(fresh) > settings["budget"]:
            stop = f"the next generation's {len(fresh)} new candidates would pass the budget of {settings['budget']}"
            break
        generation += 1
        if fresh:
            idle = 0
            progress(f"generation {generation}: {len(fresh)} new candidates")
            outcomes = batch([space.decode(row) for row in fresh], f"generation_{generation:03d}", LOOP_BENCHES).outcomes
            for row, outcome in zip(fresh, outcomes):
                point = Point(len(points) + 1, generation, space.decode(row), outcome.figures, list(outcome.problems))
                archive[row] = judge(point, spec, corners)
                points.append(point)
        else:
            idle += 1
            if idle >= 5:
                stop = "five generations in a row brought no new candidate"
                break
        judged = [archive[row] for row in rows]
        Evaluator().eval(StaticProblem(algorithm.problem, F=numpy.array([point.objectives for point in judged]),
                                       G=numpy.array([point.violations for point in judged])), offspring)
        algorithm.tell(infills=offspring)
        best = front(points)
        failed = sum(point.failed for point in points)
        cheapest = f", cheapest feasible {best[0].objectives[0]:.4g} uA at {best[0].objectives[1]:.4g} nV/rtHz" if best else ""
        progress(f"generation {generation}: {len(points)} of {settings['budget']} evaluations, {failed} failed, "
                 f"{sum(point.feasible for point in points)} feasible, front of {len(best)}{cheapest}")
        if len(points) >= settings["budget"]:
            stop = f"the budget of {settings['budget']} evaluations is spent"
            break

    # contenders' transients, a few at a time, cheapest first
    order = contenders(points, noise_row.maximum, settings["noise_margin"], settings["tie"])
    tried, winner, winning = [], None, {}
    for round_number in range(settings["rounds"]):
        chunk = order[round_number * settings["contenders"]:(round_number + 1) * settings["contenders"]]
        if not chunk or not final_benches:
            break
        progress(f"contenders round {round_number + 1}: transients of points {', '.join(str(point.number) for point in chunk)}")
        outcomes = batch([point.candidate for point in chunk], f"contenders_{round_number + 1}", final_benches).outcomes
        for point, outcome in zip(chunk, outcomes):
            figures = _joined(point.figures, outcome.figures)
            judged = worst.reduce_all([row for row in spec.rows if not row.samples], figures, corners)
            missed = [verdict.row for verdict in judged if not verdict.stretch and not verdict.met]
            tried.append((point, missed, list(outcome.problems)))
            if winner is None and not missed and not outcome.problems:
                winner, winning = point, figures
        if winner is not None:
            break

    # the winner's mismatch samples
    samples = {}
    if winner is not None and "tt" in names and any(row.samples for row in spec.rows):
        sample_benches = sorted({row.figure.split(".")[0] for row in spec.rows if row.samples})
        outcome = batch([winner.candidate], "samples", sample_benches, samples=True, where=["tt"]).outcomes[0]
        samples = {place: figures for place, figures in outcome.figures.items() if "sample" in place}
        winning = _joined(winning, samples)
        if outcome.problems:
            progress("samples: " + "; ".join(outcome.problems[:3]))
    return Result(points, front(points), tried, winner, winning, generation, stop, time.monotonic() - began, ledger,
                  loads, samples)


def _joined(first, second):
    joined = {place: dict(figures) for place, figures in first.items()}
    for place, figures in second.items():
        joined.setdefault(place, {}).update(figures)
    return joined


# outputs

def commit_name(root="."):
    """The commit the run was made at, marked when the tree has changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head.stdout.strip() + (" with changes" if dirty.stdout.strip() else "")


def winner_sizes(seed_sizes, winner):
    return render.with_candidate(seed_sizes, winner.candidate)


def write_points(path, space, points, chosen, winner):
    """Points as CSV: number, generation, objectives, feasibility, stretch score and every variable."""
    names = [variable.name for variable in space.variables]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "generation", "supply_ua", "input_noise_nv", "feasible", "stretch_score", "winner",
                         "missed", *names])
        for point in chosen:
            writer.writerow([point.number, point.generation, f"{point.objectives[0]:.6g}", f"{point.objectives[1]:.6g}",
                             "yes" if point.feasible else "no", f"{point.stretch:.4g}", "yes" if point is winner else "",
                             " ".join(point.missed) if not point.failed else "failed",
                             *(point.candidate[name] for name in names)])


def plot(path, result, noise_limit, margin, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 4.2), dpi=100)
    feasible = [point for point in result.points if point.feasible]
    other = [point for point in result.points if not point.feasible and not point.failed]
    axes.scatter([point.objectives[0] for point in other], [point.objectives[1] for point in other], s=10, marker="x",
                 color="0.75", label="misses a binding row")
    axes.scatter([point.objectives[0] for point in feasible], [point.objectives[1] for point in feasible], s=12,
                 color="0.45", label="meets the loop's binding rows")
    axes.step([point.objectives[0] for point in result.front], [point.objectives[1] for point in result.front],
              where="post", color="tab:blue", marker="o", markersize=4, label="Pareto front")
    seed = result.points[0]
    if not seed.failed:
        axes.scatter([seed.objectives[0]], [seed.objectives[1]], s=60, marker="s", facecolors="none",
                     edgecolors="tab:green", label="hand seed")
    if result.winner is not None:
        axes.scatter([result.winner.objectives[0]], [result.winner.objectives[1]], s=120, marker="*", color="tab:red",
                     label="winner")
    axes.axhline(noise_limit, color="tab:red", linewidth=0.8)
    axes.axhline(noise_limit * (1 - margin), color="tab:red", linewidth=0.8, linestyle="--")
    # far misses would squeeze the front into a corner of the plot
    shown = [point.objectives for point in result.points if not point.failed]
    if shown:
        least = min(objectives[1] for objectives in shown)
        axes.set_ylim(0.95 * min(least, noise_limit * (1 - margin)), 1.5 * noise_limit)
    axes.set_xlabel("supply current, worst corner (uA)")
    axes.set_ylabel("input noise at 10 kHz, worst corner (nV/rtHz)")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def benchmark(result):
    """Evaluations, wall time, evaluations per minute and the share of ngspice time spent loading models.

    The load of a run is the time of a deck that only loads its corner's models.
    """
    ngspice_seconds = sum(entry.seconds for entry in result.ledger)
    loading = sum(result.load_seconds[entry.corner] for entry in result.ledger)
    return {"evaluations": len(result.points), "seconds": result.seconds,
            "per_minute": len(result.points) * 60 / result.seconds if result.seconds else math.nan,
            "runs": len(result.ledger), "ngspice_seconds": ngspice_seconds,
            "load_share": loading / ngspice_seconds if ngspice_seconds else math.nan}


def write_report(folder, result, space, title, commit, noise_limit, corners):
    """report.md: what was run, how many evaluations, which failed and why, and the choice of winner."""
    points = result.points
    failed = [point for point in points if point.failed]
    reasons = collections.Counter(problem[:160] for point in failed for problem in point.problems[:1])
    missed = collections.Counter(name for point in points if not point.failed for name in point.missed)
    speed = benchmark(result)
    settings = space.settings
    lines = [f"# {title}", "",
             f"Made by `{GENERATOR}` at commit {commit}, seed {settings['seed']}, population {settings['population']}, "
             f"budget {settings['budget']} evaluations, {settings['workers']} workers, at {', '.join(corners)}, on the "
             f"variables of {os.path.relpath(space.path)}."
             + "".join(f" The schematic must clear {name} by {margin:g} beyond its limit." for name, margin in space.margins.items()),
             "",
             "| Figure | Value |", "|---|---|",
             f"| generations | {result.generations} |",
             f"| evaluations | {len(points)} |",
             f"| failed evaluations | {len(failed)} |",
             f"| feasible on the loop's binding rows | {sum(point.feasible for point in points)} |",
             f"| points on the front | {len(result.front)} |",
             f"| why the loop stopped | {result.stop} |",
             f"| ngspice runs | {speed['runs']} |",
             f"| wall time | {speed['seconds']:.0f} s |",
             f"| evaluations per minute | {speed['per_minute']:.1f} |",
             f"| ngspice time in all runs | {speed['ngspice_seconds']:.0f} s |",
             f"| share of ngspice time loading models | {speed['load_share']:.0%} |",
             f"| model load alone | {', '.join(f'{name} {seconds:.2f} s' for name, seconds in result.load_seconds.items())} |",
             ""]
    if failed:
        lines += ["## Failed evaluations", "", "| Count | First problem |", "|---|---|"]
        lines += [f"| {count} | {reason} |" for reason, count in reasons.most_common()]
        lines.append("")
    if missed:
        lines += ["## Binding rows missed in the loop", "", "| Row | Evaluations that missed it |", "|---|---|"]
        lines += [f"| {name} | {count} |" for name, count in missed.most_common()]
        lines.append("")
    lines += ["## Contenders", "",
              f"Feasible points with input noise at most {noise_limit * (1 - settings['noise_margin']):g} nV/rtHz "
              f"({settings['noise_margin']:.0%} under the limit), cheapest first, ran the remaining benches at the same corners.", ""]
    if result.tried:
        lines += ["| Point | Supply (uA) | Noise (nV/rtHz) | Stretch score | Binding rows missed |", "|---|---|---|---|---|"]
        for point, missed_rows, problems in result.tried:
            said = ", ".join(missed_rows) or ("none" if not problems else "")
            said += ("; " if said else "") + "; ".join(problems[:2]) if problems else ""
            lines.append(f"| {point.number} | {point.objectives[0]:.4g} | {point.objectives[1]:.4g} | {point.stretch:.3g} | {said} |")
    else:
        lines.append("No point met the loop's binding rows with the noise margin.")
    lines.append("")
    if result.winner is None:
        lines += ["## Winner", "", "None: no contender met every binding row at every corner.", ""]
    else:
        seed = points[0]
        lines += ["## Winner", "",
                  f"Point {result.winner.number} of generation {result.winner.generation}, against the hand seed (point 1).", "",
                  "| Variable | Seed | Winner |", "|---|---|---|"]
        lines += [f"| {variable.name} | {seed.candidate[variable.name]} | {result.winner.candidate[variable.name]} |"
                  for variable in space.variables]
        lines += ["", f"| Objective | Seed | Winner |", "|---|---|---|"]
        lines += [f"| {name} | {seed.objectives[index]:.4g} | {result.winner.objectives[index]:.4g} |"
                  for index, name in enumerate(OBJECTIVES)]
        lines.append("")
    (pathlib.Path(folder) / "report.md").write_text("\n".join(lines))


def write_outputs(folder, result, space, spec, kit, design, seed_sizes, corners, commit):
    """Every output of a search in folder; returns the winner's verdicts (empty without a winner)."""
    folder = pathlib.Path(folder)
    design = pathlib.Path(design)
    # the template imports the device lines of the kit that names the sizes file's folder
    if folder.name != kit.name:
        raise SearchError(f"the outputs must go to a folder named {kit.name}, not {folder}")
    noise_limit = spec.row(NOISE_ROW).maximum
    title = f"Search of the {design.name} on {kit.name}"
    report.write_ledger(folder, result.ledger)
    write_points(folder / "points.csv", space, result.points, result.points, result.winner)
    write_points(folder / "front.csv", space, result.front, result.front, result.winner)
    plot(folder / "front.png", result, noise_limit, space.settings["noise_margin"],
         f"{design.name} on {kit.name}, seed {space.settings['seed']}, {len(result.points)} evaluations, {commit}")
    write_report(folder, result, space, title, commit, noise_limit, corners)
    if result.winner is None:
        return []
    sizes = winner_sizes(seed_sizes, result.winner)
    header = (f"Sizes of the {design.name} on {kit.name}. Generated by {GENERATOR} (point {result.winner.number}, "
              f"seed {space.settings['seed']}, {len(result.points)} evaluations) at commit {commit}; do not edit.")
    (folder / "sizes.toml").write_text(render.sizes_text(header, sizes))
    netlist = render.render_design(design, kit.name, folder / f"{design.name}.spice", sizes=(folder / "sizes.toml").resolve())
    corner_list = [corner for corner in spec.corners if corner.name in corners]
    rows = tuple(row for row in spec.rows if not row.samples or result.samples)
    return report.write_measure(folder, f"{design.name} on {kit.name}, search winner (point {result.winner.number}), "
                                f"schematic with the layout's IN to FB wiring", dataclasses.replace(spec, rows=rows),
                                result.figures, corner_list)
