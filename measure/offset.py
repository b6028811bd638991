# ==============================================================================
# offset.py  Follower input offset at the end of a transient
# ==============================================================================

import os

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale, mean_over

TAIL_SHARE  = 0.1
MIN_ROWS    = 100
RAIL_MARGIN = 0.3
LEVEL_SLACK = 1e-3
LEVELS      = ("low", "mid", "high")


def expected_level(name, vdd):
    if name not in LEVELS:
        raise MeasureError(f"input level {name!r} is not one of {', '.join(LEVELS)}")
    return {"low": RAIL_MARGIN, "mid": 0.5 * vdd, "high": vdd - RAIL_MARGIN}[name]


def offset_mv(t, vin, vout):
    start = t[-1] - TAIL_SHARE * (t[-1] - t[0])
    return 1e3 * mean_over(t, vout - vin, start, t[-1])


def input_level(t, vin):
    start = t[-1] - TAIL_SHARE * (t[-1] - t[0])
    return mean_over(t, vin, start, t[-1])


def run(folder, level, vdd):
    table = read_table(os.path.join(folder, "offset.dat"), MIN_ROWS)
    t = check_scale(table)
    vin = table.column("vin")

    # The level comes from a row parameter, so a row that lost it must not
    # pass on the mid-rail figure.
    expected = expected_level(level, vdd)
    found = input_level(t, vin)
    if abs(found - expected) > LEVEL_SLACK:
        raise MeasureError(f"{table.label}: input at {found:.4g} V, expected {expected:.4g} V "
                           f"for level {level}")

    return Report(figures={"offset_mv": offset_mv(t, vin, table.column("vout"))})
