import dataclasses
import math
from pathlib import Path

import pytest

from saunter import spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "spec"
CONFIG = ROOT / "signoff" / "headstage_sky130.toml"
LIMITS_SG13G2 = ROOT / "signoff" / "headstage_sg13g2.limits.toml"
RAMP = spec.Row("ramp", "ramp.ramp_mv", 0.49479, 0.54688)


# real files

def test_sky130_configuration_reads_locked_and_project_rows():
    loaded = spec.load(CONFIG)
    assert loaded.kit.name == "sky130A"
    assert loaded.path == CONFIG
    assert loaded.options == "gmin=1e-15"
    assert [corner.name for corner in loaded.corners] == ["tt", "ss_hot", "ff_cold"]
    assert not loaded.row("ramp").project and not loaded.row("offset_sigma").project
    assert loaded.row("ramp_low").project and loaded.row("reset_noise").project
    assert [row.name for row in loaded.rows if row.project][:4] == ["reset_phase_margin", "output_quiescent", "ramp_low",
                                                                     "ramp_high"]
    assert loaded.row("trim_code").reason.startswith("one code to spare")
    assert loaded.row("supply_current").about == "headstage supply current, bias reference included"
    assert loaded.includes == (ROOT / "designs" / "headstage" / "sky130A" / "operating.sp",
                               ROOT / "benches" / "headstage" / "sky130A" / "transient.sp")


def test_sky130_benches_in_file_order():
    benches = spec.load(CONFIG).benches
    assert list(benches) == ["op", "ac", "loop", "noise", "leak", "ktc", "ramp", "settle", "slew", "offset", "cds",
                             "quiescent"]
    assert benches["ramp"] == ROOT / "benches" / "headstage" / "ramp.sp"
    assert all(deck.is_absolute() and deck.is_file() for deck in benches.values())


def test_sg13g2_limits_file():
    loaded = spec.load(LIMITS_SG13G2)
    assert loaded.kit.name == "ihp-sg13g2"
    assert loaded.corners[1].res == "wcs"
    assert not any(row.project for row in loaded.rows)
    assert loaded.benches == {} and loaded.options == ""
    assert loaded.row("offset_sigma").samples == 30 and loaded.row("offset_sigma").statistic == "sigma"


def test_locked_at_is_one_condition():
    row = spec.load(CONFIG).row("leakage")
    assert row.at == (("temp", (27,)),)
    assert row.conditions() == [{"temp": 27}]
    assert spec.load(CONFIG).row("dc_gain").conditions() == [{}]


# small configuration

def test_at_lists_give_every_combination():
    loaded = spec.load(CASES / "conditions.toml")
    row = loaded.row("leakage_sweep")
    assert row.project
    assert row.at == (("temp", (-40, 125)), ("vdd", (1.0,)))
    assert row.conditions() == [{"temp": -40, "vdd": 1.0}, {"temp": 125, "vdd": 1.0}]


def test_corners_samples_and_params():
    loaded = spec.load(CASES / "conditions.toml")
    assert loaded.row("leakage_room").corners == ("tt",)
    assert loaded.row("gain_sigma").samples == 5 and loaded.row("gain_sigma").stretch
    assert loaded.corners[1].params == (("vddio", 3.3),)
    assert loaded.corners[0].params == ()


def test_root_defaults_to_parent_of_the_folder():
    loaded = spec.load(CASES / "conditions.toml")
    assert list(loaded.benches.values()) == [ROOT / "tests" / "cases" / "benches" / "leak.sp",
                                             ROOT / "tests" / "cases" / "benches" / "ac.sp"]
    other = spec.load(CASES / "conditions.toml", root=ROOT / "tests" / "cases")
    assert other.benches == loaded.benches


def test_include_relative_to_a_given_root(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "base.limits.toml").write_text((CASES / "base.limits.toml").read_text())
    (tmp_path / "here.toml").write_text('include = "spec/base.limits.toml"\n')
    assert spec.load(tmp_path / "here.toml", root=tmp_path).row("ramp").maximum == 0.54688
    with pytest.raises(spec.SpecError, match="not found"):
        spec.load(tmp_path / "here.toml")


# files that must be refused

@pytest.mark.parametrize("name, words", [
    ("window_wide.limits.toml", "row ramp has min 0.48958"),
    ("window_swapped.limits.toml", "min 0.54688 above max 0.49479"),
    ("missing_include.toml", "spec/absent.limits.toml not found"),
    ("nokit.limits.toml", "unknown kit 'nokit'"),
    ("no_limit.toml", "row reset_settle has no limit"),
    ("duplicate_row.toml", "two rows are named dc_gain"),
    ("garbled.toml", "garbled.toml"),
    ("no_ramp.limits.toml", "no ramp row"),
])
def test_bad_file_is_refused(name, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(CASES / name)


def test_missing_file_is_refused():
    with pytest.raises(spec.SpecError, match="absent.toml"):
        spec.load(CASES / "absent.toml")


def spice_case(folder, spice):
    """A configuration of the base limits with the given [spice] section, and an include beside it."""
    (folder / "spec").mkdir()
    (folder / "spec" / "base.limits.toml").write_text((CASES / "base.limits.toml").read_text())
    (folder / "spec" / "base.sp").write_text(".param vcm=0.3\n")
    (folder / "here.toml").write_text(f'include = "spec/base.limits.toml"\n[spice]\n{spice}\n')
    return folder / "here.toml"


@pytest.mark.parametrize("spice, words", [
    ('include = ["spec/absent.sp"]', "include spec/absent.sp not found"),
    ('include = "spec/base.sp"', "must be a list"),
    ('osdi = ["a.osdi"]', "does not read \\[spice\\] osdi"),
    ('init = ["set x"]', "does not read \\[spice\\] init"),
])
def test_spice_section_saunter_cannot_follow_is_refused(tmp_path, spice, words):
    with pytest.raises(spec.SpecError, match=words):
        spec.load(spice_case(tmp_path, spice), root=tmp_path)


def test_spice_include_is_read_from_the_root(tmp_path):
    loaded = spec.load(spice_case(tmp_path, 'include = ["spec/base.sp"]'), root=tmp_path)
    assert loaded.includes == ((tmp_path / "spec" / "base.sp").resolve(),)


def test_config_without_corners_is_refused(tmp_path):
    (tmp_path / "c.toml").write_text('kit = "sky130"\n[[spec]]\nname = "ramp"\nfigure = "r.r"\nmin = 0.49479\nmax = 0.54688\n')
    with pytest.raises(spec.SpecError, match="no corners"):
        spec.load(tmp_path / "c.toml")


@pytest.mark.parametrize("entry, words", [
    ('at = {temp = []}', "empty list"),
    ('corners = []', "empty list of corners"),
    ('corners = ["slow"]', "no corner slow"),
    ('statistic = "sigma"', "needs samples"),
    ('samples = 30\nstatistic = "median"', "statistic 'median'"),
    ('min = "low"', "row extra"),
])
def test_bad_project_row_is_refused(tmp_path, entry, words):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "base.limits.toml").write_text((CASES / "base.limits.toml").read_text())
    (tmp_path / "spec" / "c.toml").write_text(
        f'include = "spec/base.limits.toml"\n[[spec]]\nname = "extra"\nfigure = "a.b"\nmax = 1.0\n{entry}\n')
    with pytest.raises(spec.SpecError, match=words):
        spec.load(tmp_path / "spec" / "c.toml")


# ramp window

def test_ramp_nominal():
    assert spec.ramp_nominal_mv() == pytest.approx(0.520833, rel=1e-6)


def test_locked_ramp_limits_pass():
    spec.check_ramp_window([RAMP, dataclasses.replace(RAMP, name="ramp_low"), dataclasses.replace(RAMP, name="ramp_high")])


@pytest.mark.parametrize("minimum, maximum", [
    (0.48958, 0.55208),
    (0.54688, 0.49479),
    (0.49479, 0.54689),
    (0.49478, 0.54688),
    (-math.inf, 0.54688),
    (0.49479, math.nan),
])
def test_ramp_window_off_fails(minimum, maximum):
    with pytest.raises(spec.SpecError):
        spec.check_ramp_window([dataclasses.replace(RAMP, minimum=minimum, maximum=maximum)])


@pytest.mark.parametrize("name", ["ramp_low", "ramp_high"])
def test_side_ramp_row_is_held_too(name):
    wide = dataclasses.replace(RAMP, name=name, minimum=0.48958, maximum=0.55208)
    with pytest.raises(spec.SpecError, match=name):
        spec.check_ramp_window([RAMP, wide])


def test_other_rows_are_left_alone():
    spec.check_ramp_window([RAMP, spec.Row("ramp_error", "model.ramp_error", 0.0, 2.0)])


def test_no_ramp_row_fails():
    with pytest.raises(spec.SpecError, match="no ramp row"):
        spec.check_ramp_window([dataclasses.replace(RAMP, name="ramp_low")])


# benches run by a command

def test_command_bench_rows_are_set_apart():
    loaded = spec.load(CASES / "command.toml")
    assert list(loaded.benches) == ["ac"]
    assert loaded.commands == {"model": "python3 -m saunter model-bench --kit sky130A"}
    assert [row.name for row in loaded.signoff_rows] == ["model_ramp_error"]
    with pytest.raises(KeyError):
        loaded.row("model_ramp_error")


@pytest.mark.parametrize("case", ["deck_and_command.toml", "empty_command.toml"])
def test_bench_needs_one_deck_or_one_command(case):
    with pytest.raises(spec.SpecError, match="model"):
        spec.load(CASES / case)


def test_both_configurations_set_the_model_row_apart():
    for config in (CONFIG, ROOT / "signoff" / "headstage_sg13g2.toml"):
        loaded = spec.load(config)
        assert list(loaded.commands) == ["model"]
        assert [row.name for row in loaded.signoff_rows] == ["model_ramp_error"]
        assert loaded.signoff_rows[0].maximum == 2.0
