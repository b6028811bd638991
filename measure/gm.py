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
PORTS       = ("i_n", "i_p")
RESPONSE_AT = 100e6

# main pair share of the other port: fit window and its distance from the switch-over
FIT_SPAN    = 0.4
FIT_GUARD   = 0.25
MIN_FIT     = 5


def switch_point(vcm, current, level, rising, centre, name):
    points = crossings(vcm, current, level, rising)
    if len(points) == 0:
        raise MeasureError(f"{name} not found")
    # Several crossings mean a noisy current, so keep the one nearest mid-rail.
    return points[np.argmin(np.abs(points - centre))]


def straight_line(vcm, current, start, stop, name):
    inside = (vcm >= start - 1e-9) & (vcm <= stop + 1e-9)
    if inside.sum() < MIN_FIT:
        raise MeasureError(f"{name}: {inside.sum()} points from {start:.3g} V to {stop:.3g} V, "
                           f"at least {MIN_FIT} needed for the main pair's share")
    slope, offset = np.polyfit(vcm[inside], current[inside], 1)
    return slope * vcm + offset


def auxiliary_current(vcm, port, mid, low_end, aux_share, name):
    """The auxiliary pair's current on its port, the main pair's share taken out.

    The main pair's current drifts with its tail's drain voltage, so its share is
    a straight line fitted where the auxiliary pair is off and extrapolated
    across the switch-over. The first fit lies next to mid-rail; the second one
    lies FIT_GUARD beyond the switch-over that the first one gives.
    """
    side = -1 if low_end else 1
    half = slice(0, mid + 1) if low_end else slice(mid, None)
    start = vcm[mid]
    for _ in range(2):
        auxiliary = port - straight_line(vcm, port, *sorted((start, start - side * FIT_SPAN)), name)
        full = auxiliary[0] if low_end else auxiliary[-1]
        if full <= 0:
            break
        point = switch_point(vcm[half], auxiliary[half], aux_share * full, not low_end, vcm[mid], name)
        start = point - side * FIT_GUARD
    return auxiliary, full


def measure(vcm, gm_n, gm_p, i_n, i_p, vdd, aux_share=0.5):
    return split(vcm, gm_n, gm_p, i_n, i_p, vdd, aux_share)[0]


def split(vcm, gm_n, gm_p, i_n, i_p, vdd, aux_share=0.5):
    gm_total = gm_n + gm_p
    mid = int(np.argmin(np.abs(vcm - 0.5 * vdd)))
    if gm_total.min() <= 0:
        raise MeasureError(f"total gm not positive at vcm {vcm[np.argmin(gm_total)]:.4g} V")

    # Both auxiliary pairs are off at mid-rail, so each port carries its main pair there.
    main_n, main_p = i_n[mid], i_p[mid]
    if main_n <= 0 or main_p <= 0:
        raise MeasureError("main pair currents at mid-rail must be positive")
    low, high, centre = slice(0, mid + 1), slice(mid, None), vcm[mid]

    # Near each switch-over the other auxiliary pair is off, so the main pair
    # is read straight off its own port.
    low_main  = switch_point(vcm[low],  i_n[low],  0.5 * main_n, True,  centre, "main N turn-on")
    high_main = switch_point(vcm[high], i_p[high], 0.5 * main_p, False, centre, "main P turn-off")

    # An auxiliary pair is placed at aux_share of its tail current where the main pair reaches half.
    i_ap, full_ap = auxiliary_current(vcm, i_p, mid, True, aux_share, "auxiliary P turn-off")
    i_an, full_an = auxiliary_current(vcm, i_n, mid, False, aux_share, "auxiliary N turn-on")
    if full_ap < 0.5 * main_p:
        raise MeasureError("auxiliary P pair is not on at the low end of the sweep")
    if full_an < 0.5 * main_n:
        raise MeasureError("auxiliary N pair is not on at the high end of the sweep")
    low_aux  = switch_point(vcm[low],  i_ap[low],  aux_share * full_ap, False, centre, "auxiliary P turn-off")
    high_aux = switch_point(vcm[high], i_an[high], aux_share * full_an, True,  centre, "auxiliary N turn-on")

    figures = {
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
    # each auxiliary estimate holds on its own half of the sweep only
    i_an = np.where(vcm >= centre, i_an, 0.0)
    i_ap = np.where(vcm <= centre, i_ap, 0.0)
    return figures, (i_n - i_an, i_an, i_p - i_ap, i_ap)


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
    gm_n, gm_p = table.column("gm_n"), table.column("gm_p")
    figures, pairs = split(vcm, gm_n, gm_p, *[table.column(name) for name in PORTS], vdd, aux_share)

    if with_followers:
        figures.update(followers(vcm, figures, *[table.column(name) for name in FOLLOWERS]))

    if with_response:
        sweep = read_table(os.path.join(folder, "aux.dat"), MIN_ROWS)
        frequency = check_scale(sweep, "frequency", strict=True)
        figures["aux_p_response_db"] = response(frequency, sweep.column("aux_p"))
        figures["aux_n_response_db"] = response(frequency, sweep.column("aux_n"))

    # summary for plots
    write_csv(os.path.join(folder, "gm_summary.csv"),
              ["vcm", "gm_n_ms", "gm_p_ms", "gm_total_ms", "i_mn_ua", "i_an_ua", "i_mp_ua", "i_ap_ua"],
              [vcm, gm_n * 1e3, gm_p * 1e3, (gm_n + gm_p) * 1e3] + [pair * 1e6 for pair in pairs])
    return Report(figures=figures)
