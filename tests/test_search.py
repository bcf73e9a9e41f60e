"""The search: its variables file and refusals, its picks, and the same seed giving the same front and winner."""

import dataclasses
import json
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tomllib

import pytest

from saunter import evaluate, render, search, spec, worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "headstage"
VARIABLES = DESIGN / "sky130A" / "variables.toml"
SEED = render.load_sizes(DESIGN / "sky130A" / "seed.toml")
CASES = ROOT / "tests" / "cases" / "search"
REFUSED = tomllib.loads((CASES / "refused.toml").read_text())["case"]
CONFIG = ROOT / "signoff" / "headstage_sky130.toml"


def _inline(value):
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{json.dumps(key)} = {_inline(item)}" for key, item in value.items()) + " }"
    if isinstance(value, list):
        return "[" + ", ".join(_inline(item) for item in value) + "]"
    return json.dumps(value)


def variables_with(tmp_path, **changes):
    data = tomllib.loads(VARIABLES.read_text())
    for table, values in changes.items():
        data.setdefault(table, {}).update(values)
    lines = []
    for table, values in data.items():
        lines += [f"[{table}]"] + [f"{json.dumps(key)} = {_inline(item)}" for key, item in values.items()] + [""]
    path = tmp_path / "variables.toml"
    path.write_text("\n".join(lines))
    return path


# the variables file

def test_committed_variables_hold_the_seed():
    space = search.load_space(VARIABLES, SEED, ROOT)
    search.check_widths(space, DESIGN / "sky130A" / "gmid.toml")
    seeded = space.decode(space.seed_index)
    assert seeded == {name: value for name, value in render.variables(SEED).items() if name in seeded}
    assert set(seeded) >= {"pair.fingers", "mirror.l", "rz.w", "operating.ibias_ua"}
    assert all(value % 4 == 0 for value in next(v for v in space.variables if v.name == "pair.fingers").values)


def test_rewritten_variables_load_as_committed(tmp_path):
    space = search.load_space(variables_with(tmp_path), SEED, ROOT)
    assert space.variables == search.load_space(VARIABLES, SEED, ROOT).variables


def test_stepped_values():
    space = search.load_space(VARIABLES, SEED, ROOT)
    values = {variable.name: variable.values for variable in space.variables}
    assert values["operating.ibias_ua"] == (0.1, 0.125, 0.15, 0.175, 0.2, 0.225, 0.25, 0.275, 0.3)
    assert values["pair.fingers"] == tuple(range(8, 49, 4))
    assert values["rz.l"][0] == 5.0 and values["rz.l"][-1] == 60.0 and len(values["rz.l"]) == 56


@pytest.mark.parametrize("case", REFUSED, ids=[case["name"] for case in REFUSED])
def test_refused(tmp_path, case):
    changes = {table: case[table] for table in ("variables", "search", "layout", "margins") if table in case}
    with pytest.raises(search.SearchError) as refused:
        search.load_space(variables_with(tmp_path, **changes), SEED, ROOT)
    assert case["says"] in str(refused.value)


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(search.SearchError, match="No such file"):
        search.load_space(tmp_path / "variables.toml", SEED, ROOT)


def test_garbled_file_is_refused(tmp_path):
    path = tmp_path / "variables.toml"
    path.write_text(VARIABLES.read_text().replace('"pair.l" = {', '"pair.l" = {{'))
    with pytest.raises(search.SearchError, match="is not TOML"):
        search.load_space(path, SEED, ROOT)


def test_missing_table_is_refused(tmp_path):
    path = tmp_path / "variables.toml"
    path.write_text(VARIABLES.read_text().replace("[widths]", "[width]"))
    with pytest.raises(search.SearchError, match=r"has no \[widths\] table"):
        search.load_space(path, SEED, ROOT)


def test_garbled_roles_are_refused(tmp_path):
    roles = tmp_path / "roles.json"
    roles.write_text((ROOT / "designs" / "headstage" / "roles.json").read_text()[:-20])
    path = variables_with(tmp_path, layout={"roles": str(roles)})
    with pytest.raises(search.SearchError, match="can't be read"):
        search.load_space(path, SEED, ROOT)


def test_width_against_the_gmid_plan(tmp_path):
    path = variables_with(tmp_path, widths={"sky130_fd_pr__pfet_01v8_lvt": 8.0})
    search.check_widths(search.load_space(path, SEED, ROOT), DESIGN / "sky130A" / "gmid.toml")
    path = variables_with(tmp_path, widths={"sky130_fd_pr__pfet_01v8_lvt": 7.0})
    with pytest.raises(search.SearchError, match="the seed's pair.w = 8.0 is not the finger width 7.0"):
        search.load_space(path, SEED, ROOT)
    with pytest.raises(search.SearchError, match="is 7.0 um wide here and 8.0 um"):
        search.check_widths(search.Space(path, [], {}, (), widths={"sky130_fd_pr__pfet_01v8_lvt": 7.0}),
                            DESIGN / "sky130A" / "gmid.toml")
    with pytest.raises(search.SearchError, match="has no gm/ID table"):
        search.check_widths(search.Space(path, [], {}, (), widths={"sky130_fd_pr__pfet_01v8_hvt": 8.0}),
                            DESIGN / "sky130A" / "gmid.toml")
    seed = render.with_candidate(SEED, {})
    seed["pair"] = dict(seed["pair"], w=7.0)
    with pytest.raises(search.SearchError, match="the seed's pair.w = 7.0 is not the finger width 8.0"):
        search.load_space(VARIABLES, seed, ROOT)


# verdicts into objectives and constraints

def row(name="r", minimum=-math.inf, maximum=math.inf, stretch=False, figure="op.x"):
    return spec.Row(name=name, figure=figure, minimum=minimum, maximum=maximum, unit="", stretch=stretch)


def verdict_of(the_row, values):
    figures = {f"c{index}": {the_row.figure: [value]} for index, value in enumerate(values)}
    return worst.reduce(the_row, figures, [f"c{index}" for index in range(len(values))])


def test_violation_by_hand():
    upper = row(maximum=60.0)
    assert search.violation(upper, verdict_of(upper, [57.0, 63.0])) == pytest.approx(0.05)
    assert search.violation(upper, verdict_of(upper, [63.0, 57.0])) == pytest.approx(0.05)
    assert search.violation(upper, verdict_of(upper, [57.0])) == pytest.approx(-0.05)
    lower = row(minimum=55.0)
    assert search.violation(lower, verdict_of(lower, [44.0, 60.0])) == pytest.approx(0.2)
    assert search.violation(lower, verdict_of(lower, [60.0, 44.0])) == pytest.approx(0.2)
    both = row(minimum=1.0, maximum=14.0)
    assert search.violation(both, verdict_of(both, [0.0, 7.0])) == pytest.approx(1.0)
    assert search.violation(both, verdict_of(both, [15.0, 7.0])) == pytest.approx(1 / 14)
    assert search.violation(upper, verdict_of(upper, [math.nan])) == search.FAILED


def point(number, current, noise, violations=(0.0,), stretch=0.0, problems=()):
    return search.Point(number, 1, {}, {}, list(problems), (current, noise), tuple(violations), stretch)


def test_front_takes_the_least_noise_for_its_current():
    points = [point(1, 3.0, 55.0), point(2, 2.5, 58.0), point(3, 3.5, 56.0), point(4, 2.0, 59.0, (0.1,)),
              point(5, 3.2, 50.0), point(6, 1.0, 40.0, problems=["op at tt: no output"])]
    chosen = [each.number for each in search.front(points)]
    assert chosen == [2, 1, 5]
    assert [each.number for each in search.front(list(reversed(points)))] == chosen


def test_contenders_keep_the_margin_and_order_by_current():
    points = [point(1, 3.0, 56.9), point(2, 2.5, 57.0001), point(3, 2.8, 57.0), point(4, 2.0, 50.0, (0.01,))]
    assert [each.number for each in search.contenders(points, 60.0, 0.05, 0.0)] == [3, 1]
    assert [each.number for each in search.contenders(list(reversed(points)), 60.0, 0.05, 0.0)] == [3, 1]


def test_contenders_break_ties_by_the_stretch_rows():
    points = [point(1, 3.00, 50.0, stretch=2.0), point(2, 3.02, 52.0, stretch=0.5), point(3, 3.04, 51.0, stretch=0.0),
              point(4, 3.2, 40.0, stretch=0.0)]
    # 3.04 is past 1 % of 3.00, so point 3 waits for its own group
    assert [each.number for each in search.contenders(points, 60.0, 0.05, 0.01)] == [2, 1, 3, 4]
    assert [each.number for each in search.contenders(list(reversed(points)), 60.0, 0.05, 0.01)] == [2, 1, 3, 4]
    assert [each.number for each in search.contenders(points, 60.0, 0.05, 0.0)] == [1, 2, 3, 4]


def loop_spec():
    return spec.load(CONFIG)


def figures_at(values):
    """Loop figures at three corners with every row met, then the given values put in."""
    base = {"op.supply_ua": 3.0, "ac.dc_gain_db": 80.0, "ac.ugbw_mhz": 3.0, "loop.phase_margin_deg": 100.0,
            "loop.reset_phase_margin_deg": 60.0, "noise.input_noise_nv": 50.0, "noise.input_noise_1k_nv": 90.0,
            "noise.inband_current_pa": 0.09, "offset.offset_mv": 0.5}
    figures = {}
    for corner in ("tt", "ss_hot", "ff_cold"):
        figures[corner] = {name: [value] for name, value in base.items()}
        for temp in (27, 85):
            figures[f"{corner} temp={temp}"] = {"leak.leakage_pa": [0.01]}
    for (corner, name), value in values.items():
        figures[corner][name] = [value]
    return figures


def test_judge_takes_the_worst_corner():
    table = loop_spec()
    corners = table.corners
    judged = search.judge(search.Point(1, 1, {}, figures_at({("ss_hot", "op.supply_ua"): 3.5, ("ff_cold", "noise.input_noise_nv"): 58.0}), []),
                          table, corners)
    assert judged.objectives == (3.5, 58.0) and judged.feasible and judged.stretch == 0
    judged = search.judge(search.Point(1, 1, {}, figures_at({("tt", "op.supply_ua"): 3.5, ("ss_hot", "noise.input_noise_nv"): 58.0}), []),
                          table, corners)
    assert judged.objectives == (3.5, 58.0)
    judged = search.judge(search.Point(1, 1, {}, figures_at({("ff_cold", "loop.phase_margin_deg"): 54.9,
                                                              ("tt", "offset.offset_mv"): -3.0}), []), table, corners)
    assert not judged.feasible and judged.missed == ("phase_margin",) and judged.stretch == pytest.approx(2.0)


def test_judge_fails_a_point_with_a_missing_figure():
    table = loop_spec()
    figures = figures_at({})
    del figures["ss_hot"]["ac.dc_gain_db"]
    judged = search.judge(search.Point(1, 1, {}, figures, []), table, table.corners)
    assert not judged.feasible and "dc_gain" in judged.missed
    judged = search.judge(search.Point(1, 1, {}, figures_at({}), ["noise at tt: no output"]), table, table.corners)
    assert not judged.feasible and judged.objectives == (search.FAILED, search.FAILED)


# the seeded start

def test_first_population_starts_with_the_seed_and_follows_the_seed():
    space = search.load_space(VARIABLES, SEED, ROOT)
    first = search.first_population(space)
    assert first[0] == space.seed_index and len(first) == space.settings["population"]
    assert search.first_population(space) == first
    other = search.first_population(dataclasses_replace(space, seed=space.settings["seed"] + 1))
    assert other[0] == space.seed_index and other[1:] != first[1:]


def test_first_population_holds_the_seeds_neighbours():
    space = search.load_space(VARIABLES, SEED, ROOT)
    first = search.first_population(space)
    neighbours = space.settings["neighbours"]
    assert len(set(first)) == len(first)
    for row in first[1:1 + neighbours]:
        moved = [abs(a - b) for a, b in zip(row, space.seed_index) if a != b]
        assert 1 <= len(moved) <= 3 and max(moved) <= 2, row
    far = [sum(a != b for a, b in zip(row, space.seed_index)) for row in first[1 + neighbours:]]
    assert max(far) > 3
    none = search.first_population(dataclasses_replace(space, neighbours=0))
    assert max(sum(a != b for a, b in zip(row, space.seed_index)) for row in none[1:4]) > 3


def dataclasses_replace(space, **settings):
    return search.Space(space.path, space.variables, dict(space.settings, **settings), space.seed_index)


# the same seed and budget twice

def run_small(folder):
    folder = folder / "headstage" / "sky130A"
    done = subprocess.run([sys.executable, "-m", "saunter", "search", "designs/headstage", "--kit", "sky130A",
                           "--variables", str(CASES / "small.toml"), "--corner", "tt", "--out", str(folder.parents[1])],
                          cwd=ROOT, capture_output=True, text=True, timeout=1800,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    return folder, done


@pytest.fixture(scope="module")
def two_runs():
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    work = ROOT / "build" / "search_determinism"
    shutil.rmtree(work, ignore_errors=True)
    return [run_small(work / name) for name in ("first", "second")]


def test_same_seed_gives_the_same_front_and_winner(two_runs):
    (first, done_first), (second, done_second) = two_runs
    for done in (done_first, done_second):
        assert "generation 2: 6 of 6 evaluations" in done.stdout, done.stdout + done.stderr
        assert "winner: point" in done.stdout, done.stdout + done.stderr
    for name in ("points.csv", "front.csv", "sizes.toml"):
        assert (first / name).read_text() == (second / name).read_text(), name
    assert len((first / "points.csv").read_text().splitlines()) == 7


def test_small_run_writes_every_output(two_runs):
    folder, done = two_runs[0]
    for name in ("report.md", "front.csv", "front.png", "points.csv", "ledger.md", "sizes.toml", "headstage.spice",
                 "measure.md"):
        assert (folder / name).stat().st_size > 0, name
    report = (folder / "report.md").read_text()
    assert "| evaluations | 6 |" in report and "| failed evaluations | 0 |" in report
    assert render.load_sizes(folder / "sizes.toml")["pair"] == SEED["pair"]


def test_search_refuses_a_garbled_variables_file(tmp_path):
    path = tmp_path / "variables.toml"
    path.write_text("[search\n")
    done = subprocess.run([sys.executable, "-m", "saunter", "search", "designs/headstage", "--kit", "sky130A",
                           "--variables", str(path), "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)
    assert done.returncode == 2 and "is not TOML" in done.stderr
    assert not (tmp_path / "out").exists()


def test_search_refuses_nokit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "saunter", "search", "designs/headstage", "--kit", "nokit",
                           "--out", str(tmp_path / "out")], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 2 and "nokit" in done.stderr


# the layout's wiring in the searched cell

def test_wiring_lines_from_the_budget():
    lines = search.wiring_lines(DESIGN, "sky130A", DESIGN / "sky130A" / "seed.toml")
    assert lines[1:] == ["Csaunter_wiring IN FB 25f", "Csaunter_plate0 IN plate0 1f", "Csaunter_plate1 IN plate1 2f",
                         "Csaunter_plate2 IN plate2 4f", "Csaunter_plate3 IN plate3 8f"]
    lines = search.wiring_lines(DESIGN, "ihp-sg13g2", DESIGN / "ihp-sg13g2" / "seed.toml")
    assert lines[1:] == ["Csaunter_wiring IN FB 5f", "Csaunter_plate0 IN plate0 0.4f", "Csaunter_plate1 IN plate1 0.8f",
                         "Csaunter_plate2 IN plate2 1.6f", "Csaunter_plate3 IN plate3 3.2f"]


def design_copy(tmp_path, budget_text):
    design = tmp_path / "headstage"
    shutil.copytree(DESIGN, design, ignore=shutil.ignore_patterns("gmid", "*.spice"))
    (design / "sky130A" / "budget.toml").write_text(budget_text)
    return design


def test_wiring_lines_refuse_a_missing_or_garbled_figure(tmp_path):
    budget = (DESIGN / "sky130A" / "budget.toml").read_text()
    for text, says in ((budget.replace("cf_wiring_ff = 25.0", ""), "no \\[feedback\\] cf_wiring_ff"),
                       (budget.replace("trim_wiring_ff = 1.0", 'trim_wiring_ff = "one"'), "no \\[feedback\\] trim_wiring_ff"),
                       (budget.replace("cf_wiring_ff = 25.0", "cf_wiring_ff = -0.5"), "no \\[feedback\\] cf_wiring_ff"),
                       (budget.replace("[feedback]", "[feedback"), "is not TOML")):
        design = design_copy(tmp_path / str(len(list(tmp_path.iterdir()))), text)
        with pytest.raises(search.SearchError, match=says):
            search.wiring_lines(design, "sky130A", design / "sky130A" / "seed.toml")


def test_wiring_lines_refuse_a_node_the_cell_lacks(tmp_path):
    design = design_copy(tmp_path, (DESIGN / "sky130A" / "budget.toml").read_text())
    template = design / "headstage.sp.j2"
    template.write_text(template.read_text().replace('"plate%d"', '"bottom%d"'))
    with pytest.raises(search.SearchError, match="names plate0, which is no node of the cell"):
        search.wiring_lines(design, "sky130A", design / "sky130A" / "seed.toml")


def test_benchmark_by_hand():
    ledger = [evaluate.Entry("a.sp", "tt", 4, 1, "exit 0", 10, 2.0), evaluate.Entry("b.sp", "ss_hot", 4, 1, "exit 0", 10, 6.0)]
    result = search.Result([point(number, 3.0, 50.0) for number in range(12)], [], [], None, {}, 3, "", 180.0, ledger,
                           {"tt": 0.5, "ss_hot": 1.5}, {})
    figures = search.benchmark(result)
    # 12 evaluations in 3 minutes, and (0.5 + 1.5) s of loads in 8 s of runs
    assert figures["per_minute"] == pytest.approx(4.0) and figures["load_share"] == pytest.approx(0.25)
    assert figures["runs"] == 2 and figures["ngspice_seconds"] == pytest.approx(8.0)
    with pytest.raises(KeyError):
        search.benchmark(dataclasses.replace(result, load_seconds={"tt": 0.5}))


def test_margins_draw_in_the_binding_rows():
    table = loop_spec()
    drawn = search.with_margins(table, {"reset_phase_margin": 10.0, "input_noise": 3.0})
    assert drawn.row("reset_phase_margin").minimum == 55.0 and drawn.row("input_noise").maximum == 57.0
    assert drawn.row("dc_gain") == table.row("dc_gain")
    for name in ("slew_rate", "no_such_row"):
        with pytest.raises(search.SearchError, match=f"margins.{name} is no binding row"):
            search.with_margins(table, {name: 1.0})
    figures = figures_at({("tt", "loop.reset_phase_margin_deg"): 54.9})
    assert search.judge(search.Point(1, 1, {}, figures, []), table, table.corners).feasible
    judged = search.judge(search.Point(1, 1, {}, figures, []), drawn, table.corners)
    assert not judged.feasible and judged.missed == ("reset_phase_margin",)
    figures = figures_at({("tt", "loop.reset_phase_margin_deg"): 55.0})
    assert search.judge(search.Point(1, 1, {}, figures, []), drawn, table.corners).feasible


def test_committed_margins():
    space = search.load_space(VARIABLES, SEED, ROOT)
    assert space.margins == {"reset_phase_margin": 10.0}
    search.with_margins(loop_spec(), space.margins)


def measured_code(tmp_path, *options):
    done = subprocess.run([sys.executable, "-m", "saunter", "measure", "designs/headstage", "--kit", "sky130A", "--bench",
                           "ramp", "--corner", "ff_cold", "--no-samples", "--out", str(tmp_path), *options], cwd=ROOT,
                          capture_output=True, text=True, timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    folder = tmp_path / "headstage" / ("sky130A-wiring" if options else "sky130A")
    rows = [line.split(",") for line in (folder / "measure.csv").read_text().splitlines()]
    return done, {row[0]: row[3] for row in rows if row[2] == "ff_cold"}


def test_wiring_gives_the_extracted_code_on_the_schematic(tmp_path):
    # the extracted layout reads code 13 at ff_cold (doc/headstage.md, C_F trim)
    done, bare = measured_code(tmp_path)
    assert bare["trim_code"] == "15", done.stdout + done.stderr
    done, wired = measured_code(tmp_path, "--wiring")
    assert wired["trim_code"] == "13", done.stdout + done.stderr
    assert "Csaunter_wiring IN FB 25f" in next((tmp_path / "headstage" / "sky130A-wiring" / "runs").glob("*/ramp.sp")).read_text()


def test_overrides_are_checked_as_the_file_is():
    space = search.load_space(VARIABLES, SEED, ROOT, overrides={"budget": 8, "population": 4, "seed": None})
    assert (space.settings["budget"], space.settings["population"]) == (8, 4)
    assert space.settings["seed"] == tomllib.loads(VARIABLES.read_text())["search"]["seed"]
    with pytest.raises(search.SearchError, match=r"the budget \(3\) must hold one population \(4\)"):
        search.load_space(VARIABLES, SEED, ROOT, overrides={"budget": 3, "population": 4})
