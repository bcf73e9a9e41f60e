"""Attempts at the class-AB output stage: each attempt's netlist and its schematic figures at the locked corners.

Writes doc/class_ab/KIT/NAME.spice for every attempt and doc/class_ab/KIT.md with each row's figure at tt,
ss_hot and ff_cold, from `saunter measure --netlist` without mismatch samples. The committed netlist is
the last attempt. Run from the project's root on a clean tree, so that the tables name a commit.
"""

import argparse
import csv
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from saunter import render  # noqa: E402
from saunter import sizes as sizing  # noqa: E402

DESIGN = ROOT / "designs" / "headstage"
OUT = ROOT / "doc" / "class_ab"
SAUNTER = ROOT / "build" / "venv" / "bin" / "saunter"
BENCHES = ["op", "ac", "loop", "noise", "slew", "settle"]
PLACES = ["tt", "ss_hot", "ff_cold"]
ROWS = [("supply_current", "uA"), ("phase_margin", "deg"), ("reset_phase_margin", "deg"), ("slew_rate", "V/us"),
        ("reset_settle", "us"), ("input_noise", "nV/rtHz")]

# fg held by two diode-connected PMOS back to back in an n-well on IBIAS, in place of rb
PSEUDO_LINES = ('{{ device.fet("mp8", "pr", "pr", "IBIAS", "IBIAS", pseudo) }}\n'
                '{{ device.fet("mp9", "pr", "pr", "fg", "IBIAS", pseudo) }}')
PSEUDO = {"sky130A": {"model": "sky130_fd_pr__pfet_01v8_lvt", "w": 0.42, "l": 1.0, "fingers": 1},
          "ihp-sg13g2": {"model": "sg13_lv_pmos", "w": 0.3, "l": 1.0, "fingers": 1}}

ATTEMPTS = {
    "sky130A": [
        ("a0_class_a", "history", {}, "the class-A cell of commit 41a4ab4"),
        ("a1_pseudo_resistor", "pseudo", {("cb", "units"): 3},
         "fg held by two diode-connected pfet_01v8_lvt back to back, cb 3 units"),
        ("a2_rb_72um", "sizes", {("rb", "l"): 72.0}, "rb 72 um (0.5 Mohm at tt)"),
        ("committed", "committed", {}, "rb 288 um (2.1 Mohm), cb 2 units, Rz 22 um"),
    ],
    "ihp-sg13g2": [
        ("a0_class_a", "history", {}, "the class-A cell of commit 41a4ab4"),
        ("a1_pseudo_resistor", "pseudo",
         {("load2", "fingers"): 3, ("stage2", "fingers"): 20, ("cc", "units"): 16, ("rz", "l"): 60.0,
          ("cb", "units"): 4}, "fg held by two diode-connected sg13_lv_pmos back to back, class-A currents, cb 4 units"),
        ("a2_class_a_current", "sizes",
         {("load2", "fingers"): 3, ("stage2", "fingers"): 20, ("cc", "units"): 16, ("rz", "l"): 60.0,
          ("cb", "units"): 8}, "rb, cb 8 units, 0.75 uA in the output stage, Cc 16 units, Rz 60 um"),
        ("a3_rz35_cb8", "sizes", {("rz", "l"): 35.0, ("cb", "units"): 8},
         "1.25 uA, Cc 20 units, Rz 35 um, cb 8 units (commit 3047d72)"),
        ("committed", "committed", {}, "1.25 uA, Cc 20 units, Rz 38 um, cb 10 units"),
    ],
}


def edited(text, changes):
    for (table, key), value in changes.items():
        text, count = re.subn(rf"(\[{re.escape(table)}\]\n(?:[^\[]*\n)*?){key} = [^\n]*",
                              lambda match: f"{match[1]}{key} = {value}", text, count=1)
        if count != 1:
            raise SystemExit(f"class_ab_attempts: no {table}.{key} in the committed sizes")
    return text


def netlist(kit, name, kind, changes):
    if kind == "history":
        return subprocess.run(["git", "show", f"41a4ab4:designs/headstage/{kit}/headstage.spice"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout
    if kind == "committed":
        return (DESIGN / kit / "headstage.spice").read_text()
    sizes_text = edited((DESIGN / kit / "sizes.toml").read_text(), changes)
    template = DESIGN / "headstage.sp.j2"
    if kind == "pseudo":
        line = '{{ device.resistor("rb", "IBIAS", "fg", "VSS", rb) }}'
        text = template.read_text()
        if text.count(line) != 1:
            raise SystemExit("class_ab_attempts: the template has no single rb line to replace")
        template = DESIGN / "pseudo_attempt.sp.j2"
        template.write_text(text.replace(line, PSEUDO_LINES))
        sizes_text += "\n[pseudo]\n" + "".join(f"{key} = {value!r}\n".replace("'", '"')
                                                for key, value in PSEUDO[kit].items())
    # render takes the kit from the sizes file's folder and its devices.j2 from the template's
    sizes = DESIGN / kit / f"{name}.toml"
    sizes.write_text(sizes_text)
    roles = sizing.load_roles(sizing.roles_path(DESIGN))
    if kind == "pseudo":
        roles["roles"]["pseudo"] = "pfet"
    try:
        return render.render(template, sizes, roles=roles)
    finally:
        sizes.unlink()
        if kind == "pseudo":
            template.unlink()


def figures(folder):
    """Each row's value at each place, from saunter measure's csv; None where a place gave no value."""
    rows = {}
    with open(next(folder.glob("headstage/*/measure.csv"))) as handle:
        for entry in csv.DictReader(handle):
            try:
                value = float(entry["value"])
            except ValueError:
                # saunter writes '-' where a place gave no value
                value = None
            rows.setdefault(entry["row"], {})[entry["place"]] = value
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", action="append", choices=sorted(ATTEMPTS))
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                            check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
    status = 0
    for kit in args.kit or sorted(ATTEMPTS):
        (OUT / kit).mkdir(parents=True, exist_ok=True)
        lines = [f"# Class-AB attempts on {kit}", "",
                 f"Written by scripts/class_ab_attempts.py at commit {commit}{' with local changes' if dirty else ''}: "
                 "`saunter measure --netlist NETLIST --no-samples` on each attempt's schematic netlist. Each cell "
                 "gives tt / ss_hot / ff_cold.", "",
                 "| Attempt | Netlist | " + " | ".join(f"{row} ({unit})" for row, unit in ROWS) + " |",
                 "|---|---|" + "---|" * len(ROWS)]
        for name, kind, changes, note in ATTEMPTS[kit]:
            path = OUT / kit / f"{name}.spice"
            if kind != "committed":
                path.write_text(netlist(kit, name, kind, changes))
            else:
                path = DESIGN / kit / "headstage.spice"
            folder = ROOT / "build" / "class_ab" / kit / name
            command = [str(SAUNTER), "measure", "designs/headstage", "--kit", kit, "--netlist", str(path), "--no-samples",
                       "--workers", "2", "--out", str(folder)]
            for bench in BENCHES:
                command += ["--bench", bench]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            print(f"{kit} {name}: saunter measure exit {done.returncode}", flush=True)
            try:
                rows = figures(folder)
            except (StopIteration, OSError) as error:
                print(f"class_ab_attempts: {kit} {name}: no measure.csv ({error})")
                status = 1
                continue
            cells = []
            for row, _ in ROWS:
                values = rows.get(row, {})
                cells.append(" / ".join("not read" if values.get(place) is None else f"{values[place]:.4g}"
                                        for place in PLACES))
            shown = path.relative_to(ROOT)
            lines.append(f"| {note} | {shown} | " + " | ".join(cells) + " |")
        (OUT / f"{kit}.md").write_text("\n".join(lines) + "\n")
        print(f"wrote {OUT / f'{kit}.md'}")
    return status


if __name__ == "__main__":
    raise SystemExit(main())
