"""saunter.ngspice: reading ngspice's output, and running small decks."""

import stat

import pytest

from saunter import ngspice

CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: * divider, with an error bar in its title

gmin_floor = 1E-15
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
No. of Data Rows : 1
supply_ua = 3.2500000000e+00
v(out) = 9.0000000000e-01
rp_kick             =  3.279975e-01 at=  3.813500e-04
Note: Simulation executed from .control section
"""

NEWLINE = "\n"

DIVIDER = """* divider
.include values.sp
V1 top 0 {supply}
R1 top mid 1k
R2 mid 0 2k
.control
op
let mid_v = v(mid)
print mid_v
echo "threads = $num_threads"
.endc
.end
"""


def write_deck(folder, text=DIVIDER, values=".param supply=1.8\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.sp").write_text(values)
    deck = folder / "divider.sp"
    deck.write_text(text)
    return deck


def fake_ngspice(folder, body):
    """A stand-in for ngspice, to make it hang or exit as wanted."""
    script = folder / "fake_ngspice"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    return str(script)


# reading the log

def test_clean_log_reads_every_figure():
    figures = ngspice.read_log(CLEAN_LOG, expect=["supply_ua", "GMIN_FLOOR"])
    assert figures == {"gmin_floor": 1e-15, "supply_ua": 3.25, "v(out)": 0.9, "rp_kick": 0.3279975}


@pytest.mark.parametrize("values", [[1.0, 2.0], [2.0, 1.0]])
def test_repeated_figure_keeps_last_and_every(values):
    text = "".join(f"lp_offset_mv = {value}\n" for value in values)
    figures = ngspice.read_log(text)
    assert figures["lp_offset_mv"] == values[-1]
    assert figures.every["lp_offset_mv"] == values


@pytest.mark.parametrize("line", [
    "supply_ua = 3.7e",
    "supply_ua = nan",
    "supply_ua = -nan",
    "supply_ua = inf",
    "supply_ua = ",
    "supply_ua = failed",
    "x = 1.000000e+00, 2.000000e+00",
])
def test_garbled_figure_fails(line):
    with pytest.raises(ngspice.DeckError, match="is not a finite number"):
        ngspice.read_log(CLEAN_LOG + line + "\n", "bench.sp")


@pytest.mark.parametrize("line", [
    "ERROR: v(out) is more than 50 mV from VCM at the operating point",
    "Error: no such vector lp_fc",
    "Error on line 12 :",
    'Error: RHS "(rp_a0 - rp_a1) * 1e3" invalid',
    'doAnalyses: TRAN:  Timestep too small; time = 1.3e-05, timestep = 3.2e-20: trouble with node "rp_out"',
    "tran simulation(s) aborted",
    " meas tran rp_a0 find v(rp_out) at=25u failed!",
    "Warning from checkvalid: vector nosuch is not available or has zero length.",
    "Error: Could not find include file missing.sp",
])
def test_error_line_fails(line):
    with pytest.raises(ngspice.DeckError) as caught:
        ngspice.read_log(CLEAN_LOG + line + "\n", "bench.sp", "run/bench.log")
    assert caught.value.deck == "bench.sp"
    assert caught.value.log == "run/bench.log"
    assert f"line {CLEAN_LOG.count(NEWLINE) + 1}:" in caught.value.cause


def test_missing_expected_figure_fails():
    with pytest.raises(ngspice.DeckError, match="expected figures not printed: ugbw_mhz"):
        ngspice.read_log(CLEAN_LOG, expect=["supply_ua", "ugbw_mhz"])


def test_log_without_figures_fails():
    with pytest.raises(ngspice.DeckError, match="no figures printed"):
        ngspice.read_log("Note: Simulation executed from .control section\n")


# running decks

def test_clean_deck_runs_in_its_own_folder(tmp_path):
    deck = write_deck(tmp_path / "deck")
    folder = tmp_path / "run"
    figures = ngspice.run_deck(deck, folder=folder, expect=["mid_v", "threads"])
    assert figures["mid_v"] == pytest.approx(1.8 * 2 / 3, rel=1e-6)
    assert figures["threads"] == 1
    assert "set num_threads=1" in (folder / ".spiceinit").read_text()
    assert (folder / "divider.log").is_file()
    assert f'"{tmp_path / "deck" / "values.sp"}"' in (folder / "divider.sp").read_text()


def test_prepend_follows_the_title(tmp_path):
    deck = write_deck(tmp_path / "deck", values="")
    figures = ngspice.run_deck(deck, ".param supply=0.9", tmp_path / "run", expect=["mid_v"])
    assert figures["mid_v"] == pytest.approx(0.6, rel=1e-6)
    assert (tmp_path / "run" / "divider.sp").read_text().startswith("* divider\n.param supply=0.9\n")


def test_seed_is_fixed(tmp_path):
    text = DIVIDER.replace("print mid_v", "let draw = sunif(0)\nprint mid_v draw")
    deck = write_deck(tmp_path / "deck", text)
    first = ngspice.run_deck(deck, folder=tmp_path / "first", expect=["draw"])
    second = ngspice.run_deck(deck, folder=tmp_path / "second", expect=["draw"])
    other = ngspice.run_deck(deck, folder=tmp_path / "other", expect=["draw"], seed=2)
    assert first["draw"] == second["draw"] != other["draw"]


def test_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.DeckError, match="deck not found"):
        ngspice.run_deck(tmp_path / "absent.sp", folder=tmp_path / "run")


def test_missing_include_fails(tmp_path):
    deck = write_deck(tmp_path / "deck")
    (tmp_path / "deck" / "values.sp").unlink()
    with pytest.raises(ngspice.DeckError, match="included file values.sp not found"):
        ngspice.run_deck(deck, folder=tmp_path / "run")


def test_missing_include_in_prepend_fails(tmp_path):
    deck = write_deck(tmp_path / "deck")
    with pytest.raises(ngspice.DeckError, match="ngspice exited with status 1: Error: Could not find include file"):
        ngspice.run_deck(deck, f'.include "{tmp_path / "absent.sp"}"', tmp_path / "run")


@pytest.mark.parametrize("line, cause", [
    ('echo "ERROR: v(out) is more than 50 mV from VCM"', "ERROR: v\\(out\\)"),
    ('echo "supply_ua = 3.7e"', "supply_ua is not a finite number"),
    ('echo "supply_ua = nan"', "supply_ua is not a finite number"),
    ("print nosuch", "checkvalid"),
    ("meas op missing find v(mid) at=0", "measure missing failed"),
])
def test_deck_with_bad_output_fails(tmp_path, line, cause):
    deck = write_deck(tmp_path / "deck", DIVIDER.replace("print mid_v", f"print mid_v\n{line}"))
    with pytest.raises(ngspice.DeckError, match=cause) as caught:
        ngspice.run_deck(deck, folder=tmp_path / "run", expect=["mid_v"])
    assert caught.value.log == str(tmp_path / "run" / "divider.log")


def test_missing_expected_figure_in_run_fails(tmp_path):
    deck = write_deck(tmp_path / "deck")
    with pytest.raises(ngspice.DeckError, match="expected figures not printed: supply_ua"):
        ngspice.run_deck(deck, folder=tmp_path / "run", expect=["mid_v", "supply_ua"])


def test_non_zero_exit_fails(tmp_path):
    deck = write_deck(tmp_path / "deck", DIVIDER.replace(".endc", "quit 3\n.endc"))
    with pytest.raises(ngspice.DeckError, match="ngspice exited with status 3"):
        ngspice.run_deck(deck, folder=tmp_path / "run", expect=["mid_v"])


def test_missing_ngspice_fails(tmp_path):
    deck = write_deck(tmp_path / "deck")
    with pytest.raises(ngspice.DeckError, match="ngspice not found"):
        ngspice.run_deck(deck, folder=tmp_path / "run", executable=str(tmp_path / "no_ngspice"))


def test_environment_has_one_thread(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "8")
    deck = write_deck(tmp_path / "deck")
    program = fake_ngspice(tmp_path, 'echo "omp = $OMP_NUM_THREADS"\necho "init = $(grep -c num_threads=1 "$SPICE_USERINIT_DIR/.spiceinit")"')
    figures = ngspice.run_deck(deck, folder=tmp_path / "run", executable=program)
    assert figures == {"omp": 1, "init": 1}


def test_hung_ngspice_fails(tmp_path):
    deck = write_deck(tmp_path / "deck")
    program = fake_ngspice(tmp_path, "exec sleep 30")
    with pytest.raises(ngspice.DeckError, match="did not finish within 1 s"):
        ngspice.run_deck(deck, folder=tmp_path / "run", executable=program, timeout=1)
