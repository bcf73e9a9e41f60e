"""Ramp rows of the headstage at tt on a netlist of our own Magic extraction."""

import argparse
import math
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from saunter import ngspice, spec  # noqa: E402

FIGURES = ("ramp_mv", "ramp_low_mv", "ramp_high_mv")
DECK = ROOT / "benches" / "headstage" / "ramp.sp"
LIMITS = ROOT / "signoff" / "headstage_sky130.limits.toml"
SCHEMATIC = ROOT / "designs" / "headstage" / "sky130A" / "headstage.spice"
OPERATING = ROOT / "designs" / "headstage" / "sky130A" / "operating.sp"
SUBCKT = re.compile(r"(?im)^\.subckt\s+headstage\s+(.*)$")


class CheckError(RuntimeError):
    pass


def ports(path):
    """Port names of the headstage subcircuit, continuation lines included."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from None
    match = SUBCKT.search(text)
    if not match:
        raise CheckError(f"{path}: no .subckt headstage")
    names = match[1].split()
    for line in text[match.end():].lstrip("\n").split("\n"):
        if not line.startswith("+"):
            break
        names += line[1:].split()
    return [name for name in names if "=" not in name]


def verdicts(figures, row):
    """One line per ramp figure, and whether every one lies inside the row's limits."""
    lines, passed = [], True
    for name in FIGURES:
        value = figures.get(name)
        if value is None or not math.isfinite(value):
            lines.append(f"{name}: not printed")
            passed = False
        elif row.minimum <= value <= row.maximum:
            lines.append(f"{name} = {value:.5g} mV, inside {row.minimum:g} to {row.maximum:g}")
        else:
            lines.append(f"{name} = {value:.5g} mV, outside {row.minimum:g} to {row.maximum:g}")
            passed = False
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extraction of the headstage (layout/sky130/extract.tcl)")
    parser.add_argument("--out", default="build/own_extraction/ramp", help="run folder")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--schematic", default=str(SCHEMATIC))
    parser.add_argument("--operating", default=str(OPERATING), help="the operating point that signoff includes")
    args = parser.parse_args(argv)

    try:
        extracted, drawn = ports(args.netlist), ports(args.schematic)
        if extracted != drawn:
            raise CheckError(f"ports {' '.join(extracted)} differ from the schematic's {' '.join(drawn)}")
        limits = spec.load(args.limits)
        row = limits.row("ramp")
        corner = next(corner for corner in limits.corners if corner.name == "tt")
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not models.is_file():
            raise CheckError(f"kit models not found at {models}")
        operating = pathlib.Path(args.operating)
        if not operating.is_file():
            raise CheckError(f"operating point {operating} not found")
        prepend = "\n".join([f'.lib "{models}" tt', f".temp {corner.temp:g}", f'.include "{operating.resolve()}"',
                             f'.include "{pathlib.Path(args.netlist).resolve()}"'])
        figures = ngspice.run_deck(DECK, prepend, pathlib.Path(args.out), expect=FIGURES, init=["set ngbehavior=hsa"])
    except (CheckError, spec.SpecError, ngspice.DeckError, KeyError, StopIteration) as error:
        print(f"extracted_ramp: FAIL {error}")
        return 1

    lines, passed = verdicts(figures, row)
    print(f"extracted_ramp: {'PASS' if passed else 'FAIL'} at tt on {args.netlist}, trim code {figures.get('trim_code', math.nan):g}")
    for line in lines:
        print(f"  {line}")
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
