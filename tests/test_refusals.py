"""A mistake in the design folder or on the command line: one line, exit 2, and the last result kept."""

import csv
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from saunter import sizes as sizing

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "headstage"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "refusals" / "cases.toml").read_text())["case"]
KITS = ("sky130A", "ihp-sg13g2")
OTHER = {"sky130A": "ihp-sg13g2", "ihp-sg13g2": "sky130A"}

# the issue's own command for the sizes that measured as met
COMMANDS = {
    "render": ["render", "{design}", "--kit", "{kit}", "--out", "{out}/headstage.spice"],
    "measure": ["measure", "{design}", "--kit", "{kit}", "--corner", "tt", "--bench", "op", "--bench", "ac",
                "--no-samples", "--out", "{out}"],
    "search": ["search", "{design}", "--kit", "{kit}", "--out", "{out}"],
}


def saunter(*args):
    return subprocess.run([sys.executable, "-m", "saunter", *args], cwd=ROOT, capture_output=True, text=True,
                          env={**os.environ, "OMP_NUM_THREADS": "1"}, timeout=300)


def toml_text(tables):
    lines = []
    for name, table in tables.items():
        lines += [f"[{name}]"] + [f"{key} = {value!r}".replace("'", '"').replace("True", "true")
                                  for key, value in table.items()] + [""]
    return "\n".join(lines)


def changed(text, case):
    """A sizes file with the case's change, drop or rename."""
    tables = tomllib.loads(text)
    for name, values in case.get("change", {}).items():
        tables[name].update(values)
    for item in case.get("drop", ()):
        name, _, key = item.partition(".")
        if key:
            del tables[name][key]
        else:
            del tables[name]
    for item, new in case.get("rename", {}).items():
        name, _, key = item.partition(".")
        if key:
            tables[name] = {(new if old == key else old): value for old, value in tables[name].items()}
        else:
            tables = {(new if old == name else old): table for old, table in tables.items()}
    return toml_text(tables)


def runs():
    for case in CASES:
        for kit in case.get("kits", KITS):
            commands = ["args"] if "args" in case else case.get("commands", ["render", "measure"])
            for command in commands:
                yield pytest.param(case, kit, command, id=f"{case['name']}-{kit}-{command}")


def earlier_results(out, kit):
    """What a previous measure and search left in the output folders, which a refusal must keep."""
    kept = {}
    for folder in (out / "headstage" / kit, out / "headstage" / f"{kit}-seed"):
        folder.mkdir(parents=True)
        for name in ("measure.md", "report.md"):
            (folder / name).write_text(f"earlier {name} of {folder.name}\n")
    (out / "headstage.spice").write_text("* earlier netlist\n")
    for path in sorted(out.rglob("*")):
        if path.is_file():
            kept[path] = path.read_text()
    return kept


@pytest.mark.parametrize("case, kit, command", list(runs()))
def test_mistake_is_refused_with_nothing_written(tmp_path, case, kit, command):
    design = tmp_path / "copy" / "headstage"
    shutil.copytree(DESIGN, design)
    name = case.get("file", "seed.toml" if command == "search" else "sizes.toml")
    target = design / kit / name
    if case.get("sizes_from_other_kit"):
        target.write_text((DESIGN / OTHER[kit] / name).read_text())
    elif "text" in case:
        target.write_text(case["text"])
    elif "replace" in case:
        old, new = case["replace"]
        assert old in target.read_text()
        target.write_text(target.read_text().replace(old, new))
    elif {"change", "drop", "rename"} & set(case):
        target.write_text(changed(target.read_text(), case))
    out = tmp_path / "out"
    kept = earlier_results(out, kit)

    words = {"design": str(design), "out": str(out), "kit": kit}
    args = [arg.format(**words) for arg in case.get("args", COMMANDS.get(command))]
    done = saunter(*args)
    says = case["says"].format(**words)
    assert done.returncode == 2, done.stdout[-1000:] + done.stderr[-1000:]
    assert done.stderr.count("\n") == 1 and says in done.stderr, done.stderr
    assert "Traceback" not in done.stderr
    after = {path: path.read_text() for path in sorted(out.rglob("*")) if path.is_file()}
    assert after == kept


# the check itself

ROLES = sizing.load_roles(sizing.roles_path(DESIGN))


@pytest.mark.parametrize("kit", KITS)
def test_committed_sizes_pass(kit):
    for name in ("sizes.toml", "seed.toml"):
        sizing.load(DESIGN / kit / name, kit, ROLES)


@pytest.mark.parametrize("kit, table, key, least", [
    ("sky130A", "switch", "w", 0.42), ("sky130A", "pair", "l", 0.35), ("sky130A", "cf", "w", 2.0),
    ("ihp-sg13g2", "switch", "l", 0.13), ("ihp-sg13g2", "pair", "w", 0.3), ("ihp-sg13g2", "rz", "l", 0.96),
])
def test_least_size_is_held_just_past_it(kit, table, key, least):
    sizes = tomllib.loads((DESIGN / kit / "sizes.toml").read_text())
    sizes[table][key] = least
    sizing.check(sizes, kit, ROLES)
    sizes[table][key] = round(least - 0.005, 3)
    with pytest.raises(sizing.SizesError, match=rf"{table}\.{key} = {least - 0.005:g}: below {least:g} um"):
        sizing.check(sizes, kit, ROLES)


@pytest.mark.parametrize("low, high, refused", [(0.2, 1.6, False), (1.6, 0.2, True), (0.2, 0.2, True)])
def test_swing_takes_its_ends_in_order(low, high, refused):
    sizes = tomllib.loads((DESIGN / "sky130A" / "sizes.toml").read_text())
    sizes["operating"].update(swing_low=low, swing_high=high)
    if refused:
        with pytest.raises(sizing.SizesError, match="operating.swing_low = .*: not below swing_high"):
            sizing.check(sizes, "sky130A", ROLES)
    else:
        sizing.check(sizes, "sky130A", ROLES)


@pytest.mark.parametrize("key, value, says", [
    ("vcm", 1.795, None), ("vcm", 1.8, "not between the rails"), ("vcm", 0.005, None), ("vcm", 0.0, "not between the rails"),
    ("trim_code", 15, None), ("trim_code", 16, "more than the 4 trim bits hold"), ("trim_code", 0, None),
    ("trim_code", -1, "not a whole number of 0 or more"), ("ibias_ua", 0.001, None), ("ibias_ua", 0.0, "not above 0"),
    ("trim_step", "abc", "not a number"),
])
def test_operating_value_just_past_its_limit(key, value, says):
    sizes = tomllib.loads((DESIGN / "sky130A" / "sizes.toml").read_text())
    sizes["operating"][key] = value
    if says:
        with pytest.raises(sizing.SizesError, match=f"operating.{key} = {value}: {says}"):
            sizing.check(sizes, "sky130A", ROLES)
    else:
        sizing.check(sizes, "sky130A", ROLES)


@pytest.mark.parametrize("text, says", [(None, "can't be read"), ('{"kinds": {', "not JSON"),
                                        ('{"kinds": {}, "roles": {}}', "no optional list")],
                         ids=["missing", "garbled", "incomplete"])
def test_roles_that_cannot_be_read_fail(tmp_path, text, says):
    if text is not None:
        (tmp_path / "roles.json").write_text(text)
    with pytest.raises(sizing.SizesError, match=says):
        sizing.load_roles(tmp_path / "roles.json")


@pytest.mark.parametrize("kit, file, text, says", [
    ("sky130A", "sky130A/libs.tech/magic/sky130A.tcl", None, "Magic device generators .* can't be read"),
    ("sky130A", "sky130A/libs.tech/magic/sky130A.tcl", "proc sky130::x {} {}\n", "no device generator with wmin and lmin"),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", None,
     "PCell technology file .* can't be read"),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", '{"techParams": ',
     "is not the kit's PCell technology file"),
    ("ihp-sg13g2", "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json", '{"techParams": {}}',
     "gives no least size of the pmos PCell"),
], ids=["sky130_missing", "sky130_garbled", "sg13g2_missing", "sg13g2_garbled", "sg13g2_without_sizes"])
def test_kit_files_that_cannot_be_read_fail(tmp_path, monkeypatch, kit, file, text, says):
    from saunter import kits
    if text is not None:
        (tmp_path / file).parent.mkdir(parents=True)
        (tmp_path / file).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kits._magic_generators.cache_clear()
    kits._tech_params.cache_clear()
    sizes = tomllib.loads((DESIGN / kit / "sizes.toml").read_text())
    try:
        with pytest.raises(kits.KitError, match=says):
            sizing.check(sizes, kit, ROLES)
    finally:
        kits._magic_generators.cache_clear()
        kits._tech_params.cache_clear()


# measure at a corner without tt

def test_corner_without_tt_drops_the_sample_rows_with_a_note(tmp_path):
    done = saunter("measure", str(DESIGN), "--kit", "sky130A", "--corner", "ss_hot", "--bench", "offset",
                   "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr[-2000:]
    assert "the mismatch samples run at tt, which --corner leaves out, so offset_sigma is not measured" in done.stdout
    with open(tmp_path / "headstage" / "sky130A" / "measure.csv", newline="") as handle:
        rows = {line["row"] for line in csv.DictReader(handle)}
    assert "systematic_offset" in rows and "offset_sigma" not in rows


# hand.py's writer

def test_hand_writer_refuses_sizes_it_cannot_build(tmp_path, monkeypatch, capsys):
    sys.path.insert(0, str(DESIGN))
    import hand
    copy = tmp_path / "headstage"
    shutil.copytree(DESIGN, copy)
    before = (copy / "sky130A" / "seed.toml").read_text()
    result = hand.seed("sky130A")
    result.sizes["cc"]["units"] = -9
    monkeypatch.setattr(hand, "DESIGN", copy)
    monkeypatch.setattr(hand, "seed", lambda kit_name: result)
    assert hand.main(["--kit", "sky130A", "--write"]) == 2
    printed = capsys.readouterr().out
    assert printed.count("\n") == 1 and "sizes: cc.units = -9: not a whole number of at least 1" in printed
    assert (copy / "sky130A" / "seed.toml").read_text() == before


def test_roles_name_every_table_the_template_reads():
    import jinja2
    import jinja2.meta
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(DESIGN))
    read = jinja2.meta.find_undeclared_variables(environment.parse((DESIGN / "headstage.sp.j2").read_text()))
    assert read - {"title", "kit"} == set(ROLES["roles"])
