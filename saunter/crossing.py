"""The crossing study: the corners that the specification's ranges allow beyond the locked three.

The locked corners are tt at 27 C, ss at 85 C with high passives and ff at 0 C with low passives,
all at nominal supply (the plan, specification). The study adds:

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | nominal | 0 C, the coldest locked temperature | typical |
| ff_hot_low | ff | 90 % of nominal | 85 C, the hottest locked temperature | typical |
| ss_low_rc | ss | nominal | 85 C, as ss_hot | low R and low C |
| ff_high_rc | ff | nominal | 0 C, as ff_cold | high R and high C |
"""

import math

from saunter.spec import Corner

COLD, HOT = 0.0, 85.0
LOW_SUPPLY = 0.9


def corners(kit):
    """The four crossings of a kit, as saunter corners."""
    passives = dict(kit.passives)
    low, high = passives["res"]
    if passives["cap"] != (low, high):
        raise ValueError(f"{kit.name}: res and cap name their ends differently")
    return [
        Corner("ss_cold", "ss", kit.supply, COLD),
        Corner("ff_hot_low", "ff", round(kit.supply * LOW_SUPPLY, 6), HOT),
        Corner("ss_low_rc", "ss", kit.supply, HOT, low, low),
        Corner("ff_high_rc", "ff", kit.supply, COLD, high, high),
    ]


# figures that give OUT at a bench's operating point: (figure, what it reads)
OUTPUT_FIGURES = (
    ("op.op_out_v", "volts"),
    ("ac.ac_out_v", "volts"),
    ("ktc.kt_out_v", "volts"),
    ("leak.lk_out_v", "volts"),
    ("offset.offset_mv", "millivolts from VCM"),
    ("loop.lp_offset_mv", "millivolts from VCM, magnitude"),
    ("noise.nz_offset_mv", "millivolts from VCM, magnitude"),
)


def outside_swing(figures, vcm, low, high):
    """Where OUT at an operating point lies outside [low, high], as (figure, value in volts) pairs.

    figures is {"bench.figure": [values]} of one place. A missing or non-finite figure is a problem,
    and raises ValueError, since an operating point that was not read is not inside the swing.
    """
    if not low < high:
        raise ValueError(f"the swing {low} to {high} is empty")
    outside = []
    for figure, reads in OUTPUT_FIGURES:
        values = figures.get(figure)
        if not values:
            raise ValueError(f"no value of {figure}")
        for value in values:
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{figure} is not a number: {value!r}")
            if reads == "volts":
                volts = [value]
            elif reads == "millivolts from VCM":
                volts = [vcm + value / 1e3]
            else:
                volts = [vcm - abs(value) / 1e3, vcm + abs(value) / 1e3]
            outside += [(figure, volt) for volt in volts if not low <= volt <= high]
    return outside
