# ==============================================================================
# gm.py  Input-stage gm flatness and pair switch-over points
# ==============================================================================

import os

import numpy as np

from measure import MeasureError, Report
from measure.data import read_table, write_csv
from measure.waves import check_scale, crossings

DIP_SHARE   = 0.5
MIN_ROWS    = 5
FOLLOWERS   = ("vgs_fp", "vgs_cp", "vgs_fn", "vgs_cn")
RESPONSE_AT = 100e6


def switch_point(vcm, current, level, rising, centre, name):
    points = crossings(vcm, current, level, rising)
    if len(points) == 0:
        raise MeasureError(f"{name} not found")
    # Several crossings mean a noisy current, so keep the one nearest mid-rail.
    return points[np.argmin(np.abs(points - centre))]


def measure(vcm, gm_n, gm_p, i_n, i_p, vdd, aux_share=0.5):
    gm_total = gm_n + gm_p
    mid = int(np.argmin(np.abs(vcm - 0.5 * vdd)))
    if gm_total.min() <= 0:
        raise MeasureError(f"total gm not positive at vcm {vcm[np.argmin(gm_total)]:.4g} V")
    current_n, current_p = i_n[mid], i_p[mid]
    if current_n <= 0 or current_p <= 0:
        raise MeasureError("pair currents at mid-rail must be positive")

    low, high, centre = slice(0, mid + 1), slice(mid, None), vcm[mid]
    low_main  = switch_point(vcm[low],  i_n[low],  0.5 * current_n, True,  centre, "main N turn-on")
    # An auxiliary pair is placed at aux_share of its tail current where the main pair reaches half.
    low_aux   = switch_point(vcm[low],  i_p[low],  (1 + aux_share) * current_p, False, centre, "auxiliary P turn-off")
    high_main = switch_point(vcm[high], i_p[high], 0.5 * current_p, False, centre, "main P turn-off")
    high_aux  = switch_point(vcm[high], i_n[high], (1 + aux_share) * current_n, True,  centre, "auxiliary N turn-on")

    return {
        "gm_mid_ms":          gm_total[mid] * 1e3,
        "gm_min_ms":          gm_total.min() * 1e3,
        "gm_max_ms":          gm_total.max() * 1e3,
        "gm_flatness_pct":    (gm_total.max() / gm_total.min() - 1.0) * 100.0,
        "gm_dip_flag":        int(gm_total.min() < DIP_SHARE * gm_total[mid]),
        "switch_low_main_v":  low_main,
        "switch_low_aux_v":   low_aux,
        "switch_low_gap_mv":  (low_aux - low_main) * 1e3,
        "switch_high_main_v": high_main,
        "switch_high_aux_v":  high_aux,
        "switch_high_gap_mv": (high_aux - high_main) * 1e3,
    }


def followers(vcm, figures, vgs_fp, vgs_cp, vgs_fn, vgs_cn):
    # Each follower counts at the switch-over that its chain places.
    at_low, at_high = figures["switch_low_main_v"], figures["switch_high_main_v"]
    follower_p, copy_p = np.interp(at_low, vcm, vgs_fp), np.interp(at_low, vcm, vgs_cp)
    follower_n, copy_n = np.interp(at_high, vcm, vgs_fn), np.interp(at_high, vcm, vgs_cn)
    return {
        "follower_p_vgs_mv":   follower_p * 1e3,
        "follower_p_copy_mv":  copy_p * 1e3,
        "follower_p_error_mv": (follower_p - copy_p) * 1e3,
        "follower_n_vgs_mv":   follower_n * 1e3,
        "follower_n_copy_mv":  copy_n * 1e3,
        "follower_n_error_mv": (follower_n - copy_n) * 1e3,
    }


def response(frequency, magnitude, at=RESPONSE_AT):
    if not frequency[0] < at <= frequency[-1]:
        raise MeasureError(f"response at {at:.6g} Hz lies outside the sweep")
    if magnitude[0] <= 0:
        raise MeasureError("response magnitude at the lowest frequency is not positive")
    value = np.interp(np.log10(at), np.log10(frequency), magnitude)
    return 20 * np.log10(value / magnitude[0])


def run(folder, vdd, aux_share=0.5, with_followers=False, with_response=False):
    table = read_table(os.path.join(folder, "gm.dat"), MIN_ROWS)
    vcm = check_scale(table, "vcm", strict=True)
    columns = [table.column(name) for name in ("gm_n", "gm_p", "i_n", "i_p")]
    figures = measure(vcm, *columns, vdd, aux_share)

    if with_followers:
        figures.update(followers(vcm, figures, *[table.column(name) for name in FOLLOWERS]))

    if with_response:
        sweep = read_table(os.path.join(folder, "aux.dat"), MIN_ROWS)
        frequency = check_scale(sweep, "frequency", strict=True)
        figures["aux_p_response_db"] = response(frequency, sweep.column("aux_p"))
        figures["aux_n_response_db"] = response(frequency, sweep.column("aux_n"))

    # summary for plots
    gm_n, gm_p, i_n, i_p = columns
    write_csv(os.path.join(folder, "gm_summary.csv"),
              ["vcm", "gm_n_ms", "gm_p_ms", "gm_total_ms", "i_n_ua", "i_p_ua"],
              [vcm, gm_n * 1e3, gm_p * 1e3, (gm_n + gm_p) * 1e3, i_n * 1e6, i_p * 1e6])
    return Report(figures=figures)
