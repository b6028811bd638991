# ==============================================================================
# internal_loops.py  Phase margin of the replica and class-AB loops
# ==============================================================================

import csv
import os
import re

import numpy as np

from measure import MeasureError, Report
from measure.data import numbered_files, read_table
from measure.injection import bode
from measure.loop import measure_curve, read_phasors
from measure.waves import check_scale

# Each loop is cut where its signal enters one device: the shunt gate of each
# replica, and the source of either class-AB device.
#   label         block           device  terminals  net
LOOPS = (
    ("ptop",       "bias_network", "XPSH", "g",       "plift"),
    ("pbot",       "bias_network", "XNSH", "g",       "nshift"),
    ("ntop",       "bias_network", "XPSC", "g",       "pshift"),
    ("nbot",       "bias_network", "XNSD", "g",       "ndrop"),
    ("class_ab_p", "output_stage", "XM3",  "s",       "gate_p"),
    ("class_ab_n", "output_stage", "XM4",  "s",       "gate_n"),
)
LABELS    = tuple(loop[0] for loop in LOOPS)
RAIL_GAP  = 0.2
LEVEL_GAP = 1e-3


def levels(vdd):
    return (RAIL_GAP, 0.5 * vdd, vdd - RAIL_GAP)



def measure_point(frequency, response):
    """Unity-gain frequency, phase margin and low-frequency gain, or the margin below 0 dB.

    A loop whose gain stays below 0 dB at every frequency has no phase margin.
    Its margin is then the distance below 0 dB of the highest gain where the
    feedback turns regenerative (negative real part), a lower bound of its
    gain margin; where it never does, the highest gain overall is taken.
    """
    mag, phase = bode(response)
    if mag[0] >= 0:
        return measure_curve(frequency, mag, phase), None
    peak = int(np.argmax(mag))
    if mag[peak] >= 0:
        raise MeasureError(f"loop gain rises through 0 dB near {frequency[peak]:.4g} Hz "
                           "from below, so no phase margin applies")
    regenerative = response.real < 0
    return None, -(mag[regenerative].max() if regenerative.any() else mag[peak])


def measure_loop(folder, label, vdd):
    crossings, margins = [], []
    for level, path in zip(levels(vdd), numbered_files(folder, label, len(levels(vdd)), "levels")):
        table = read_table(path)
        frequency = check_scale(table, "frequency", strict=True)
        vcm = table.column("vcm")
        if np.max(np.abs(vcm - level)) > LEVEL_GAP:
            raise MeasureError(f"{table.label}: vcm {vcm[0]:.4g} V, expected {level:.4g} V")
        response = read_phasors(table)
        try:
            crossing, margin = measure_point(frequency, response)
        except MeasureError as error:
            raise MeasureError(f"{table.label}: {error}") from None
        if crossing:
            crossings.append((level, *crossing))
        else:
            margins.append((level, margin))
    return crossings, margins


def run(folder, vdd, labels=LABELS):
    figures, rows = {}, []
    for label in labels:
        crossings, margins = measure_loop(folder, label, vdd)
        if crossings:
            level, ugb, pm, gain = min(crossings, key=lambda point: point[2])
            figures[f"{label}_pm_deg"] = pm
            figures[f"{label}_ugb_mhz"] = ugb / 1e6
        if margins:
            figures[f"{label}_gain_margin_db"] = min(margin for _, margin in margins)
        rows += [(label, level, ugb / 1e6, pm, gain) for level, ugb, pm, gain in crossings]
        rows += [(label, level, float("nan"), float("nan"), -margin) for level, margin in margins]

    crossing = [label for label in labels if f"{label}_pm_deg" in figures]
    if not crossing:
        raise MeasureError("no loop reaches 0 dB, so there is no phase margin to judge")
    worst = min(crossing, key=lambda label: figures[f"{label}_pm_deg"])
    figures["pm_min_deg"] = figures[f"{worst}_pm_deg"]

    # summary for plots; gain_db is the lowest-frequency gain, or the peak below 0 dB
    with open(os.path.join(folder, "internal_loops_summary.csv"), "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["loop", "vcm", "ugb_mhz", "pm_deg", "gain_db"])
        for label, *values in rows:
            writer.writerow([label, *(f"{value:.6g}" for value in values)])
    return Report(figures=figures, comments=[f"pm_min_loop = {worst}"])
