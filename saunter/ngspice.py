"""Runs one ngspice deck in batch in its own folder, and reads the figures it prints."""

import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile
import threading
import time

# A guard against a hung ngspice only. Every bench finishes far sooner.
TIMEOUT_SECONDS = 900

INCLUDE = re.compile(r"""^(\s*\.(?:include|inc|lib)\s+)(?:"([^"]+)"|'([^']+)'|(\S+))(.*)$""", re.I)
FIGURE = re.compile(r"^\s*([^\s=]+)\s*=\s*(.*)$")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\S+).*\bfailed!?\s*$", re.I)
ERROR_FORMS = re.compile(
    r"\berror\b|\bfatal\b|timestep too small|simulation\(s\) aborted|iteration limit reached|"
    r"warning from checkvalid|no such (?:vector|device|command|parameter)|undefined parameter|"
    r"unable to open|could not find",
    re.I,
)


class DeckError(RuntimeError):
    def __init__(self, deck, cause, log=None):
        self.deck, self.cause = str(deck), cause
        self.log = None if log is None else str(log)
        where = f" (log {self.log})" if self.log else ""
        super().__init__(f"{self.deck}: {cause}{where}")


class Figures(dict):
    """The last value printed under each name. every holds all of them in the order printed."""

    def __init__(self):
        super().__init__()
        self.every = {}

    def add(self, name, value):
        self[name] = value
        self.every.setdefault(name, []).append(value)


def read_log(text, deck="deck", log=None, expect=()):
    """Figures from ngspice's output. An error line, a garbled figure or a missing expected figure raises DeckError."""
    figures, problems = Figures(), []
    for number, line in enumerate(text.split("\n"), 1):
        # the echoed title is the deck's own words
        if line.startswith("Circuit: "):
            continue

        failed = FAILED_MEASURE.match(line)
        if failed:
            problems.append(f"line {number}: measure {failed[1]} failed")
            continue
        if ERROR_FORMS.search(line):
            problems.append(f"line {number}: {line.strip()[:160]}")
            continue

        match = FIGURE.match(line)
        if not match:
            continue
        name, words = match[1].lower(), match[2].split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            value = math.nan
        # A complex value reads "real, imaginary", so its first word fails here too.
        if not math.isfinite(value):
            problems.append(f"line {number}: {name} is not a finite number: {line.strip()[:160]}")
            continue
        figures.add(name, value)

    missing = [name for name in map(str.lower, expect) if name not in figures]
    if missing:
        problems.append("expected figures not printed: " + ", ".join(missing))
    if not figures and not problems:
        problems.append("no figures printed")
    if problems:
        more = f"; and {len(problems) - 3} more" if len(problems) > 3 else ""
        raise DeckError(deck, "; ".join(problems[:3]) + more, log)
    return figures


def resolve_includes(body, folder, deck):
    """Make relative .include and .lib paths absolute from folder, the deck's own."""
    lines = []
    for line in body.split("\n"):
        match = INCLUDE.match(line)
        if match:
            path = next(part for part in match.group(2, 3, 4) if part)
            resolved = (pathlib.Path(folder) / path).resolve()
            if not resolved.is_file():
                raise DeckError(deck, f"included file {path} not found (looked for {resolved})")
            line = f'{match[1]}"{resolved}"{match[5]}'
        lines.append(line)
    return "\n".join(lines)


def write_deck(deck, prepend, folder):
    """The deck in folder, with prepend placed after its title line."""
    deck = pathlib.Path(deck)
    if not deck.is_file():
        raise DeckError(deck, "deck not found")
    title, _, body = deck.read_text().partition("\n")
    body = resolve_includes(body, deck.parent, deck)
    path = pathlib.Path(folder) / deck.name
    path.write_text("\n".join([title, prepend.rstrip("\n"), body] if prepend else [title, body]))
    return path


@dataclasses.dataclass
class Completed:
    text: str
    status: int
    seconds: float
    log: pathlib.Path


def execute(path, folder, seed=1, executable="ngspice", timeout=TIMEOUT_SECONDS, init=(), on_line=None):
    """Run the deck at path (already in folder) with ngspice -b. A hang or a missing ngspice raises DeckError.

    on_line sees every line of output as it comes, for progress.
    """
    path, folder = pathlib.Path(path), pathlib.Path(folder)
    log = folder / f"{path.stem}.log"

    # one thread and a fixed seed, and no user's .spiceinit
    # The seed fixes sunif, sgauss and the like. trnoise in ngspice-45 draws anew on every run whatever the seed.
    lines = ["set num_threads=1", f"set rndseed={int(seed)}", "set numdgt=10", *init]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}

    program = shutil.which(executable)
    if program is None:
        raise DeckError(path, f"ngspice not found as {executable!r}")
    command = [program, "-b", path.name]
    # Line buffering keeps a message on stderr from landing inside a printed figure.
    if shutil.which("stdbuf"):
        command = [shutil.which("stdbuf"), "-oL", *command]

    began = time.monotonic()
    lines, timer = [], None
    with subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT) as process:
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            for raw in process.stdout:
                line = raw.decode(errors="replace")
                lines.append(line)
                if on_line:
                    on_line(line)
            process.wait()
        finally:
            hung = not timer.is_alive()
            timer.cancel()
    text = "".join(lines)
    log.write_text(text)
    if hung:
        raise DeckError(path, f"ngspice did not finish within {timeout} s", log)
    return Completed(text, process.returncode, time.monotonic() - began, log)


def exit_problem(completed):
    """Why a finished run failed by its exit status, or None."""
    if completed.status == 0:
        return None
    errors = [line.strip() for line in completed.text.split("\n") if ERROR_FORMS.search(line)]
    detail = f": {errors[0][:160]}" if errors else ""
    return f"ngspice exited with status {completed.status}{detail}"


def run_deck(deck, prepend="", folder=None, expect=(), seed=1, executable="ngspice", timeout=TIMEOUT_SECONDS, init=()):
    """Run deck with ngspice -b and return its Figures. folder receives the deck, .spiceinit and the log.

    prepend goes in as written after the deck's title line, so any path in it must be absolute.
    init holds more .spiceinit lines, such as the compatibility mode a kit's models need.
    """
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder) if folder else pathlib.Path(tempfile.mkdtemp(prefix=f"{deck.stem}-"))
    folder.mkdir(parents=True, exist_ok=True)
    path = write_deck(deck, prepend, folder)
    return run_written(path, folder, expect, seed, executable, timeout, init, named=deck)[0]


def run_written(path, folder, expect=(), seed=1, executable="ngspice", timeout=TIMEOUT_SECONDS, init=(), named=None):
    """Run a deck already written in folder. Returns (Figures, Completed); any failure raises DeckError under named."""
    named = named or path
    try:
        completed = execute(path, folder, seed, executable, timeout, init)
    except DeckError as error:
        raise DeckError(named, error.cause, error.log) from None
    problem = exit_problem(completed)
    if problem:
        raise DeckError(named, problem, completed.log)
    return read_log(completed.text, named, completed.log, expect), completed


def subckt_ports(text, cell):
    """Port names of a subcircuit's .subckt line, continuation lines included, or None without one."""
    match = re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+(.*)$", text)
    if not match:
        return None
    names = match[1].split()
    for line in text[match.end():].lstrip("\n").split("\n"):
        if not line.startswith("+"):
            break
        names += line[1:].split()
    return [name for name in names if "=" not in name]


# merging benches into one deck

PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|\S+)")
ALTERPARAM = re.compile(r"^\s*alterparam\s+(\w+)\s*=", re.I)
NODE_COUNT = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "b": 2, "f": 2, "h": 2, "e": 4, "g": 4, "m": 4, "q": 3, "s": 4, "w": 2}
# cards that name only their own bench's nodes, parameters, models or files
LOCAL_CARDS = (".param", ".csparam", ".include", ".inc", ".lib", ".nodeset", ".ic", ".model", ".subckt", ".ends", ".end")


class MergeError(ValueError):
    pass


@dataclasses.dataclass
class Bench:
    name: str
    path: pathlib.Path
    title: str
    netlist: list
    control: list
    params: dict
    elements: dict
    nodes: set
    altered: list
    blocks: dict = dataclasses.field(default_factory=dict)


def _logical_lines(text):
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def _element_nodes(tokens):
    kind = tokens[0][0].lower()
    if kind == "x":
        # nodes run up to the subcircuit name, the last word before the first name=value
        end = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        return tokens[1:end - 1]
    count = NODE_COUNT.get(kind)
    if count is None:
        raise MergeError(f"element {tokens[0]}: saunter does not know where its nodes end")
    return tokens[1:1 + count]


def included_params(path):
    params = {}
    for line in _logical_lines(pathlib.Path(path).read_text()):
        words = line.split(None, 1)
        if words and words[0].lower() in (".param", ".csparam") and len(words) > 1:
            params.update({name.lower(): value for name, value in PARAMETER.findall(words[1])})
    return params


def read_bench(name, path):
    """A bench deck split into its netlist and its control block, with the names it defines."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DeckError(path, "deck not found")
    title, _, body = path.read_text().partition("\n")
    body = resolve_includes(body, path.parent, path)
    netlist, control, params, elements, nodes, altered, blocks = [], [], {}, {}, set(), [], {}
    section, depth, block = "netlist", 0, None
    for line in _logical_lines(body):
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            section = "control"
            continue
        if first == ".endc":
            section = "netlist"
            continue
        if section == "control":
            control.append(line)
            match = ALTERPARAM.match(line)
            if match and match[1].lower() not in altered:
                altered.append(match[1].lower())
            continue
        if not words or first.startswith("*") or first == ".end":
            continue
        netlist.append(line)
        if first == ".subckt":
            depth += 1
            if depth == 1:
                block = [line]
            continue
        if depth:
            block.append(line)
            if first == ".ends":
                depth -= 1
                if depth == 0:
                    blocks[f".subckt {block[0].split()[1].lower()}"] = tuple(block)
            continue
        if first == ".model":
            blocks[f".model {words[1].lower()}"] = (line,)
        elif first in (".include", ".inc", ".lib", ".param", ".csparam"):
            if first.startswith((".inc", ".lib")):
                included = INCLUDE.match(line)
                found = included_params(next(part for part in included.group(2, 3, 4) if part))
            else:
                found = {key.lower(): value for key, value in PARAMETER.findall(line.split(None, 1)[1])}
            # ngspice can lose a parameter that is defined twice
            twice = sorted(set(found) & set(params))
            if twice:
                raise DeckError(path, f"parameter {', '.join(twice)} is defined twice")
            params.update(found)
        elif not first.startswith("."):
            elements[first] = line
            nodes.update(node.lower() for node in _element_nodes(words))
    if section != "netlist":
        raise DeckError(path, ".control without .endc")
    nodes -= {"0", "gnd"}
    return Bench(name, path, title, netlist, control, params, elements, nodes, altered, blocks)


def merge(benches, supplied=()):
    """One netlist for several benches. Colliding names and differing global cards are refused.

    supplied names parameters that the run sets itself (vdd), whose bench definitions are dropped.
    """
    supplied = {name.lower() for name in supplied}
    lines, seen_includes, params, owners, node_owners, global_cards, blocks = [], set(), {}, {}, {}, None, {}
    for bench in benches:
        for name, block in bench.blocks.items():
            if name in blocks and blocks[name][1] != block:
                raise MergeError(f"{name} differs between {blocks[name][0]} and {bench.name}")
            blocks.setdefault(name, (bench.name, block))
        for name, value in bench.params.items():
            if name in supplied:
                continue
            if name in params and params[name][1] != value:
                raise MergeError(f"parameter {name} is {params[name][1]} in {params[name][0]} and {value} in {bench.name}")
            params.setdefault(name, (bench.name, value))
        for element in bench.elements:
            if element in owners:
                raise MergeError(f"element {element} is in both {owners[element]} and {bench.name}")
            owners[element] = bench.name
        for node in bench.nodes:
            if node in node_owners:
                raise MergeError(f"node {node} is in both {node_owners[node]} and {bench.name}")
            node_owners[node] = bench.name
        cards = sorted(line for line in bench.netlist
                       if line.startswith(".") and not line.split()[0].lower().startswith(LOCAL_CARDS))
        if global_cards is not None and cards != global_cards[1]:
            raise MergeError(f"the cards {cards} of {bench.name} differ from {global_cards[1]} of {global_cards[0]}")
        global_cards = global_cards or (bench.name, cards)

        lines.append(f"* bench {bench.name}: {bench.title.lstrip('* ')}")
        depth, skipping = 0, False
        for line in bench.netlist:
            words = line.split()
            first = words[0].lower()
            if first == ".subckt":
                depth += 1
                if depth == 1:
                    skipping = blocks[f".subckt {words[1].lower()}"][0] != bench.name
            if skipping:
                if first == ".ends":
                    depth -= 1
                    skipping = depth > 0
                continue
            if first == ".ends":
                depth -= 1
            if depth == 0 and first == ".model" and blocks[f".model {words[1].lower()}"][0] != bench.name:
                continue
            if depth == 0 and first in (".include", ".inc", ".lib"):
                if line in seen_includes:
                    continue
                seen_includes.add(line)
            if depth == 0 and first in (".param", ".csparam"):
                kept = [f"{key}={value}" for key, value in PARAMETER.findall(line.split(None, 1)[1])
                        if key.lower() not in supplied and params[key.lower()][0] == bench.name]
                if not kept:
                    continue
                line = f"{first} " + " ".join(kept)
            lines.append(line)
    return lines
