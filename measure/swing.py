# ==============================================================================
# swing.py  Full-swing settling and bias-line kick
# ==============================================================================

import os

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table
from measure.step import segment_end
from measure.waves import check_scale, crossings, edge_start, entry_time, mean_over, window

EDGE_BAND    = 1e-3
SETTLE_BAND  = 1e-3
LEVEL_MATCH  = 1e-3
OFFSET_LIMIT = 50e-3
LEVEL_WINDOW = 10e-9
CUT_SHARE    = 0.9
SLEW_FROM    = 0.2
SLEW_TO      = 0.8
MIN_ROWS     = 10


# ------------------------------------------------------------------------------
# Edges and segments
# ------------------------------------------------------------------------------

def edges(t, vsrc, count):
    level = 0.5 * (vsrc.min() + vsrc.max())
    rises = crossings(t, vsrc, level, rising=True)
    falls = crossings(t, vsrc, level, rising=False)
    if len(rises) != count or len(falls) != count:
        raise MeasureError(f"{len(rises)} rising and {len(falls)} falling edges found, "
                           f"{count} of each expected")
    found = sorted([(x, True) for x in rises] + [(x, False) for x in falls])
    if any(a[1] == b[1] for a, b in zip(found, found[1:])):
        raise MeasureError("edges do not alternate")
    return found


def segments(t, vsrc, count):
    found = edges(t, vsrc, count)
    result = []
    previous = t[0]
    for k, (midpoint, rising) in enumerate(found):
        start = edge_start(t, vsrc, previous, midpoint, EDGE_BAND)
        next_midpoint = found[k + 1][0] if k + 1 < len(found) else t[-1]
        end = segment_end(t, vsrc, midpoint, next_midpoint)
        if end <= midpoint:
            raise MeasureError(f"no settling segment after the edge at {midpoint:.6g} s")
        level = float(np.interp(0.5 * (midpoint + end), t, vsrc))
        result.append({"start": start, "midpoint": midpoint, "end": end, "rising": rising,
                       "level": level})
        previous = midpoint

    # The last level must be held as long as the others, or the data was cut off.
    held = [s["end"] - s["midpoint"] for s in result[:-1]]
    if held and result[-1]["end"] - result[-1]["midpoint"] < CUT_SHARE * min(held):
        raise MeasureError(f"waveform ends {1e9 * (result[-1]['end'] - result[-1]['midpoint']):.4g} ns "
                           f"after the last edge, {1e9 * min(held):.4g} ns held before")
    return result


# ------------------------------------------------------------------------------
# Static reference
# ------------------------------------------------------------------------------

def targets(levels, outputs, found):
    # one reference row for each input level of the record, and no other rows
    record = {}
    for segment in found:
        record.setdefault(segment["rising"], segment["level"])
    named = " and ".join(f"{value:.6g} V" for value in sorted(record.values()))

    result = {}
    for rising, level in record.items():
        rows = np.flatnonzero(np.abs(levels - level) <= LEVEL_MATCH)
        if len(rows) == 0:
            raise MeasureError(f"no reference output at the input level {level:.6g} V")
        if len(rows) > 1:
            raise MeasureError(f"{len(rows)} reference outputs at the input level {level:.6g} V")
        result[rising] = float(outputs[rows[0]])

    for level, output in zip(levels, outputs):
        if min(abs(level - value) for value in record.values()) > LEVEL_MATCH:
            raise MeasureError(f"reference level {level:.6g} V is not an input level of the "
                               f"record ({named})")
        if abs(output - level) > OFFSET_LIMIT:
            raise MeasureError(f"reference output {output:.6g} V lies {1e3 * (output - level):.4g} mV "
                               f"from its input level {level:.6g} V")
    return result


def reference(path):
    table = read_table(path, 1)
    levels, outputs = table.column("level"), table.column("vout")
    return levels, outputs


# ------------------------------------------------------------------------------
# Settling and kick
# ------------------------------------------------------------------------------

def settling(t, vout, target, midpoint, end):
    t_span, y_span = window(t, vout, midpoint, end)
    entered = entry_time(t_span, y_span - target, SETTLE_BAND)
    if entered is None:
        return end - midpoint, False
    return entered - midpoint, True


def crossing(t, share, index, value):
    # time at which share passes value, between sample index - 1 and index
    if index == 0:
        return t[0]
    before, after = share[index - 1], share[index]
    return t[index - 1] + (value - before) / (after - before) * (t[index] - t[index - 1])


def slew(t, vout, start_level, target, midpoint, end):
    """Output slope from SLEW_FROM to SLEW_TO of the way from the level before
    the edge to the target after it, in V/s."""
    step = target - start_level
    if step == 0:
        raise MeasureError(f"the edge at {midpoint:.6g} s does not move the reference")
    t_span, y_span = window(t, vout, midpoint, end)
    share = (y_span - start_level) / step
    begin = np.flatnonzero(share >= SLEW_FROM)
    finish = np.flatnonzero(share >= SLEW_TO)
    if len(begin) == 0 or len(finish) == 0:
        raise MeasureError(f"output never reaches {SLEW_TO:.0%} of the edge at {midpoint:.6g} s")
    span = crossing(t_span, share, finish[0], SLEW_TO) - crossing(t_span, share, begin[0], SLEW_FROM)
    if span <= 0:
        raise MeasureError(f"output crosses {SLEW_FROM:.0%} and {SLEW_TO:.0%} of the edge at "
                           f"{midpoint:.6g} s out of order")
    return (SLEW_TO - SLEW_FROM) * abs(step) / span


def kick(t, line, segment):
    if segment["start"] - LEVEL_WINDOW < t[0]:
        raise MeasureError(f"no {1e9 * LEVEL_WINDOW:g} ns of data before the edge at "
                           f"{segment['midpoint']:.6g} s")
    level = mean_over(t, line, segment["start"] - LEVEL_WINDOW, segment["start"])
    inside = (t >= segment["start"]) & (t <= segment["end"])
    return float(np.max(np.abs(line[inside] - level)))


def settle_times(t, vsrc, vout, levels, outputs, count=2):
    """Worst rising and falling settling in s over count edges each way,
    against the static output at each level, and whether every edge settled."""
    found = segments(t, vsrc, count)
    target = targets(levels, outputs, found)
    worst = {True: 0.0, False: 0.0}
    every = True
    for segment in found:
        time, settled = settling(t, vout, target[segment["rising"]], segment["midpoint"], segment["end"])
        worst[segment["rising"]] = max(worst[segment["rising"]], time)
        every = every and settled
    return worst[True], worst[False], every


def measure(t, vsrc, vout, nbias, pbias, levels, outputs, count=2):
    rise, fall, settled = settle_times(t, vsrc, vout, levels, outputs, count)
    found = segments(t, vsrc, count)
    target = targets(levels, outputs, found)

    report = Report()
    if not settled:
        report.warnings.append("not settled")
    nbias_kick, pbias_kick = 0.0, 0.0
    slowest = {True: np.inf, False: np.inf}
    hold_end = {True: 0.0, False: 0.0}
    for segment in found:
        rising = segment["rising"]
        rate = slew(t, vout, target[not rising], target[rising], segment["midpoint"], segment["end"])
        slowest[rising] = min(slowest[rising], rate)
        nbias_kick = max(nbias_kick, kick(t, nbias, segment))
        pbias_kick = max(pbias_kick, kick(t, pbias, segment))

        error = float(np.interp(segment["end"], t, vout)) - target[rising]
        if abs(error) > abs(hold_end[rising]):
            hold_end[rising] = error

    report.figures["settle_rise_ns"] = 1e9 * rise
    report.figures["settle_fall_ns"] = 1e9 * fall
    report.figures["slew_rise_v_us"] = 1e-6 * slowest[True]
    report.figures["slew_fall_v_us"] = 1e-6 * slowest[False]
    report.figures["nbias_kick_mv"] = 1e3 * nbias_kick
    report.figures["pbias_kick_mv"] = 1e3 * pbias_kick
    report.figures["bias_kick_mv"] = 1e3 * max(nbias_kick, pbias_kick)

    # reference and the distance of the hold ends from it
    for rising, name in ((False, "low"), (True, "high")):
        level = next(s["level"] for s in found if s["rising"] == rising)
        report.comments.append(f"reference {name}: {target[rising]:.7g} V at {level:.6g} V, "
                               f"hold ends {1e3 * hold_end[rising]:+.4f} mV from it at most")
    return report


def record_settling(wave, static, count=2):
    """Rising and falling settling in ns of a swing record (time, vsrc, vout)
    against its static reference file (level, vout), and whether every edge
    settled."""
    table = read_table(wave, MIN_ROWS)
    t = check_scale(table)
    levels, outputs = reference(static)
    rise, fall, settled = settle_times(t, table.column("vsrc"), table.column("vout"), levels, outputs, count)
    return 1e9 * rise, 1e9 * fall, settled


def run(folder, count=2):
    if count < 1:
        raise MeasureError("edge count must be positive")
    table = read_table(os.path.join(folder, "swing.dat"), MIN_ROWS)
    t = check_scale(table)
    levels, outputs = reference(os.path.join(folder, "swing_dc.dat"))
    return measure(t, table.column("vsrc"), table.column("vout"),
                   table.column("nbias"), table.column("pbias"), levels, outputs, count)
