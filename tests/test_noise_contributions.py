"""scripts/noise_contributions.py on small noise logs written here."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("noise_contributions", ROOT / "scripts" / "noise_contributions.py")
noise_contributions = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(noise_contributions)

# Gain 4 from VCM to OUT. xmp1 has a total and its parts, which must not count twice, and xrz's
# resistor has a total only.
LOG = """noise contributions at 10 kHz
frequency = 1.0000000000e+04
inoise_spectrum = 5.0000000000e-08
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos = 1.2000000000e-07
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos_flicker = 0.0000000000e+00
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos_flicker = 6.0000000000e-08
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos_idid = 9.0000000000e-08
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos_igig = 5.0000000000e-08
onoise_n.xnz_dut.xmp1.nsg13_hv_pmos_rgate = 1.0000000000e-09
onoise_n.xnz_dut.xrz.nr1 = 8.0000000000e-08
onoise_spectrum = 2.0000000000e-07
"""


# the same in SKY130's form, where a BSIM4 device's parts are fields after its total
SKY130_LOG = """noise contributions at 10 kHz
frequency = 1.0000000000e+04
inoise_spectrum = 5.0000000000e-08
onoise.m.xnz_dut.xmn3.msky130_fd_pr__nfet_01v8 = 1.2000000000e-07
onoise.m.xnz_dut.xmn3.msky130_fd_pr__nfet_01v8.1overf = 9.0000000000e-08
onoise.m.xnz_dut.xmn3.msky130_fd_pr__nfet_01v8.id = 8.0000000000e-08
onoise.m.xnz_dut.xmn3.msky130_fd_pr__nfet_01v8.rbdb = 1.0000000000e-09
onoise.r.xnz_dut.xrz.r0 = 8.0000000000e-08
onoise_spectrum = 2.0000000000e-07
"""


def test_sky130_fields_are_parts_of_their_device():
    total, devices = noise_contributions.contributions(SKY130_LOG)[1e4]
    assert total == pytest.approx(50e-9)
    assert devices == pytest.approx({"xmn3": 30e-9, "xrz": 20e-9})


def test_each_device_is_its_total_over_the_gain():
    found = noise_contributions.contributions(LOG)
    total, devices = found[1e4]
    assert total == pytest.approx(50e-9)
    assert devices == pytest.approx({"xmp1": 30e-9, "xrz": 20e-9})


def test_blocks_at_two_frequencies_stay_apart():
    other = LOG.replace("1.0000000000e+04", "1.0000000000e+03").replace("onoise_spectrum = 2.0", "onoise_spectrum = 1.0")
    found = noise_contributions.contributions(LOG + other)
    assert sorted(found) == [1e3, 1e4]
    assert found[1e3][1]["xmp1"] == pytest.approx(60e-9)


def test_command_prints_the_devices_largest_first(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    assert noise_contributions.main([str(tmp_path / "run.log")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "10 kHz, 50.00 nV/rtHz in all"
    assert [line.split()[0] for line in lines[1:]] == ["xmp1", "xrz"]


@pytest.mark.parametrize("text", ["", "noise contributions at 10 kHz\nfrequency = 1e4\n",
                                  LOG.replace("inoise_spectrum = 5.0000000000e-08", "inoise_spectrum = 0"),
                                  LOG.replace("onoise_n.", "noise_n.")],
                         ids=["no_block", "no_totals", "zero_input", "no_device"])
def test_missing_or_garbled_log_fails(tmp_path, text):
    with pytest.raises(noise_contributions.LogError):
        noise_contributions.contributions(text)
    (tmp_path / "run.log").write_text(text)
    assert noise_contributions.main([str(tmp_path / "run.log")]) == 1
    assert noise_contributions.main([str(tmp_path / "none.log")]) == 1


def test_a_part_is_never_read_as_a_device():
    assert all(noise_contributions.PART.search(name) for name in
               ("nsg13_hv_pmos_flicker", "nsg13_lv_nmos_idid", "nsg13_lv_nmos_igig", "nsg13_lv_nmos_rgate", "nsg13_lv_nmos_ibd"))
    assert not any(noise_contributions.PART.search(name) for name in ("nsg13_hv_pmos", "nsg13_lv_nmos", "nr1"))
