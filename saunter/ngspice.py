"""Runs one ngspice deck in batch in its own folder, and reads the figures it prints."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import tempfile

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


def run_deck(deck, prepend="", folder=None, expect=(), seed=1, executable="ngspice", timeout=TIMEOUT_SECONDS, init=()):
    """Run deck with ngspice -b and return its Figures. folder receives the deck, .spiceinit and the log.

    prepend goes in as written after the deck's title line, so any path in it must be absolute.
    init holds more .spiceinit lines, such as the compatibility mode a kit's models need.
    """
    deck = pathlib.Path(deck)
    folder = pathlib.Path(folder) if folder else pathlib.Path(tempfile.mkdtemp(prefix=f"{deck.stem}-"))
    folder.mkdir(parents=True, exist_ok=True)
    path = write_deck(deck, prepend, folder)
    log = folder / f"{deck.stem}.log"

    # one thread and a fixed seed, and no user's .spiceinit
    # The seed fixes sunif, sgauss and the like. trnoise in ngspice-45 draws anew on every run whatever the seed.
    lines = ["set num_threads=1", f"set rndseed={int(seed)}", "set numdgt=10", *init]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    environment = os.environ | {"OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}

    program = shutil.which(executable)
    if program is None:
        raise DeckError(deck, f"ngspice not found as {executable!r}")
    command = [program, "-b", path.name]
    # Line buffering keeps a message on stderr from landing inside a printed figure.
    if shutil.which("stdbuf"):
        command = [shutil.which("stdbuf"), "-oL", *command]

    try:
        done = subprocess.run(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as expired:
        log.write_bytes(expired.output or b"")
        raise DeckError(deck, f"ngspice did not finish within {timeout} s", log) from None
    text = done.stdout.decode(errors="replace")
    log.write_text(text)

    if done.returncode != 0:
        errors = [line.strip() for line in text.split("\n") if ERROR_FORMS.search(line)]
        detail = f": {errors[0][:160]}" if errors else ""
        raise DeckError(deck, f"ngspice exited with status {done.returncode}{detail}", log)
    return read_log(text, deck, log, expect)
