"""The hand-equation seed: its sizes against the committed ones, and its figures against ngspice."""

import importlib.util
import pathlib
import shutil
import subprocess
import sys
import tomllib
import types

import pytest

from saunter import gmid, kits, ngspice, render, spec

ROOT = pathlib.Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "headstage"
CASES = ROOT / "tests" / "cases" / "seed"
KITS = ("sky130A", "ihp-sg13g2")


def load_hand():
    found = importlib.util.spec_from_file_location("hand", DESIGN / "hand.py")
    module = importlib.util.module_from_spec(found)
    found.loader.exec_module(module)
    return module


hand = load_hand()


@pytest.fixture(scope="module", params=KITS)
def seeded(request):
    return request.param, hand.seed(request.param)


def test_committed_seed_is_the_seed(seeded):
    kit_name, result = seeded
    assert hand.to_toml(kit_name, result.sizes) == (DESIGN / kit_name / "seed.toml").read_text()


def test_sg13g2_sizes_are_the_seed():
    assert (DESIGN / "ihp-sg13g2" / "sizes.toml").read_text() == (DESIGN / "ihp-sg13g2" / "seed.toml").read_text()


def test_sky130_sizes_are_the_seed_but_for_the_searched_variables():
    # the committed SKY130 sizes are the search's winner, which keeps every other size of the seed
    committed = render.load_sizes(DESIGN / "sky130A" / "sizes.toml")
    seeded = render.load_sizes(DESIGN / "sky130A" / "seed.toml")
    searched = set(tomllib.loads((DESIGN / "sky130A" / "variables.toml").read_text())["variables"])
    assert set(render.variables(committed)) == set(render.variables(seeded))
    assert {section: set(table) for section, table in committed.items()} == {section: set(table) for section, table in seeded.items()}
    differ = {name for name, value in render.variables(committed).items() if value != render.variables(seeded)[name]}
    assert differ <= searched
    assert {section: table.get("model") for section, table in committed.items()} == \
        {section: table.get("model") for section, table in seeded.items()}
    assert committed["trim"] == seeded["trim"] and committed["cf"] == seeded["cf"]


def test_command_prints_the_seed_from_any_folder(tmp_path):
    done = subprocess.run([sys.executable, str(DESIGN / "hand.py"), "--kit", "sky130A"], capture_output=True, text=True,
                          cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout == (DESIGN / "sky130A" / "seed.toml").read_text()


def test_unknown_kit_is_refused():
    done = subprocess.run([sys.executable, str(DESIGN / "hand.py"), "--kit", "nokit"], capture_output=True, text=True,
                          cwd=ROOT)
    assert done.returncode == 1 and "nokit" in done.stdout


# the seed's figures against an operating point of the seeded netlist

def device_name(kit_name, instance, model):
    # both kits wrap their MOS models in a subcircuit with one inner device
    if kit_name == "sky130A":
        return f"@m.xsd_dut.{instance}.m{model}"
    return f"@n.xsd_dut.{instance}.n{model}"


def operating_point(tmp_path, kit_name, sizes, corner_name):
    kit = kits.kit(kit_name)
    folder = tmp_path / kit_name
    folder.mkdir()
    (folder / "sizes.toml").write_text(hand.to_toml(kit_name, sizes))
    shutil.copy(DESIGN / kit_name / "devices.j2", folder / "devices.j2")
    netlist = tmp_path / "headstage.spice"
    netlist.write_text(render.render(DESIGN / "headstage.sp.j2", folder / "sizes.toml"))
    operating = tmp_path / "operating.sp"
    operating.write_text(render.operating(folder / "sizes.toml"))
    limits = spec.load(ROOT / "signoff" / f"headstage_{kit.config_suffix}.limits.toml")
    corner = next(corner for corner in limits.corners if corner.name == corner_name)

    pair = device_name(kit_name, "xmp1", sizes["pair"]["model"])
    mirror = device_name(kit_name, "xmn3", sizes["mirror"]["model"])
    control = [".control", "op",
               f"let pair_gm = {pair}[gm]",
               f"let mirror_gm = {mirror}[gm]",
               f"let mirror_id = abs({mirror}[{'id' if kit_name == 'sky130A' else 'ids'}])",
               "let cc = @c.xsd_dut.xcc.c1[capacitance]",
               "let cb = @c.xsd_dut.xcb.c1[capacitance]",
               "print pair_gm mirror_gm mirror_id cc cb", ".endc"]
    prepend = "\n".join([kits.header(kit, corner, "gmin=1e-15"), f".param vdd={corner.vdd}",
                         f'.include "{operating}"', f'.include "{netlist}"', *control])
    return ngspice.run_deck(CASES / "operating_point.sp", prepend, tmp_path / "run",
                            expect=["pair_gm", "mirror_gm", "mirror_id", "cc", "cb"], init=kit.spiceinit_lines())


def test_seed_figures_agree_with_an_operating_point(tmp_path, seeded):
    kit_name, result = seeded
    predicted = result.predicted
    figures = operating_point(tmp_path, kit_name, result.sizes, predicted["corner"])
    assert figures["pair_gm"] == pytest.approx(predicted["pair_gm"], rel=0.10)
    assert 2 * figures["mirror_id"] / figures["mirror_gm"] == pytest.approx(predicted["mirror_overdrive"], rel=0.10)
    assert figures["cc"] == pytest.approx(predicted["cc"], rel=0.10)
    assert figures["cb"] == pytest.approx(predicted["cb"], rel=0.10)


# the choices of the equations, on a small stand-in of the tables

class StandIn:
    """Tables with one device whose noise falls as 1/sqrt(fingers) and whose gm/ID is fixed."""

    def __init__(self, noise_at_one_finger, gm_id=20.0):
        self.noise = noise_at_one_finger
        self.table = types.SimpleNamespace(width=1.0, reference=1e-6, corners=("tt",))
        self.table.at_current = self.at_current
        self.gm_id = gm_id

    def device(self, model):
        return self.table

    def at_current(self, corner, length, id_w, vds=None, vsb=0.0):
        # the reference-current figure is fixed here, so only the sqrt(Iref/I) scaling acts
        fingers = 1e-6 / id_w
        return types.SimpleNamespace(gm_id=self.gm_id, noise_10k=self.noise / fingers ** 0.5, id_w=id_w)


def stand_in_budget(share):
    return {"corner": "tt", "currents": {"tail": 2.0}, "noise": {"pair": share},
            "pair": {"model": "p", "l": 1.0, "multiple": 4, "most": 32}}


def test_pair_takes_the_fewest_fingers_that_meet_the_share():
    # side current 1 uA, so two devices of n fingers give sqrt(2) * 40 / sqrt(n) nV/rtHz
    tables = StandIn(40e-9)
    assert hand.pair(stand_in_budget(40 * 2 ** 0.5 / 8 ** 0.5 + 0.01), tables)["fingers"] == 8
    assert hand.pair(stand_in_budget(40 * 2 ** 0.5 / 8 ** 0.5 - 0.01), tables)["fingers"] == 12


def test_pair_out_of_reach_is_refused():
    with pytest.raises(hand.SeedError, match="no pair of at most 32 fingers"):
        hand.pair(stand_in_budget(1.0), StandIn(40e-9))


def test_missing_budget_is_refused(tmp_path):
    with pytest.raises(hand.SeedError, match="budget"):
        hand.load_budget("sky130A", tmp_path)
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "budget.toml").write_text("corner = \n")
    with pytest.raises(hand.SeedError, match="budget"):
        hand.load_budget("sky130A", tmp_path)


def test_budget_without_a_figure_is_refused(tmp_path):
    (tmp_path / "sky130A").mkdir()
    text = (DESIGN / "sky130A" / "budget.toml").read_text()
    assert text.count("zero_factor = 1.15\n") == 1
    (tmp_path / "sky130A" / "budget.toml").write_text(text.replace("zero_factor = 1.15\n", ""))
    tables = gmid.load(DESIGN, "sky130A", root=ROOT)
    with pytest.raises(hand.SeedError, match="sky130A budget has no 'zero_factor'"):
        hand.seed("sky130A", tmp_path, tables)


def test_missing_tables_are_refused(tmp_path):
    (tmp_path / "sky130A").mkdir()
    shutil.copy(DESIGN / "sky130A" / "budget.toml", tmp_path / "sky130A" / "budget.toml")
    with pytest.raises(gmid.TableError):
        hand.seed("sky130A", tmp_path)


@pytest.mark.parametrize("wanted, drawn", [(22.4, 22.0), (50.0, 51.0), (602.2, 612.0)])
def test_resistor_length_is_whole_pieces_that_the_generators_draw(wanted, drawn):
    # 1000 ohm/sq at 0.5 um; 602.2 um asks for 17 pieces, and 17 x 35 um would be cut into 15, so each
    # piece grows to 36 um
    tables = types.SimpleNamespace(resistor=lambda corner: (1000.0, 0.0))
    budget = {"loop": {"rz_corner": "tt"}}
    length = hand.resistor_length(budget, tables, wanted / 0.5 * 1000.0, 0.5)
    assert length == drawn
    assert hand.resistor_pieces(length) == hand.resistor_pieces(wanted)
