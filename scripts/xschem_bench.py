"""Ramp of the headstage at tt from the xschem testbench, netlisted by xschem and run by ngspice."""

import argparse
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saunter import kits, ngspice, spec  # noqa: E402

SCHEMATIC = ROOT / "views" / "headstage" / "headstage_tb.sch"
DESIGN = ROOT / "designs" / "headstage"
CELL = "headstage"
TEMPERATURE = 27
XSCHEM_TIMEOUT = 120
NGSPICE_TIMEOUT = 300

# I*T/C_F within 5 %
TARGET_MV = spec.ramp_nominal_mv()
TOLERANCE = spec.RAMP_WINDOW
FIGURES = ("ramp_mv", "trim_applied", "trim_chosen")

INSTANCE = re.compile(rf"(?im)^(x\S*)\s+(.*?)\s+{CELL}\s*$")
PLACED = re.compile(r"^C \{([^}]+)\}.*?\{name=(\S+?)[\s}]")
PIN = re.compile(r"^B 5 (?:\S+ ){4}\{(.*)\}\s*$")
BUS = re.compile(r"^(.*)\[(\d+):(\d+)\]$")


class BenchError(RuntimeError):
    pass


def ports(netlist):
    """Port names of the cell's .subckt line, continuation lines included."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"{netlist}: {error.strerror or error}") from None
    names = ngspice.subckt_ports(text, CELL)
    if names is None:
        raise BenchError(f"{netlist}: no .subckt {CELL}")
    return names


def expand(name):
    """One name per bit, in the order xschem lists them (TRIM[3:0] gives TRIM[3] first)."""
    names = []
    for part in name.split(","):
        bus = BUS.match(part)
        if not bus:
            names.append(part)
            continue
        first, last = int(bus[2]), int(bus[3])
        step = 1 if last >= first else -1
        names += [f"{bus[1]}[{bit}]" for bit in range(first, last + step, step)]
    return names


def symbol_pins(symbol):
    """[(pin name, its attributes)] in the order of the symbol file, which is xschem's @pinlist order."""
    pins = []
    for line in pathlib.Path(symbol).read_text().split("\n"):
        match = PIN.match(line)
        if not match:
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+)", match[1]))
        if "name" not in attributes:
            raise BenchError(f"{symbol}: a pin without a name: {line}")
        pins.append((attributes["name"], attributes))
    return pins


def placed_symbol(schematic, instance, library):
    """The symbol file of an instance, searched in the library folders in order."""
    for line in pathlib.Path(schematic).read_text().split("\n"):
        match = PLACED.match(line)
        if match and match[2].lower() == instance.lower():
            reference = pathlib.Path(match[1])
            if reference.is_absolute():
                return reference
            for folder in library:
                if (folder / reference).is_file():
                    return folder / reference
            raise BenchError(f"{schematic}: symbol {reference} of {instance} not found in {', '.join(map(str, library))}")
    raise BenchError(f"{schematic}: no instance {instance}")


def netlist_schematic(schematic, folder, variables, executable="xschem"):
    """xschem's SPICE netlist of the schematic, written in folder. Returns (netlist path, seconds)."""
    program = shutil.which(executable)
    if program is None:
        raise BenchError(f"xschem not found as {executable!r}")

    # xschem exits 1 without a netlist where HOME has no .xschem folder, so it gets a fresh one.
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)

    # Symbols are looked up beside the schematic first, then in xschem's own library. Two runs at
    # once can fail on the undo files, so undo stays in memory.
    settings = ["set undo_type memory",
                f"set XSCHEM_LIBRARY_PATH \"{schematic.parent}:$XSCHEM_SHAREDIR/xschem_library\""]
    settings += [f"set {name} {{{value}}}" for name, value in variables.items()]
    command = [program, "-n", "-s", "-q", "-x", "-r", "--tcl", "; ".join(settings),
               "--netlist_path", str(folder), "--netlist_filename", f"{schematic.stem}.spice", str(schematic)]

    began = time.monotonic()
    try:
        done = subprocess.run(command, cwd=folder, env=os.environ | {"HOME": str(home)}, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=XSCHEM_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise BenchError(f"xschem did not finish within {XSCHEM_TIMEOUT} s") from None
    seconds = time.monotonic() - began
    log = done.stdout + done.stderr
    (folder / "xschem.log").write_text(log)

    netlist = folder / f"{schematic.stem}.spice"
    if done.returncode != 0:
        raise BenchError(f"xschem exited with status {done.returncode} (log {folder / 'xschem.log'})")
    if not netlist.is_file() or not netlist.stat().st_size:
        raise BenchError(f"xschem wrote no netlist (log {folder / 'xschem.log'})")
    # A missing symbol leaves a comment in the netlist and exit status 0.
    missing = re.findall(r"(?m)^\*\s+\S+ -\s+(\S+)\s+IS MISSING", netlist.read_text())
    missing += re.findall(r"(?m)^l_s_d\(\): Symbol not found: (\S+)", log)
    if missing:
        raise BenchError(f"xschem found no symbol {', '.join(sorted(set(missing)))}")
    return netlist, seconds


def check_netlist(netlist, schematic, library, cell_ports):
    """The instance line of the cell, with the pins of its symbol matching the cell's ports."""
    lines = INSTANCE.findall(pathlib.Path(netlist).read_text())
    if len(lines) != 1:
        raise BenchError(f"{netlist}: {len(lines)} instances of {CELL}, not one")
    instance, nodes = lines[0][0], lines[0][1].split()
    if len(nodes) != len(cell_ports):
        raise BenchError(f"{instance} has {len(nodes)} pins, the cell {len(cell_ports)}")

    symbol = placed_symbol(schematic, instance, library)
    pins = [bit for name, _ in symbol_pins(symbol) for bit in expand(name)]
    if [pin.lower() for pin in pins] != [port.lower() for port in cell_ports]:
        raise BenchError(f"{symbol} has the pins {' '.join(pins)}, the cell the ports {' '.join(cell_ports)}")
    return instance, nodes


def window():
    return TARGET_MV * (1 - TOLERANCE), TARGET_MV * (1 + TOLERANCE)


def verdict(figures, trim_code):
    """Lines that say why the figures fail, none where they pass."""
    problems = []
    ramp = figures.get("ramp_mv")
    low, high = window()
    if ramp is None or not math.isfinite(ramp):
        problems.append("ramp_mv not printed")
    elif not low <= ramp <= high:
        problems.append(f"ramp_mv = {ramp:.5g} mV, outside {low:.5f} to {high:.5f}")
    applied = figures.get("trim_applied")
    if applied is None or not math.isfinite(applied):
        problems.append("trim_applied not printed")
    elif abs(applied - trim_code) > 0.01:
        problems.append(f"TRIM carries code {applied:g}, the calibration chose {trim_code:g}")
    return problems


def run(kit_name, schematic=SCHEMATIC, netlist=None, operating=None, out=None, executable="xschem"):
    """Netlist the testbench, run it at tt, and return (figures, problems, times)."""
    kit = kits.kit(kit_name)
    schematic = pathlib.Path(schematic).resolve()
    netlist = pathlib.Path(netlist or ROOT / "build" / "render" / kit.name / f"{CELL}.spice").resolve()
    operating = pathlib.Path(operating or DESIGN / kit.name / "operating.sp").resolve()
    folder = pathlib.Path(out or ROOT / "build" / "views" / "xschem" / kit.name).resolve()
    for path, what in ((schematic, "testbench"), (netlist, "rendered netlist"), (operating, "operating point")):
        if not path.is_file():
            raise BenchError(f"{what} {path} not found")

    cell_ports = ports(netlist)
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    variables = {"headstage_vdd": kit.supply, "headstage_operating": operating, "headstage_netlist": netlist}
    written, xschem_seconds = netlist_schematic(schematic, folder, variables, executable)
    check_netlist(written, schematic, [schematic.parent], cell_ports)

    # models and options go right after the title line, as signoff writes them
    corner = spec.Corner("tt", "tt", kit.supply, TEMPERATURE)
    title, _, body = written.read_text().partition("\n")
    deck = folder / f"{schematic.stem}.sp"
    deck.write_text("\n".join([title, kits.header(kit, corner).rstrip("\n"), body]))
    try:
        figures, completed = ngspice.run_written(deck, folder, expect=FIGURES, timeout=NGSPICE_TIMEOUT,
                                                 init=kit.spiceinit_lines())
    except ngspice.DeckError as error:
        raise BenchError(str(error)) from None
    return figures, verdict(figures, figures["trim_chosen"]), {"xschem": xschem_seconds, "ngspice": completed.seconds}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kit", help="sky130A or ihp-sg13g2")
    parser.add_argument("--schematic", default=str(SCHEMATIC), help="the testbench")
    parser.add_argument("--netlist", help="rendered netlist of the cell, by default build/render/KIT/headstage.spice")
    parser.add_argument("--operating", help="operating point, by default designs/headstage/KIT/operating.sp")
    parser.add_argument("--out", help="run folder, by default build/views/xschem/KIT")
    args = parser.parse_args(argv)

    if args.kit not in kits.KITS:
        print(f"xschem_bench: unknown kit {args.kit!r}, only {', '.join(kits.KITS)}")
        return 2

    try:
        figures, problems, seconds = run(args.kit, args.schematic, args.netlist, args.operating, args.out)
    except (BenchError, kits.KitError, OSError) as error:
        print(f"xschem_bench: FAIL on {args.kit}: {error}")
        return 1

    low, high = window()
    timing = f"xschem {seconds['xschem']:.1f} s, ngspice {seconds['ngspice']:.1f} s"
    if problems:
        print(f"xschem_bench: FAIL on {args.kit} at tt ({timing})")
        for problem in problems:
            print(f"  {problem}")
        return 1
    print(f"xschem_bench: PASS on {args.kit} at tt ({timing})")
    print(f"  ramp_mv = {figures['ramp_mv']:.5g} mV, inside {low:.5f} to {high:.5f}, trim code {figures['trim_applied']:g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
