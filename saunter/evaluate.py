"""Batch evaluation: the candidates of a batch stepped by alterparam in one ngspice run per bench and corner."""

import concurrent.futures
import dataclasses
import pathlib
import re
import threading

from saunter import kits, ngspice, render, worst

MARK = "saunter:"
MARKER = re.compile(r"^saunter: (begin|end) candidate=(\d+) bench=(\S+) place=(.*)$")
TEMPERATURE = "saunter_temp"


class BudgetError(RuntimeError):
    pass


class InputError(ValueError):
    pass


@dataclasses.dataclass
class Run:
    """One ngspice process: a corner, the benches merged into its deck, and where each runs."""
    label: str
    corner: object
    benches: list
    places: dict
    seed: int = 1
    mismatch: bool = False
    candidates: tuple = (0,)


@dataclasses.dataclass
class Outcome:
    """One candidate's figures by place, {place: {"bench.figure": [values]}}, and what went wrong."""
    figures: dict = dataclasses.field(default_factory=dict)
    problems: list = dataclasses.field(default_factory=list)

    @property
    def failed(self):
        return bool(self.problems)


@dataclasses.dataclass
class Entry:
    """A line of the run ledger."""
    deck: str
    corner: str
    candidates: int
    seed: int
    status: str
    figures: int
    seconds: float
    problem: str = ""


@dataclasses.dataclass
class Batch:
    outcomes: list
    ledger: list


def bench_places(spec, bench):
    """The conditions a bench runs under at each corner: one per `at` combination of its rows."""
    conditions = []
    rows = [row for row in spec.rows if row.figure.split(".")[0] == bench and not row.samples]
    for row in rows or [None]:
        for condition in (row.conditions() if row else [{}]):
            if condition not in conditions:
                conditions.append(condition)
    return conditions


def geometry_groups(sizes, candidates):
    """Candidates by their widths and lengths, which a deck holds as numbers, in order of first use."""
    groups = {}
    for index, candidate in enumerate(candidates):
        values = render.variables(render.with_candidate(sizes, candidate))
        key = tuple(sorted((name, value) for name, value in values.items() if render.geometry(name)))
        groups.setdefault(key, []).append(index)
    return [tuple(indices) for indices in groups.values()]


def plan(spec, benches, corners, samples=True, merged=(), groups=((0,),)):
    """The runs of a batch. Benches named in merged share one deck per corner; the others get one each.

    groups holds the candidates that can share a deck, those of one geometry.
    """
    merged = [name for name in benches if name in merged]
    decks = [merged] if merged else []
    decks += [[name] for name in benches if name not in merged]
    many = len(groups) > 1

    def label(base, number):
        return f"{base} geometry {number + 1}" if many else base

    runs = []
    for number, group in enumerate(groups):
        for corner in corners:
            for deck in decks:
                places = {name: [(worst.where(corner, condition), condition) for condition in bench_places(spec, name)]
                          for name in deck}
                base = corner.name if deck is merged else f"{corner.name} {deck[0]}"
                runs.append(Run(label(base, number), corner, deck, places, candidates=group))

        # mismatch samples at the typical corner, one process each, since a run keeps its draw
        typical = [corner for corner in corners if corner.name == "tt"]
        for row in spec.rows if samples and typical else ():
            bench = row.figure.split(".")[0]
            if not row.samples or bench not in benches:
                continue
            for sample in range(1, row.samples + 1):
                base = f"{typical[0].name} sample {sample}"
                if any(run.label == label(base, number) and bench in run.benches for run in runs):
                    continue
                places = {bench: [(worst.where(typical[0], sample=sample), {})]}
                runs.append(Run(label(base, number), typical[0], [bench], places, sample, True, group))
    return runs


def _alter(values):
    return [f"alterparam {name} = {value!r}" for name, value in values.items()]


def with_cell_lines(netlist, lines):
    """The netlist with lines put into its first subcircuit, just before its .ends."""
    if not lines:
        return netlist
    head, found, tail = netlist.partition("\n.ends")
    if not found:
        raise render.VariableError("the netlist has no .ends to put the cell's own lines before")
    return head + "\n" + "\n".join(lines) + found + tail


def fixed_netlist(path, cell):
    """The text of a fixed netlist, which must define the cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise render.VariableError(f"netlist {path} not found")
    text = path.read_text()
    if ngspice.subckt_ports(text, cell) is None:
        raise render.VariableError(f"netlist {path} has no .subckt {cell}")
    return text.rstrip("\n")


def deck_text(run, spec, kit, design, sizes, candidates, cell_lines=(), netlist=None):
    """The whole deck of a run: models, design parameters, netlist, benches and the candidate loop.

    cell_lines go into the cell itself, such as the search's estimate of the layout's wiring.
    netlist, when given, is a fixed netlist file (an extracted cell) used in place of the design's template.
    """
    benches = [ngspice.read_bench(name, spec.benches[name]) for name in run.benches]
    merged = ngspice.merge(benches, supplied=("vdd", *(name for name, _ in run.corner.params)))
    design = pathlib.Path(design)
    committed_sizes = render.load_sizes(sizes)
    shape = {variable: value for variable, value in candidates[run.candidates[0]].items() if render.geometry(variable)}
    if netlist is None:
        cell = render.render(design / f"{design.name}.sp.j2", sizes, symbolic=True, candidate=shape)
    else:
        cell = fixed_netlist(netlist, design.name)
    netlist = with_cell_lines(cell, cell_lines)
    committed = render.parameters(committed_sizes, stepped_only=True)
    sized = {name: value for name, value in committed.items() if name not in render.OPERATING_PARAMETERS}

    # Every parameter is defined once. signoff appends spare .params to get round an ngspice fault
    # with parameters defined twice, so we refuse to define one twice instead.
    models = kit.model_lines(run.corner, mismatch=run.mismatch)
    own = set(sized) | {TEMPERATURE} | {name.lower() for line in models if line.lower().startswith(".param")
                                        for name, _ in ngspice.PARAMETER.findall(line.split(None, 1)[1])}
    for include in spec.includes:
        own |= set(ngspice.included_params(include))
    for bench in benches:
        twice = sorted(own & set(bench.params))
        if twice:
            raise ngspice.MergeError(f"{bench.name} defines {', '.join(twice)}, which saunter sets itself")

    lines = [f"* saunter batch: {design.name} on {kit.name}, {run.label}, {len(run.candidates)} candidates",
             f".param {TEMPERATURE}={run.corner.temp!r}",
             kits.header(kit, run.corner, spec.options, run.seed if run.mismatch else None,
                         temperature=f"{{{TEMPERATURE}}}").rstrip("\n"),
             *(f'.include "{include}"' for include in spec.includes),
             f".param vdd={run.corner.vdd!r}",
             *(f".param {name}={value}" for name, value in run.corner.params),
             ".param " + " ".join(f"{name}={value!r}" for name, value in sized.items()),
             netlist,
             *merged,
             ".control"]

    # bench parameters that a bench changes are put back before the next one
    restore = {}
    for bench in benches:
        for name in bench.altered:
            if name in committed or name in restore:
                continue
            value = bench.params.get(name)
            if value is None or value.startswith("{"):
                raise ngspice.MergeError(f"{bench.name} changes {name}, whose value saunter cannot put back")
            restore[name] = value

    for index in run.candidates:
        values = render.parameters(committed_sizes, candidates[index], stepped_only=True)
        for bench in benches:
            for place, condition in run.places[bench.name]:
                settings = dict(values)
                settings[TEMPERATURE] = run.corner.temp
                settings.update({(TEMPERATURE if key == "temp" else key): value for key, value in condition.items()})
                tag = f"candidate={index} bench={bench.name} place={place}"
                lines += [f'echo "{MARK} begin {tag}"', *_alter(settings),
                          *(f"alterparam {name} = {value}" for name, value in restore.items()),
                          "reset", *bench.control, "destroy all", f'echo "{MARK} end {tag}"']
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def read_run(text, run, candidates):
    """Each candidate's figures and problems from one run's output."""
    outcomes = {index: Outcome() for index in run.candidates}
    expected = {(index, bench, place) for index in run.candidates
                for bench in run.benches for place, _ in run.places[bench]}
    open_segment, segment, finished = None, [], set()

    # problems before the first segment, such as a model that did not load, void the run
    preamble = []
    for line in text.split("\n"):
        match = MARKER.match(line)
        if not match:
            (segment if open_segment else preamble).append(line)
            continue
        kind, key = match[1], (int(match[2]), match[3], match[4])
        if kind == "begin":
            open_segment, segment = key, []
            continue
        if key != open_segment or key[0] not in outcomes:
            continue
        index, bench, place = key
        try:
            figures = ngspice.read_log("\n".join(segment), f"{run.label} {bench}")
        except ngspice.DeckError as error:
            outcomes[index].problems.append(f"{bench} at {place}: {error.cause}")
        else:
            store = outcomes[index].figures.setdefault(place, {})
            for name, values in figures.every.items():
                store.setdefault(f"{bench}.{name}", []).extend(values)
        finished.add(key)
        open_segment = None

    early = [line.strip() for line in preamble if ngspice.ERROR_FORMS.search(line)]
    for index, bench, place in sorted(expected - finished):
        outcomes[index].problems.append(f"{bench} at {place}: no output (the run stopped before it)")
    if early:
        for outcome in outcomes.values():
            outcome.problems.append(f"{run.label}: {early[0][:160]}")
    return outcomes


def unknown_benches(spec, benches):
    """A refusal naming the benches that saunter cannot run, or None when it can run them all."""
    unknown = [name for name in benches if name not in spec.benches]
    if not unknown:
        return None
    text = f"no bench {', '.join(unknown)} that saunter runs; it runs {', '.join(spec.benches)}"
    commands = list(spec.commands)
    if commands:
        text += f", and {', '.join(commands)} {'is a command bench' if len(commands) == 1 else 'are command benches'} that only signoff runs"
    return text


def prepare(spec, kit, design, sizes, candidates, benches=None, corners=None, samples=True, merged=(), max_runs=None,
            netlist=None):
    """The runs of a batch, once every input is checked, so that a refusal comes before anything is written."""
    benches = list(benches or spec.benches)
    refusal = unknown_benches(spec, benches)
    if refusal:
        raise InputError(refusal)
    corners = [corner for corner in spec.corners if corners is None or corner.name in corners]
    if not corners or not candidates:
        raise InputError("nothing to evaluate: no corner or no candidate")
    if netlist is not None and list(candidates) != [{}]:
        raise InputError("a fixed netlist takes only the committed sizes, one empty candidate")
    design = pathlib.Path(design)
    roles = render.design_roles(design / f"{design.name}.sp.j2")
    committed = render.checked_sizes(design / f"{design.name}.sp.j2", sizes, roles=roles)
    for candidate in candidates:
        render.parameters(committed, candidate)
        render.checked_candidate(committed, sizes, candidate, roles)

    runs = plan(spec, benches, corners, samples, merged, geometry_groups(committed, candidates))
    if max_runs is not None and len(runs) > max_runs:
        raise BudgetError(f"the batch needs {len(runs)} ngspice runs, over the limit of {max_runs} (--max-runs)")
    return runs


def evaluate(spec, kit, design, sizes, candidates, folder, benches=None, corners=None, samples=True,
             merged=(), workers=2, max_runs=None, progress=print, executable="ngspice", ledger=None,
             cell_lines=(), netlist=None):
    """Run a batch of candidates ({"section.key": value}) and return every candidate's figures and the ledger.

    ledger, when given, is a list that receives each run's entry as soon as the run ends.
    netlist, when given, is a fixed netlist (an extracted cell) in place of the design's template; its sizes
    cannot move, so the batch then takes only the committed sizes, one empty candidate.
    """
    kit = kits.kit(kit) if isinstance(kit, str) else kit
    runs = prepare(spec, kit, design, sizes, candidates, benches, corners, samples, merged, max_runs, netlist)

    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    outcomes = [Outcome() for _ in candidates]
    ledger = [] if ledger is None else ledger
    lock = threading.Lock()
    done_runs = [0]

    def one(number, run):
        where = folder / f"{number:03d}_{run.label.replace(' ', '_')}"
        where.mkdir(parents=True, exist_ok=True)
        deck = where / ("_".join(run.benches) + ".sp")
        last = (run.benches[-1], run.places[run.benches[-1]][-1][0])

        def on_line(line):
            match = MARKER.match(line.rstrip("\n"))
            if match and match[1] == "end" and (match[3], match[4]) == last and len(run.candidates) > 1:
                done = run.candidates.index(int(match[2])) + 1
                progress(f"{run.label}: {done} of {len(run.candidates)} candidates done")

        try:
            deck.write_text(deck_text(run, spec, kit, design, sizes, candidates, cell_lines, netlist))
            completed = ngspice.execute(deck, where, run.seed, executable, ngspice.TIMEOUT_SECONDS * len(run.candidates),
                                        kit.spiceinit_lines(), on_line)
        except (ngspice.DeckError, ngspice.MergeError, render.VariableError, OSError) as error:
            results = {index: Outcome(problems=[f"{run.label}: {error}"]) for index in run.candidates}
            entry = Entry(str(deck), run.corner.name, len(run.candidates), run.seed, "not run", 0, 0.0, str(error))
        else:
            results = read_run(completed.text, run, candidates)
            problem = ngspice.exit_problem(completed)
            # a run that ended badly vouches for none of its figures
            if problem:
                results = {index: Outcome(problems=result.problems + [f"{run.label}: {problem}"])
                           for index, result in results.items()}
            count = sum(len(values) for result in results.values() for place in result.figures.values()
                        for values in place.values())
            failed = sum(result.failed for result in results.values())
            entry = Entry(str(deck), run.corner.name, len(run.candidates), run.seed, f"exit {completed.status}", count,
                          completed.seconds, problem or (f"{failed} candidates with problems" if failed else ""))
        with lock:
            ledger.append(entry)
            for index, result in results.items():
                for place, figures in result.figures.items():
                    outcomes[index].figures.setdefault(place, {}).update(figures)
                outcomes[index].problems += result.problems
            done_runs[0] += 1
            progress(f"run {done_runs[0]} of {len(runs)} done: {run.label}, {entry.status}, {entry.seconds:.1f} s")

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(lambda item: one(*item), enumerate(runs)))
    return Batch(outcomes, ledger)
