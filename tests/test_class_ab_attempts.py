"""The class-AB attempts script's own pieces: the sizes edits and the reading of saunter measure's csv."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("class_ab_attempts", ROOT / "scripts" / "class_ab_attempts.py")
attempts = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(attempts)

SIZES = "[rb]\nmodel = \"rhigh\"\nw = 0.5\nl = 612.0\n\n[rz]\nmodel = \"rhigh\"\nw = 0.5\nl = 38.0\n"


def test_edit_changes_only_its_own_table():
    text = attempts.edited(SIZES, {("rz", "l"): 35.0})
    assert "l = 612.0" in text and "l = 35.0" in text and "l = 38.0" not in text


def test_edit_of_a_missing_key_is_refused():
    with pytest.raises(SystemExit, match="no cb.units"):
        attempts.edited(SIZES, {("cb", "units"): 8})


def test_csv_keeps_every_place_and_a_missing_value(tmp_path):
    folder = tmp_path / "headstage" / "kit"
    folder.mkdir(parents=True)
    (folder / "measure.csv").write_text(
        "row,figure,place,value,unit,limit,verdict,samples,seeds\n"
        "slew_rate,slew.slew_v_per_us,tt,0.6,V/us,at least 0.5,met,,\n"
        "slew_rate,slew.slew_v_per_us,ss_hot,-,V/us,at least 0.5,failed,,\n"
        "slew_rate,slew.slew_v_per_us,ff_cold,0.4,V/us,at least 0.5,missed,,\n")
    rows = attempts.figures(tmp_path)
    assert rows["slew_rate"] == {"tt": 0.6, "ss_hot": None, "ff_cold": 0.4}


def test_missing_csv_fails(tmp_path):
    with pytest.raises(StopIteration):
        attempts.figures(tmp_path)
