"""Headroom and start-up of the SG13G2 headstage on its committed netlist at the locked corners."""

import pathlib
import re
import tomllib

import pytest

from saunter import kits, ngspice, spec

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "headstage"
DESIGN = ROOT / "designs" / "headstage" / "ihp-sg13g2"
KIT = kits.kit("ihp-sg13g2")
CORNERS = {corner.name: corner for corner in spec.load(ROOT / "signoff" / "headstage_sg13g2.limits.toml").corners}
OPERATING = tomllib.loads((DESIGN / "sizes.toml").read_text())["operating"]

# every transistor of the signal path, each meant to be in saturation
DEVICES = {"mp0": "bias diode", "mp5": "tail", "mp1": "pair, IN side", "mp2": "pair, VCM side",
           "mn3": "mirror diode", "mn4": "mirror", "mn6": "second stage", "mp7": "second-stage load"}


def prepend(corner, operating=DESIGN / "operating.sp", netlist=DESIGN / "headstage.spice"):
    return "\n".join([kits.header(KIT, corner, "gmin=1e-15").rstrip(), f".param vdd={corner.vdd!r}",
                      f'.include "{operating}"', f'.include "{netlist}"'])


def changed_operating(folder, **values):
    text = (DESIGN / "operating.sp").read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1, name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "operating.sp"
    path.write_text(text)
    return path


def run(bench, corner, folder, expect, **changes):
    operating = changed_operating(folder, **changes) if changes else DESIGN / "operating.sp"
    return ngspice.run_deck(BENCHES / f"{bench}.sp", prepend(CORNERS[corner], operating), folder / bench,
                            expect=["gmin_floor", *expect], init=KIT.spiceinit_lines())


# headroom

@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_signal_path_is_in_saturation_at_both_ends_of_the_swing(tmp_path, corner):
    figures = run("headroom", corner, tmp_path, [f"{device}_margin_v" for device in DEVICES])
    assert figures.every["hr_out_v"] == pytest.approx([OPERATING["swing_low"], OPERATING["swing_high"]], abs=2e-3)
    for device, role in DEVICES.items():
        margins = figures.every[f"{device}_margin_v"]
        assert len(margins) == 2 and min(margins) > 0, (device, role, margins)


@pytest.mark.parametrize("corner", ["ss_hot", "ff_cold"])
@pytest.mark.parametrize("end, device, sign", [("swing_low", "mn6", -1), ("swing_high", "mp7", 1)])
def test_swing_just_past_the_margin_fails(tmp_path, corner, end, device, sign):
    # The second stage's margin moves one for one with OUT, so an end moved 20 mV past it fails
    # and one moved 20 mV short of it passes.
    index = 0 if end == "swing_low" else 1
    margin = run("headroom", corner, tmp_path / "as_sized", [f"{device}_margin_v"]).every[f"{device}_margin_v"][index]
    inside = run("headroom", corner, tmp_path / "inside", [f"{device}_margin_v"], **{end: OPERATING[end] + sign * (margin - 0.02)})
    assert 0 < inside.every[f"{device}_margin_v"][index] < 0.04
    with pytest.raises(ngspice.DeckError, match=rf"ERROR: x{device} is out of saturation"):
        run("headroom", corner, tmp_path / "past", [], **{end: OPERATING[end] + sign * (margin + 0.02)})


def test_headroom_without_the_netlist_fails(tmp_path):
    with pytest.raises(ngspice.DeckError):
        ngspice.run_deck(BENCHES / "headroom.sp", prepend(CORNERS["tt"], netlist=tmp_path / "none.spice"), tmp_path / "run",
                         expect=["mp1_margin_v"], init=KIT.spiceinit_lines())


# start-up

STARTUP = ["startup_reset_v", "startup_open_v", "startup_settle_us", "startup_error_mv"]


@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_ota_starts_from_zero_bias_and_out_settles_at_vcm(tmp_path, corner):
    figures = run("startup", corner, tmp_path, STARTUP)
    # the supply ramp ends at 20 us and the reset opens at 60.5 us
    assert 20 < figures["startup_settle_us"] < 40
    assert figures["startup_reset_v"] == pytest.approx(OPERATING["vcm"], abs=1e-3)
    assert figures["startup_error_mv"] < 1.0


def banded_startup(folder, band):
    deck = folder / "startup.sp"
    text, count = re.subn(r"(?m)^\.csparam su_band_mv=\S+$", f".csparam su_band_mv={band!r}", (BENCHES / "startup.sp").read_text())
    assert count == 1
    deck.write_text(text)
    (folder / "trim_code.sp").write_text((BENCHES / "trim_code.sp").read_text())
    return deck


def test_startup_band_is_held_just_past_the_error(tmp_path):
    error = run("startup", "tt", tmp_path, STARTUP)["startup_error_mv"]
    for band, fails in ((error + 0.05, False), (error - 0.05, True)):
        folder = tmp_path / f"band_{band:.3f}"
        folder.mkdir()
        deck = banded_startup(folder, band)
        if fails:
            with pytest.raises(ngspice.DeckError, match="OUT did not settle at VCM"):
                ngspice.run_deck(deck, prepend(CORNERS["tt"]), folder / "run", expect=STARTUP, init=KIT.spiceinit_lines())
        else:
            ngspice.run_deck(deck, prepend(CORNERS["tt"]), folder / "run", expect=STARTUP, init=KIT.spiceinit_lines())


def test_startup_without_reference_current_fails(tmp_path):
    with pytest.raises(ngspice.DeckError, match="OUT did not settle at VCM"):
        run("startup", "tt", tmp_path, STARTUP, ibias=0)
