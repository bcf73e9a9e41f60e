"""saunter.evaluate and the bench merge: plans, batch runs on a test divider, and what a failed run gives."""

import dataclasses
import math
import pathlib
import stat

import pytest

from saunter import evaluate, kits, ngspice, render, spec, worst

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
DESIGN = CASES / "evaluate" / "divider"
SIZES = DESIGN / "sky130A" / "sizes.toml"
KIT = kits.kit("sky130A")


@pytest.fixture(scope="module")
def table():
    return spec.load(CASES / "evaluate" / "divider_sky130.toml", root=ROOT)


def run(table, candidates, folder, **options):
    options.setdefault("progress", lambda line: None)
    return evaluate.evaluate(table, KIT, DESIGN, SIZES, candidates, folder, **options)


def fake_ngspice(folder, body):
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# merging benches

def merge_case(*names):
    return [ngspice.read_bench(name, CASES / "merge" / f"{name}.sp") for name in names]


def test_merge_keeps_each_bench_and_one_copy_of_shared_files():
    lines = ngspice.merge(merge_case("divider", "filter"))
    assert sum(line.startswith(".include") for line in lines) == 1
    assert "Rdv_1 dv_top dv_mid 1k" in lines and "Rfl_1 fl_in fl_out {fl_r}" in lines
    assert lines.count(".subckt buffer in out gain=1") == 1


def test_merge_drops_supplied_parameters():
    lines = ngspice.merge(merge_case("divider", "filter"), supplied=["supply"])
    assert not any("supply=" in line for line in lines if line.startswith(".param"))


@pytest.mark.parametrize("case, cause", [
    ("element_clash", "element rdv_1 is in both divider and element_clash"),
    ("node_clash", "node dv_mid is in both divider and node_clash"),
    ("param_clash", "parameter dv_ratio is 2 in divider and 3 in param_clash"),
    ("option_clash", "cards"),
])
def test_merge_refuses_a_collision(case, cause):
    with pytest.raises(ngspice.MergeError, match=cause):
        ngspice.merge(merge_case("divider", case))
    with pytest.raises(ngspice.MergeError):
        ngspice.merge(merge_case(case, "divider"))


def test_read_bench_finds_what_the_control_changes():
    bench = merge_case("filter")[0]
    assert bench.altered == ["fl_r"]
    assert bench.nodes == {"fl_in", "fl_out", "fl_copy"}


def test_bench_without_endc_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* open\nR1 a 0 1k\n.control\nop\n.end\n")
    with pytest.raises(ngspice.DeckError, match=".control without .endc"):
        ngspice.read_bench("open", deck)


# planning

def test_plan_has_a_deck_per_bench_and_corner_and_a_run_per_sample(table):
    runs = evaluate.plan(table, ["share", "supply"], table.corners)
    labels = [run.label for run in runs]
    assert labels == ["tt share", "tt supply", "ss_hot share", "ss_hot supply",
                      "tt sample 1", "tt sample 2", "tt sample 3"]
    assert [place for place, _ in runs[0].places["share"]] == ["tt temp=27", "tt temp=85"]
    assert [place for place, _ in runs[1].places["supply"]] == ["tt"]
    assert [(run.seed, run.mismatch) for run in runs[4:]] == [(1, True), (2, True), (3, True)]
    assert not any(run.mismatch for run in runs[:4])


def test_plan_merges_the_benches_asked_for(table):
    runs = evaluate.plan(table, ["share", "supply"], table.corners[:1], samples=False, merged=["share", "supply"])
    assert [(run.label, run.benches) for run in runs] == [("tt", ["share", "supply"])]


def test_sample_deck_draws_mismatch_with_its_seed(table):
    sample = evaluate.plan(table, ["share"], table.corners)[-1]
    text = evaluate.deck_text(sample, table, KIT, DESIGN, SIZES, [{}])
    assert ".param MC_MM_SWITCH=1" in text
    assert ".option seed=3 gmin=1e-15" in text


def test_deck_refuses_a_bench_parameter_it_cannot_put_back(table, tmp_path):
    deck = CASES / "merge" / "unrestorable.sp"
    changed = spec.Spec(table.kit, table.corners, table.rows, {"filter": deck}, table.options, table.path)
    run_ = evaluate.Run("tt filter", table.corners[0], ["filter"], {"filter": [("tt", {})]})
    with pytest.raises(ngspice.MergeError, match="changes fl_r"):
        evaluate.deck_text(run_, changed, KIT, DESIGN, SIZES, [{}])


# batches on the test divider

def test_batch_steps_candidates_as_the_hand_calculation(table, tmp_path):
    candidates = [{}, {"lower.r": 1000.0}, {"upper.r": 1500.0, "lower.r": 4000.0}]
    batch = run(table, candidates, tmp_path, benches=["share", "supply"], corners=["tt"], samples=False)
    for candidate, outcome in zip(candidates, batch.outcomes):
        upper, lower = candidate.get("upper.r", 1000.0), candidate.get("lower.r", 2000.0)
        assert not outcome.problems
        assert outcome.figures["tt temp=27"]["share.share"] == [pytest.approx(lower / (upper + lower), rel=1e-9)]
        current = 1.8 / (upper + lower) * 1e3
        assert outcome.figures["tt"]["supply.current_ma"] == pytest.approx([current, 2 * current], rel=1e-9)
    assert len(batch.ledger) == 2
    assert all(entry.status == "exit 0" and entry.candidates == 3 for entry in batch.ledger)


def test_temperature_condition_reaches_the_resistor(table, tmp_path):
    batch = run(table, [{}], tmp_path, benches=["share"], corners=["ss_hot"], samples=False)
    figures = batch.outcomes[0].figures
    # R1 has tc1 = 0.01, so at 85 C it is 1.58 kOhm against 2 kOhm
    upper = 1000.0 * (1 + 0.01 * (85 - 27))
    assert figures["ss_hot temp=27"]["share.share"] == [pytest.approx(2000 / 3000, rel=1e-9)]
    assert figures["ss_hot temp=85"]["share.share"] == [pytest.approx(2000 / (2000 + upper), rel=1e-9)]
    assert figures["ss_hot temp=85"]["share.mid_v"] == [pytest.approx(1.62 * 2000 / (2000 + upper), rel=1e-9)]


def test_batch_gives_what_single_runs_give(table, tmp_path):
    candidates = [{"upper.r": 1500.0}, {"upper.r": 700.0, "upper.tc": 0.002}]
    batch = run(table, candidates, tmp_path / "batch", benches=["share", "supply"], corners=["ss_hot"], samples=False)
    for number, candidate in enumerate(candidates):
        single = run(table, [candidate], tmp_path / f"single{number}", benches=["share", "supply"], corners=["ss_hot"],
                     samples=False)
        assert single.outcomes[0].figures == batch.outcomes[number].figures


def test_an_error_fails_only_its_candidate(table, tmp_path):
    batch = run(table, [{}, {"lower.r": 100000.0}], tmp_path, benches=["share"], corners=["tt"], samples=False)
    assert not batch.outcomes[0].problems
    assert "ERROR: the middle node is above 1.5 V" in batch.outcomes[1].problems[0]
    assert "tt temp=27" not in batch.outcomes[1].figures
    verdict = worst.reduce(table.row("share_hot"), batch.outcomes[1].figures, table.corners[:1])
    assert verdict.status == "failed"


def test_unknown_variable_is_refused_before_any_run(table, tmp_path):
    with pytest.raises(render.VariableError, match="not a design variable: upper.w"):
        run(table, [{"upper.w": 1.0}], tmp_path / "batch")
    assert not (tmp_path / "batch").exists()


def test_budget_by_count_is_held_before_any_run(table, tmp_path):
    with pytest.raises(evaluate.BudgetError, match="needs 7 ngspice runs, over the limit of 6"):
        run(table, [{}], tmp_path / "batch", max_runs=6)
    assert not (tmp_path / "batch").exists()


# runs that fail

MARKS = 'echo "saunter: begin candidate=0 bench=supply place=tt"\n'


@pytest.mark.parametrize("body, cause", [
    (MARKS + 'echo "current_ma = 0.6e"\necho "saunter: end candidate=0 bench=supply place=tt"', "not a finite number"),
    (MARKS + 'echo "current_ma = 0.6"', "no output"),
    ('echo "Error: unable to open model file"', "no output"),
    (MARKS + 'echo "current_ma = 0.6"\necho "saunter: end candidate=0 bench=supply place=tt"\nexit 3', "exited with status 3"),
])
def test_a_garbled_or_broken_run_fails_every_figure_it_owes(table, tmp_path, body, cause):
    program = fake_ngspice(tmp_path, body)
    ledger = []
    batch = run(table, [{}], tmp_path / "batch", benches=["supply"], corners=["tt"], samples=False,
                executable=program, ledger=ledger)
    outcome = batch.outcomes[0]
    assert any(cause in problem for problem in outcome.problems)
    assert len(ledger) == 1 and ledger[0].deck.endswith("supply.sp")
    assert outcome.figures == {}
    verdict = worst.reduce(table.row("current"), outcome.figures, table.corners[:1])
    assert verdict.status == "failed" and math.isnan(verdict.worst)


def test_missing_ngspice_is_a_failed_run_in_the_ledger(table, tmp_path):
    ledger = []
    batch = run(table, [{}], tmp_path / "batch", benches=["supply"], corners=["tt"], samples=False,
                executable=str(tmp_path / "no_ngspice"), ledger=ledger)
    assert "ngspice not found" in batch.outcomes[0].problems[0]
    assert ledger[0].status == "not run"


def test_candidates_of_one_geometry_share_a_deck():
    sizes = render.load_sizes(ROOT / "designs" / "headstage" / "sky130A" / "sizes.toml")
    candidates = [{}, {"pair.fingers": 20}, {"pair.l": 1.5}, {"operating.ibias_ua": 0.3}, {"pair.l": 1.5, "cc.units": 8},
                  {"pair.l": 1.0}]
    assert evaluate.geometry_groups(sizes, candidates) == [(0, 1, 3, 5), (2, 4)]


def test_parametric_netlist_keeps_geometry_literal():
    text = render.render(ROOT / "designs" / "headstage" / "headstage.sp.j2", ROOT / "designs" / "headstage" / "sky130A" / "sizes.toml",
                         symbolic=True, candidate={"pair.l": 1.5})
    pair = next(line for line in text.split("\n") if line.startswith("xmp1 "))
    assert " w=8.0 l=1.5 m={pair_fingers} ad=2.32 " in pair


def test_merged_deck_gives_what_separate_decks_give(table, tmp_path):
    candidates = [{}, {"upper.r": 1500.0, "lower.r": 2500.0}]
    apart = run(table, candidates, tmp_path / "apart", benches=["share", "supply"], corners=["ss_hot"], samples=False)
    merged = run(table, candidates, tmp_path / "merged", benches=["share", "supply"], corners=["ss_hot"], samples=False,
                 merged=["share", "supply"])
    assert len(merged.ledger) == 1 and len(apart.ledger) == 2
    assert [outcome.figures for outcome in merged.outcomes] == [outcome.figures for outcome in apart.outcomes]


def test_deck_refuses_a_bench_that_sets_a_design_variable(table):
    changed = spec.Spec(table.kit, table.corners, table.rows, {"share": CASES / "evaluate" / "benches" / "design_clash.sp"},
                        table.options, table.path)
    run_ = evaluate.Run("tt share", table.corners[0], ["share"], {"share": [("tt", {})]})
    with pytest.raises(ngspice.MergeError, match="share defines upper_r, which saunter sets itself"):
        evaluate.deck_text(run_, changed, KIT, DESIGN, SIZES, [{}])


def test_deck_includes_the_configuration_files_and_refuses_a_bench_that_repeats_them(table, tmp_path):
    operating = tmp_path / "operating.sp"
    operating.write_text("* operating point\n.param vcm=0.9\n")
    run_ = evaluate.Run("tt share", table.corners[0], ["share"], {"share": [("tt", {})]})
    # the share bench includes its own operating.sp, which defines vcm as well
    given = dataclasses.replace(table, includes=(operating,))
    with pytest.raises(ngspice.MergeError, match="share defines vcm, which saunter sets itself"):
        evaluate.deck_text(run_, given, KIT, DESIGN, SIZES, [{}])
    other = tmp_path / "other.sp"
    other.write_text("* more\n.param spare_volts=0.1\n")
    text = evaluate.deck_text(run_, dataclasses.replace(table, includes=(other,)), KIT, DESIGN, SIZES, [{}])
    assert f'.include "{other}"' in text
    assert text.index(f'.include "{other}"') < text.index(".param vdd=")


def test_bench_that_defines_a_parameter_twice_fails():
    with pytest.raises(ngspice.DeckError, match="parameter supply is defined twice"):
        ngspice.read_bench("twice", CASES / "merge" / "twice.sp")


def test_cell_lines_go_inside_the_cell():
    netlist = ".subckt cell A B\nr1 A B 1k\n.ends cell\n.subckt other C\n.ends other\n"
    text = evaluate.with_cell_lines(netlist, ["C1 A B 25f"])
    assert text == ".subckt cell A B\nr1 A B 1k\nC1 A B 25f\n.ends cell\n.subckt other C\n.ends other\n"
    assert evaluate.with_cell_lines(netlist, []) == netlist
    with pytest.raises(render.VariableError, match="no .ends"):
        evaluate.with_cell_lines(".subckt cell A B\nr1 A B 1k\n", ["C1 A B 25f"])
