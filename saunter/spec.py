"""Rows, corners and benches of a signoff configuration or of a locked limits file."""

import dataclasses
import itertools
import math
import pathlib
import tomllib

from saunter import kits

# ramp of the specification, I*T/C_F
RAMP_CURRENT = 5e-12
CLOCK_PERIOD = 62.5e-6
FEEDBACK_CAPACITANCE = 0.6e-12
RAMP_WINDOW = 0.05
RAMP_ROWS = ("ramp", "ramp_low", "ramp_high")

# The files carry five significant digits, so 0.49479 stands for 0.4947917.
RAMP_TOLERANCE = 2e-5

STATISTICS = ("mean", "sigma", "sigma/mean", "3sigma")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    params: tuple = ()


@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float = -math.inf
    maximum: float = math.inf
    unit: str = ""
    stretch: bool = False
    at: tuple = ()
    samples: int = 0
    statistic: str = ""
    about: str = ""
    reason: str = ""
    project: bool = False
    corners: tuple = ()

    def conditions(self):
        names = [name for name, _ in self.at]
        return [dict(zip(names, values)) for values in itertools.product(*(values for _, values in self.at))]


@dataclasses.dataclass(frozen=True)
class Spec:
    kit: kits.Kit
    corners: tuple
    rows: tuple
    benches: dict = dataclasses.field(default_factory=dict)
    options: str = ""
    path: pathlib.Path = None
    includes: tuple = ()
    commands: dict = dataclasses.field(default_factory=dict)
    signoff_rows: tuple = ()

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"no row {name!r}")


class SpecError(ValueError):
    pass


def ramp_nominal_mv():
    return RAMP_CURRENT * CLOCK_PERIOD / FEEDBACK_CAPACITANCE * 1e3


def check_ramp_window(rows):
    """Raise SpecError unless every ramp row holds the locked window around the recomputed ramp."""
    nominal = ramp_nominal_mv()
    bounds = (("min", nominal * (1 - RAMP_WINDOW)), ("max", nominal * (1 + RAMP_WINDOW)))
    found = [row for row in rows if row.name in RAMP_ROWS]
    if "ramp" not in [row.name for row in found]:
        raise SpecError("no ramp row")
    for row in found:
        for (word, wanted), value in zip(bounds, (row.minimum, row.maximum)):
            if not math.isclose(value, wanted, rel_tol=RAMP_TOLERANCE):
                raise SpecError(f"row {row.name} has {word} {value:g} mV, but a ramp of {nominal:.6g} mV "
                                f"within {RAMP_WINDOW:.0%} gives {wanted:.5g}")


def _read(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None


def _includes(path, data):
    named = data.get("include", [])
    named = [named] if isinstance(named, str) else named
    if not isinstance(named, list) or not all(isinstance(name, str) for name in named):
        raise SpecError(f"{path}: include must be a path or a list of paths")
    return named


def _gather(path, root, chain=()):
    """(path, data) of every included file, depth first, then of the file itself."""
    data = _read(path)
    parts = []
    for name in _includes(path, data):
        target = root / name
        if not target.is_file():
            raise SpecError(f"{path}: included file {name} not found at {target}")
        if target.resolve() in chain:
            raise SpecError(f"{path}: {name} includes itself")
        parts += _gather(target, root, chain + (path.resolve(),))
    parts.append((path, data))
    return parts


def _corner(path, entry):
    try:
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise TypeError("params is not a table")
        return Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                      entry.get("res", "typ"), entry.get("cap", "typ"), tuple(sorted(params.items())))
    except KeyError as missing:
        raise SpecError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None
    except (TypeError, ValueError) as error:
        raise SpecError(f"{path}: corner {entry.get('name', '?')}: {error}") from None


def _at(path, name, at):
    if not isinstance(at, dict):
        raise SpecError(f"{path}: row {name} has an at that is not a table")
    pairs = []
    for key, values in sorted(at.items()):
        values = tuple(values) if isinstance(values, list) else (values,)
        if not values:
            raise SpecError(f"{path}: row {name} has an empty list for at.{key}")
        pairs.append((key.lower(), values))
    return tuple(sorted(pairs))


def _row(path, entry, project):
    name = entry.get("name", "?")
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{path}: row {name} has no limit")
    try:
        statistic = entry.get("statistic", "")
        statistic = "" if statistic == "worst" else statistic
        row = Row(entry["name"], entry["figure"], float(entry.get("min", -math.inf)), float(entry.get("max", math.inf)),
                  entry.get("unit", ""), bool(entry.get("stretch", False)), _at(path, name, entry.get("at", {})),
                  int(entry.get("samples", 0)), statistic, entry.get("about", ""), entry.get("reason", ""),
                  project, tuple(entry.get("corners", ())))
    except KeyError as missing:
        raise SpecError(f"{path}: row {name} has no {missing}") from None
    except (TypeError, ValueError) as error:
        raise SpecError(f"{path}: row {name}: {error}") from None
    if math.isnan(row.minimum) or math.isnan(row.maximum) or row.minimum > row.maximum:
        raise SpecError(f"{path}: row {name} has min {row.minimum:g} above max {row.maximum:g}")
    if statistic and statistic not in STATISTICS:
        raise SpecError(f"{path}: row {name} has statistic {statistic!r}, not one of {', '.join(STATISTICS)}")
    if (statistic or "samples" in entry) and row.samples < 2:
        raise SpecError(f"{path}: row {name} needs samples, 2 or more")
    if "corners" in entry and not row.corners:
        raise SpecError(f"{path}: row {name} has an empty list of corners")
    return row


def load(path, root=None):
    path = pathlib.Path(path)
    root = pathlib.Path(root) if root is not None else path.resolve().parent.parent
    parts = _gather(path, root.resolve())

    # kit, once
    named = [data["kit"] for _, data in parts if "kit" in data]
    by_signoff_name = {kit.signoff_name: kit for kit in kits.KITS.values()}
    if not named:
        raise SpecError(f"{path}: no kit")
    for kit_name in named:
        if not isinstance(kit_name, str) or kit_name not in by_signoff_name:
            raise SpecError(f"{path}: unknown kit {kit_name!r}")
    if len(set(named)) > 1:
        raise SpecError(f"{path}: the kit is set to {' and '.join(sorted(set(named)))}")
    kit = by_signoff_name[named[0]]

    # corners, rows and benches of every file
    corners, rows, benches, commands, options, includes = [], [], {}, {}, [], []
    configuration = bool(_includes(path, parts[-1][1]))
    for index, (part, data) in enumerate(parts):
        own = configuration and index == len(parts) - 1
        corners += [_corner(part, entry) for entry in data.get("corner", [])]
        rows += [_row(part, entry, own) for entry in data.get("spec", [])]
        for entry in data.get("bench", []):
            if "name" not in entry or ("deck" in entry) == ("command" in entry):
                raise SpecError(f"{part}: bench {entry.get('name', '?')} needs a name and either a deck or a command")
            if entry["name"] in benches or entry["name"] in commands:
                raise SpecError(f"{part}: two benches are named {entry['name']}")
            if "deck" in entry:
                benches[entry["name"]] = root.resolve() / entry["deck"]
            elif not isinstance(entry["command"], str) or not entry["command"].strip():
                raise SpecError(f"{part}: bench {entry['name']} has an empty command")
            else:
                commands[entry["name"]] = entry["command"]
        # a model file or start-up line that saunter left out would change every figure unseen
        unread = sorted(set(data.get("spice", {})) - {"options", "include"})
        if unread:
            raise SpecError(f"{part}: saunter does not read [spice] {', '.join(unread)}")
        named = data.get("spice", {}).get("include", [])
        if not isinstance(named, list) or not all(isinstance(name, str) for name in named):
            raise SpecError(f"{part}: [spice] include must be a list of paths")
        for name in named:
            if not (root / name).is_file():
                raise SpecError(f"{part}: [spice] include {name} not found")
            includes.append(root.resolve() / name)
        if "options" in data.get("spice", {}):
            if not isinstance(data["spice"]["options"], str):
                raise SpecError(f"{part}: [spice] options must be a string")
            options.append(data["spice"]["options"])

    # names once each
    if not corners or not rows:
        raise SpecError(f"{path}: no corners or no rows")
    for kind, names in (("corners", [corner.name for corner in corners]), ("rows", [row.name for row in rows])):
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SpecError(f"{path}: two {kind} are named {', '.join(twice)}")
    if len(options) > 1:
        raise SpecError(f"{path}: [spice] options are set in more than one file")
    known = {corner.name for corner in corners}
    for row in rows:
        unknown = sorted(set(row.corners) - known)
        if unknown:
            raise SpecError(f"{path}: row {row.name} names no corner {', '.join(unknown)}")

    try:
        check_ramp_window(rows)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None

    # A command bench runs on signoff's extracted netlist and header, which saunter's batches do
    # not have, so its rows are set apart and reported as judged by signoff alone.
    apart = tuple(row for row in rows if row.figure.split(".")[0] in commands)
    rows = [row for row in rows if row not in apart]
    return Spec(kit, tuple(corners), tuple(rows), benches, "".join(options), path, tuple(includes), commands, apart)
