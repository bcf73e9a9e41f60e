"""The crossing study's corners, its check of OUT against the swing, and the evaluation of a fixed netlist."""

import math
import pathlib

import pytest

from saunter import crossing, evaluate, kits, model, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DIVIDER = CASES / "evaluate" / "divider"


# corners

@pytest.mark.parametrize("kit_name, low_supply, low, high", [
    ("sky130A", 1.62, "low", "high"),
    ("ihp-sg13g2", 1.08, "bcs", "wcs"),
])
def test_crossings_of_each_kit(kit_name, low_supply, low, high):
    kit = kits.kit(kit_name)
    found = {corner.name: corner for corner in crossing.corners(kit)}
    assert list(found) == ["ss_cold", "ff_hot_low", "ss_low_rc", "ff_high_rc"]
    assert (found["ss_cold"].process, found["ss_cold"].vdd, found["ss_cold"].temp) == ("ss", kit.supply, 0.0)
    assert (found["ff_hot_low"].process, found["ff_hot_low"].vdd, found["ff_hot_low"].temp) == ("ff", low_supply, 85.0)
    assert (found["ss_low_rc"].process, found["ss_low_rc"].res, found["ss_low_rc"].cap) == ("ss", low, low)
    assert (found["ff_high_rc"].process, found["ff_high_rc"].res, found["ff_high_rc"].cap) == ("ff", high, high)
    # every crossing is a corner the kit's models can be set up for
    for corner in found.values():
        assert kits.header(kit, corner)


# OUT against the swing

VCM, LOW, HIGH = 0.9, 0.2, 1.6


def inside(**changes):
    figures = {"op.op_out_v": [0.9], "ac.ac_out_v": [0.9], "ktc.kt_out_v": [0.9], "leak.lk_out_v": [0.9, 0.9],
               "offset.offset_mv": [-3.0], "loop.lp_offset_mv": [3.0, 4.0], "noise.nz_offset_mv": [2.0, 2.0]}
    figures.update(changes)
    return figures


def test_operating_points_inside_the_swing_pass():
    assert crossing.outside_swing(inside(), VCM, LOW, HIGH) == []
    # the ends themselves are inside
    assert crossing.outside_swing(inside(**{"op.op_out_v": [LOW], "ac.ac_out_v": [HIGH]}), VCM, LOW, HIGH) == []


@pytest.mark.parametrize("figure, values, volts", [
    ("op.op_out_v", [LOW - 1e-4], [LOW - 1e-4]),
    ("ac.ac_out_v", [HIGH + 1e-4], [HIGH + 1e-4]),
    ("leak.lk_out_v", [0.9, LOW - 1e-4], [LOW - 1e-4]),
    ("leak.lk_out_v", [LOW - 1e-4, 0.9], [LOW - 1e-4]),
    ("offset.offset_mv", [(LOW - VCM) * 1e3 - 0.1], [LOW - 1e-4]),
    ("offset.offset_mv", [(HIGH - VCM) * 1e3 + 0.1], [HIGH + 1e-4]),
    # a magnitude is taken on both sides of VCM
    ("loop.lp_offset_mv", [(VCM - LOW) * 1e3 + 0.1], [LOW - 1e-4, 2 * VCM - LOW + 1e-4]),
    ("noise.nz_offset_mv", [1.0, (HIGH - VCM) * 1e3 + 0.1], [2 * VCM - HIGH - 1e-4, HIGH + 1e-4]),
])
def test_a_point_just_past_an_end_is_outside(figure, values, volts):
    outside = crossing.outside_swing(inside(**{figure: values}), VCM, LOW, HIGH)
    assert [name for name, _ in outside] == [figure] * len(volts)
    assert [value for _, value in outside] == pytest.approx(volts, abs=1e-9)


@pytest.mark.parametrize("changes, cause", [
    ({"op.op_out_v": []}, "no value of op.op_out_v"),
    ({"ktc.kt_out_v": [math.nan]}, "not a number"),
    ({"ac.ac_out_v": ["0.9"]}, "not a number"),
])
def test_missing_or_garbled_operating_point_fails(changes, cause):
    with pytest.raises(ValueError, match=cause):
        crossing.outside_swing(inside(**changes), VCM, LOW, HIGH)


def test_a_figure_left_out_fails():
    figures = inside()
    del figures["noise.nz_offset_mv"]
    with pytest.raises(ValueError, match="no value of noise.nz_offset_mv"):
        crossing.outside_swing(figures, VCM, LOW, HIGH)


def test_an_empty_swing_fails():
    with pytest.raises(ValueError, match="empty"):
        crossing.outside_swing(inside(), VCM, HIGH, LOW)


# the headstage's operating points at the low-supply crossing, on the schematic

OPERATING_BENCHES = ["op", "ac", "ktc", "leak", "offset", "loop", "noise"]


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_out_inside_the_swing_at_the_low_supply_crossing(kit_name, tmp_path):
    kit = kits.kit(kit_name)
    design = ROOT / "designs" / "headstage"
    table = spec.load(ROOT / "signoff" / f"headstage_{kit.config_suffix}.toml", root=ROOT)
    low_supply = [corner for corner in crossing.corners(kit) if corner.name == "ff_hot_low"]
    table = spec.Spec(table.kit, tuple(low_supply), tuple(row for row in table.rows if not row.samples),
                      table.benches, table.options, table.path, table.includes)
    batch = evaluate.evaluate(table, kit, design, design / kit.name / "sizes.toml", [{}], tmp_path,
                              benches=OPERATING_BENCHES, samples=False, workers=2, progress=lambda line: None)
    outcome = batch.outcomes[0]
    assert not outcome.problems
    figures = {}
    for place, values in outcome.figures.items():
        for name, found in values.items():
            figures.setdefault(name, []).extend(found)
    operating = model.read_operating(design / kit.name / "operating.sp")
    assert crossing.outside_swing(figures, operating["vcm"], operating["swing_low"], operating["swing_high"]) == []


# a fixed netlist in place of the template

@pytest.fixture(scope="module")
def divider():
    return spec.load(CASES / "evaluate" / "divider_sky130.toml", root=ROOT)


def share_of(divider, folder, **options):
    batch = evaluate.evaluate(divider, kits.kit("sky130A"), DIVIDER, DIVIDER / "sky130A" / "sizes.toml", [{}], folder,
                              benches=["share"], corners=["tt"], samples=False, progress=lambda line: None, **options)
    return batch.outcomes[0]


def test_fixed_netlist_takes_the_place_of_the_template(divider, tmp_path):
    netlist = tmp_path / "divider.spice"
    # by hand: 3 kOhm over 1 kOhm gives a quarter, at 27 C and at 85 C without a temperature coefficient
    netlist.write_text("* fixed divider\n.subckt divider top mid bottom\nR1 top mid 3000\nR2 mid bottom 1000\n.ends divider\n")
    outcome = share_of(divider, tmp_path / "fixed", netlist=netlist)
    assert not outcome.problems
    assert outcome.figures["tt temp=27"]["share.share"] == [pytest.approx(0.25, rel=1e-9)]
    assert outcome.figures["tt temp=85"]["share.share"] == [pytest.approx(0.25, rel=1e-9)]
    # the template's own sizes, 1 kOhm over 2 kOhm, where no netlist is given
    template = share_of(divider, tmp_path / "template")
    assert template.figures["tt temp=27"]["share.share"] == [pytest.approx(2 / 3, rel=1e-9)]


@pytest.mark.parametrize("text, cause", [
    (None, "not found"),
    ("* no cell\n.subckt other a b\nR1 a b 1k\n.ends other\n", "no .subckt divider"),
])
def test_fixed_netlist_missing_or_without_the_cell_fails(divider, tmp_path, text, cause):
    netlist = tmp_path / "divider.spice"
    if text is not None:
        netlist.write_text(text)
    outcome = share_of(divider, tmp_path / "run", netlist=netlist)
    assert outcome.failed and not outcome.figures
    assert any(cause in problem for problem in outcome.problems)


def test_fixed_netlist_takes_no_candidates(divider, tmp_path):
    with pytest.raises(ValueError, match="one empty candidate"):
        evaluate.evaluate(divider, kits.kit("sky130A"), DIVIDER, DIVIDER / "sky130A" / "sizes.toml",
                          [{"lower.r": 1000.0}], tmp_path, netlist=tmp_path / "divider.spice", progress=lambda line: None)


# the measure command's refusals

@pytest.mark.parametrize("extra, cause", [
    (["--netlist", "build/no_such_netlist.spice"], "not found"),
    (["--crossing", "--corner", "tt"], "no crossing tt"),
    (["--netlist", "designs/headstage/sky130A/headstage.spice", "--wiring"], "fixed netlist has its own wiring"),
])
def test_measure_refuses(monkeypatch, tmp_path, capsys, extra, cause):
    from saunter import cli
    monkeypatch.chdir(ROOT)
    assert cli.main(["measure", "designs/headstage", "--kit", "sky130A", "--out", str(tmp_path), *extra]) == 2
    assert cause in capsys.readouterr().err
