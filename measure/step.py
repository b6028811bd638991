# ==============================================================================
# step.py  Follower settling after the rising and falling step
# ==============================================================================

import os

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale, crossings, entry_time, mean_over, window

EDGE_LEVEL     = 1.5
PLATEAU_BAND   = 1e-3
SETTLE_BAND    = 1e-3
FINAL_SHARE    = 0.05
SETTLED_SHARE  = 0.2
MIN_ROWS       = 10


def segment_end(t, vsrc, midpoint, next_midpoint):
    # Take the plateau level halfway to the next edge, far from both ramps.
    level = np.interp(0.5 * (midpoint + next_midpoint), t, vsrc)
    after = np.flatnonzero(t > midpoint)
    inside = np.abs(vsrc[after] - level) <= PLATEAU_BAND
    if not inside.any():
        raise MeasureError(f"input never settles on its plateau after {midpoint:.6g} s")

    first = np.argmax(inside)
    leaving = np.flatnonzero(~inside[first:])
    if len(leaving) == 0:
        return t[-1]
    return t[after[first + leaving[0] - 1]]


def settling(t, vout, midpoint, end):
    length = end - midpoint
    final = mean_over(t, vout, end - FINAL_SHARE * length, end)
    t_span, y_span = window(t, vout, midpoint, end)
    entered = entry_time(t_span, y_span - final, SETTLE_BAND)
    if entered is None or entered > end - SETTLED_SHARE * length:
        return length, False
    return entered - midpoint, True


def measure(t, vsrc, vout):
    rises = crossings(t, vsrc, EDGE_LEVEL, rising=True)
    if len(rises) == 0:
        raise MeasureError(f"input never rises through {EDGE_LEVEL} V")
    falls = crossings(t, vsrc, EDGE_LEVEL, rising=False)
    falls = falls[falls > rises[0]]
    if len(falls) == 0:
        raise MeasureError(f"input never falls through {EDGE_LEVEL} V after the rising edge")

    rise, fall = rises[0], falls[0]
    later = rises[rises > fall]
    after_fall = later[0] if len(later) else t[-1]

    # one segment per edge
    report = Report()
    for name, midpoint, next_midpoint in (("settle_rise_ns", rise, fall),
                                          ("settle_fall_ns", fall, after_fall)):
        end = segment_end(t, vsrc, midpoint, next_midpoint)
        if end <= midpoint:
            raise MeasureError(f"no settling segment after the edge at {midpoint:.6g} s")
        time, settled = settling(t, vout, midpoint, end)
        report.figures[name] = time * 1e9
        if not settled and "not settled" not in report.warnings:
            report.warnings.append("not settled")
    return report


def run(folder):
    table = read_table(os.path.join(folder, "step.dat"), MIN_ROWS)
    t = check_scale(table)
    return measure(t, table.column("vsrc"), table.column("vout"))
