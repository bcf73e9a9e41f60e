"""Verdicts of the specification rows over their corners, conditions and mismatch samples."""

import dataclasses
import math
import statistics

from saunter.spec import SpecError

TYPICAL = "tt"

STATISTICS = {
    "mean": lambda mean, sigma: [("mean", mean)],
    "sigma": lambda mean, sigma: [("sigma", sigma)],
    "sigma/mean": lambda mean, sigma: [("sigma/mean", sigma / abs(mean) if mean else math.inf)],
    "3sigma": lambda mean, sigma: [("mean - 3 sigma", mean - 3 * sigma), ("mean + 3 sigma", mean + 3 * sigma)],
}


@dataclasses.dataclass(frozen=True)
class Verdict:
    row: str
    status: str
    stretch: bool = False
    worst: float = math.nan
    worst_at: str = ""
    least: float = math.nan
    least_at: str = ""
    greatest: float = math.nan
    greatest_at: str = ""
    count: int = 0
    statistic: str = ""
    samples: int = 0
    reason: str = ""

    @property
    def met(self):
        return self.status == "met"


class _NoValue(Exception):
    pass


def where(corner, condition=None, sample=None):
    words = [getattr(corner, "name", corner)]
    words += [f"{key}={value}" for key, value in sorted((condition or {}).items())]
    if sample is not None:
        words.append(f"sample {sample}")
    return " ".join(words)


def _corner_names(row, corners):
    names = [getattr(corner, "name", corner) for corner in corners]
    if row.corners:
        unknown = [name for name in row.corners if name not in names]
        if unknown:
            raise SpecError(f"row {row.name} names no corner {', '.join(unknown)}")
        return list(dict.fromkeys(row.corners))
    if row.samples:
        if TYPICAL not in names:
            raise SpecError(f"row {row.name} takes its samples at {TYPICAL}, and there is no corner {TYPICAL}")
        return [TYPICAL]
    return names


def _groups(row, corners):
    """Places of each corner and condition, one for each sample or else one."""
    samples = range(1, row.samples + 1) if row.samples else [None]
    return [(where(corner, condition), [where(corner, condition, sample) for sample in samples])
            for corner in _corner_names(row, corners) for condition in row.conditions()]


def expected(row, corners):
    return [place for _, places in _groups(row, corners) for place in places]


def _printed(row, figures, place):
    found = figures.get(place)
    if not isinstance(found, dict):
        raise _NoValue(f"no figures at {place}")
    if row.figure not in found:
        raise _NoValue(f"{row.figure} not printed at {place}")
    values = found[row.figure]
    if not isinstance(values, (list, tuple)):
        raise _NoValue(f"{row.figure} at {place} is not a list of values: {values!r}")
    if not values:
        raise _NoValue(f"{row.figure} printed no value at {place}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise _NoValue(f"{row.figure} at {place} is not a number: {value!r}")
        if not math.isfinite(value):
            raise _NoValue(f"{row.figure} at {place} is {value}")
    return [float(value) for value in values]


def _statistic(row, base, numbers):
    if len(numbers) < 2:
        raise _NoValue(f"{row.statistic} of {row.figure} at {base} needs 2 samples or more")
    if "sigma" in row.statistic and len(set(numbers)) == 1:
        raise _NoValue(f"all {len(numbers)} samples of {row.figure} at {base} gave {numbers[0]:g}, so no mismatch shows")
    found = STATISTICS[row.statistic](statistics.fmean(numbers), statistics.stdev(numbers))
    for label, value in found:
        if not math.isfinite(value):
            raise _NoValue(f"{label} of {row.figure} at {base} is {value}")
    return [(value, f"{base}, {label} of {len(numbers)} samples") for label, value in found]


def _judged(row, figures, corners):
    """(value, place) of every value the row is judged on, in place and printed order."""
    if row.statistic and row.statistic not in STATISTICS:
        raise _NoValue(f"unknown statistic {row.statistic!r}")
    if not isinstance(figures, dict):
        raise _NoValue(f"figures are not a table of places: {type(figures).__name__}")
    groups = _groups(row, corners)
    if not groups:
        raise _NoValue("there is no corner to judge the row at")
    judged, problems, doubts, count = [], [], [], 0
    for base, places in groups:
        numbers = []
        for place in places:
            count += 1
            try:
                values = _printed(row, figures, place)
            except _NoValue as problem:
                problems.append(str(problem))
                continue
            if row.statistic and len(set(values)) > 1:
                problems.append(f"{row.figure} printed {len(values)} different values at {place}, and a statistic takes one a sample")
            elif row.statistic:
                numbers.append(values[0])
            else:
                judged += [(value, place) for value in values]
        if row.statistic and len(numbers) == len(places):
            try:
                judged += _statistic(row, base, numbers)
            except _NoValue as problem:
                doubts.append(str(problem))
    if problems:
        shown = "; ".join(problems[:3]) + f"; and {len(problems) - 3} more" * (len(problems) > 3)
        raise _NoValue(f"{len(problems)} of {count} places gave no value: {shown}")
    if doubts:
        raise _NoValue("; ".join(doubts))
    return judged


def _by_sign_alone(row, least, greatest):
    """A lone max that the values meet only because they are negative, as signoff reads it."""
    if math.isfinite(row.minimum) or not 0 < row.maximum < math.inf:
        return False
    if "db" in (row.unit + row.figure).lower():
        return False
    return greatest <= row.maximum < max(abs(least), abs(greatest))


def reduce(row, figures, corners):
    failed = dict(row=row.name, status="failed", stretch=row.stretch, statistic=row.statistic, samples=row.samples)
    try:
        judged = _judged(row, figures, corners)
    except (_NoValue, SpecError) as error:
        return Verdict(**failed, reason=str(error))

    # least and greatest
    least, greatest = min(judged, key=lambda pair: pair[0]), max(judged, key=lambda pair: pair[0])
    picked = dict(least=least[0], least_at=least[1], greatest=greatest[0], greatest_at=greatest[1], count=len(judged))

    # each limit against its own end
    sides = []
    if math.isfinite(row.minimum):
        sides.append((least[0] - row.minimum, least, f"least {least[0]:.6g} below min {row.minimum:g} at {least[1]}"))
    if math.isfinite(row.maximum):
        sides.append((row.maximum - greatest[0], greatest, f"greatest {greatest[0]:.6g} above max {row.maximum:g} at {greatest[1]}"))
    if not sides:
        return Verdict(**failed, **picked, reason="the row has no limit")
    margin, (worst, worst_at), _ = min(sides, key=lambda side: side[0])
    judgement = failed | picked | dict(worst=worst, worst_at=worst_at)

    if _by_sign_alone(row, least[0], greatest[0]):
        return Verdict(**judgement, reason=f"{row.figure} is {least[0]:.6g} at {least[1]}, within max {row.maximum:g} by its sign alone")
    if margin < 0:
        missed = [words for side_margin, _, words in sides if side_margin < 0]
        return Verdict(**(judgement | dict(status="missed")), reason="; ".join(missed))
    return Verdict(**(judgement | dict(status="met")))


def nearest(row, values):
    """Of one place's values, the one nearest its limit or furthest beyond it. NaN when one is missing or not finite."""
    if not values or not all(math.isfinite(value) for value in values):
        return math.nan
    ends = []
    if math.isfinite(row.minimum):
        ends.append((min(values) - row.minimum, min(values)))
    if math.isfinite(row.maximum):
        ends.append((row.maximum - max(values), max(values)))
    return min(ends)[1] if ends else math.nan


def reduce_all(rows, figures, corners):
    return [reduce(row, figures, corners) for row in rows]


def binding_failures(verdicts):
    return [verdict for verdict in verdicts if not verdict.stretch and verdict.status != "met"]
