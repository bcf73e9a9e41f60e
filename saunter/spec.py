"""Rows of a locked limits file, with their corners and conditions."""

import dataclasses
import math
import tomllib

from saunter import kits


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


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


@dataclasses.dataclass(frozen=True)
class Spec:
    kit: kits.Kit
    corners: tuple
    rows: tuple

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"no row {name!r}")


class SpecError(ValueError):
    pass


def load(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None

    by_signoff_name = {kit.signoff_name: kit for kit in kits.KITS.values()}
    if data.get("kit") not in by_signoff_name:
        raise SpecError(f"{path}: unknown kit {data.get('kit')!r}")

    corners = []
    for entry in data.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ")))
        except KeyError as missing:
            raise SpecError(f"{path}: corner {entry.get('name', '?')} has no {missing}") from None

    rows = []
    for entry in data.get("spec", []):
        if "min" not in entry and "max" not in entry:
            raise SpecError(f"{path}: row {entry.get('name')} has no limit")
        rows.append(Row(entry["name"], entry["figure"], float(entry.get("min", -math.inf)), float(entry.get("max", math.inf)),
                        entry.get("unit", ""), bool(entry.get("stretch", False)), tuple(sorted(entry.get("at", {}).items())),
                        int(entry.get("samples", 0)), entry.get("statistic", "")))
    if not corners or not rows:
        raise SpecError(f"{path}: no corners or no rows")
    return Spec(by_signoff_name[data["kit"]], tuple(corners), tuple(rows))
