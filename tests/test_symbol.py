"""The headstage's xschem symbol, its testbench netlisted by xschem, and the ramp it reads at tt."""

import importlib.util
import math
import re
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
VIEWS = ROOT / "views" / "headstage"
SYMBOL = VIEWS / "headstage.sym"
TESTBENCH = VIEWS / "headstage_tb.sch"
SPEC = importlib.util.spec_from_file_location("xschem_bench", ROOT / "scripts" / "xschem_bench.py")
xschem_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(xschem_bench)

from saunter import render  # noqa: E402

DESIGN = ROOT / "designs" / "headstage"
PORTS = "VDD VSS IN VCM OUT FB RST RSTB IBIAS TRIM[3] TRIM[2] TRIM[1] TRIM[0]".split()
INSTANCE = "x1 VDD GND IN VCM OUT OUT RST RSTB IBIAS TRIM[3] TRIM[2] TRIM[1] TRIM[0] headstage"


@pytest.fixture(scope="module")
def rendered(tmp_path_factory):
    """Both kits' netlists rendered afresh, so the test does not lean on build/."""
    folder = tmp_path_factory.mktemp("render")
    netlists = {}
    for kit in ("sky130A", "ihp-sg13g2"):
        netlists[kit] = folder / f"{kit}.spice"
        netlists[kit].write_text(render.render(DESIGN / "headstage.sp.j2", DESIGN / kit / "sizes.toml"))
    return netlists


def placed_copy(folder, symbol_text):
    """A copy of the testbench in folder, beside a symbol of the given text (none for None)."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(TESTBENCH, folder / TESTBENCH.name)
    if symbol_text is not None:
        (folder / SYMBOL.name).write_text(symbol_text)
    return folder / TESTBENCH.name


def bench(main_args, capsys):
    status = xschem_bench.main([str(arg) for arg in main_args])
    return status, capsys.readouterr().out


# the symbol as drawn

def test_pins_are_the_ports_in_order():
    pins = xschem_bench.symbol_pins(SYMBOL)
    assert [bit for name, _ in pins for bit in xschem_bench.expand(name)] == PORTS
    assert [name for name, _ in pins][-1] == "TRIM[3:0]"


def test_supply_pins_are_marked():
    marked = [name for name, attributes in xschem_bench.symbol_pins(SYMBOL) if attributes.get("supply") == "true"]
    assert marked == ["VDD", "VSS"]


def test_format_lists_pins_then_cell():
    text = SYMBOL.read_text()
    assert re.search(r'(?m)^K \{type=subcircuit$', text)
    assert 'format="@name @pinlist @symname"' in text


def test_symbol_picture_is_committed():
    picture = VIEWS / "headstage_symbol.png"
    assert picture.read_bytes().startswith(b"\x89PNG") and 5_000 < picture.stat().st_size < 100_000


# the ramp at tt on both kits

@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_ramp_at_tt(kit, rendered, tmp_path):
    figures, problems, _ = xschem_bench.run(kit, TESTBENCH, rendered[kit], out=tmp_path / "run")
    assert problems == []
    assert abs(figures["ramp_mv"] / 0.52083 - 1) <= 0.05
    netlist = (tmp_path / "run" / "headstage_tb.spice").read_text()
    assert INSTANCE in netlist.split("\n")


# broken symbols and inputs, which must fail

def test_symbol_without_a_pin_fails(rendered, tmp_path, capsys):
    text = "".join(line for line in SYMBOL.read_text().splitlines(True) if "{name=FB " not in line)
    schematic = placed_copy(tmp_path / "views", text)
    status, out = bench(["sky130A", "--schematic", schematic, "--netlist", rendered["sky130A"],
                         "--out", tmp_path / "run"], capsys)
    assert status == 1
    assert "12 pins, the cell 13" in out


def test_symbol_with_a_renamed_pin_fails(rendered, tmp_path, capsys):
    text = SYMBOL.read_text().replace("{name=FB ", "{name=FBX ")
    schematic = placed_copy(tmp_path / "views", text)
    status, out = bench(["sky130A", "--schematic", schematic, "--netlist", rendered["sky130A"],
                         "--out", tmp_path / "run"], capsys)
    assert status == 1
    assert "FBX" in out


def test_missing_symbol_fails(rendered, tmp_path, capsys):
    schematic = placed_copy(tmp_path / "views", None)
    status, out = bench(["ihp-sg13g2", "--schematic", schematic, "--netlist", rendered["ihp-sg13g2"],
                         "--out", tmp_path / "run"], capsys)
    assert status == 1
    assert "xschem found no symbol headstage" in out


def test_unknown_kit_is_refused(capsys):
    status, out = bench(["nokit"], capsys)
    assert status == 2 and "unknown kit 'nokit'" in out


def test_missing_xschem_fails(rendered, tmp_path):
    with pytest.raises(xschem_bench.BenchError, match="xschem not found"):
        xschem_bench.run("sky130A", TESTBENCH, rendered["sky130A"], out=tmp_path / "run",
                         executable=str(tmp_path / "xschem"))


def test_missing_netlist_fails(tmp_path, capsys):
    status, out = bench(["sky130A", "--netlist", tmp_path / "none.spice", "--out", tmp_path / "run"], capsys)
    assert status == 1 and "rendered netlist" in out


def test_netlist_without_the_cell_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text("* cell\n.subckt other A B\n.ends\n")
    with pytest.raises(xschem_bench.BenchError, match="no .subckt headstage"):
        xschem_bench.ports(netlist)


def test_netlist_without_the_instance_fails(tmp_path):
    netlist = tmp_path / "headstage_tb.spice"
    netlist.write_text("** sch_path: tb.sch\nVdd VDD GND 1.8\n.end\n")
    with pytest.raises(xschem_bench.BenchError, match="0 instances of headstage"):
        xschem_bench.check_netlist(netlist, TESTBENCH, [VIEWS], PORTS)


# the ramp window, I*T/C_F = 0.52083 mV within 5 %

@pytest.mark.parametrize("ramp, passes", [
    (0.49478, False), (0.49480, True), (0.52083, True), (0.54687, True), (0.54689, False),
    (-0.52083, False), (math.nan, False),
])
def test_ramp_window(ramp, passes):
    assert (xschem_bench.verdict({"ramp_mv": ramp, "trim_applied": 7.0}, 7) == []) is passes


def test_missing_figures_fail():
    assert xschem_bench.verdict({}, 7) == ["ramp_mv not printed", "trim_applied not printed"]


def test_other_trim_code_fails():
    assert xschem_bench.verdict({"ramp_mv": 0.52083, "trim_applied": 6.0}, 7) != []
