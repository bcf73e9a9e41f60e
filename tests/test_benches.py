"""The headstage benches run on a behavioural headstage whose figures are worked out here by hand."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from saunter import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "headstage"
STAND_IN = ROOT / "tests" / "cases" / "benches" / "headstage.sp"
OPERATING_POINT = ROOT / "designs" / "headstage" / "sky130A" / "operating.sp"
TRANSIENT = BENCHES / "sky130A" / "transient.sp"

BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", word.lower())
    assert match, f"not a SPICE number: {word}"
    return float(match[1]) * SCALE.get(match[2], 1.0)


def deck_params(path):
    lines = [line for line in path.read_text().splitlines() if line.lower().startswith(".param")]
    return {name.lower(): spice_number(value) for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)", " ".join(lines))}


# bench conditions
OPERATING = deck_params(OPERATING_POINT)
VDD = deck_params(BENCHES / "op.sp")["vdd"]
VCM, IBIAS = OPERATING["vcm"], OPERATING["ibias"]
SWING_LOW, SWING_HIGH = OPERATING["swing_low"], OPERATING["swing_high"]
C_IN, C_LOAD = 2e-12, 1e-12
RAMP_CURRENT, RAMP_PERIOD = 5e-12, 62.5e-6
CALIBRATION_CURRENT, C_TARGET = 100e-12, 0.6e-12
TRIM_CODE, TRIM_STEP = OPERATING["trim_code"], OPERATING["trim_step"]
TOP_CODE = 15
DC_INDUCTOR = 1e9

# Stand-in: a two-pole VCCS OTA with DC gain 1e4, an ideal C_F with a binary trim and a T-switch
# reset. One trim unit is one step of 0.6 pF, and the fixed part makes C_F 0.6 pF at trim_code.
TRIM_UNIT = TRIM_STEP * C_TARGET
STAND_IN_VALUES = dict(
    rbias=400e3, iload=2e-6, rload=1.8e6,
    offset=0.0, rnoise=1.0,
    gm1=10e-6, r1=10e6, c1=100e-12,
    gm2=2e-3, r2=50e3, c2=0.4e-12,
    cf=C_TARGET - TRIM_CODE * TRIM_UNIT, cunit=TRIM_UNIT, rleak_ss=1e30, rleak_dd=1e30,
    ron=100.0, roff=1e14, edge=1e-3, floor=-10.0, ceiling=10.0,
)
DC_GAIN = STAND_IN_VALUES["gm1"] * STAND_IN_VALUES["r1"] * STAND_IN_VALUES["gm2"] * STAND_IN_VALUES["r2"]


def feedback(code, values=STAND_IN_VALUES):
    """C_F at a trim code: the fixed part and the units whose plates are on FB."""
    return values["cf"] + code * values["cunit"]


def grounded(code, values=STAND_IN_VALUES):
    """Capacitance from IN to AC ground: the electrode and the units whose plates are on VCM."""
    return C_IN + (TOP_CODE - code) * values["cunit"]


def stand_in(operating=OPERATING_POINT, **changes):
    """The stand-in headstage and the operating point, as signoff puts them ahead of a bench."""
    values = STAND_IN_VALUES | changes
    lines = [f".param hs_{name}={value!r}" for name, value in values.items()]
    return "\n".join([f'.include "{operating}"', f'.include "{TRANSIENT}"', *lines, f'.include "{STAND_IN}"'])


def run(bench, folder, expect, **changes):
    figures = ngspice.run_deck(BENCHES / f"{bench}.sp", stand_in(**changes), folder / bench,
                               expect=["gmin_floor", *expect])
    assert figures["gmin_floor"] <= 1e-15
    return figures


def series(first, second):
    return first * second / (first + second)


def unity_gain(gain, pole1, pole2):
    """Angular frequency where gain / ((1 + s/pole1)(1 + s/pole2)) has magnitude 1."""
    # (1 + w^2/pole1^2)(1 + w^2/pole2^2) = gain^2 is a quadratic in w^2
    a, b, c = 1 / (pole1 * pole2) ** 2, 1 / pole1**2 + 1 / pole2**2, 1 - gain**2
    return math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))


def loop_by_hand(feedback, output_load, values=STAND_IN_VALUES):
    """Phase margin in degrees and crossover in kHz of feedback times the two-pole OTA."""
    pole1 = 1 / (values["r1"] * values["c1"])
    pole2 = 1 / (values["r2"] * (values["c2"] + output_load))
    crossover = unity_gain(feedback * DC_GAIN, pole1, pole2)
    margin = 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))
    return margin, crossover / (2 * math.pi) / 1e3


def thermal_rms(capacitance):
    return math.sqrt(BOLTZMANN * KELVIN / capacitance)


# op

def test_supply_current(tmp_path):
    figures = run("op", tmp_path, ["supply_ua"])
    load = IBIAS + STAND_IN_VALUES["iload"] + VDD / STAND_IN_VALUES["rload"]
    assert figures["supply_ua"] == pytest.approx(load * 1e6, rel=0.01)


# ac

def test_open_loop_gain_and_unity_gain_frequency(tmp_path):
    figures = run("ac", tmp_path, ["dc_gain_db", "ugbw_mhz"])
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(DC_GAIN), abs=0.5)

    # IN is on AC ground, so all of C_F loads OUT
    values = STAND_IN_VALUES
    pole1 = 1 / (values["r1"] * values["c1"])
    pole2 = 1 / (values["r2"] * (values["c2"] + C_LOAD + feedback(TRIM_CODE)))
    ugbw = unity_gain(DC_GAIN, pole1, pole2) / (2 * math.pi)
    assert figures["ugbw_mhz"] == pytest.approx(ugbw / 1e6, rel=0.03)


# loop

def test_phase_margin_reset_open_and_closed(tmp_path):
    figures = run("loop", tmp_path, ["phase_margin_deg", "crossover_khz", "reset_phase_margin_deg", "reset_crossover_khz"])
    assert figures.every["lp_trim_code"] == [0, TOP_CODE]

    for index, code in enumerate([0, TOP_CODE]):
        cf, ground = feedback(code), grounded(code)

        # reset open: C_F and the grounded capacitance divide the feedback and load OUT in series
        margin, crossover = loop_by_hand(cf / (cf + ground), C_LOAD + series(cf, ground))
        assert figures.every["phase_margin_deg"][index] == pytest.approx(margin, abs=2.0)
        assert figures.every["crossover_khz"][index] == pytest.approx(crossover, rel=0.03)

        # Reset closed: full feedback, and the grounded capacitance loads OUT. The pole of the two
        # switch arms with the electrode capacitance is near 400 MHz and is left out.
        margin, crossover = loop_by_hand(1.0, C_LOAD + ground)
        assert figures.every["reset_phase_margin_deg"][index] == pytest.approx(margin, abs=2.0)
        assert figures.every["reset_crossover_khz"][index] == pytest.approx(crossover, rel=0.03)

    # the two codes move the crossover far more than the tolerance, so a code that did not change fails
    low, high = figures.every["crossover_khz"]
    assert high > 1.2 * low
    assert figures.every["lp_offset_mv"] == pytest.approx([0.0] * 4, abs=1e-6)


@pytest.mark.parametrize("offset", [0.040, -0.040, 0.049, -0.049])
def test_loop_offset_inside_limit_passes(tmp_path, offset):
    figures = run("loop", tmp_path, ["phase_margin_deg"], offset=offset)
    held = abs(offset) * DC_GAIN / (1 + DC_GAIN) * 1e3
    assert figures.every["lp_offset_mv"] == pytest.approx([held] * 4, abs=0.01)


@pytest.mark.parametrize("offset", [0.051, -0.051, 0.060, -0.060])
def test_loop_offset_past_limit_fails(tmp_path, offset):
    with pytest.raises(ngspice.DeckError, match="ERROR: v\\(out\\) is more than 50 mV from VCM"):
        run("loop", tmp_path, ["phase_margin_deg"], offset=offset)


# noise

def vcm_share(code):
    """Noise gain over VCM's gain. The units whose plates are on VCM also carry VCM to IN."""
    total = feedback(code) + grounded(code)
    return total / (total - (TOP_CODE - code) * STAND_IN_VALUES["cunit"])


def test_input_noise_of_series_resistor(tmp_path):
    resistance = 100e3
    figures = run("noise", tmp_path, ["input_noise_nv", "input_noise_1k_nv", "input_noise_code0_nv"], rnoise=resistance)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * resistance) * 1e9
    assert density == pytest.approx(40.7, abs=0.05)
    assert figures.every["nz_trim_code"] == [TOP_CODE, 0]

    # at code 15 no unit is on VCM, so VCM's gain is the noise gain
    assert figures.every["input_noise_nv"] == pytest.approx([density], rel=0.01)
    assert figures.every["input_noise_1k_nv"] == pytest.approx([density], rel=0.01)

    # at code 0 all fifteen are, and the same noise reads 8 % higher
    assert vcm_share(0) == pytest.approx(1.08, abs=0.01)
    assert figures.every["input_noise_code0_nv"] == pytest.approx([density * vcm_share(0)], rel=0.01)


def inband_by_hand(density, capacitance, low=1.0, high=2.5e3, inductance=DC_INDUCTOR):
    """rms of density * |j w C + 1/(j w L)| from low to high, in closed form."""
    # |w C - 1/(w L)|^2 = w^2 C^2 - 2 C/L + 1/(w^2 L^2), integrated over f
    power = ((2 * math.pi * capacitance) ** 2 * (high**3 - low**3) / 3
             - 2 * capacitance / inductance * (high - low)
             + (1 / low - 1 / high) / (2 * math.pi * inductance) ** 2)
    return density * math.sqrt(power)


def test_inband_current_noise(tmp_path):
    resistance = 100e3
    figures = run("noise", tmp_path, ["inband_current_pa"], rnoise=resistance)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * resistance)

    # every capacitance on IN counts, whichever side a unit's plate is on, so both codes agree
    summing = feedback(TOP_CODE) + grounded(TOP_CODE)
    assert summing == pytest.approx(feedback(0) + grounded(0))
    expected = inband_by_hand(density, summing) * 1e12
    assert expected == pytest.approx(0.050, abs=0.001)
    assert figures.every["inband_current_pa"] == pytest.approx([expected] * 2, rel=0.01)


def test_noise_contributions_by_device(tmp_path):
    # the resistor is the only noisy part of the stand-in, so its share at OUT is all of OUT's noise
    figures = run("noise", tmp_path, ["input_noise_nv", "input_noise_1k_nv"], rnoise=100e3)
    share = figures.every["onoise_r.xnz_dut.rhs_noise"]
    assert len(share) == 2
    assert share == pytest.approx(figures.every["onoise_spectrum"], rel=1e-6)
    assert [share[0] * 1e6] == pytest.approx(figures.every["output_noise_uv"], rel=1e-6)
    assert figures.every["frequency"] == [10e3, 1e3]


@pytest.mark.parametrize("offset, fails", [(0.049, False), (-0.049, False), (0.051, True), (-0.051, True)])
def test_noise_offset_limit(tmp_path, offset, fails):
    if fails:
        with pytest.raises(ngspice.DeckError, match="ERROR: v\\(out\\) is more than 50 mV from VCM"):
            run("noise", tmp_path, ["input_noise_nv"], offset=offset)
    else:
        figures = run("noise", tmp_path, ["input_noise_nv", "nz_offset_mv"], offset=offset)
        assert figures["nz_offset_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.01)


# leak

@pytest.mark.parametrize("rail", ["ss", "dd"])
def test_leakage_from_either_rail(tmp_path, rail):
    resistance = 1e12
    figures = run("leak", tmp_path, ["leakage_pa"], **{f"rleak_{rail}": resistance})
    across = VCM if rail == "ss" else VDD - VCM
    assert figures.every["lk_trim_code"] == [0, TOP_CODE]
    assert figures.every["leakage_pa"] == pytest.approx([across / resistance * 1e12] * 2, rel=0.02)


# ktc

def test_reset_noise_with_virtual_ground(tmp_path):
    # With 50 Mohm arms the switch's band ends near 17 krad/s, far inside the loop's
    # 6.6 Mrad/s, so IN is a virtual ground there and the switch sees C_F alone.
    figures = run("ktc", tmp_path, ["reset_noise_uv"], ron=50e6)
    assert figures["reset_noise_uv"] == pytest.approx(thermal_rms(feedback(TRIM_CODE)) * 1e6, rel=0.03)


def test_reset_noise_with_amplifier_off(tmp_path):
    # No transconductance and a 1 Pohm output resistance: the switch sees C_F in parallel with
    # the grounded capacitance in series with OUT's.
    values = STAND_IN_VALUES
    figures = run("ktc", tmp_path, ["reset_noise_uv"], ron=10e3, gm1=0.0, gm2=0.0, r2=1e15)
    seen = feedback(TRIM_CODE) + series(grounded(TRIM_CODE), C_LOAD + values["c2"])
    assert figures["reset_noise_uv"] == pytest.approx(thermal_rms(seen) * 1e6, rel=0.03)


# kT/C amplitude of the transient benches, sized from .noise in each run

KTC_SWITCH = 50e6


def with_temperature(celsius):
    return stand_in(ron=KTC_SWITCH) + f"\n.temp {celsius}"


def thermal_rms_at(capacitance, celsius):
    return math.sqrt(BOLTZMANN * (273.15 + celsius) / capacitance)


@pytest.mark.parametrize("bench, figure", [("ramp", "ramp_mv"), ("cds", "residual_uv")])
def test_ktc_amplitude_follows_kt_over_cf_at_two_temperatures(tmp_path, bench, figure):
    # With 50 Mohm arms IN is a virtual ground in the switch's band, so the switch sees C_F alone
    # and the noise across it is kT/C_F (the ktc bench's test). The deck sizes its trnoise from it.
    amplitudes = {}
    for celsius in (0, 85):
        figures = ngspice.run_deck(BENCHES / f"{bench}.sp", with_temperature(celsius), tmp_path / f"{bench}_{celsius}",
                                   expect=["ktc_amplitude_uv", figure])
        amplitudes[celsius] = figures.every["ktc_amplitude_uv"]
        by_hand = thermal_rms_at(feedback(TRIM_CODE), celsius) * 1e6
        assert figures.every["ktc_amplitude_uv"] == pytest.approx([by_hand] * len(amplitudes[celsius]), rel=0.2)
        # tighter than the 20 %, so that the hand figure and the deck's agree in fact
        assert figures["ktc_amplitude_uv"] == pytest.approx(by_hand, rel=0.05)
    assert amplitudes[85][-1] / amplitudes[0][-1] == pytest.approx(math.sqrt((273.15 + 85) / 273.15), rel=0.01)


@pytest.mark.parametrize("bench, figure", [("ramp", "ramp_mv"), ("cds", "residual_uv")])
def test_ktc_amplitude_equals_the_ktc_bench_with_a_fast_switch(tmp_path, bench, figure):
    # With the stand-in's 100 ohm arms the switch's band reaches far past the loop's, where the
    # capacitance on FB and OUT sets the noise. The transient benches hold FB on OUT through the
    # kT/C source, and must see the same circuit as the ktc bench, whose FB is OUT itself.
    reference = run("ktc", tmp_path, ["reset_noise_uv"])
    figures = ngspice.run_deck(BENCHES / f"{bench}.sp", stand_in(), tmp_path / bench,
                               expect=["ktc_amplitude_uv", figure])
    assert figures.every["ktc_amplitude_uv"] == pytest.approx([reference["reset_noise_uv"]] *
                                                              len(figures.every["ktc_amplitude_uv"]), rel=0.01)


def patched_benches(folder, patch):
    """A copy of the benches with a deliberate test bug from tests/cases/benches applied."""
    copy = folder / "copy"
    shutil.copytree(BENCHES, copy / "benches" / "headstage")
    done = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(STAND_IN.parent / patch)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy / "benches" / "headstage"


@pytest.mark.parametrize("bench, patch, figures", [
    ("ramp", "ramp_noise_fails.patch", ["ramp_mv", "ramp_low_mv", "ramp_high_mv", "trim_code"]),
    ("ramp", "ramp_second_noise_fails.patch", ["ramp_mv", "ramp_low_mv", "ramp_high_mv"]),
    ("cds", "cds_noise_fails.patch", ["residual_uv"]),
])
def test_failed_noise_run_gives_no_figure(tmp_path, bench, patch, figures):
    benches = patched_benches(tmp_path, patch)
    folder = tmp_path / "run"
    with pytest.raises(ngspice.DeckError, match="noise simulation"):
        ngspice.run_deck(benches / f"{bench}.sp", stand_in(), folder, expect=figures)
    log = (folder / f"{bench}.log").read_text()
    assert "gave no amplitude" in log
    printed = [name for name in figures if re.search(rf"(?m)^{name}\s*=", log)]
    assert printed == []


# ramp


RAMP_FIGURES = ["trim_cal_mv", "trim_first", "trim_check_mv", "trim_exact", "trim_code",
                "ramp_mv", "ramp_low_mv", "ramp_high_mv", "ramp_low_start_v", "ramp_high_start_v", "reset_kick_mv"]


@pytest.fixture(scope="module")
def ramp(tmp_path_factory):
    return run("ramp", tmp_path_factory.mktemp("ramp"), RAMP_FIGURES)


def integrating(code, values=STAND_IN_VALUES):
    """Capacitance that a ramp sees. With a finite gain IN follows OUT by -1/A, which adds C_F and the grounded capacitance over A."""
    return feedback(code, values) + (feedback(code, values) + grounded(code, values)) / DC_GAIN


def exact_code(values=STAND_IN_VALUES):
    """The code at which the ramp sees C_TARGET. The capacitance is linear in the code."""
    slope = integrating(1, values) - integrating(0, values)
    return (C_TARGET - integrating(0, values)) / slope


def first_code(values=STAND_IN_VALUES):
    """The deck's first estimate, by ratio with the nominal step."""
    return TRIM_CODE + (C_TARGET / integrating(TRIM_CODE, values) - 1) / TRIM_STEP


def fixed_part_for(code, unit=TRIM_UNIT):
    """The fixed part of C_F that puts the exact code at code."""
    return (C_TARGET - code * unit - (C_IN + TOP_CODE * unit) / DC_GAIN) / (1 + 1 / DC_GAIN)


def test_ramp_at_three_positions(ramp):
    step = RAMP_CURRENT * RAMP_PERIOD / feedback(TRIM_CODE) * 1e3
    assert step == pytest.approx(0.52083, abs=1e-5)
    assert ramp["trim_code"] == TRIM_CODE
    assert [ramp["ramp_mv"], ramp["ramp_low_mv"], ramp["ramp_high_mv"]] == pytest.approx([step] * 3, rel=0.02)
    assert ramp["ramp_low_start_v"] == pytest.approx(SWING_LOW + 0.05, abs=1e-3)
    assert ramp["ramp_high_start_v"] == pytest.approx(SWING_HIGH - 0.05, abs=1e-3)


def test_ramps_are_read_to_a_hundredth_of_a_percent(ramp):
    # OUT read alone keeps 1 uV near the top of the swing, 0.19 % of the ramp, so each ramp is
    # read from its own start level
    hand = RAMP_CURRENT * RAMP_PERIOD / integrating(TRIM_CODE) * 1e3
    assert [ramp["ramp_mv"], ramp["ramp_low_mv"], ramp["ramp_high_mv"]] == pytest.approx([hand] * 3, rel=1e-4)


def reset_kick_by_hand(values=STAND_IN_VALUES):
    """Largest step of IN from VCM when the reset closes with OUT parked at the top of the swing.

    The switch joins IN and OUT within a nanosecond (hs_edge of 1 mV), so they first share charge.
    The OTA then acts on the joined node (voltage u from VCM, first-stage output y) as a linear
    second-order system whose first peak is found in closed form.
    """
    assert VCM == pytest.approx(VDD / 2)
    out_load = C_LOAD + values["c2"]
    joined = grounded(TRIM_CODE, values) + out_load
    parked = SWING_HIGH - 0.05

    u0 = out_load * (parked - VCM) / joined
    y0 = (parked - VDD / 2) / (values["gm2"] * values["r2"])
    slope0 = (values["gm2"] * y0 - u0 / values["r2"]) / joined

    trace = -1 / (values["r2"] * joined) - 1 / (values["r1"] * values["c1"])
    determinant = 1 / (values["r2"] * joined * values["r1"] * values["c1"]) + values["gm1"] * values["gm2"] / (joined * values["c1"])
    sigma = trace / 2
    omega = math.sqrt(determinant - sigma**2)
    if slope0 <= 0:
        return u0
    peak = math.atan2(slope0 * omega, (sigma**2 + omega**2) * u0 - sigma * slope0) / omega
    return math.exp(sigma * peak) * (u0 * math.cos(omega * peak) + (slope0 - sigma * u0) / omega * math.sin(omega * peak))


def test_reset_kick_from_top_of_swing(ramp):
    assert ramp["ramp_high_start_v"] == pytest.approx(SWING_HIGH - 0.05, abs=1e-3)
    assert ramp["reset_kick_mv"] == pytest.approx(reset_kick_by_hand() * 1e3, rel=0.03)


# trim search

@pytest.mark.parametrize("exact, unit, first, code", [
    (4.47, TRIM_UNIT, 5, 4), (4.53, TRIM_UNIT, 5, 5), (-1.5, TRIM_UNIT, 0, 0), (16.5, TRIM_UNIT, TOP_CODE, TOP_CODE),
    (3.6, 1.2 * TRIM_UNIT, 3, 4), (10.6, 0.8 * TRIM_UNIT, 10, 11),
], ids=["under_half", "over_half", "below_range", "above_range", "wide_units", "narrow_units"])
def test_trim_search_picks_and_clamps_the_code(tmp_path, exact, unit, first, code):
    values = STAND_IN_VALUES | {"cf": fixed_part_for(exact, unit), "cunit": unit}
    assert exact_code(values) == pytest.approx(exact, abs=1e-9)
    assert min(max(round(first_code(values)), 0), TOP_CODE) == first
    figures = run("ramp", tmp_path, RAMP_FIGURES, cf=values["cf"], cunit=unit)

    calibration = CALIBRATION_CURRENT * RAMP_PERIOD / integrating(TRIM_CODE, values) * 1e3
    assert figures["trim_cal_mv"] == pytest.approx(calibration, rel=1e-3)
    assert figures["trim_first"] == pytest.approx(first_code(values), abs=0.005)
    check = CALIBRATION_CURRENT * RAMP_PERIOD / integrating(first, values) * 1e3
    assert figures["trim_check_mv"] == pytest.approx(check, rel=1e-3)

    # With units of the nominal size the first code may already be right, and where the code
    # moved the second run gives the exact code whatever the unit.
    if first != TRIM_CODE:
        assert figures["trim_exact"] == pytest.approx(exact, abs=0.005)
    assert figures["trim_code"] == code

    # the confirmation runs at the chosen code
    step = RAMP_CURRENT * RAMP_PERIOD / integrating(code, values) * 1e3
    assert [figures["ramp_mv"], figures["ramp_low_mv"], figures["ramp_high_mv"]] == pytest.approx([step] * 3, rel=0.002)


def test_unreadable_calibration_keeps_the_start_code(tmp_path):
    # C_F near 10 pF gives a calibration ramp under 1 mV, and the ramp rows then see the cell as it is
    values = STAND_IN_VALUES | {"cf": 10e-12}
    figures = run("ramp", tmp_path, RAMP_FIGURES, cf=values["cf"])
    assert figures["trim_cal_mv"] < 1
    assert figures["trim_first"] == TRIM_CODE and figures["trim_code"] == TRIM_CODE
    step = RAMP_CURRENT * RAMP_PERIOD / integrating(TRIM_CODE, values) * 1e3
    assert figures["ramp_mv"] == pytest.approx(step, rel=0.01)


def test_trim_that_does_not_move_falls_back_to_the_ratio(tmp_path):
    # units of no capacitance: the second run reads what the first did, so no step is measured
    # and the nominal step carries the code from the first estimate
    values = STAND_IN_VALUES | {"cf": 1.1 * C_TARGET, "cunit": 0.0}
    figures = run("ramp", tmp_path, RAMP_FIGURES, cf=values["cf"], cunit=0.0)
    first = first_code(values)
    assert round(first) == 3
    assert figures["trim_first"] == pytest.approx(first, abs=0.005)
    assert figures["trim_check_mv"] == pytest.approx(figures["trim_cal_mv"], rel=1e-3)
    assert figures["trim_exact"] == pytest.approx(3 + (C_TARGET / integrating(3, values) - 1) / TRIM_STEP, abs=0.005)
    assert figures["trim_code"] == 0
    step = RAMP_CURRENT * RAMP_PERIOD / integrating(0, values) * 1e3
    assert figures["ramp_mv"] == pytest.approx(step, rel=0.01)


# trim drive

def test_trim_drive_sets_the_bits_of_every_code(tmp_path):
    lines = ["* trim drive", ".param vdd=1.8", f'.include "{BENCHES / "trim_code.sp"}"']
    for code in range(TOP_CODE + 1):
        lines.append(f"Xtd_{code} td_{code}_3 td_{code}_2 td_{code}_1 td_{code}_0 trim_drive code={code} high={{vdd}}")
    lines += [".control", "op"]
    for code in range(TOP_CODE + 1):
        bits = " + ".join(f"{2**bit} * v(td_{code}_{bit})" for bit in range(4))
        lines += [f"let td_code = ({bits}) / 1.8", "print td_code"]
    lines += [".endc", ".end"]
    deck = tmp_path / "trim_drive.sp"
    deck.write_text("\n".join(lines) + "\n")
    figures = ngspice.run_deck(deck, folder=tmp_path / "run", expect=["td_code"])
    assert figures.every["td_code"] == list(range(TOP_CODE + 1))


# settle

# ten times the stand-in's unity-gain frequency at the same DC gain, so the reset settles as a slow exponential
FAST_FIRST_STAGE = dict(gm1=100e-6, r1=1e6)
SETTLE_FIGURES = ["reset_settle_us", "settle_low_start_v", "settle_high_start_v"]
SETTLE_HOLD = 40e-6
SETTLE_BAND = 1e-3


def settle_by_hand(switch, start, values):
    """Time from RSTB's fall until OUT stays within 1 mV of its level at the end of the hold.

    RST starts to rise 1 us after RSTB falls (10 ns edge) and crosses the arms' 0.9 V threshold
    2 us * ln 2 later. The arms then put R = 2 ron across C_F. With the OTA taken as an
    integrator of unity-gain frequency w, IN sits OUT'/w below VCM, and charge at IN gives
    (C_sum / w) y'' + (C_F + 1 / (R w)) y' + y / R = 0 for y = OUT - VCM, from rest at y0.
    Both roots are real, and the slow one is near -1 / (R C_F).
    """
    cf = feedback(TRIM_CODE, values)
    summing = cf + grounded(TRIM_CODE, values)
    unity = values["gm1"] / values["c1"] * values["gm2"] * values["r2"]
    resistance = 2 * (switch + 1)
    a, b, c = summing / unity, cf + 1 / (resistance * unity), 1 / resistance
    root = math.sqrt(b * b - 4 * a * c)
    slow, fast = (-b + root) / (2 * a), (-b - root) / (2 * a)
    delay = 1e-6 + 5e-9 + 2e-6 * math.log(2)

    def y(time):
        return start * (fast * math.exp(slow * time) - slow * math.exp(fast * time)) / (fast - slow)

    level = y(SETTLE_HOLD - delay)
    # the error falls monotonically once it is under 1 mV, so bisect for the crossing
    low, high = 0.0, SETTLE_HOLD - delay
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(y(middle) - level) > SETTLE_BAND else (low, middle)
    return (delay + low) * 1e6


@pytest.mark.parametrize("switch, slow", [(1.5e6, False), (3e6, True)], ids=["in_time", "too_slow"])
def test_reset_settling_from_both_ends(tmp_path, switch, slow):
    values = STAND_IN_VALUES | FAST_FIRST_STAGE | {"ron": switch}
    figures = run("settle", tmp_path, SETTLE_FIGURES, **FAST_FIRST_STAGE, ron=switch)
    assert figures["settle_low_start_v"] == pytest.approx(SWING_LOW + 0.05, abs=1e-3)
    assert figures["settle_high_start_v"] == pytest.approx(min(SWING_HIGH, VDD - 0.2) - 0.05, abs=1e-3)

    expected = [settle_by_hand(switch, figures[f"settle_{end}_start_v"] - VCM, values) for end in ("low", "high")]
    assert figures.every["reset_settle_us"] == pytest.approx(expected, rel=0.01)
    # the row allows 20 us
    assert all((time > 20.0) == slow for time in figures.every["reset_settle_us"])


# missing or garbled inputs

def copied_benches(folder):
    shutil.copytree(BENCHES, folder)
    return folder


def test_bench_without_the_trim_include_fails(tmp_path):
    deck = copied_benches(tmp_path / "benches") / "op.sp"
    text = deck.read_text()
    assert text.count(".include trim_code.sp\n") == 1
    deck.write_text(text.replace(".include trim_code.sp\n", ""))
    with pytest.raises(ngspice.DeckError, match="unknown subckt"):
        ngspice.run_deck(deck, stand_in(), tmp_path / "run", expect=["supply_ua"])


@pytest.mark.parametrize("code", ["16", "-1", "7.5"])
@pytest.mark.parametrize("bench", ["op", "ramp"])
def test_trim_code_outside_the_range_or_fractional_fails(tmp_path, bench, code):
    # 16 would read as 0 and 7.5 as 7 on the bits, so trim_drive refuses them
    operating = tmp_path / "operating.sp"
    text, count = re.subn(r"\btrim_code=\S+", f"trim_code={code}", OPERATING_POINT.read_text())
    assert count == 1
    operating.write_text(text)
    with pytest.raises(ngspice.DeckError, match="Error on line"):
        ngspice.run_deck(BENCHES / f"{bench}.sp", stand_in(operating), tmp_path / "run", expect=["gmin_floor"])
    assert "code_must_be_an_integer_from_0_to_15" in (tmp_path / "run" / f"{bench}.log").read_text()


@pytest.mark.parametrize("bench", ["op", "ramp"])
def test_trim_code_that_is_not_a_number_fails(tmp_path, bench):
    operating = tmp_path / "operating.sp"
    text, count = re.subn(r"\btrim_code=\S+", "trim_code=seven", OPERATING_POINT.read_text())
    assert count == 1
    operating.write_text(text)
    with pytest.raises(ngspice.DeckError, match="seven"):
        ngspice.run_deck(BENCHES / f"{bench}.sp", stand_in(operating), tmp_path / "run", expect=["gmin_floor"])


# offset

@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_offset_keeps_its_sign(tmp_path, offset):
    # the stand-in's offset source sits from VCM to the OTA's input, so the input is VCM - offset
    figures = run("offset", tmp_path, ["offset_mv"], offset=offset)
    assert figures["offset_mv"] == pytest.approx(-offset * DC_GAIN / (1 + DC_GAIN) * 1e3, rel=0.01)


# cds

@pytest.mark.parametrize("rail", ["ss", "dd"])
def test_cds_residual_is_a_magnitude_from_either_rail(tmp_path, rail):
    # a leak that moves OUT by 101 uV over one period, just past the row's 100 uV, in either direction
    across = VCM if rail == "ss" else VDD - VCM
    resistance = across * RAMP_PERIOD / (feedback(TRIM_CODE) * 101e-6)
    figures = run("cds", tmp_path, ["residual_uv"], **{f"rleak_{rail}": resistance})
    assert figures["residual_uv"] == pytest.approx(101.0, rel=0.02)


# slew

@pytest.mark.parametrize("room, step", [(0.7, 0.6), (0.31, 0.6), (0.29, 0.58), (0.1, 0.2)])
def test_slew_step_narrows_near_the_bottom_of_the_swing(tmp_path, room, step):
    # The stand-in is linear, so its 10 to 90 % times do not depend on the step and the figure
    # scales with the step itself. VCM sits at room above the bottom of the swing.
    reference = run("slew", tmp_path / "reference", ["slew_v_per_us"])
    operating = tmp_path / "operating.sp"
    text, count = re.subn(r"\bswing_low=\S+", f"swing_low={VCM - room!r}", OPERATING_POINT.read_text())
    assert count == 1
    operating.write_text(text)
    figures = ngspice.run_deck(BENCHES / "slew.sp", stand_in(operating), tmp_path / "slew", expect=["slew_v_per_us"])
    assert VCM - SWING_LOW >= 0.3
    assert figures["slew_v_per_us"] == pytest.approx(reference["slew_v_per_us"] * step / 0.6, rel=0.005)
    assert figures["rise_v_per_us"] == pytest.approx(figures["fall_v_per_us"], rel=0.01)


@pytest.mark.parametrize("floor", [0.68, 0.75])
def test_slew_step_rises_above_the_lowest_level_the_loop_follows(tmp_path, floor):
    # The stand-in's gm1 falls away under the floor, so in unity gain OUT stops following VCM
    # there. The bench's sweep finds the level within its 5 mV steps and starts the step 50 mV
    # above it. A first-stage pole four times lower keeps the stand-in from ringing past the
    # floor, and its figure scales with the narrower step, as it is linear above the floor.
    damped = 4 * STAND_IN_VALUES["c1"]
    reference = run("slew", tmp_path / "reference", ["slew_v_per_us"], c1=damped)
    figures = run("slew", tmp_path / "floor", ["input_floor_v", "slew_v_per_us"], c1=damped, floor=floor)
    assert floor - 0.02 < figures["input_floor_v"] <= floor
    step = 2 * (VCM - figures["input_floor_v"] - 0.05)
    assert figures["slew_v_per_us"] == pytest.approx(reference["slew_v_per_us"] * step / 0.6, rel=0.01)


def test_slew_step_stays_under_the_highest_level_the_loop_follows(tmp_path):
    # the same at the top: gm1 falls away over 1.1 V, which the sweep finds within 20 mV
    damped = 4 * STAND_IN_VALUES["c1"]
    reference = run("slew", tmp_path / "reference", ["slew_v_per_us"], c1=damped)
    figures = run("slew", tmp_path / "ceiling", ["input_ceiling_v", "slew_v_per_us"], c1=damped, ceiling=1.1)
    assert 1.1 <= figures["input_ceiling_v"] < 1.12
    step = 2 * (figures["input_ceiling_v"] - 0.05 - VCM)
    assert figures["slew_v_per_us"] == pytest.approx(reference["slew_v_per_us"] * step / 0.6, rel=0.01)


@pytest.mark.parametrize("edge, figure", [("floor", 0.6612), ("floor", 0.6688), ("floor", 0.6741), ("floor", 0.6803),
                                          ("ceiling", 1.1037), ("ceiling", 1.1168)])
def test_coarse_and_fine_sweeps_find_the_level_of_one_fine_sweep(tmp_path, edge, figure):
    # The bench sweeps 25 mV steps and then 5 mV steps over the first one that lags. With the
    # coarse step set to 5 mV as well it is one 5 mV sweep, and both must stop at the same level
    # wherever the edge falls inside a coarse step.
    damped = 4 * STAND_IN_VALUES["c1"]
    name = f"input_{edge}_v"
    deck = (BENCHES / "slew.sp").read_text()
    fine_only, count = re.subn(r"(?m)^(  let sl_coarse = \$sl_sign \* )0\.025$", r"\g<1>0.005", deck)
    assert count == 1
    (tmp_path / "fine").mkdir()
    (tmp_path / "fine" / "slew.sp").write_text(fine_only)
    shutil.copy(BENCHES / "trim_code.sp", tmp_path / "fine")
    values = {"c1": damped, edge: figure}
    both = ngspice.run_deck(BENCHES / "slew.sp", stand_in(**values), tmp_path / "both", expect=[name])
    single = ngspice.run_deck(tmp_path / "fine" / "slew.sp", stand_in(**values), tmp_path / "single", expect=[name])
    assert both[name] == pytest.approx(single[name], abs=1e-6)
    assert abs(both[name] - figure) < 0.02


def test_slew_without_room_for_a_step_is_refused(tmp_path):
    # a floor 30 mV under VCM leaves no 50 mV of room below it
    with pytest.raises(ngspice.DeckError, match="no step fits"):
        run("slew", tmp_path, ["slew_v_per_us"], floor=VCM - 0.03)


def test_slew_floor_under_the_swing_leaves_the_step_to_the_swing(tmp_path):
    # with the bottom of the swing at 0.75 V and the floor at 0.7 V, the step is the swing's 0.3 V
    damped = 4 * STAND_IN_VALUES["c1"]
    reference = run("slew", tmp_path / "reference", ["slew_v_per_us"], c1=damped)
    operating = tmp_path / "operating.sp"
    text, count = re.subn(r"\bswing_low=\S+", "swing_low=0.75", OPERATING_POINT.read_text())
    assert count == 1
    operating.write_text(text)
    figures = ngspice.run_deck(BENCHES / "slew.sp", stand_in(operating, c1=damped, floor=0.7), tmp_path / "slew",
                               expect=["input_floor_v", "slew_v_per_us"])
    assert figures["input_floor_v"] < 0.75
    assert figures["slew_v_per_us"] == pytest.approx(reference["slew_v_per_us"] * 0.3 / 0.6, rel=0.01)


def test_slew_edge_that_locks_past_the_floor_is_refused(tmp_path):
    # the stand-in as it is rings more than 40 mV past the lower level, under its floor, where it
    # stays, so the fall never ends at its level and the bench gives an error and no figure
    with pytest.raises(ngspice.DeckError, match="ERROR: OUT did not settle at a step level"):
        run("slew", tmp_path, ["slew_v_per_us"], floor=0.75)


def test_slew_fall_is_read_after_the_down_step_when_the_rise_rings(tmp_path):
    # A first-stage pole four times higher than the stand-in's leaves about 30 deg of phase margin
    # in unity gain, so the rise overshoots and rings back through its 90 % level. The stand-in
    # is linear, so both edges take the same time.
    margin, _ = loop_by_hand(1.0, C_LOAD, STAND_IN_VALUES | {"c1": 25e-12})
    assert margin < 35
    figures = run("slew", tmp_path, ["rise_v_per_us", "fall_v_per_us", "slew_v_per_us"], c1=25e-12)
    assert figures["fall_v_per_us"] == pytest.approx(figures["rise_v_per_us"], rel=0.01)

