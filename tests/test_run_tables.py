"""The CI budget's tables: bench times of a signoff run, and two runs' bench figures side by side."""

import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "scripts" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench_times = script("bench_times")
compare_runs = script("compare_runs")

RAMP_LOG = """gmin_floor = 1e-15
rp_a0               =  8.955977e-01
ktc_amplitude_uv = 1.0962336329e+02
trim_code = 7.0000000000e+00
ramp_mv = {ramp}
reset_kick_mv = 4.1157710000e+01
"""


# bench times

def run_folder(root, bench, place, seconds, log=True):
    folder = root / "spec" / bench / place
    folder.mkdir(parents=True)
    command = folder / "run.log.cmd"
    command.write_text("ngspice -b run.sp\n")
    os.utime(command, (1000.0, 1000.0))
    if log:
        (folder / "run.log").write_text("done\n")
        os.utime(folder / "run.log", (1000.0 + seconds, 1000.0 + seconds))


def test_times_by_bench_and_place_with_samples_and_conditions_together(tmp_path):
    run_folder(tmp_path, "ramp", "tt", 30)
    run_folder(tmp_path, "ramp", "ss_hot", 50)
    run_folder(tmp_path, "offset", "tt", 1)
    for sample in (1, 2, 3):
        run_folder(tmp_path, "offset", f"tt_sample_{sample}", 2)
    run_folder(tmp_path, "leak", "tt_temp_27", 4)
    run_folder(tmp_path, "leak", "tt_temp_85", 5)
    times = bench_times.bench_times(tmp_path)
    assert times["ramp"] == {"tt": (30, 1), "ss_hot": (50, 1)}
    assert times["offset"] == {"tt": (1, 1), "tt samples": (6, 3)}
    assert times["leak"] == {"tt": (9, 2)}
    lines = bench_times.table(times).splitlines()
    assert lines[2].startswith("| ramp |") and lines[2].endswith("| 80 | 83 % |")
    assert lines[-1].endswith("| 96 | 100 % |")


def test_slowest_bench_comes_first_in_either_order(tmp_path):
    for first, second in ((10, 20), (20, 10)):
        root = tmp_path / f"{first}_{second}"
        run_folder(root, "cds", "tt", first)
        run_folder(root, "slew", "tt", second)
        lines = bench_times.table(bench_times.bench_times(root)).splitlines()
        assert lines[2].startswith("| slew |" if second > first else "| cds |")


def test_run_that_did_not_end_fails(tmp_path):
    run_folder(tmp_path, "ramp", "tt", 30, log=False)
    assert bench_times.main([str(tmp_path)]) == 1


def test_missing_run_folder_fails(tmp_path, capsys):
    assert bench_times.main([str(tmp_path / "none")]) == 1
    assert "no such folder" in capsys.readouterr().err


def test_run_with_two_command_files_fails(tmp_path):
    run_folder(tmp_path, "ramp", "tt", 30)
    (tmp_path / "spec" / "ramp" / "tt" / "other.log.cmd").write_text("")
    with pytest.raises(bench_times.RunError, match="2 command files"):
        bench_times.bench_times(tmp_path)


# figures of two runs

def ramp_run(root, ramp, extra=""):
    folder = root / "spec" / "ramp" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(RAMP_LOG.format(ramp=ramp) + extra)
    return root


@pytest.mark.parametrize("after, held", [(0.5168 * 1.00099, True), (0.5168 * 1.00101, False),
                                         (0.5168 * 0.99901, True), (0.5168 * 0.99899, False)])
def test_ramp_just_inside_and_just_past_its_tolerance_either_way(tmp_path, after, held):
    before, later = ramp_run(tmp_path / "before", 0.5168), ramp_run(tmp_path / "after", after)
    rows, result = compare_runs.compare(before, later, ["ramp"], ["tt"])
    assert result is held
    row = next(row for row in rows if row[1] == "ramp_mv")
    assert row[-1] == ("within" if held else "outside")
    assert compare_runs.main([str(before), str(later), "--bench", "ramp", "--corner", "tt"]) == (0 if held else 1)


def test_trim_code_must_stay_the_same(tmp_path):
    before = ramp_run(tmp_path / "before", 0.5168)
    later = ramp_run(tmp_path / "after", 0.5168)
    log = later / "spec" / "ramp" / "tt" / "run.log"
    log.write_text(log.read_text().replace("trim_code = 7.0", "trim_code = 8.0"))
    rows, held = compare_runs.compare(before, later, ["ramp"], ["tt"])
    assert not held
    assert next(row for row in rows if row[1] == "trim_code")[-1] == "outside"


def test_figure_missing_after_fails_and_one_without_tolerance_is_shown(tmp_path):
    before = ramp_run(tmp_path / "before", 0.5168, "ramp_low_mv = 0.5164\n")
    later = ramp_run(tmp_path / "after", 0.5168, "input_floor_v = 0.705\n")
    rows, held = compare_runs.compare(before, later, ["ramp"], ["tt"])
    assert not held
    verdicts = {row[1]: row[-1] for row in rows}
    assert verdicts["ramp_low_mv"] == "missing" and verdicts["input_floor_v"] == "only one run"


def test_meas_lines_count_as_signoff_reads_them(tmp_path):
    figures = compare_runs.printed_figures(ramp_run(tmp_path, 0.5168) / "spec" / "ramp" / "tt" / "run.log")
    assert figures["rp_a0"] == [pytest.approx(0.8955977)] and figures["ktc_amplitude_uv"] == [pytest.approx(109.62336329)]


def test_log_with_an_error_fails(tmp_path, capsys):
    before = ramp_run(tmp_path / "before", 0.5168)
    later = ramp_run(tmp_path / "after", 0.5168, "ERROR: the kT/C noise run gave no amplitude, so no ramp is read\n")
    assert compare_runs.main([str(before), str(later), "--bench", "ramp", "--corner", "tt"]) == 1
    assert "kT/C noise run gave no amplitude" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    before = ramp_run(tmp_path / "before", 0.5168)
    later = ramp_run(tmp_path / "after", "nan-ish")
    assert compare_runs.main([str(before), str(later), "--bench", "ramp", "--corner", "tt"]) == 1
    assert "ramp_mv is not a finite number" in capsys.readouterr().err


def test_missing_run_log_fails(tmp_path, capsys):
    before = ramp_run(tmp_path / "before", 0.5168)
    assert compare_runs.main([str(before), str(tmp_path / "none"), "--bench", "ramp", "--corner", "tt"]) == 1
    assert "run.log" in capsys.readouterr().err


# a bench deck in place of signoff's

rerun_bench = script("rerun_bench")

WRITTEN = """* run at tt, 1.2 V, 27 C
.param vdd=1.2
.include cells.spice
* the old bench
Vold a 0 1
.control
op
print v(a)
.endc
.param vdd=1.2
.end
"""


def signoff_run(root, corner="tt", written=WRITTEN):
    folder = root / "spec" / "divide" / corner
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(written)
    (folder / "cells.spice").write_text(".subckt divider top mid\nRtop top mid 1k\nRbottom mid 0 3k\n.ends divider\n")
    (root / "spice").mkdir(exist_ok=True)
    (root / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return root


def new_deck(folder):
    folder.mkdir()
    (folder / "source.sp").write_text("Vtop top 0 {vdd * scale}\n")
    (folder / "divide.sp").write_text("* divider bench\n.param vdd=1.8 scale=1\n.include source.sp\n"
                                      "Xcell top mid divider\n.control\nop\nlet mid_v = v(mid)\nprint mid_v\n.endc\n.end\n")
    return folder / "divide.sp"


def test_new_deck_runs_on_the_old_header_cell_and_supply(tmp_path):
    run = signoff_run(tmp_path / "run")
    assert rerun_bench.main([str(run), "divide", str(new_deck(tmp_path / "deck")), "--out", str(tmp_path / "out"),
                             "--corner", "tt"]) == 0
    figures = compare_runs.printed_figures(tmp_path / "out" / "spec" / "divide" / "tt" / "run.log")
    # signoff's supply after the bench, 1.2 V, wins over the deck's own 1.8 V
    assert figures["mid_v"] == [pytest.approx(1.2 * 3 / 4)]
    assert (tmp_path / "out" / "spec" / "divide" / "tt" / "run.log.cmd").is_file()


def test_parameter_set_after_the_deck(tmp_path):
    run = signoff_run(tmp_path / "run")
    assert rerun_bench.main([str(run), "divide", str(new_deck(tmp_path / "deck")), "--out", str(tmp_path / "out"),
                             "--corner", "tt", "--param", "scale=2"]) == 0
    figures = compare_runs.printed_figures(tmp_path / "out" / "spec" / "divide" / "tt" / "run.log")
    assert figures["mid_v"] == [pytest.approx(2 * 1.2 * 3 / 4)]


def test_corner_without_a_deck_fails(tmp_path, capsys):
    run = signoff_run(tmp_path / "run")
    assert rerun_bench.main([str(run), "divide", str(new_deck(tmp_path / "deck")), "--out", str(tmp_path / "out"),
                             "--corner", "ss_hot"]) == 1
    assert "no run.sp of the divide bench at ss_hot" in capsys.readouterr().err


def test_deck_that_signoff_did_not_write_fails(tmp_path):
    run = signoff_run(tmp_path / "run", written=WRITTEN.replace(".include cells.spice", ".include other.spice"))
    with pytest.raises(rerun_bench.RunError, match="not a deck signoff wrote"):
        rerun_bench.rerun(run, "divide", new_deck(tmp_path / "deck"), tmp_path / "out", "tt")


def test_missing_deck_and_garbled_parameter_are_refused(tmp_path):
    run = signoff_run(tmp_path / "run")
    assert rerun_bench.main([str(run), "divide", str(tmp_path / "none.sp"), "--out", str(tmp_path / "out")]) == 2
    with pytest.raises(SystemExit) as refused:
        rerun_bench.main([str(run), "divide", str(new_deck(tmp_path / "deck")), "--out", str(tmp_path / "out"),
                          "--param", "scale"])
    assert refused.value.code == 2


def test_deck_whose_include_is_missing_fails(tmp_path):
    run = signoff_run(tmp_path / "run")
    deck = new_deck(tmp_path / "deck")
    (deck.parent / "source.sp").unlink()
    with pytest.raises(rerun_bench.RunError, match="source.sp not found"):
        rerun_bench.rerun(run, "divide", deck, tmp_path / "out", "tt")
