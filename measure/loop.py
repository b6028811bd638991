# ==============================================================================
# loop.py  Loop gain bandwidth and phase margin over common mode
# ==============================================================================

import math
import os
import re

import numpy as np

from measure import MeasureError, Report
from measure.data import numbered_files, read_table, write_csv
from measure.injection import bode, loop_gain
from measure.waves import check_scale

VCM_FIRST       = 0.2
VCM_STEP        = 0.05
VCM_SLACK       = 1e-3
MIN_FREQUENCIES = 10
PHASORS         = ("vx", "vy", "ix", "iy")


def point_count(vdd):
    return round((vdd - 2 * VCM_FIRST) / VCM_STEP) + 1


def normalised_phase(phase_deg):
    # Unwrap first so that a deck using ph() instead of cph() reads the same.
    phase = np.unwrap(phase_deg, period=360.0)
    turns = math.ceil((phase[0] - 180.0) / 360.0)
    return phase - 360.0 * turns


def measure_curve(frequency, mag_db, phase_deg):
    if len(frequency) < MIN_FREQUENCIES:
        raise MeasureError(f"{len(frequency)} frequencies, at least {MIN_FREQUENCIES} needed")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency is not positive and increasing")
    if mag_db[0] < 0:
        raise MeasureError("loop gain already below 0 dB at the lowest frequency")

    # first fall through 0 dB
    falls = np.flatnonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))
    if len(falls) == 0:
        raise MeasureError("loop gain never falls through 0 dB")
    i = falls[0]

    fraction = mag_db[i] / (mag_db[i] - mag_db[i + 1])
    log_f = np.log10(frequency[i : i + 2])
    ugb = 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0]))

    # phase at the crossing
    phase = normalised_phase(phase_deg)
    phase_at_ugb = phase[i] + fraction * (phase[i + 1] - phase[i])
    return ugb, 180.0 + phase_at_ugb, mag_db[0]


def read_phasors(table):
    values = {name: table.column(f"{name}_re") + 1j * table.column(f"{name}_im") for name in PHASORS}
    try:
        return loop_gain(values["vx"], values["vy"], values["ix"], values["iy"])
    except MeasureError as error:
        raise MeasureError(f"{table.label}: {error}") from None


def summarise(vcm, ugb_hz, pm_deg, gain_db):
    vcm, ugb_hz, pm_deg, gain_db = (np.asarray(values) for values in (vcm, ugb_hz, pm_deg, gain_db))
    low = int(np.argmin(ugb_hz))
    worst_pm = int(np.argmin(pm_deg))
    return {
        "ugb_min_mhz":      ugb_hz[low] / 1e6,
        "ugb_max_mhz":      ugb_hz.max() / 1e6,
        "ugb_flatness_pct": (ugb_hz.max() / ugb_hz[low] - 1.0) * 100.0,
        "pm_min_deg":       pm_deg[worst_pm],
        "gain_min_db":      gain_db.min(),
        "ugb_min_vcm":      vcm[low],
        "pm_min_vcm":       vcm[worst_pm],
    }


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------


def run(folder, vdd):
    count = point_count(vdd)
    if count < 2:
        raise MeasureError(f"supply {vdd} V leaves no common-mode sweep")

    points = []
    for k, path in enumerate(numbered_files(folder, "loop", count, "points")):
        table = read_table(path)
        frequency = check_scale(table, "frequency", strict=True)
        level = table.column("vcm")
        expected = VCM_FIRST + VCM_STEP * k
        worst = level[np.argmax(np.abs(level - expected))]
        if abs(worst - expected) > VCM_SLACK:
            raise MeasureError(f"{table.label}: vcm {worst:.4g} V, expected {expected:.4g} V")
        response = read_phasors(table)
        try:
            curve = measure_curve(frequency, *bode(response))
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        points.append((float(np.mean(level)), *curve))

    # summary for plots
    vcm, ugb, pm, gain = (np.array(column) for column in zip(*points))
    write_csv(os.path.join(folder, "loop_summary.csv"),
              ["vcm", "ugb_mhz", "pm_deg", "gain_db"], [vcm, ugb / 1e6, pm, gain])
    return Report(figures=summarise(vcm, ugb, pm, gain))
