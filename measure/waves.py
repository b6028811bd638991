# ==============================================================================
# waves.py  Crossings, window means and settling on sampled waveforms
# ==============================================================================

import numpy as np

from measure import MeasureError


def check_scale(table, name="time", strict=False):
    scale = table.column(name)
    steps = np.diff(scale)
    falling = steps <= 0 if strict else steps < 0
    if np.any(falling):
        raise MeasureError(f"{table.label}: {name} does not increase")
    return scale


def crossings(x, y, level, rising):
    if rising:
        index = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        index = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    fraction = (level - y[index]) / (y[index + 1] - y[index])
    return x[index] + fraction * (x[index + 1] - x[index])


def window(t, y, start, stop):
    inside = (t > start) & (t < stop)
    t_span = np.concatenate(([start], t[inside], [stop]))
    y_span = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return t_span, y_span


def mean_over(t, y, start, stop):
    # Time-weighted, because ngspice steps are uneven and crowd around every edge.
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"averaging window {start:.6g} s to {stop:.6g} s lies outside the data")
    t_span, y_span = window(t, y, start, stop)
    return np.trapezoid(y_span, t_span) / (stop - start)


def entry_time(t, error, band):
    outside = np.abs(error) > band
    if not outside.any():
        return t[0]
    last = np.flatnonzero(outside)[-1]
    if last == len(t) - 1:
        return None
    edge = band if error[last] > 0 else -band
    fraction = (edge - error[last]) / (error[last + 1] - error[last])
    return t[last] + fraction * (t[last + 1] - t[last])


def edge_start(t, y, after, crossing, band):
    level = np.interp(0.5 * (after + crossing), t, y)
    steady = np.flatnonzero((t > after) & (t < crossing) & (np.abs(y - level) <= band))
    if len(steady) == 0:
        raise MeasureError(f"no steady level ahead of the edge at {crossing:.6g} s")
    return t[steady[-1]]
