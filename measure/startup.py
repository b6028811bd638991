# ==============================================================================
# startup.py  Start-up from supply ramp and enable, power-down state
# ==============================================================================

import os

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale, crossings, edge_start, entry_time, mean_over, window

RAMP_END_SHARE = 0.999
SETTLE_BAND    = 1e-3
EN_BAND        = 1e-3
POWERDOWN_TAIL = 0.2
MIN_ROWS       = 10


def events(t, vdd, en):
    top = vdd.max()
    if vdd[0] >= RAMP_END_SHARE * top:
        ramp_end = t[0]
    else:
        ramp_end = crossings(t, vdd, RAMP_END_SHARE * top, rising=True)[0]

    falls = crossings(t, en, 0.5 * top, rising=False)
    if len(falls) == 0:
        raise MeasureError("en is never low")
    disable = falls[0]
    if disable <= ramp_end:
        raise MeasureError("en falls before the supply ramp ends")

    rises = crossings(t, en, 0.5 * top, rising=True)
    rises = rises[rises > disable]
    if len(rises) == 0:
        raise MeasureError("en never rises again after its low period")

    # every enable edge, each with the disable edge that ends its window
    edges = []
    for enable in rises:
        later = falls[falls > enable]
        edges.append((enable, later[0] if len(later) else None))
    return ramp_end, disable, edges


def startup_time(t, vsrc, vout, start, stop):
    t_span, error = window(t, vout - vsrc, start, stop)
    entered = entry_time(t_span, error, SETTLE_BAND)
    if entered is None:
        return stop - start, False
    return entered - start, True


def measure(t, vdd, en, vsrc, vout, idd):
    ramp_end, disable, edges = events(t, vdd, en)

    # Windows and the power-down span stop where en starts to move, not at its
    # crossing, because the output and the supply current react inside the edge.
    supply_stop = edge_start(t, en, ramp_end, disable, EN_BAND)
    quiet_stop = edge_start(t, en, disable, edges[0][0], EN_BAND)
    supply_time, supply_settled = startup_time(t, vsrc, vout, ramp_end, supply_stop)
    quiet_start = quiet_stop - POWERDOWN_TAIL * (quiet_stop - disable)

    enable_times, settled = [], supply_settled
    for enable, next_disable in edges:
        stop = t[-1] if next_disable is None else edge_start(t, en, enable, next_disable, EN_BAND)
        enable_time, enable_settled = startup_time(t, vsrc, vout, enable, stop)
        enable_times.append(enable_time)
        settled = settled and enable_settled
    enable_time = max(enable_times)

    figures = {
        "startup_supply_us": supply_time * 1e6,
        "startup_enable_us": enable_time * 1e6,
        "startup_us":        max(supply_time, enable_time) * 1e6,
        "pd_current_ua":     mean_over(t, idd, quiet_start, quiet_stop) * 1e6,
        "pd_vout_v":         mean_over(t, vout, quiet_start, quiet_stop),
    }
    for number, value in enumerate(enable_times, start=1):
        figures[f"startup_enable_{number}_us"] = value * 1e6
    report = Report(figures=figures)
    if not settled:
        report.warnings.append("not settled")
    return report


def run(folder):
    table = read_table(os.path.join(folder, "startup.dat"), MIN_ROWS)
    t = check_scale(table)
    names = ("vdd", "en", "vsrc", "vout", "idd")
    return measure(t, *(table.column(name) for name in names))
