"""Guard ring check with --kit ihp-sg13g2, on synthetic pairs and on the built SG13G2 headstage."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"
CASES = ROOT / "tests" / "cases" / "guard_ring"
HEADSTAGE = ROOT / "build" / "layout" / "ihp-sg13g2" / "headstage.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
KIT = ("--kit", "ihp-sg13g2")


def run(*arguments):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring_sg13g2")
    built = subprocess.run([PYTHON_EXE, str(CASES / "pair_sg13g2.py"), str(folder)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    return folder


# passing layouts

def test_clean_pair_passes(cases):
    result = run(cases / "clean.gds", *KIT)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert "ring (-3.500, -4.500; 16.500, 9.500) um" in lines[0]
    assert "132 Activ Cont and 132 Metal1 Cont on the ring" in lines[0]

    # dummies and the subcell's stray IN label stay out of the pair
    assert "IN 2 gates at (6.500, 2.500) um" in lines[0]
    assert "VCM 2 gates at (6.500, 2.500) um" in lines[0]


@pytest.mark.parametrize("case, expected", [
    ("centroid_under", "IN 2 gates at (6.590, 2.500) um"),
    ("cont_gap_under", "128 Activ Cont and 128 Metal1 Cont"),
])
def test_just_inside_limits_passes(cases, case, expected):
    result = run(cases / f"{case}.gds", *KIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert expected in result.stdout


# failing layouts

@pytest.mark.parametrize("case, expected", [
    ("activ_gap", ["Activ: no closed ring around the pair, the shape (-3.500, -4.500; 16.500, 9.500) "
                   "um is open at (16.000, 2.000; 16.500, 3.000) um"]),
    ("metal1_gap", ["Metal1: no closed ring around the pair, the shape (-3.500, -4.500; 16.500, "
                    "9.500) um is open at (16.000, 2.000; 16.500, 3.000) um"]),
    ("no_ring_cont", ["Activ Cont: none on the ring", "Metal1 Cont: none on the ring"]),
    ("cont_gap_over", ["Activ Cont: 2.100 um of the ring without a contact",
                       "Metal1 Cont: 2.100 um of the ring without a contact"]),
    ("centroid_over", ["centroids differ by (0.110, 0.000) um"]),
    ("ring_under_psd", ["Activ: the ring is under pSD 14/0 at (15.750, -4.500; 16.500, 9.500) um"]),
])
def test_defect_fails(cases, case, expected):
    result = run(cases / f"{case}.gds", *KIT)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "PASS" not in result.stdout
    lines = result.stdout.splitlines()
    assert len(lines) == len(expected), result.stdout
    for line, text in zip(lines, expected):
        assert text in line


# layouts the check cannot judge

@pytest.mark.parametrize("case, expected", [
    ("no_in_label", "no IN label in the top cell"),
    ("in_pin_text_only", "no IN label in the top cell"),
    ("no_activ", "no shapes on Activ 1/0 in PAIR"),
])
def test_unusable_layout_errors(cases, case, expected):
    result = run(cases / f"{case}.gds", *KIT)
    assert result.returncode == 2, result.stdout + result.stderr
    assert expected in result.stderr


def test_sky130_reading_cannot_judge_it(cases):
    result = run(cases / "clean.gds")
    assert result.returncode == 2, result.stdout + result.stderr
    assert "no shapes on diff 65/20" in result.stderr


def test_unknown_kit_errors(cases):
    result = run(cases / "clean.gds", "--kit", "nokit")
    assert result.returncode == 2
    assert "nokit" in result.stderr


def test_missing_file_errors(tmp_path):
    result = run(tmp_path / "absent.gds", *KIT)
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbled_file_errors(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run(garbled, *KIT)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


# built layout

def built_layout():
    if not HEADSTAGE.exists():
        if os.environ.get("SAUNTER_REQUIRE_LAYOUT") == "1":
            pytest.fail(f"{HEADSTAGE.relative_to(ROOT)} is missing, run make layout-sg13g2")
        pytest.skip(f"{HEADSTAGE.relative_to(ROOT)} not built yet (make layout-sg13g2)")
    return HEADSTAGE


def edited(tmp_path, edit):
    copy = tmp_path / f"headstage_{edit}.gds"
    done = subprocess.run([PYTHON_EXE, str(CASES / "ring_edit.py"), str(built_layout()), str(copy), edit],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_headstage_layout():
    result = run(built_layout(), *KIT)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("guard_ring: PASS headstage:")


@pytest.mark.parametrize("edit", ["removed", "gap"])
def test_headstage_without_closed_ring_fails(tmp_path, edit):
    result = run(edited(tmp_path, edit), *KIT)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "guard_ring: FAIL headstage: Activ: no closed ring around the pair" in result.stdout
    assert "guard_ring: FAIL headstage: Metal1: no closed ring around the pair" in result.stdout
