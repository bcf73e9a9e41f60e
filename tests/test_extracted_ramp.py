"""The own ramp check that stands in where signoff cannot extract a layout."""

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("extracted_ramp", ROOT / "layout" / "checks" / "extracted_ramp.py")
extracted_ramp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(extracted_ramp)

from saunter import spec  # noqa: E402

ROW = spec.load(ROOT / "signoff" / "headstage_sky130.limits.toml").row("ramp")
INSIDE = {"ramp_mv": 0.5208, "ramp_low_mv": 0.5201, "ramp_high_mv": 0.5215}


def test_every_figure_inside_passes():
    lines, passed = extracted_ramp.verdicts(INSIDE, ROW)
    assert passed and len(lines) == 3


@pytest.mark.parametrize("name", extracted_ramp.FIGURES)
@pytest.mark.parametrize("value, passes", [
    (0.49478, False), (0.49480, True), (0.54687, True), (0.54689, False), (-0.5208, False), (math.nan, False),
])
def test_limits_of_each_figure(name, value, passes):
    lines, passed = extracted_ramp.verdicts(INSIDE | {name: value}, ROW)
    assert passed is passes
    assert any(line.startswith(name) for line in lines)


def test_missing_figure_fails():
    figures = dict(INSIDE)
    del figures["ramp_high_mv"]
    lines, passed = extracted_ramp.verdicts(figures, ROW)
    assert not passed and "ramp_high_mv: not printed" in lines


def test_ports_read_across_continuation_lines(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt headstage VDD VSS IN\n+ VCM OUT\nX0 IN OUT VSS rr\n.ends\n")
    assert extracted_ramp.ports(netlist) == ["VDD", "VSS", "IN", "VCM", "OUT"]


def test_netlist_without_headstage_is_refused(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt other A B\n.ends\n")
    with pytest.raises(extracted_ramp.CheckError, match="no .subckt headstage"):
        extracted_ramp.ports(netlist)


def test_missing_netlist_fails(tmp_path, capsys):
    assert extracted_ramp.main([str(tmp_path / "none.spice"), "--out", str(tmp_path / "run")]) == 1
    assert "extracted_ramp: FAIL" in capsys.readouterr().out


def test_ports_out_of_order_fail(tmp_path, capsys):
    drawn = extracted_ramp.ports(extracted_ramp.SCHEMATIC)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f"* cell\n.subckt headstage {' '.join(reversed(drawn))}\n.ends\n")
    assert extracted_ramp.main([str(netlist), "--out", str(tmp_path / "run")]) == 1
    assert "differ from the schematic's" in capsys.readouterr().out


def test_missing_operating_point_fails(tmp_path, capsys):
    # the schematic stands in for an extraction, which is enough to reach the operating point
    assert extracted_ramp.main([str(extracted_ramp.SCHEMATIC), "--operating", str(tmp_path / "none.sp"),
                                "--out", str(tmp_path / "run")]) == 1
    assert "operating point" in capsys.readouterr().out


def test_unknown_kit_fails(capsys):
    assert extracted_ramp.main([str(extracted_ramp.SCHEMATIC), "--kit", "nokit"]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().out


def test_sg13g2_reads_its_own_operating_point(tmp_path, capsys):
    schematic = ROOT / "designs" / "headstage" / "ihp-sg13g2" / "headstage.spice"
    assert extracted_ramp.main([str(schematic), "--kit", "ihp-sg13g2", "--operating", str(tmp_path / "none.sp"),
                                "--out", str(tmp_path / "run")]) == 1
    assert f"operating point {tmp_path / 'none.sp'} not found" in capsys.readouterr().out


def test_deck_runs_at_the_kits_supply(tmp_path):
    # the ramp deck sets vdd=1.8 itself, which used to override the SG13G2 corner's 1.2 V
    kit = extracted_ramp.kits.kit("ihp-sg13g2")
    corner = next(corner for corner in spec.load(extracted_ramp.LIMITS["ihp-sg13g2"]).corners if corner.name == "tt")
    operating = ROOT / "designs" / "headstage" / "ihp-sg13g2" / "operating.sp"
    text = extracted_ramp.written_deck(kit, corner, operating, tmp_path / "cell.spice", tmp_path / "run").read_text()
    assert ".param vdd=1.2\n" in text and ".param vdd=1.8" not in text
    assert f'.include "{ROOT / "benches" / "headstage" / "ihp-sg13g2" / "transient.sp"}"' in text


def test_deck_without_the_kits_time_step_is_refused(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* ramp\n.param vdd=1.8\nV1 a 0 1\n.end\n")
    kit = extracted_ramp.kits.kit("sky130A")
    corner = spec.load(extracted_ramp.LIMITS["sky130A"]).corners[0]
    with pytest.raises(extracted_ramp.CheckError, match="transient.sp not found"):
        extracted_ramp.written_deck(kit, corner, tmp_path / "operating.sp", tmp_path / "cell.spice", tmp_path / "run", deck)


def test_deck_without_its_supply_is_refused(tmp_path):
    deck = tmp_path / "ramp.sp"
    deck.write_text("* ramp\nV1 a 0 1\n.end\n")
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "transient.sp").write_text(".param ramp_step=100n\n")
    kit = extracted_ramp.kits.kit("sky130A")
    corner = spec.load(extracted_ramp.LIMITS["sky130A"]).corners[0]
    with pytest.raises(extracted_ramp.CheckError, match="does not set vdd once"):
        extracted_ramp.written_deck(kit, corner, tmp_path / "operating.sp", tmp_path / "cell.spice", tmp_path / "run", deck)
