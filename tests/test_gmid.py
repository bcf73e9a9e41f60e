"""saunter.gmid: lookups on a hand-written table, the committed tables against fresh simulations, and the check's failures."""

import math
import pathlib
import re
import shutil
import stat

import pytest

from saunter import cli, gmid, kits, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "headstage"
CASE = ROOT / "tests" / "cases" / "gmid"
NFET = "sky130_fd_pr__nfet_01v8"
BOLTZMANN = 1.380649e-23
EPSILON_OX = 3.9 * 8.8541878128e-12


@pytest.fixture(scope="module")
def case():
    return gmid.load(CASE / "headstage", "sky130A", root=CASE)


@pytest.fixture(scope="module")
def committed():
    return {name: gmid.load(DESIGN, name, root=ROOT) for name in ("sky130A", "ihp-sg13g2")}


def copy_design(tmp_path, kit_name="sky130A"):
    """The committed plan and tables of one kit in tmp_path/headstage."""
    design = tmp_path / "headstage"
    shutil.copytree(DESIGN / kit_name, design / kit_name, ignore=shutil.ignore_patterns("*.spice", "*.toml"))
    shutil.copy(DESIGN / kit_name / gmid.PLAN, design / kit_name / gmid.PLAN)
    return design


def run_check(design, tmp_path, kit_name="sky130A", **options):
    options.setdefault("progress", lambda line: None)
    return gmid.check(design, kit_name, tmp_path / "runs", root=ROOT, **options)


def fake_ngspice(folder, body):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# lookups on the hand-written table

def test_lookup_interpolates_on_the_last_branch(case):
    table = case.device(NFET)
    # L = 1 um: 30 at VGS = 0 is higher, but the branch starts at 22 (0.6 V), so 21 sits 1/7 of the way to 15
    point = table.lookup("tt", 1, 21)
    assert point.vgs == pytest.approx(0.6 + 0.3 / 7)
    assert point.id_w == pytest.approx(1e-8 * 10 ** (1 / 7))
    assert point.gm_gds == pytest.approx(30 + 10 / 7)
    assert point.noise_10k == pytest.approx(4e-7 * 2 ** (1 / 7))
    # L = 2 um: the lower hump (10, 8) comes first, and 9 is found between 10 and 6 at 1.2 to 1.5 V
    point = table.lookup("tt", 2, 9)
    assert point.vgs == pytest.approx(1.275)
    assert point.id_w == pytest.approx(2e-7 * 5 ** 0.25)
    assert point.cgg_w == pytest.approx(5.25e-14)


@pytest.mark.parametrize("length, inside, outside", [(1, 22, 22.001), (1, 4, 3.999), (2, 25, 25.001), (2, 4, 3.999)])
def test_lookup_refuses_just_past_the_branch(case, length, inside, outside):
    table = case.device(NFET)
    table.lookup("tt", length, inside)
    with pytest.raises(gmid.TableError, match="outside"):
        table.lookup("tt", length, outside)


def test_lookup_refuses_the_hump_before_the_branch(case):
    with pytest.raises(gmid.TableError, match="outside the table's 4 to 22"):
        case.device(NFET).lookup("tt", 1, 25)


def test_at_vgs_and_at_current(case):
    table = case.device(NFET)
    point = table.at_vgs("tt", 1, 0.45)
    assert (point.gm_id, point.id_w) == (pytest.approx(21), pytest.approx(1e-9))
    assert table.at_current("tt", 1, 3e-7).vgs == pytest.approx(0.9 + 0.3 * math.log10(3))
    for call, value in ((table.at_vgs, 1.8001), (table.at_vgs, -0.001), (table.at_current, 9.01e-6)):
        with pytest.raises(gmid.TableError, match="outside"):
            call("tt", 1, value)
    # a current below the branch is still found, since ID rises over the whole row
    point = table.at_current("tt", 1, 1e-9)
    assert (point.vgs, point.gm_id) == (pytest.approx(0.45), pytest.approx(21))
    with pytest.raises(gmid.TableError, match="outside the table's 1e-12 to 9e-06 for"):
        table.at_current("tt", 1, 0.99e-12)


@pytest.mark.parametrize("corner, length, vds, match", [
    ("ss_hot", 1, None, "no corner 'ss_hot'"), ("tt", 3, None, "no l = 3"), ("tt", 1, 0.5, "no vds = 0.5")])
def test_lookup_refuses_what_the_table_lacks(case, corner, length, vds, match):
    with pytest.raises(gmid.TableError, match=match):
        case.device(NFET).lookup(corner, length, 12, vds=vds)
    with pytest.raises(gmid.TableError, match="no table for nokit_nfet"):
        case.device("nokit_nfet")


def test_passives(case):
    assert case.mim("tt") == (2e-15, 1e-16)
    assert case.mim_capacitance("tt", 10, 10, units=4) == pytest.approx(4 * (2e-15 * 100 + 1e-16 * 40))
    assert case.resistance("tt", 0.35, 35) == pytest.approx(2000 * 100 + 100)
    with pytest.raises(gmid.TableError, match="w = 0.35 um only"):
        case.resistance("tt", 0.5, 35)
    with pytest.raises(gmid.TableError, match="no corner 'ff_cold'"):
        case.mim("ff_cold")


# a table that can't be read

def edit(path, change):
    path.write_text(change(path.read_text()))


@pytest.mark.parametrize("name, change, match", [
    ("missing", None, "can't be read"),
    ("cut mid-line", lambda text: text[:len(text) // 2], "whole line"),
    ("cut at a line", lambda text: "".join(text.splitlines(True)[:-9]), "rows, but the plan gives"),
    ("garbled line", lambda text: text.replace("\ntt,1,0.9,0,0.6,", "\ntt,1,0.9,0,0.6;", 1), "fields"),
    ("garbled figure", lambda text: text.replace(",22,30,", ",2x2,30,", 1), "is not a number"),
    ("not finite", lambda text: text.replace(",22,30,", ",nan,30,", 1), "not finite"),
    ("another kit", lambda text: text.replace("--kit sky130A", "--kit nokit", 1), "made for kit nokit"),
    ("another plan", lambda text: text.replace("designs/headstage/", "designs/other/", 1), "not from the plan"),
    ("another width", lambda text: text.replace("finger width 1.5 um", "finger width 1 um"), "finger width"),
    ("a row twice", lambda text: text + "tt,1,0.9,0,1.8,9e-6,4,30,7e-15,6.4e-5,6.4e-6,0.54\n", "rows, but"),
])
def test_unreadable_table_raises(tmp_path, name, change, match):
    design = tmp_path / "headstage"
    shutil.copytree(CASE / "headstage", design)
    path = design / "sky130A" / "gmid" / f"{NFET}.csv"
    if change is None:
        path.unlink()
    else:
        edit(path, change)
    with pytest.raises(gmid.TableError, match=match):
        gmid.load(design, "sky130A", root=CASE)


def test_passives_of_another_plan_raise(tmp_path):
    design = tmp_path / "headstage"
    shutil.copytree(CASE / "headstage", design)
    edit(design / "sky130A" / "gmid" / "passives.csv", lambda text: text.replace("w=0.35 um", "w=0.5 um"))
    with pytest.raises(gmid.TableError, match="made with 0.5"):
        gmid.load(design, "sky130A", root=CASE)


def test_plan_with_an_unswept_check_point_is_refused(tmp_path):
    design = copy_design(tmp_path)
    edit(design / "sky130A" / gmid.PLAN, lambda text: text.replace("{ l = 0.15, gm_id = 20", "{ l = 0.2, gm_id = 20", 1))
    with pytest.raises(gmid.PlanError, match="l = 0.2, which is not swept"):
        gmid.read_plan(design, "sky130A", ROOT)


# the check

def test_committed_tables_pass_the_check(tmp_path, committed):
    for name in committed:
        results = run_check(DESIGN, tmp_path / name, name, workers=2)
        assert len(results) >= 4 * 5 * 3
        assert [gmid.check_report([row]) for row in results if not row.passed] == []


@pytest.mark.parametrize("scale, passed", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_five_percent_on_each_figure(scale, passed):
    for id_scale, gm_id_scale in ((scale, 1.0), (1.0, scale)):
        row = gmid.Checked("nokit_nfet", "tt", 1.0, 1, 12.0, 0.9, 0.0, vgs=0.5, id_expected=1e-6,
                           id_measured=1e-6 * id_scale, gm_id_measured=12.0 * gm_id_scale)
        assert row.passed is passed


def bracket(table, corner, length, gm_id):
    """The VGS of the two rows on either side of gm_id on the lookup's branch."""
    points = table._branch(table.points(corner, length))
    for low, high in zip(points, points[1:]):
        if high.gm_id <= gm_id <= low.gm_id:
            return low.vgs, high.vgs
    raise AssertionError(f"no bracket for {gm_id}")


@pytest.mark.parametrize("column, measured", [("id_w", "id"), ("gm_id", "gm/ID")])
def test_a_figure_ten_percent_off_fails_the_check(tmp_path, committed, column, measured):
    model, length, gm_id = "sky130_fd_pr__pfet_01v8_lvt", 8.0, 12.0
    low, high = bracket(committed["sky130A"].device(model), "tt", length, gm_id)
    design = copy_design(tmp_path)
    index = gmid.COLUMNS.index(column)

    def corrupt(text):
        lines = text.split("\n")
        for number, line in enumerate(lines):
            fields = line.split(",")
            if fields[:2] == ["tt", "8"] and float(fields[4]) in (low, high):
                fields[index] = repr(float(fields[index]) * 1.1)
                lines[number] = ",".join(fields)
        return "\n".join(lines)

    edit(design / "sky130A" / "gmid" / f"{model}.csv", corrupt)
    results = run_check(design, tmp_path)
    row = next(row for row in results if (row.model, row.corner, row.length, row.gm_id) == (model, "tt", length, gm_id))
    error = row.id_error if measured == "id" else row.gm_id_error
    assert not row.passed and not row.problem and abs(error) > gmid.TOLERANCE
    # A gm/ID raised on two rows makes a hump there, which starts the branch, so the point at 20 is refused too.
    others = [(item.model, item.corner, item.length, item.gm_id) for item in results if not item.passed and item is not row]
    assert others == ([] if column == "id_w" else [(model, "tt", length, 20.0)])


def test_missing_table_fails_the_check_and_the_command(tmp_path, monkeypatch):
    design = copy_design(tmp_path)
    (design / "sky130A" / "gmid" / "sky130_fd_pr__nfet_g5v0d10v5.csv").unlink()
    with pytest.raises(gmid.TableError, match="nfet_g5v0d10v5.csv can't be read"):
        run_check(design, tmp_path)
    monkeypatch.chdir(ROOT)
    status = cli.main(["gmid", str(design), "--kit", "sky130A", "--check", "--out", str(tmp_path / "out")])
    assert status == 1


def test_point_off_the_table_fails(tmp_path):
    design = copy_design(tmp_path)
    edit(design / "sky130A" / gmid.PLAN, lambda text: text.replace("{ l = 0.15, gm_id = 20", "{ l = 0.15, gm_id = 40", 1))
    results = run_check(design, tmp_path)
    failed = [row for row in results if not row.passed]
    assert len(failed) == 3 and all("gm/ID 40" in row.problem for row in failed)


@pytest.mark.parametrize("body, options", [
    (None, {}),
    ("exit 0", {}),
    ("echo 'id_0 = 1e-6'; exit 0", {}),
    ("echo 'Error: no such vector'; exit 1", {}),
    ("exec sleep 20", {"timeout": 1}),
], ids=["missing", "silent", "short", "crash", "hang"])
def test_a_run_without_figures_fails_every_point(tmp_path, body, options):
    executable = str(tmp_path / "no_ngspice") if body is None else fake_ngspice(tmp_path, body)
    results = run_check(copy_design(tmp_path), tmp_path, executable=executable, **options)
    assert results and not any(row.passed for row in results)


# figures signoff never simulates, against hand calculations and second simulations

def simulate(kit_name, tmp_path, lines, control):
    kit = kits.kit(kit_name)
    corner = gmid.read_plan(DESIGN, kit_name, ROOT).corner("tt")
    deck = tmp_path / "second.sp"
    deck.write_text("\n".join(["* second simulation", kits.header(kit, corner, "gmin=1e-15 reltol=1e-6"), *lines,
                               ".control", *control, "quit 0", ".endc", ".end", ""]))
    return ngspice.run_written(deck, tmp_path, init=kit.spiceinit_lines())[0]


def model_oxide(kit_name, model, width, length):
    """The oxide thickness the kit's model card gives the device, in m."""
    if kit_name == "sky130A":
        text = (kits.pdk_root() / "sky130A/libs.tech/combined/continuous/models_fet.spice").read_text()
        block = re.search(rf"(?ms)^\.subckt\s+{model}\s.*?^\.ends", text)[0]
        for card in re.split(r"(?m)^\.model\s+", block)[1:]:
            values = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s)", card)}
            if values["lmin"] <= length * 1e-6 < values["lmax"] and values["wmin"] <= width * 1e-6 < values["wmax"]:
                return values["toxe"]
        raise AssertionError(f"no bin of {model} holds w={width} l={length}")
    folder = kits.pdk_root() / "ihp-sg13g2/libs.tech/ngspice/models"
    nominal = re.search(r"toxo\s*=\s*'([-+0-9.eE]+)\*sg13g2_lv_nmos_toxo'", (folder / "sg13g2_moslv_parm.lib").read_text())
    section = re.search(r"(?ms)^\.LIB mos_tt$(.*?)^\.ENDL", (folder / "cornerMOSlv.lib").read_text())[1]
    factor = re.search(r"sg13g2_lv_nmos_toxo\s*=\s*([-+0-9.eE]+)", section)
    return float(nominal[1]) * float(factor[1])


@pytest.mark.parametrize("kit_name, model, length", [("sky130A", NFET, 20.0), ("ihp-sg13g2", "sg13_lv_nmos", 10.0)])
def test_cgg_in_strong_inversion_is_two_thirds_of_the_oxide(committed, kit_name, model, length):
    table = committed[kit_name].device(model)
    point = table.lookup("tt", length, 6)
    oxide = EPSILON_OX / model_oxide(kit_name, model, table.width, length) * 1e-12
    # 2/3 in saturation plus the overlaps, less the inversion-layer depth that PSP's quantum correction
    # adds to a 2.2 nm oxide (sg13_lv_nmos reads 0.53, nfet_01v8 0.68)
    assert 0.45 < point.cgg_w / (oxide * length) < 0.85


@pytest.mark.parametrize("kit_name, model, length", [("sky130A", NFET, 1.0), ("ihp-sg13g2", "sg13_lv_nmos", 1.0)])
def test_gm_gds_against_finite_differences(committed, tmp_path, kit_name, model, length):
    table = committed[kit_name].device(model)
    point = min(table.points("tt", length), key=lambda item: abs(item.gm_id - 12))
    vds, step = table.vds[0], 0.01
    device = gmid.instance(kits.kit(kit_name), 1, "d", "g", "0", "0", model, table.width, length)
    control = []
    for gate, drain in ((point.vgs + 0.001, vds), (point.vgs - 0.001, vds), (point.vgs, vds + step), (point.vgs, vds - step)):
        control += [f"alter vg dc = {gate!r}", f"alter vd dc = {drain!r}", "op", "print abs(i(vd))"]
    figures = simulate(kit_name, tmp_path, [f"vg g 0 {point.vgs!r}", f"vd d 0 {vds!r}", device], control)
    currents = figures.every["abs(i(vd))"]
    gm, gds = (currents[0] - currents[1]) / 0.002, (currents[2] - currents[3]) / (2 * step)
    assert gm / gds == pytest.approx(point.gm_gds, rel=0.01)
    assert gm / (point.id_w * table.width) == pytest.approx(point.gm_id, rel=0.01)


@pytest.mark.parametrize("kit_name, model, length", [
    ("sky130A", "sky130_fd_pr__pfet_01v8_lvt", 8.0), ("ihp-sg13g2", "sg13_hv_pmos", 8.0)])
def test_noise_against_a_sized_device(committed, tmp_path, kit_name, model, length):
    table = committed[kit_name].device(model)
    point = min(table.points("tt", length), key=lambda item: abs(item.gm_id - 6))
    fingers = 4
    current = fingers * point.id_w * table.width
    # The drain is held by an inductor and loaded by 1 Gohm through a capacitor, a read-out unlike the sweep's.
    device = gmid.instance(kits.kit(kit_name), 1, "d", "g", "0", "0", model, table.width, length, fingers)
    lines = [f"vg g 0 dc {-point.vgs!r} ac 1", f"vd supply 0 {-table.vds[0]!r}", "l1 supply d 1e6",
             "c1 d load 1", "r1 load 0 1e9", device]
    figures = simulate(kit_name, tmp_path, lines, ["noise v(d) vg dec 1 1k 10k", "setplot previous",
                                                   "print inoise_spectrum[1]"])
    expected = point.noise_10k * math.sqrt(table.reference / current)
    assert figures["inoise_spectrum[1]"] == pytest.approx(expected, rel=0.02)
    # and never below the channel's thermal floor at the reference current, gamma = 2/3
    floor = math.sqrt(4 * BOLTZMANN * 300.15 * (2 / 3) / (point.gm_id * table.reference))
    assert point.noise_10k > floor


@pytest.mark.parametrize("kit_name, model", [("sky130A", "sky130_fd_pr__nfet_g5v0d10v5"), ("ihp-sg13g2", "sg13_hv_nmos")])
def test_committed_table_is_what_a_fresh_sweep_gives(committed, tmp_path, kit_name, model):
    plan = gmid.read_plan(DESIGN, kit_name, ROOT)
    device, corner = plan.device(model), plan.corner("tt")
    job = gmid.Job("tt", gmid.sweep_deck(plan, device, corner), corner, device)
    figures = gmid.run_jobs(plan.kit, [job], tmp_path, progress=lambda line: None)["tt"]
    assert not isinstance(figures, Exception), figures
    table = committed[kit_name].device(model)
    for row in gmid.read_sweep(figures, plan, device, corner):
        point = table.at_vgs("tt", row[1], row[4], row[2], row[3])
        fresh = dict(zip(gmid.COLUMNS[4:], row[4:]))
        assert all(getattr(point, name) == pytest.approx(value, rel=1e-4) for name, value in fresh.items()), (row, point)
