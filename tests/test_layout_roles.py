"""Both generators draw every size key they are given, or refuse it: one change a role held to signoff's lvs."""

import concurrent.futures
import dataclasses
import functools
import json
import os
import pathlib
import re
import shutil
import subprocess
import tomllib

import pytest

from saunter import render

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "headstage"
CASES = ROOT / "tests" / "cases" / "layout_roles"
CONFIG = CASES / "headstage.toml"
GENERATOR = ROOT / "layout" / "sky130" / "headstage.tcl"
PLAN = json.loads((DESIGN / "roles.json").read_text())
BASE = tomllib.loads((DESIGN / "sky130A" / "sizes.toml").read_text())
CHANGES = tomllib.loads((CASES / "changes.toml").read_text())
REFUSED = tomllib.loads((CASES / "refused.toml").read_text())["case"]
WORK = ROOT / "build" / "layout_roles"
WORKERS = 2
MAGICRC = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"

SG_CONFIG = CASES / "headstage_sg13g2.toml"
SG_GENERATOR = ROOT / "layout" / "sg13g2" / "headstage.py"
SG_PLAN = PLAN
SG_BASE = tomllib.loads((DESIGN / "ihp-sg13g2" / "sizes.toml").read_text())
SG_CHANGES = tomllib.loads((CASES / "changes_sg13g2.toml").read_text())
SG_REFUSED = tomllib.loads((CASES / "refused_sg13g2.toml").read_text())["case"]
SG_WORK = ROOT / "build" / "layout_roles_sg13g2"
# the interpreter that the Makefile runs the KLayout generator with
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def toml_text(tables):
    lines = []
    for name, table in tables.items():
        lines += [f"[{name}]"] + [f"{key} = {json.dumps(value)}" for key, value in table.items()] + [""]
    return "\n".join(lines)


def sizes_with(change=None, drop=(), base=BASE):
    sizes = {name: dict(table) for name, table in base.items()}
    for name, values in (change or {}).items():
        sizes.setdefault(name, {}).update(values)
    for item in drop:
        name, _, key = item.partition(".")
        if key:
            del sizes[name][key]
        else:
            del sizes[name]
    return sizes


@dataclasses.dataclass(frozen=True)
class Generator:
    kit: str
    target: str
    sizes_variable: str
    folder_variable: str
    work: pathlib.Path
    config: pathlib.Path
    plan: dict
    base: dict
    changes: dict


SKY = Generator("sky130A", "layout-sky130", "SKY_SIZES", "SKY_LAYOUT_DIR", WORK, CONFIG, PLAN, BASE, CHANGES)
SG = Generator("ihp-sg13g2", "layout-sg13g2", "SG_SIZES", "SG_LAYOUT_DIR", SG_WORK, SG_CONFIG, SG_PLAN, SG_BASE,
               SG_CHANGES)


def build(name, sizes_text, generator=SKY):
    """Writes sizes.toml under WORK/NAME/KIT and builds its layout with the project's make."""
    folder = generator.work / name
    shutil.rmtree(folder, ignore_errors=True)
    (folder / generator.kit).mkdir(parents=True)
    sizes = folder / generator.kit / "sizes.toml"
    sizes.write_text(sizes_text)
    done = subprocess.run(["make", "--no-print-directory", generator.target,
                           f"{generator.sizes_variable}={sizes.relative_to(ROOT)}",
                           f"{generator.folder_variable}={folder.relative_to(ROOT)}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=600)
    return folder, done


def role_run(role, generator=SKY):
    folder, built = build(role, toml_text(sizes_with({role: generator.changes[role]}, base=generator.base)), generator)
    if built.returncode:
        return built, None
    # render picks the kit's devices.j2 by the name of the folder that holds sizes.toml
    (folder / "headstage.spice").write_text(render.render(DESIGN / "headstage.sp.j2", folder / generator.kit / "sizes.toml"))
    lvs = subprocess.run(["signoff", "run", str(generator.config.relative_to(ROOT)), "--only", "lvs", "-D", f"role={role}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=600)
    return built, lvs


def on_two_workers(job, names):
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(names, pool.map(job, names)))


@pytest.fixture(scope="module")
def role_runs():
    assert shutil.which("signoff"), "signoff is not on PATH"
    return on_two_workers(role_run, sorted(CHANGES))


@pytest.fixture(scope="module")
def refusals():
    cases = {case["name"]: case for case in REFUSED}
    return on_two_workers(lambda name: build(name, toml_text(sizes_with(cases[name].get("change"),
                                                                        cases[name].get("drop", ())))), sorted(cases))


# every role, every number

@pytest.mark.parametrize("generator", [SKY, SG], ids=lambda generator: generator.kit)
def test_changes_cover_every_role_and_number(generator):
    plan, base = generator.plan, generator.base
    assert sorted(generator.changes) == sorted(plan["roles"])
    for role, change in generator.changes.items():
        keys = plan["kinds"][plan["roles"][role]]
        assert set(change) <= set(keys), role
        assert set(keys) <= set(sizes_with({role: change}, base=base)[role]), role
        for key in keys:
            if key != "model" and role in base:
                assert change[key] != base[role][key], f"{role}.{key} is not changed"


@pytest.mark.parametrize("role", sorted(CHANGES))
def test_role_change_passes_lvs(role_runs, role):
    built, lvs = role_runs[role]
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    assert lvs.returncode == 0 and re.search(r"(?m)^PASS\s+lvs\b", lvs.stdout), lvs.stdout + lvs.stderr


# refusals, before any GDS

@pytest.mark.parametrize("case", REFUSED, ids=lambda case: case["name"])
def test_undrawable_size_is_refused(refusals, case):
    folder, done = refusals[case["name"]]
    assert done.returncode != 0
    assert f"sizes: {case['says']}" in done.stdout + done.stderr, done.stdout[-2000:]
    assert not (folder / "headstage.gds").exists()


def test_missing_sizes_file_fails():
    done = subprocess.run(["make", "--no-print-directory", "layout-sky130", "SKY_SIZES=build/layout_roles/none/sizes.toml",
                           "SKY_LAYOUT_DIR=build/layout_roles/none"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert not (WORK / "none" / "headstage.gds").exists()


def test_garbled_sizes_file_fails():
    folder, done = build("garbled", "[pair\nw = 8.0\n")
    assert done.returncode != 0
    assert not (folder / "headstage.gds").exists()


@pytest.mark.parametrize("roles", [None, "{\"kinds\": {"], ids=["missing", "garbled"])
def test_generator_without_its_roles_fails(roles):
    folder = WORK / f"roles_{'missing' if roles is None else 'garbled'}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(GENERATOR, folder / "headstage.tcl")
    if roles is not None:
        (folder / "roles.json").write_text(roles)
    (folder / "sizes.json").write_text(json.dumps(BASE))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "headstage.tcl"], cwd=folder,
                          env={**os.environ, "LAYOUT_DIR": str(folder), "ROLES": str(folder / "roles.json")},
                          stdin=subprocess.DEVNULL,
                          capture_output=True, text=True, timeout=120)
    assert f"{folder / 'roles.json'}: " in done.stderr
    assert not (folder / "headstage.gds").exists()


# SG13G2, in build folders of its own

@pytest.fixture(scope="module")
def sg13g2_role_runs():
    assert shutil.which("signoff"), "signoff is not on PATH"
    return on_two_workers(functools.partial(role_run, generator=SG), sorted(SG_CHANGES))


@pytest.fixture(scope="module")
def sg13g2_refusals():
    cases = {case["name"]: case for case in SG_REFUSED}
    return on_two_workers(lambda name: build(name, toml_text(sizes_with(cases[name].get("change"),
                                                                        cases[name].get("drop", ()),
                                                                        base=SG_BASE)), SG), sorted(cases))


@pytest.mark.parametrize("role", sorted(SG_CHANGES))
def test_sg13g2_role_change_passes_lvs(sg13g2_role_runs, role):
    built, lvs = sg13g2_role_runs[role]
    assert built.returncode == 0, built.stdout[-2000:] + built.stderr[-2000:]
    assert (SG_WORK / role / "headstage.gds").stat().st_size > 0
    assert lvs.returncode == 0 and re.search(r"(?m)^PASS\s+lvs\b", lvs.stdout), lvs.stdout + lvs.stderr


@pytest.mark.parametrize("case", SG_REFUSED, ids=lambda case: case["name"])
def test_sg13g2_undrawable_size_is_refused(sg13g2_refusals, case):
    folder, done = sg13g2_refusals[case["name"]]
    assert done.returncode != 0
    assert f"sizes: {case['says']}" in done.stdout + done.stderr, done.stdout[-2000:] + done.stderr[-2000:]
    assert not (folder / "headstage.gds").exists()


def test_sg13g2_missing_sizes_file_fails():
    folder = SG_WORK / "none"
    shutil.rmtree(folder, ignore_errors=True)
    done = subprocess.run(["make", "--no-print-directory", "layout-sg13g2",
                           f"SG_SIZES={(folder / 'sizes.toml').relative_to(ROOT)}",
                           f"SG_LAYOUT_DIR={folder.relative_to(ROOT)}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert str((folder / "sizes.toml").relative_to(ROOT)) in done.stderr, done.stderr
    assert not (folder / "headstage.gds").exists()


def test_sg13g2_garbled_sizes_file_fails():
    folder, done = build("garbled", "[pair\nw = 8.0\n", SG)
    assert done.returncode != 0
    assert f"{(folder / 'ihp-sg13g2' / 'sizes.toml').relative_to(ROOT)}: " in done.stdout + done.stderr, done.stdout
    assert not (folder / "headstage.gds").exists()


@pytest.mark.parametrize("roles", [None, "{\"kinds\": {"], ids=["missing", "garbled"])
def test_sg13g2_generator_without_its_roles_fails(roles):
    assert shutil.which(KLAYOUT_PYTHON), f"{KLAYOUT_PYTHON} is not there"
    folder = SG_WORK / f"roles_{'missing' if roles is None else 'garbled'}"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if roles is not None:
        (folder / "roles.json").write_text(roles)
    (folder / "sizes.toml").write_text(toml_text(SG_BASE))
    done = subprocess.run([KLAYOUT_PYTHON, str(SG_GENERATOR), str(folder / "sizes.toml"), str(folder),
                           "--roles", str(folder / "roles.json")],
                          cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert f"{folder / 'roles.json'}: " in done.stderr, done.stderr
    assert not (folder / "headstage.gds").exists()
