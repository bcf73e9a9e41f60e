"""Guard ring check on synthetic pairs and on the built headstage layout."""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"
BUILDER = ROOT / "tests" / "cases" / "guard_ring" / "pair.py"
HEADSTAGE = ROOT / "build" / "layout" / "sky130A" / "headstage.gds"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def run(*arguments):
    return subprocess.run([PYTHON_EXE, str(CHECK), *map(str, arguments)],
                          capture_output=True, text=True, timeout=120)


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_ring")
    built = subprocess.run([PYTHON_EXE, str(BUILDER), str(folder)],
                           capture_output=True, text=True, timeout=60)
    assert built.returncode == 0, built.stderr
    return folder


# passing layouts

def test_clean_pair_passes(cases):
    result = run(cases / "clean.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1
    assert "ring (-3.500, -4.500; 16.500, 9.500) um" in lines[0]
    assert "132 licon and 132 mcon" in lines[0]

    # dummies and the subcell's stray IN label stay out of the pair
    assert "IN 2 gates at (6.500, 2.500) um" in lines[0]
    assert "VCM 2 gates at (6.500, 2.500) um" in lines[0]


@pytest.mark.parametrize("case, expected", [
    ("centroid_under", "IN 2 gates at (6.590, 2.500) um"),
    ("contact_gap_under", "128 licon and 128 mcon"),
])
def test_just_inside_limits_passes(cases, case, expected):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 0, result.stdout + result.stderr
    assert expected in result.stdout


def test_named_cell_resolves_two_tops(cases):
    result = run(cases / "two_tops.gds", "--cell", "PAIR")
    assert result.returncode == 0, result.stdout + result.stderr


# failing layouts

@pytest.mark.parametrize("case, expected", [
    ("tap_gap", "tap: no closed ring around the pair, the shape (-3.500, -4.500; 16.500, 9.500) um "
                "is open at (16.000, 2.000; 16.500, 3.000) um"),
    ("met1_gap", "met1: no closed ring around the pair, the shape (-3.500, -4.500; 16.500, 9.500) um "
                 "is open at (16.000, 2.000; 16.500, 3.000) um"),
    ("no_ring_licon", "licon: none on the ring"),
    ("licon_gap_over", "licon: 2.100 um of the ring without a contact"),
    ("mcon_gap_over", "mcon: 2.100 um of the ring without a contact"),
    ("centroid_over", "centroids differ by (0.110, 0.000) um"),
    ("open_via", "IN at (3.500, 2.500) um"),
])
def test_defect_fails(cases, case, expected):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "PASS" not in result.stdout
    assert expected in result.stdout


def test_gap_is_reported_on_its_own_layer(cases):
    result = run(cases / "met1_gap.gds")
    assert result.returncode == 1
    assert [line.split()[3] for line in result.stdout.splitlines()] == ["met1:"]


# layouts the check cannot judge

@pytest.mark.parametrize("case, expected", [
    ("no_in_label", "no IN label in the top cell"),
    ("two_tops", "several top cells (PAIR, SPARE)"),
    ("no_tap", "no shapes on tap 65/44"),
])
def test_unusable_layout_errors(cases, case, expected):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 2, result.stdout + result.stderr
    assert expected in result.stderr


def test_missing_file_errors(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not found" in result.stderr


def test_garbled_file_errors(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run(garbled)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_unknown_cell_errors(cases):
    result = run(cases / "clean.gds", "--cell", "HEADSTAGE")
    assert result.returncode == 2
    assert "no cell named HEADSTAGE" in result.stderr


# built layout

def test_headstage_layout():
    if not HEADSTAGE.exists():
        if os.environ.get("SAUNTER_REQUIRE_LAYOUT") == "1":
            pytest.fail(f"{HEADSTAGE.relative_to(ROOT)} is missing, run make layout")
        pytest.skip(f"{HEADSTAGE.relative_to(ROOT)} not built yet (make layout)")
    result = run(HEADSTAGE)
    assert result.returncode == 0, result.stdout + result.stderr
