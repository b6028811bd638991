# ==============================================================================
# thd.py  Harmonic distortion of the follower output
# ==============================================================================

import math
import os

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table
from measure.waves import check_scale

POINTS_PER_PERIOD = 1024
HARMONICS         = 10
MIN_FUNDAMENTAL   = 1e-3
MIN_ROWS          = 10


def harmonic_amplitudes(t, vout, frequency, periods):
    length = periods / frequency
    start = t[-1] - length

    # rounding slack on the last time point
    if start < t[0] - 1e-9 * length:
        raise MeasureError(f"record of {t[-1] - t[0]:.6g} s is shorter than {periods} periods")

    count = POINTS_PER_PERIOD * periods
    grid = start + np.arange(count) * (length / count)
    spectrum = np.fft.rfft(np.interp(grid, t, vout))
    bins = periods * np.arange(1, HARMONICS + 1)
    return 2.0 * np.abs(spectrum[bins]) / count


def measure(t, vout, frequency, periods):
    amplitude = harmonic_amplitudes(t, vout, frequency, periods)
    fundamental = amplitude[0]
    if fundamental < MIN_FUNDAMENTAL:
        raise MeasureError(f"fundamental of {fundamental * 1e3:.3g} mV is below 1 mV")

    distortion = math.sqrt(np.sum(amplitude[1:] ** 2))
    return {
        "thd_dbc":       dbc(distortion, fundamental),
        "h2_dbc":        dbc(amplitude[1], fundamental),
        "h3_dbc":        dbc(amplitude[2], fundamental),
        "amplitude_vpp": 2 * fundamental,   # fundamental alone, harmonics excluded
    }


def dbc(amplitude, fundamental):
    if amplitude <= 0:
        raise MeasureError("no harmonic content to express in dBc")
    return 20 * math.log10(amplitude / fundamental)


def run(folder, frequency=1e6, periods=4):
    if frequency <= 0 or periods < 1:
        raise MeasureError("frequency and periods must be positive")
    table = read_table(os.path.join(folder, "thd.dat"), MIN_ROWS)
    t = check_scale(table)
    return Report(figures=measure(t, table.column("vout"), frequency, periods))
