"""The one check of a sizes file, run by render, measure, search, hand.py's writer and both layout generators.

A design's roles.json, beside its template, names every table the template reads, its kind and
the kind's keys. Each value is checked for its type and sign, widths and lengths against the
kit's grid and the least size its device generator draws, and each model against the kit.
"""

import json
import math
import pathlib
import tomllib

from saunter import kits

COUNTS = ("fingers", "units", "bits")
LENGTHS = ("w", "l")

# [operating]: the bench parameters, with what each must be
OPERATING = {
    "vcm": "supply",
    "ibias_ua": "positive",
    "swing_low": "supply",
    "swing_high": "supply",
    "trim_code": "code",
    "trim_step": "positive",
}


class SizesError(ValueError):
    def __init__(self, message, reason=None):
        super().__init__(message)
        self.reason = reason or message


def roles_path(design):
    return pathlib.Path(design) / "roles.json"


def load_roles(path):
    path = pathlib.Path(path)
    try:
        plan = json.loads(path.read_text())
    except OSError as error:
        raise SizesError(f"{path}: the design's roles can't be read: {error.strerror or error}") from None
    except ValueError as error:
        raise SizesError(f"{path}: not JSON: {error}") from None
    shapes = {"kinds": dict, "roles": dict, "optional": list, "not_drawn": list, "classes": dict, "operating": list}
    for key, kind in shapes.items():
        if not isinstance(plan.get(key) if isinstance(plan, dict) else None, kind):
            raise SizesError(f"{path}: no {key} {kind.__name__}")
    for role, kind in plan["roles"].items():
        if kind not in plan["kinds"]:
            raise SizesError(f"{path}: role {role} has no kind {kind}")
        if "model" in plan["kinds"][kind] and kind not in plan["classes"]:
            raise SizesError(f"{path}: kind {kind} has a model but no device class")
    unknown = sorted(set(plan["operating"]) - set(OPERATING))
    if unknown:
        raise SizesError(f"{path}: operating names {', '.join(unknown)}, which is no bench parameter")
    return plan


def read(path):
    """A sizes file as tables; SizesError for a file that is missing, unreadable or not TOML."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: no such sizes file") from None
    except OSError as error:
        raise SizesError(f"{path}: can't be read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise SizesError(f"{path}: not TOML: {error}") from None
    return data


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


class _Refusal:
    def __init__(self, path):
        self.path = path

    def __call__(self, key, value, reason):
        raise SizesError(f"{self.path}: sizes: {key} = {value}: {reason}", reason)

    def table(self, text):
        raise SizesError(f"{self.path}: sizes: {text}", text)


def check(sizes, kit, roles, path="sizes.toml"):
    """Refuses the first fault of sizes (a dict of tables) for kit, with a message that names path."""
    kit = kits.kit(kit) if isinstance(kit, str) else kit
    refuse = _Refusal(path)
    kinds, by_role = roles["kinds"], roles["roles"]

    for table, value in sizes.items():
        if not isinstance(value, dict):
            refuse.table(f"{table} = {value!r} is not a table")
        if table not in by_role and table not in roles["not_drawn"] and table != "operating":
            refuse.table(f"[{table}] is no role of the design")
    for table in by_role:
        if table not in sizes and table not in roles["optional"]:
            refuse.table(f"[{table}] is missing")

    # devices
    for table, kind in by_role.items():
        if table not in sizes:
            continue
        size, keys = sizes[table], kinds[kind]
        for key in size:
            if key not in keys:
                refuse.table(f"{table}.{key} is no key of {_named(kind)}")
        for key in keys:
            if key not in size:
                refuse.table(f"{table}.{key} is missing")
        for key in keys:
            value = size[key]
            if key == "model":
                continue
            if key in COUNTS:
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    refuse(f"{table}.{key}", value, "not a whole number of at least 1")
            elif key in LENGTHS:
                if not _number(value) or value <= 0:
                    refuse(f"{table}.{key}", value, "not a length in um above 0")
                if abs(value / kit.grid - round(value / kit.grid)) > 1e-6:
                    refuse(f"{table}.{key}", value, f"off the kit's {kit.grid * 1000:g} nm grid")
            elif not _number(value):
                refuse(f"{table}.{key}", value, "not a number")
        if "model" in keys:
            _check_device(refuse, kit, table, size, roles["classes"][kind])

    # operating point
    operating = sizes.get("operating")
    if operating is None:
        if not roles["operating"]:
            return
        refuse.table("[operating] is missing")
    for key in operating:
        if key not in roles["operating"]:
            refuse.table(f"operating.{key} is no bench parameter of the design: they are {', '.join(roles['operating'])}")
    for key in roles["operating"]:
        if key not in operating:
            refuse.table(f"operating.{key} is missing")
        value, rule = operating[key], OPERATING[key]
        if not _number(value):
            refuse(f"operating.{key}", value, "not a number")
        if rule == "positive" and value <= 0:
            refuse(f"operating.{key}", value, "not above 0")
        if rule == "supply" and not 0 < value < kit.supply:
            refuse(f"operating.{key}", value, f"not between the rails, 0 and {kit.supply:g} V on {kit.name}")
        if rule == "code" and (isinstance(value, bool) or not isinstance(value, int) or value < 0):
            refuse(f"operating.{key}", value, "not a whole number of 0 or more")
    if {"swing_low", "swing_high"} <= set(operating) and operating["swing_low"] >= operating["swing_high"]:
        refuse("operating.swing_low", operating["swing_low"], f"not below swing_high ({operating['swing_high']})")
    bits = sizes.get("trim", {}).get("bits")
    if isinstance(bits, int) and operating.get("trim_code", 0) >= 2 ** bits:
        refuse("operating.trim_code", operating["trim_code"], f"more than the {bits} trim bits hold")


def _named(kind):
    return ("an " if kind[0] in "aeioun" else "a ") + kind


def _check_device(refuse, kit, table, size, wanted):
    model = size["model"]
    if not isinstance(model, str):
        refuse(f"{table}.model", model, "not a model name")
    try:
        found = kit.device_class(model)
    except kits.UnknownDevice as error:
        refuse(f"{table}.model", model, str(error))
    if found != wanted:
        refuse(f"{table}.model", model, f"{_named(found)} of {kit.name}, where [{table}] takes {_named(wanted)}")
    try:
        least = kit.least(model, size["w"])
    except kits.UndrawnSize as error:
        refuse(f"{table}.w", size["w"], str(error))
    for key, smallest in (("w", least.w), ("l", least.l)):
        if size[key] < smallest - 1e-9:
            refuse(f"{table}.{key}", size[key], f"below {smallest:g} um, the least that {least.source} draws")


def load(path, kit, roles=None, design=None):
    """A checked sizes file. roles is the design's roles table, or read from design's roles.json."""
    path = pathlib.Path(path)
    if roles is None:
        roles = load_roles(roles_path(design if design is not None else path.parent.parent))
    data = read(path)
    check(data, kit, roles, path)
    return data
