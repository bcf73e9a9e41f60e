"""saunter.report and the measure command: the measure table, the run ledger and refusals."""

import csv
import dataclasses
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from saunter import evaluate, report, spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def table():
    return spec.load(CASES / "evaluate" / "divider_sky130.toml", root=ROOT)


FIGURES = {
    "tt": {"supply.current_ma": [0.6, 1.2]},
    "ss_hot": {"supply.current_ma": [0.5, 1.0]},
    "tt temp=27": {"share.share": [0.66]},
    "tt temp=85": {"share.share": [0.71]},
    "ss_hot temp=27": {"share.share": [0.58]},
    "ss_hot temp=85": {"share.share": [0.62]},
    "tt sample 1": {"share.mid_v": [1.0]},
    "tt sample 2": {"share.mid_v": [1.1]},
    "tt sample 3": {"share.mid_v": [1.3]},
}


def test_measure_table_has_rows_by_corner_and_the_monte_carlo_rows(tmp_path):
    limits = table()
    verdicts = {verdict.row: verdict for verdict in report.write_measure(tmp_path, "divider", limits, FIGURES, limits.corners)}
    assert verdicts["current"].status == "missed" and verdicts["current"].worst == 1.2
    assert verdicts["share_hot"].status == "missed" and verdicts["share_hot"].worst_at == "ss_hot temp=27"
    # 1.0, 1.1 and 1.3 V: squares of the deviations add to 0.046667, over n - 1 = 2
    assert verdicts["share_spread"].worst == pytest.approx(0.152753, rel=1e-5)
    assert verdicts["share_spread"].status == "missed"

    with open(tmp_path / "measure.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    places = [(line["row"], line["place"], line["value"]) for line in lines]
    assert ("current", "tt", "1.2") in places and ("current", "ss_hot", "1") in places
    assert ("share_hot", "ss_hot temp=27", "0.58") in places and ("share_hot", "ss_hot temp=85", "0.62") in places
    spread = next(line for line in lines if line["row"] == "share_spread")
    assert (spread["samples"], spread["seeds"], spread["value"]) == ("3", "1 to 3", "0.15275")

    text = (tmp_path / "measure.md").read_text()
    assert "## Rows by corner" in text and "## Monte Carlo rows" in text
    assert "| share_spread | sigma | 3 | 1 to 3 | 0.15275 | 1 | 1.3 |" in text


def test_missing_place_is_a_failed_row_in_the_table(tmp_path):
    limits = table()
    figures = {place: values for place, values in FIGURES.items() if place != "ss_hot"}
    verdicts = {verdict.row: verdict for verdict in report.write_measure(tmp_path, "divider", limits, figures, limits.corners)}
    assert verdicts["current"].status == "failed"
    text = (tmp_path / "measure.md").read_text()
    assert "| current | at most 1 | mA | 1.2 | - |" in text
    assert "## Problems" in text and "- current:" in text


def test_ledger_lists_every_run_with_its_status(tmp_path):
    entries = [evaluate.Entry("runs/000_tt_op/op.sp", "tt", 16, 1, "exit 0", 48, 12.345),
               evaluate.Entry("runs/001_tt_ac/ac.sp", "tt", 16, 1, "not run", 0, 0.0, "ngspice not found as 'ngspice'")]
    report.write_ledger(tmp_path, entries)
    with open(tmp_path / "ledger.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert [(line["run"], line["status"], line["seconds"]) for line in lines] == [("1", "exit 0", "12.35"), ("2", "not run", "0.00")]
    assert "ngspice not found" in (tmp_path / "ledger.md").read_text()


# the command line

def saunter(*args, env=None, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "saunter", *args], cwd=cwd, capture_output=True, text=True,
                          env=env or os.environ)


def test_measure_refuses_an_unknown_kit_before_anything_runs(tmp_path):
    done = saunter("measure", "designs/headstage", "--kit", "nokit", "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr
    assert not (tmp_path / "out").exists()


def test_measure_writes_the_ledger_when_every_run_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    done = saunter("measure", "designs/headstage", "--corner", "tt", "--bench", "op", "--no-samples",
                   "--out", str(tmp_path / "out"), env=environment)
    assert done.returncode == 1
    folder = tmp_path / "out" / "headstage" / "sky130A"
    with open(folder / "ledger.csv", newline="") as handle:
        lines = list(csv.DictReader(handle))
    assert [(line["corner"], line["status"]) for line in lines] == [("tt", "not run")]
    assert "supply_current" in (folder / "measure.md").read_text()
    assert "failed (binding): supply_current" in done.stdout


def test_measure_refuses_a_batch_over_its_run_limit(tmp_path):
    done = saunter("measure", "designs/headstage", "--max-runs", "3", "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "over the limit of 3" in done.stderr


def test_measure_refuses_a_configuration_of_another_kit(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "headstage_sky130.limits.toml").write_text((ROOT / "signoff" / "headstage_sky130.limits.toml").read_text())
    (tmp_path / "signoff" / "headstage_sg13g2.toml").write_text('include = "signoff/headstage_sky130.limits.toml"\n')
    shutil.copytree(ROOT / "designs" / "headstage", tmp_path / "designs" / "headstage")
    done = saunter("measure", "designs/headstage", "--kit", "ihp-sg13g2", "--out", str(tmp_path / "out"), cwd=tmp_path)
    assert done.returncode == 2
    assert "written for sky130A, not ihp-sg13g2" in done.stderr
    assert not (tmp_path / "out").exists()


def test_measure_runs_on_sg13g2(tmp_path):
    done = saunter("measure", "designs/headstage", "--kit", "ihp-sg13g2", "--corner", "tt", "--bench", "op", "--no-samples",
                   "--out", str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr[-2000:]
    folder = tmp_path / "out" / "headstage" / "ihp-sg13g2"
    with open(folder / "measure.csv", newline="") as handle:
        lines = {line["row"]: line for line in csv.DictReader(handle)}
    assert lines["supply_current"]["place"] == "tt" and lines["supply_current"]["verdict"] == "met"
    assert "sg13_hv_pmos" in (folder / "headstage.spice").read_text()


def test_measure_takes_another_sizes_file(tmp_path):
    done = saunter("measure", "designs/headstage", "--sizes", "seed.toml", "--corner", "tt", "--bench", "op",
                   "--no-samples", "--out", str(tmp_path / "out"))
    assert done.returncode == 0, done.stderr[-2000:]
    folder = tmp_path / "out" / "headstage" / "sky130A-seed"
    assert (folder / "measure.md").read_text().startswith("# headstage on sky130A, seed.toml")
    # the seed's second stage has two fingers where the committed sizes have one
    assert "xmn6 OUT x1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.0 l=1.0 m=2 " in (folder / "headstage.spice").read_text()


def test_measure_refuses_a_missing_sizes_file(tmp_path):
    done = saunter("measure", "designs/headstage", "--sizes", "absent.toml", "--out", str(tmp_path / "out"))
    assert done.returncode == 2
    assert "absent.toml: no such sizes file" in done.stderr


def test_measure_lists_the_rows_that_signoff_alone_judges(tmp_path):
    loaded = spec.load(CASES / "spec" / "command.toml")
    report.write_measure(tmp_path, "command bench", dataclasses.replace(loaded, rows=()), {}, loaded.corners)
    text = (tmp_path / "measure.md").read_text()
    assert "## Rows that signoff alone judges" in text
    assert "- model_ramp_error (model.ramp_error_pct, bench command `python3 -m saunter model-bench" in text
