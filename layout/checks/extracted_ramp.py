"""Ramp rows of the headstage at tt on a netlist of our own Magic extraction."""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from saunter import kits, ngspice, spec  # noqa: E402

FIGURES = ("ramp_mv", "ramp_low_mv", "ramp_high_mv")
DECK = ROOT / "benches" / "headstage" / "ramp.sp"
DESIGN = ROOT / "designs" / "headstage"
# the locked limits of each kit's configuration
LIMITS = {"sky130A": ROOT / "signoff" / "headstage_sky130.limits.toml",
          "ihp-sg13g2": ROOT / "signoff" / "headstage_sg13g2.limits.toml"}
SCHEMATIC = DESIGN / "sky130A" / "headstage.spice"
OPTIONS = "gmin=1e-15"


class CheckError(RuntimeError):
    pass


def ports(path):
    """Port names of the headstage subcircuit, continuation lines included."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error}") from None
    names = ngspice.subckt_ports(text, "headstage")
    if names is None:
        raise CheckError(f"{path}: no .subckt headstage")
    return names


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


def written_deck(kit, corner, operating, netlist, folder, deck=DECK):
    """The ramp deck in folder with the kit's header, the operating point, the kit's time step and the netlist, at the corner's supply."""
    transient = pathlib.Path(deck).parent / kit.name / "transient.sp"
    if not transient.is_file():
        raise CheckError(f"time step {transient} not found")
    prepend = kits.header(kit, corner, OPTIONS) + "\n".join(
        [f'.include "{operating.resolve()}"', f'.include "{transient}"', f'.include "{netlist.resolve()}"'])
    folder.mkdir(parents=True, exist_ok=True)
    written = ngspice.write_deck(deck, prepend, folder)
    # the deck's own supply is SKY130's and would override a prepended one, so the corner's replaces it
    text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={corner.vdd!r}", written.read_text())
    if count != 1:
        raise CheckError(f"{deck} does not set vdd once")
    written.write_text(text)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="flat extraction of the headstage (layout/KIT/extract.tcl)")
    parser.add_argument("--kit", default="sky130A", help="sky130A or ihp-sg13g2")
    parser.add_argument("--out", default="build/own_extraction/ramp", help="run folder")
    parser.add_argument("--limits", help="limits file, by default the kit's locked one")
    parser.add_argument("--schematic", help="by default the kit's committed netlist")
    parser.add_argument("--operating", help="the operating point that signoff includes, by default the kit's")
    args = parser.parse_args(argv)

    try:
        if args.kit not in LIMITS:
            raise CheckError(f"unknown kit {args.kit!r}, only {', '.join(LIMITS)}")
        kit = kits.kit(args.kit)
        schematic = args.schematic or DESIGN / args.kit / "headstage.spice"
        extracted, drawn = ports(args.netlist), ports(schematic)
        if extracted != drawn:
            raise CheckError(f"ports {' '.join(extracted)} differ from the schematic's {' '.join(drawn)}")
        limits = spec.load(args.limits or LIMITS[args.kit])
        row = limits.row("ramp")
        corner = next(corner for corner in limits.corners if corner.name == "tt")
        operating = pathlib.Path(args.operating or DESIGN / args.kit / "operating.sp")
        if not operating.is_file():
            raise CheckError(f"operating point {operating} not found")
        folder = pathlib.Path(args.out)
        written = written_deck(kit, corner, operating, pathlib.Path(args.netlist), folder)
        figures = ngspice.run_written(written, folder, expect=FIGURES, init=kit.spiceinit_lines(), named=DECK)[0]
    except (CheckError, spec.SpecError, kits.KitError, ngspice.DeckError, KeyError, StopIteration) as error:
        print(f"extracted_ramp: FAIL {error}")
        return 1

    lines, passed = verdicts(figures, row)
    print(f"extracted_ramp: {'PASS' if passed else 'FAIL'} at tt on {args.kit} {args.netlist}, trim code {figures.get('trim_code', math.nan):g}")
    for line in lines:
        print(f"  {line}")
    return 0 if passed else 1


if __name__ == "__main__":
    raise SystemExit(main())
