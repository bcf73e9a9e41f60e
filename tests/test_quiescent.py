"""The quiescent bench: the class-AB output stage's resting current on both kits' committed netlists."""

import pathlib
import re
import tomllib

import pytest

from saunter import kits, ngspice, spec

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "headstage"
DESIGN = ROOT / "designs" / "headstage"
KITS = {"sky130A": "sky130", "ihp-sg13g2": "sg13g2"}
# mp7's inner device: both kits wrap their MOS models in a subcircuit with one device in it
INNER = {"sky130A": ("@m.xop_dut.xmp7.m{model}", "id"), "ihp-sg13g2": ("@n.xop_dut.xmp7.n{model}", "ids")}


def corners(kit_name):
    return {corner.name: corner for corner in spec.load(ROOT / "signoff" / f"headstage_{KITS[kit_name]}.limits.toml").corners}


def prepend(kit_name, corner="tt", netlist=None):
    kit = kits.kit(kit_name)
    folder = DESIGN / kit_name
    return "\n".join([kits.header(kit, corners(kit_name)[corner], "gmin=1e-15").rstrip(),
                      f'.include "{folder / "operating.sp"}"', f'.include "{netlist or folder / "headstage.spice"}"'])


def run(kit_name, folder, deck=BENCHES / "quiescent.sp", corner="tt", netlist=None, expect=("output_quiescent_ua",)):
    # the deck's own supply (SKY130's 1.8 V) would override a prepended one, so the corner's replaces it
    folder.mkdir(parents=True, exist_ok=True)
    written = ngspice.write_deck(deck, prepend(kit_name, corner, netlist), folder)
    text, count = re.subn(r"(?m)^\.param vdd=1\.8$", f".param vdd={corners(kit_name)[corner].vdd!r}", written.read_text())
    assert count == 1
    written.write_text(text)
    return ngspice.run_written(written, folder, expect=["gmin_floor", *expect], init=kits.kit(kit_name).spiceinit_lines(),
                               named=deck)[0]


def sizes(kit_name):
    return tomllib.loads((DESIGN / kit_name / "sizes.toml").read_text())


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_resting_current_is_the_bias_mirrored_by_fingers(tmp_path, kit_name):
    # by hand: mp7's gate rests at IBIAS's voltage, so it carries ibias times its fingers over the
    # bias diode's (0.75 uA on SKY130, 1.25 uA on SG13G2); a stage at half or twice that fails
    table = sizes(kit_name)
    hand = table["operating"]["ibias_ua"] * table["load2"]["fingers"] / table["bias"]["fingers"]
    figures = run(kit_name, tmp_path / "run")
    assert figures["output_quiescent_ua"] == pytest.approx(hand, rel=0.05)
    assert figures["qu_check_ua"] == pytest.approx(figures["output_quiescent_ua"], rel=0.01)


@pytest.mark.parametrize("kit_name", sorted(KITS))
def test_resting_current_agrees_with_mp7_in_the_closed_loop(tmp_path, kit_name):
    # a second simulation: mp7's own drain current at the op bench's closed-loop operating point
    quiescent = run(kit_name, tmp_path / "quiescent")["output_quiescent_ua"]
    name, key = INNER[kit_name]
    device = name.format(model=sizes(kit_name)["load2"]["model"])
    deck = tmp_path / "op_mp7.sp"
    text = (BENCHES / "op.sp").read_text().replace(".include trim_code.sp", f'.include "{BENCHES / "trim_code.sp"}"')
    deck.write_text(text.replace("print supply_ua op_out_v", f"let mp7_ua = abs({device}[{key}]) * 1e6\nprint supply_ua op_out_v mp7_ua"))
    closed = run(kit_name, tmp_path / "op", deck=deck, expect=("mp7_ua",))
    assert closed["mp7_ua"] == pytest.approx(quiescent, rel=0.03)


def test_reading_with_mn6_conducting_is_refused(tmp_path):
    # with IN at VCM the open loop's systematic offset sends x1 high, mn6 sinks more than mp7
    # sources, and the bench gives an error and no figure
    deck = tmp_path / "balanced.sp"
    text = (BENCHES / "quiescent.sp").read_text().replace(".include trim_code.sp", f'.include "{BENCHES / "trim_code.sp"}"')
    assert text.count(".param qu_step=0.15\n") == 1
    deck.write_text(text.replace(".param qu_step=0.15\n", ".param qu_step=0.0\n"))
    with pytest.raises(ngspice.DeckError, match="ERROR: the (output stage sources no current|reading moves with IN)"):
        run("sky130A", tmp_path / "run", deck=deck)


def test_quiescent_without_the_netlist_fails(tmp_path):
    with pytest.raises(ngspice.DeckError):
        run("sky130A", tmp_path / "run", netlist=tmp_path / "none.spice")
