import math
import shutil
import subprocess
from pathlib import Path

import pytest

from saunter import model, ngspice, spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
SOURCE = ROOT / "views" / "headstage" / "headstage.va"
DOUBLED = ROOT / "tests" / "faults" / "model_cf_doubled.patch"
CORNERS = ("tt", "ss_hot", "ff_cold")


def hand_ramp_mv(table, code):
    return spec.RAMP_CURRENT * spec.CLOCK_PERIOD / (table["cf_zero"] + code * table["cf_lsb"]) * 1e3


def edited(tmp_path, **changes):
    text = (CASES / "params.toml").read_text()
    for key, value in changes.items():
        lines = [f"{key} = {value}" if line.startswith(f"{key} = ") else line for line in text.splitlines()]
        text = "\n".join(line for line in lines if line != f"{key} = None") + "\n"
    path = tmp_path / "params.toml"
    path.write_text(text)
    return path


# parameter file

def test_params_read():
    table = model.read_params(CASES / "params.toml", "sky130A", "tt")
    assert table["code"] == 7 and table["gain"] == 10000


@pytest.mark.parametrize("changes, message", [
    ({"gain": "None"}, "no gain"),
    ({"ugbw": '"fast"'}, "ugbw = 'fast' is not a number"),
    ({"cf_zero": "nan"}, "cf_zero = nan is not a number"),
    ({"code": "16"}, "code 16 is not a code"),
    ({"code": "-1"}, "code -1 is not a code"),
    ({"code": "7.5"}, "code 7.5 is not a code"),
    ({"ramp_mv": "0.0"}, "ramp_mv = 0.0 is not positive"),
    ({"swing_low": "1.7"}, "empty swing"),
    ({"kit": '"nokit"'}, "written for kit 'nokit'"),
])
def test_params_refused(tmp_path, changes, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_params(edited(tmp_path, **changes), "sky130A", "tt")


def test_params_code_15_is_the_last_code(tmp_path):
    assert model.read_params(edited(tmp_path, code=15), "sky130A", "tt")["code"] == 15


def test_params_missing_file_corner_or_garbled(tmp_path):
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_params(tmp_path / "none.toml", "sky130A", "tt")
    with pytest.raises(model.ModelError, match="no corner ss_hot"):
        model.read_params(CASES / "params.toml", "sky130A", "ss_hot")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = sky130A\n[corner.tt\n")
    with pytest.raises(model.ModelError):
        model.read_params(garbled, "sky130A", "tt")


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_committed_params_cover_every_corner(kit):
    for corner in CORNERS:
        table = model.read_params(ROOT / "views" / "headstage" / kit / "model.toml", kit, corner)
        assert hand_ramp_mv(table, table["code"]) == pytest.approx(table["ramp_mv"], rel=1e-4)


# parameters from a values table

def test_parameters_by_hand():
    values = model.read_values(CASES / "values.csv", ["tt"])
    table = model.parameters(values["tt"], model.read_operating(CASES / "operating.sp"))
    # 5 pA * 62.5 us / 0.5 mV = 0.625 pF at code 7; the step is 2 % of it at the nominal code
    assert table["code"] == 7
    assert table["cf_zero"] + 7 * table["cf_lsb"] == pytest.approx(0.625e-12, rel=1e-9)
    assert table["cf_lsb"] == pytest.approx(0.0125e-12, rel=1e-9)
    assert table["gain"] == pytest.approx(1e4) and table["ugbw"] == pytest.approx(3e6)
    assert table["supply"] == pytest.approx(3.5e-6)
    assert (table["swing_low"], table["swing_high"]) == (0.2, 1.6)


def test_parameters_follow_the_code():
    operating = model.read_operating(CASES / "operating.sp")
    figures = model.read_values(CASES / "values.csv", ["tt"])["tt"]
    low = model.parameters(figures | {"trim_code": 2.0}, operating)
    # five codes under the nominal, the same C_F takes a step 1/0.9 as large
    assert low["cf_lsb"] == pytest.approx(0.625e-12 * 0.02 / 0.9, rel=1e-9)
    assert low["cf_zero"] + 2 * low["cf_lsb"] == pytest.approx(0.625e-12, rel=1e-9)


@pytest.mark.parametrize("code", [16.0, -1.0, 7.5])
def test_parameters_refuse_a_code_outside_the_range(code):
    operating = model.read_operating(CASES / "operating.sp")
    figures = model.read_values(CASES / "values.csv", ["tt"])["tt"]
    with pytest.raises(model.ModelError, match="not a code"):
        model.parameters(figures | {"trim_code": code}, operating)


def test_values_refused(tmp_path):
    with pytest.raises(model.ModelError, match="no ramp, trim_code, dc_gain, unity_gain_bandwidth at ss_hot"):
        model.read_values(CASES / "values.csv", ["tt", "ss_hot"])
    with pytest.raises(model.ModelError, match="dc_gain at tt is 'eighty'"):
        model.read_values(CASES / "values_garbled.csv", ["tt"])
    with pytest.raises(model.ModelError, match="from the schematic"):
        model.read_values(CASES / "values_schematic.csv", ["tt"])
    with pytest.raises(model.ModelError, match="No such file"):
        model.read_values(tmp_path / "values.csv", ["tt"])
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(model.ModelError, match="not a values table"):
        model.read_values(tmp_path / "other.csv", ["tt"])


def test_operating_refused(tmp_path):
    path = tmp_path / "operating.sp"
    path.write_text(".param vcm=0.9 ibias=2.5e-07\n")
    with pytest.raises(model.ModelError, match="no swing_low"):
        model.read_operating(path)
    path.write_text(".param ibias=lots swing_low=0.2 swing_high=1.6 trim_code=7 trim_step=0.02\n")
    with pytest.raises(model.ModelError, match="not a number"):
        model.read_operating(path)


# the row's comparison

def test_ramp_error_signed_both_ways():
    assert model.ramp_error(0.51, 0.50) == pytest.approx(2.0)
    assert model.ramp_error(0.50, 0.51) == pytest.approx(-1.96078, rel=1e-5)
    with pytest.raises(model.ModelError):
        model.ramp_error(0.5, 0.0)
    with pytest.raises(model.ModelError):
        model.ramp_error(math.nan, 0.5)


def test_bench_refuses_outside_signoff():
    with pytest.raises(model.ModelError, match="SIGNOFF_CORNER"):
        model.signoff_environment({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": "d"})
    with pytest.raises(model.ModelError, match="plain word"):
        model.signoff_environment({"SIGNOFF_CORNER": "tt; rm", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n",
                                   "SIGNOFF_DIR": "d"})


# the model in ngspice against I*T/C_F

def compiled(source, folder):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf not found")
    out = folder / "headstage.osdi"
    done = subprocess.run(["openvaf", str(source), "-o", str(out)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return out


def model_ramp(folder, osdi, table):
    header = folder / "header.spice"
    header.write_text(f'.param vdd=1.8\n.include "{CASES / "operating.sp"}"\n')
    deck = folder / "model.sp"
    trim_drive = ROOT / "benches" / "headstage" / "trim_code.sp"
    deck.write_text(model.bench_deck(header, None, trim_drive, table, cell=False))
    figures, _ = ngspice.run_written(deck, folder, expect=("model_ramp_mv",), init=[f"osdi {osdi}"])
    return figures["model_ramp_mv"]


@pytest.mark.parametrize("code", [7, 0, 8])
def test_model_ramp_against_hand(tmp_path, code):
    table = model.read_params(CASES / "params.toml", "sky130A", "tt") | {"code": code}
    ramp = model_ramp(tmp_path, compiled(SOURCE, tmp_path), table)
    # finite gain takes about (1 + 2.6 pF / C_F) / gain, a few hundredths of a percent
    assert ramp == pytest.approx(hand_ramp_mv(table, code), rel=0.01)


def test_doubled_cf_fails_the_row(tmp_path):
    copy = tmp_path / "views" / "headstage"
    copy.mkdir(parents=True)
    shutil.copy(SOURCE, copy / "headstage.va")
    done = subprocess.run(["patch", "-p1", "-i", str(DOUBLED)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = model.read_params(CASES / "params.toml", "sky130A", "tt")
    ramp = model_ramp(tmp_path, compiled(copy / "headstage.va", tmp_path), table)
    assert abs(model.ramp_error(ramp, hand_ramp_mv(table, 7))) > 2.0


def test_model_open_loop_gain_and_bandwidth(tmp_path):
    table = model.read_params(CASES / "params.toml", "sky130A", "tt")
    deck = tmp_path / "open_loop.sp"
    deck.write_text("\n".join([
        "* model in open loop, IN driven about VCM",
        "Vdd vdd 0 1.8", "Vcm vcm 0 0.9", "Vin in vcm 0 ac 1", "Vrst rst 0 0", "Vrstb rstb 0 1.8",
        "Ib ibias 0 250n", "Cl out 0 1p", "Vt3 t3 0 0", "Vt2 t2 0 1.8", "Vt1 t1 0 1.8", "Vt0 t0 0 1.8",
        "Nhs vdd 0 in vcm out out rst rstb ibias t3 t2 t1 t0 hs", model.model_card("hs", table),
        ".control", "ac dec 50 0.1 100meg",
        "meas ac low_gain find vdb(out) at=0.1", "meas ac crossing when vdb(out)=0",
        "let gain_db = low_gain", "let ugbw_hz = crossing", "print gain_db ugbw_hz", ".endc", ".end", ""]))
    figures, _ = ngspice.run_written(deck, tmp_path, expect=("gain_db", "ugbw_hz"),
                                     init=[f"osdi {compiled(SOURCE, tmp_path)}"])
    assert figures["gain_db"] == pytest.approx(80.0, abs=0.05)
    assert figures["ugbw_hz"] == pytest.approx(table["ugbw"], rel=0.02)


# command line

def test_model_params_command_refuses(tmp_path, capsys, monkeypatch):
    from saunter import cli
    monkeypatch.chdir(ROOT)
    out = tmp_path / "model.toml"
    assert cli.main(["model-params", "designs/headstage", "--kit", "sky130A", "--values",
                     str(CASES / "values.csv"), "--out", str(out)]) == 1
    assert "at ss_hot" in capsys.readouterr().err and not out.exists()
    assert cli.main(["model-params", "designs/headstage", "--kit", "nokit"]) == 2


def test_model_bench_command_outside_signoff(capsys, monkeypatch):
    from saunter import cli
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert cli.main(["model-bench", "--kit", "sky130A"]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err
