import math
import statistics
from pathlib import Path

import pytest

from saunter import spec, worst

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ff_cold")
GAIN = spec.Row("dc_gain", "ac.dc_gain_db", minimum=70.0)
SUPPLY = spec.Row("supply_current", "op.supply_ua", maximum=4.0)
RAMP = spec.Row("ramp", "ramp.ramp_mv", 0.49479, 0.54688)
LEAK = spec.Row("leakage", "leak.leakage_pa", maximum=0.5, at=(("temp", (27,)),))


def figures(row, *lists, places=CORNERS):
    return {place: {row.figure: list(values)} for place, values in zip(places, lists)}


def sampled(statistic, minimum=-math.inf, maximum=math.inf, samples=4):
    return spec.Row("offset", "offset.offset_mv", minimum, maximum, samples=samples, statistic=statistic)


def samples(row, values):
    return {f"tt sample {index}": {row.figure: [value]} for index, value in enumerate(values, 1)}


# places

def test_where():
    assert worst.where("tt") == "tt"
    assert worst.where("ss_hot", {"vdd": 1.0, "temp": 27}) == "ss_hot temp=27 vdd=1.0"
    assert worst.where("tt", {}, 3) == "tt sample 3"
    assert worst.where(spec.Corner("ff_cold", "ff", 1.8, 0.0), {"temp": -40}) == "ff_cold temp=-40"


def test_expected_one_condition_over_three_corners():
    assert worst.expected(LEAK, CORNERS) == ["tt temp=27", "ss_hot temp=27", "ff_cold temp=27"]


def test_expected_list_condition():
    row = spec.Row("leak", "leak.leakage_pa", maximum=0.5, at=(("temp", (-40, 125)),))
    assert worst.expected(row, CORNERS[:2]) == ["tt temp=-40", "tt temp=125", "ss_hot temp=-40", "ss_hot temp=125"]


def test_expected_corners_of_the_row():
    row = spec.Row("gain", "ac.dc_gain_db", minimum=70.0, corners=("ff_cold",))
    assert worst.expected(row, CORNERS) == ["ff_cold"]


def test_expected_offset_sigma():
    limits = spec.load(ROOT / "signoff" / "headstage_sky130.limits.toml")
    places = worst.expected(limits.row("offset_sigma"), limits.corners)
    assert places == [f"tt sample {index}" for index in range(1, 31)]


def test_samples_at_the_corners_of_the_row():
    row = spec.Row("offset", "offset.offset_mv", maximum=1.0, samples=2, statistic="sigma", corners=("ss_hot",))
    assert worst.expected(row, CORNERS) == ["ss_hot sample 1", "ss_hot sample 2"]


def test_samples_without_tt_are_refused():
    with pytest.raises(ValueError, match="no corner tt"):
        worst.expected(sampled("sigma"), ["ss_hot", "ff_cold"])
    verdict = worst.reduce(sampled("sigma", maximum=1.0), {}, ["ss_hot", "ff_cold"])
    assert verdict.status == "failed" and "no corner tt" in verdict.reason


# one-sided limits

@pytest.mark.parametrize("value, status", [(69.999, "missed"), (70.0, "met"), (70.001, "met")])
def test_min_row_at_the_limit(value, status):
    verdict = worst.reduce(GAIN, figures(GAIN, [75.0], [value], [80.0]), CORNERS)
    assert verdict.status == status
    assert (verdict.worst, verdict.worst_at) == (value, "ss_hot")


@pytest.mark.parametrize("value, status", [(4.001, "missed"), (4.0, "met"), (3.999, "met")])
def test_max_row_at_the_limit(value, status):
    verdict = worst.reduce(SUPPLY, figures(SUPPLY, [2.0], [3.0], [value]), CORNERS)
    assert verdict.status == status
    assert (verdict.worst, verdict.worst_at) == (value, "ff_cold")


def test_missed_reason_names_the_limit():
    verdict = worst.reduce(GAIN, figures(GAIN, [75.0], [69.0], [80.0]), CORNERS)
    assert verdict.reason == "least 69 below min 70 at ss_hot"
    verdict = worst.reduce(SUPPLY, figures(SUPPLY, [4.5], [3.0], [2.0]), CORNERS)
    assert verdict.reason == "greatest 4.5 above max 4 at tt"


@pytest.mark.parametrize("lists, place", [
    (([69.0], [75.0], [80.0]), "tt"),
    (([80.0], [75.0], [69.0]), "ff_cold"),
])
def test_min_row_takes_least_across_places(lists, place):
    verdict = worst.reduce(GAIN, figures(GAIN, *lists), CORNERS)
    assert verdict.status == "missed"
    assert (verdict.least, verdict.least_at) == (69.0, place)
    assert verdict.greatest == 80.0 and verdict.worst == 69.0


@pytest.mark.parametrize("lists, place", [
    (([4.5], [3.0], [2.0]), "tt"),
    (([2.0], [3.0], [4.5]), "ff_cold"),
])
def test_max_row_takes_greatest_across_places(lists, place):
    verdict = worst.reduce(SUPPLY, figures(SUPPLY, *lists), CORNERS)
    assert verdict.status == "missed"
    assert (verdict.greatest, verdict.greatest_at) == (4.5, place)
    assert verdict.least == 2.0 and verdict.worst == 4.5


@pytest.mark.parametrize("values", [[69.0, 75.0, 80.0], [80.0, 75.0, 69.0]])
def test_min_row_takes_least_within_a_place(values):
    verdict = worst.reduce(GAIN, figures(GAIN, [75.0], values, [75.0]), CORNERS)
    assert verdict.status == "missed"
    assert (verdict.worst, verdict.worst_at) == (69.0, "ss_hot")
    assert verdict.count == 5


@pytest.mark.parametrize("values", [[4.5, 3.0, 2.0], [2.0, 3.0, 4.5]])
def test_max_row_takes_greatest_within_a_place(values):
    verdict = worst.reduce(SUPPLY, figures(SUPPLY, [3.0], values, [3.0]), CORNERS)
    assert verdict.status == "missed"
    assert (verdict.worst, verdict.worst_at) == (4.5, "ss_hot")


@pytest.mark.parametrize("values", [[71.0, 75.0], [75.0, 71.0]])
def test_met_min_row_reports_least(values):
    verdict = worst.reduce(GAIN, figures(GAIN, values, [80.0], [90.0]), CORNERS)
    assert verdict.status == "met" and verdict.reason == ""
    assert (verdict.worst, verdict.least, verdict.greatest) == (71.0, 71.0, 90.0)


# two-sided limits

@pytest.mark.parametrize("value, side", [(0.49478, "below min"), (0.54689, "above max")])
def test_two_sided_row_missed_at_either_side(value, side):
    verdict = worst.reduce(RAMP, figures(RAMP, [0.52], [value], [0.52]), CORNERS)
    assert verdict.status == "missed" and side in verdict.reason
    assert verdict.worst == value


def test_two_sided_row_missed_at_both_sides():
    verdict = worst.reduce(RAMP, figures(RAMP, [0.40], [0.52], [0.56]), CORNERS)
    assert verdict.status == "missed"
    assert "below min" in verdict.reason and "above max" in verdict.reason
    assert verdict.worst == 0.40


@pytest.mark.parametrize("lists, value, place", [
    (([0.500], [0.546], [0.52]), 0.546, "ss_hot"),
    (([0.546], [0.500], [0.52]), 0.546, "tt"),
    (([0.495], [0.530], [0.52]), 0.495, "tt"),
    (([0.530], [0.52], [0.495]), 0.495, "ff_cold"),
])
def test_two_sided_worst_is_the_smaller_margin(lists, value, place):
    verdict = worst.reduce(RAMP, figures(RAMP, *lists), CORNERS)
    assert verdict.status == "met"
    assert (verdict.worst, verdict.worst_at) == (value, place)


# values that can't be judged

@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf, "0.52", None, True])
def test_unreadable_value_fails(bad):
    verdict = worst.reduce(RAMP, figures(RAMP, [0.52], [0.52, bad], [0.52]), CORNERS)
    assert verdict.status == "failed" and "ss_hot" in verdict.reason
    assert math.isnan(verdict.worst) and verdict.count == 0


def test_missing_corner_fails():
    verdict = worst.reduce(GAIN, figures(GAIN, [75.0], [76.0]), CORNERS)
    assert verdict.status == "failed"
    assert verdict.reason == "1 of 3 places gave no value: no figures at ff_cold"


def test_missing_figure_at_a_place_fails():
    found = figures(GAIN, [75.0], [76.0], [77.0])
    found["ss_hot"] = {"ac.ugbw_mhz": [1.2]}
    verdict = worst.reduce(GAIN, found, CORNERS)
    assert verdict.status == "failed" and "ac.dc_gain_db not printed at ss_hot" in verdict.reason


def test_empty_list_fails():
    verdict = worst.reduce(GAIN, figures(GAIN, [75.0], [], [77.0]), CORNERS)
    assert verdict.status == "failed" and "printed no value at ss_hot" in verdict.reason


def test_bare_number_in_place_of_a_list_fails():
    found = figures(GAIN, [75.0], [76.0], [77.0])
    found["tt"][GAIN.figure] = 75.0
    assert worst.reduce(GAIN, found, CORNERS).status == "failed"


def test_figures_of_the_plain_corner_do_not_stand_for_a_condition():
    verdict = worst.reduce(LEAK, figures(LEAK, [0.1], [0.1], [0.1]), CORNERS)
    assert verdict.status == "failed" and "no figures at tt temp=27" in verdict.reason


def test_condition_places_are_judged():
    verdict = worst.reduce(LEAK, figures(LEAK, [0.1], [0.6], [0.1], places=worst.expected(LEAK, CORNERS)), CORNERS)
    assert verdict.status == "missed" and verdict.worst_at == "ss_hot temp=27"


@pytest.mark.parametrize("value, status", [(-0.6, "failed"), (-0.1, "met")])
def test_negative_value_against_a_lone_max(value, status):
    verdict = worst.reduce(LEAK, figures(LEAK, [0.1], [value], [0.1], places=worst.expected(LEAK, CORNERS)), CORNERS)
    assert verdict.status == status
    if status == "failed":
        assert "by its sign alone" in verdict.reason


def test_negative_value_against_a_min_and_max_is_judged():
    row = spec.Row("systematic_offset", "offset.offset_mv", -1.0, 1.0)
    assert worst.reduce(row, figures(row, [-0.6], [-0.9], [0.2]), CORNERS).status == "met"


@pytest.mark.parametrize("found", [None, [], "tt"])
def test_garbled_figures_fail(found):
    assert worst.reduce(GAIN, found, CORNERS).status == "failed"


def test_no_corners_fails():
    verdict = worst.reduce(GAIN, {}, [])
    assert verdict.status == "failed" and "no corner" in verdict.reason


def test_row_without_limit_fails():
    row = spec.Row("reset_noise", "ktc.reset_noise_uv", stretch=True)
    assert worst.reduce(row, figures(row, [1.0], [2.0], [3.0]), CORNERS).status == "failed"


# mismatch samples

def test_sigma_divides_by_n_minus_one():
    row = sampled("sigma", maximum=1.2)
    verdict = worst.reduce(row, samples(row, [1.0, 2.0, 3.0, 4.0]), CORNERS)
    assert verdict.worst == pytest.approx(1.29099, abs=1e-5)
    assert verdict.worst != pytest.approx(statistics.pstdev([1.0, 2.0, 3.0, 4.0]), abs=1e-3)
    assert verdict.status == "missed" and verdict.samples == 4 and verdict.statistic == "sigma"
    assert verdict.worst_at == "tt, sigma of 4 samples"


def test_sigma_within_its_max():
    row = sampled("sigma", maximum=1.3)
    assert worst.reduce(row, samples(row, [4.0, 3.0, 2.0, 1.0]), CORNERS).status == "met"


def test_mean_and_sigma_over_mean():
    row = sampled("mean", minimum=2.4)
    assert worst.reduce(row, samples(row, [1.0, 2.0, 3.0, 4.0]), CORNERS).worst == 2.5
    row = sampled("sigma/mean", maximum=0.5)
    verdict = worst.reduce(row, samples(row, [1.0, 2.0, 3.0, 4.0]), CORNERS)
    assert verdict.worst == pytest.approx(1.29099 / 2.5, abs=1e-5) and verdict.status == "missed"


def test_sigma_over_zero_mean_fails():
    row = sampled("sigma/mean", maximum=0.5)
    assert worst.reduce(row, samples(row, [-1.0, 1.0, -1.0, 1.0]), CORNERS).status == "failed"


@pytest.mark.parametrize("minimum, maximum, status, value", [
    (-1.0, 10.0, "missed", 2.5 - 3 * 1.29099),
    (-5.0, 6.0, "missed", 2.5 + 3 * 1.29099),
    (-3.0, 7.0, "met", 2.5 + 3 * 1.29099),
])
def test_three_sigma_judges_both_ends(minimum, maximum, status, value):
    row = sampled("3sigma", minimum, maximum)
    verdict = worst.reduce(row, samples(row, [1.0, 2.0, 3.0, 4.0]), CORNERS)
    assert verdict.status == status
    assert verdict.worst == pytest.approx(value, abs=1e-4)
    assert verdict.least == pytest.approx(2.5 - 3 * 1.29099, abs=1e-4)
    assert verdict.greatest == pytest.approx(2.5 + 3 * 1.29099, abs=1e-4)


def test_sample_missing_fails():
    row = sampled("sigma", maximum=2.0)
    found = samples(row, [1.0, 2.0, 3.0, 4.0])
    del found["tt sample 3"]
    verdict = worst.reduce(row, found, CORNERS)
    assert verdict.status == "failed" and "no figures at tt sample 3" in verdict.reason


def test_sample_with_two_values_fails():
    row = sampled("sigma", maximum=2.0)
    found = samples(row, [1.0, 2.0, 3.0, 4.0])
    found["tt sample 2"][row.figure] = [2.0, 2.5]
    assert worst.reduce(row, found, CORNERS).status == "failed"


def test_equal_samples_show_no_mismatch():
    row = sampled("sigma", maximum=2.0)
    assert worst.reduce(row, samples(row, [1.0] * 4), CORNERS).status == "failed"


@pytest.mark.parametrize("values", [[0.2, 0.3, 0.9, 0.1], [0.9, 0.3, 0.2, 0.1]])
def test_every_sample_holds_without_statistic(values):
    row = sampled("", maximum=0.5)
    verdict = worst.reduce(row, samples(row, values), CORNERS)
    assert verdict.status == "missed" and verdict.worst == 0.9
    assert verdict.worst_at == f"tt sample {values.index(0.9) + 1}"


# rows together

def test_stretch_row_missed_is_not_binding():
    row = spec.Row("slew_rate", "slew.slew_v_per_us", minimum=0.5, stretch=True)
    verdicts = worst.reduce_all([GAIN, row], figures(GAIN, [75.0], [75.0], [75.0])
                                | {corner: {GAIN.figure: [75.0], row.figure: [0.12]} for corner in CORNERS}, CORNERS)
    assert [verdict.row for verdict in verdicts] == ["dc_gain", "slew_rate"]
    assert verdicts[1].status == "missed" and verdicts[1].stretch
    assert worst.binding_failures(verdicts) == []


def test_binding_failures_keep_row_order():
    found = {corner: {GAIN.figure: [60.0], SUPPLY.figure: [3.0], RAMP.figure: [math.nan]} for corner in CORNERS}
    verdicts = worst.reduce_all([RAMP, SUPPLY, GAIN], found, CORNERS)
    assert [(verdict.row, verdict.status) for verdict in worst.binding_failures(verdicts)] == [("ramp", "failed"), ("dc_gain", "missed")]


def test_configuration_rows_met_at_their_places():
    loaded = spec.load(ROOT / "signoff" / "headstage_sky130.toml")
    found = {}
    for row in loaded.rows:
        low = row.minimum if math.isfinite(row.minimum) else 0.0
        high = row.maximum if math.isfinite(row.maximum) else low + 2.0
        for index, place in enumerate(worst.expected(row, loaded.corners)):
            found.setdefault(place, {})[row.figure] = [low + (high - low) * (0.4 + 0.01 * (index % 3))]
    verdicts = worst.reduce_all(loaded.rows, found, loaded.corners)
    assert [verdict.row for verdict in verdicts] == [row.name for row in loaded.rows]
    assert [verdict.status for verdict in verdicts if verdict.status != "met"] == []


# one place's value nearest its limit, for the measure table

@pytest.mark.parametrize("values", [[78.0, 71.0], [71.0, 78.0]])
def test_nearest_takes_the_least_for_a_lower_limit(values):
    assert worst.nearest(GAIN, values) == 71.0


@pytest.mark.parametrize("values", [[3.9, 3.2], [3.2, 3.9]])
def test_nearest_takes_the_greatest_for_an_upper_limit(values):
    assert worst.nearest(SUPPLY, values) == 3.9


@pytest.mark.parametrize("values, expected", [([0.50, 0.53], 0.50), ([0.53, 0.50], 0.50), ([0.52, 0.545], 0.545), ([0.496, 0.53], 0.496), ([0.56, 0.51], 0.56)])
def test_nearest_takes_the_end_nearer_its_limit_on_a_two_sided_row(values, expected):
    assert worst.nearest(RAMP, values) == expected


@pytest.mark.parametrize("values", [[], [3.0, math.nan], [math.inf]])
def test_nearest_of_a_missing_or_garbled_value_is_nan(values):
    assert math.isnan(worst.nearest(SUPPLY, values))
