# ==============================================================================
# readout.py  Sampled-level error over a pixel level sequence
# ==============================================================================

import os

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table, write_csv
from measure.waves import check_scale, crossings

PLATEAU_FLATNESS = 1e-6
PLATEAU_LENGTH   = 10e-9
EDGE_STEP        = 10e-3
MIN_ROWS         = 10


def plateaus(t, vsrc):
    found = []
    values = vsrc.tolist()
    start, low, high = 0, values[0], values[0]
    for i in range(1, len(values)):
        low, high = min(low, values[i]), max(high, values[i])
        if high - low > PLATEAU_FLATNESS:
            keep_plateau(found, t, vsrc, start, i - 1)
            start, low, high = i, values[i], values[i]
    keep_plateau(found, t, vsrc, start, len(values) - 1)
    return found


def keep_plateau(found, t, vsrc, first, last):
    if t[last] - t[first] >= PLATEAU_LENGTH:
        found.append((first, last, float(np.mean(vsrc[first : last + 1]))))


def edges(t, vsrc):
    found = []
    levels = plateaus(t, vsrc)
    for (_, before_end, before), (after_start, after_end, after) in zip(levels, levels[1:]):
        if abs(after - before) < EDGE_STEP:
            continue
        span = slice(before_end, after_start + 1)
        middle = crossings(t[span], vsrc[span], 0.5 * (before + after), rising=after > before)
        if len(middle) == 0:
            raise MeasureError(f"input does not cross {0.5 * (before + after):.4g} V between plateaus")
        found.append({"start": t[before_end], "midpoint": middle[0], "from": before, "to": after})
    return found


def sampled_errors(t, vsrc, vout, count, delay):
    found = edges(t, vsrc)
    if len(found) != count:
        raise MeasureError(f"{len(found)} edges found, {count} expected")

    errors = []
    for k, edge in enumerate(found):
        instant = edge["midpoint"] + delay
        if k + 1 < count:
            limit, beyond = found[k + 1]["start"], "the next edge"
        else:
            limit, beyond = t[-1], "the data"
        if instant > limit:
            raise MeasureError(f"edge {k + 1}: sampling instant {instant:.6g} s falls past {beyond}")
        errors.append(np.interp(instant, t, vout) - np.interp(instant, t, vsrc))
    return found, np.array(errors)


def measure(t, vsrc, vout, count=12, delay=200e-9):
    found, errors = sampled_errors(t, vsrc, vout, count, delay)
    worst = int(np.argmax(np.abs(errors)))
    figures = {
        "error_mv":            1e3 * abs(errors[worst]),
        "error_worst_level_v": found[worst]["to"],
        "error_worst_edge":    worst + 1,
    }
    return figures, found, errors


def run(folder, count=12, delay=200e-9):
    if count < 1 or delay <= 0:
        raise MeasureError("edge count and delay must be positive")
    table = read_table(os.path.join(folder, "readout.dat"), MIN_ROWS)
    t = check_scale(table)
    figures, found, errors = measure(t, table.column("vsrc"), table.column("vout"), count, delay)

    # summary for plots
    write_csv(os.path.join(folder, "readout_summary.csv"),
              ["edge", "from_v", "to_v", "error_mv"],
              [range(1, count + 1), [edge["from"] for edge in found],
               [edge["to"] for edge in found], 1e3 * errors])
    return Report(figures=figures)
