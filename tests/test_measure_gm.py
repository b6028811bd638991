# ==============================================================================
# test_measure_gm.py  Input-stage gm flatness and switch-over points
# ==============================================================================

import csv
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import gm
from test_measure_data import write_wrdata

VDD = 3.3
VCM = np.round(np.arange(0.2, 3.1 + 1e-9, 0.01), 6)

# switch-over centres, away from the 10 mV grid
N_MAIN_ON  = 0.803
P_AUX_OFF  = 0.957
P_MAIN_OFF = 2.446
N_AUX_ON   = 2.553

I_PAIR = 20e-6
G_BASE = 1e-3


def turn_on(vcm, centre):
    return 1 / (1 + np.exp(-(vcm - centre) / 0.03))


def pairs(vcm=VCM, n_aux_on=N_AUX_ON, p_aux_off=P_AUX_OFF, drift=0.0):
    # main N, auxiliary N, main P, auxiliary P; drift is the main tails'
    # relative current rise per volt of drain voltage away from mid-rail
    i_mn = I_PAIR * turn_on(vcm, N_MAIN_ON) * (1 + drift * (vcm - 1.65))
    i_an = I_PAIR * turn_on(vcm, n_aux_on)
    i_mp = I_PAIR * turn_on(-vcm, -P_MAIN_OFF) * (1 - drift * (vcm - 1.65))
    i_ap = I_PAIR * turn_on(-vcm, -p_aux_off)
    return i_mn, i_an, i_mp, i_ap


def currents(**options):
    # the ports: N-type pairs share sum_pa/sum_pb, P-type pairs sum_na/sum_nb
    i_mn, i_an, i_mp, i_ap = pairs(**options)
    return i_mn + i_an, i_mp + i_ap


def shaped_gm(features):
    total = np.full_like(VCM, G_BASE)
    for centre, depth in features:
        total += depth * G_BASE * np.exp(-((VCM - centre) / 0.05) ** 2)
    return 0.5 * total, 0.5 * total


class SwitchOver(unittest.TestCase):

    def test_switch_points(self):
        gm_n, gm_p = shaped_gm([])
        figures = gm.measure(VCM, gm_n, gm_p, *currents(), VDD)
        self.assertAlmostEqual(figures["switch_low_main_v"], N_MAIN_ON, delta=1e-3)
        self.assertAlmostEqual(figures["switch_low_aux_v"], P_AUX_OFF, delta=1e-3)
        self.assertAlmostEqual(figures["switch_low_gap_mv"], 154, delta=2)
        self.assertAlmostEqual(figures["switch_high_main_v"], P_MAIN_OFF, delta=1e-3)
        self.assertAlmostEqual(figures["switch_high_aux_v"], N_AUX_ON, delta=1e-3)
        self.assertAlmostEqual(figures["switch_high_gap_mv"], 107, delta=2)

    def test_glitch_near_rail_ignored(self):
        i_n, i_p = currents()
        i_n += 0.8 * I_PAIR * np.exp(-((VCM - 0.4) / 0.02) ** 2)
        figures = gm.measure(VCM, *shaped_gm([]), i_n, i_p, VDD)
        self.assertAlmostEqual(figures["switch_low_main_v"], N_MAIN_ON, delta=1e-3)

    def test_overlapping_pairs_on_the_low_side(self):
        # auxiliary P off before the main N pair is on: negative low gap
        figures = gm.measure(VCM, *shaped_gm([]), *currents(p_aux_off=0.70), VDD)
        self.assertAlmostEqual(figures["switch_low_gap_mv"], -103, delta=2)

    def test_main_tail_drift_not_counted_as_auxiliary(self):
        # A main pair whose current rises 10 % a volt moves its own half point
        # but not the auxiliary 15 % points; summed with its auxiliary pair it
        # would move them by tens of mV.
        gm_n, gm_p = shaped_gm([])
        plain = gm.measure(VCM, gm_n, gm_p, *currents(), VDD, aux_share=0.15)
        drifting = gm.measure(VCM, gm_n, gm_p, *currents(drift=0.1), VDD, aux_share=0.15)
        for name in ("switch_low_aux_v", "switch_high_aux_v"):
            self.assertAlmostEqual(drifting[name], plain[name], delta=1e-3)
        self.assertGreater(abs(drifting["switch_low_main_v"] - plain["switch_low_main_v"]), 3e-3)

    def test_drift_both_ways(self):
        # Main N rising and main P falling with vcm, then the other way round.
        # A share taken as the mid-rail value would move the auxiliary P point
        # by +11 mV and -9 mV.
        gm_n, gm_p = shaped_gm([])
        plain = gm.measure(VCM, gm_n, gm_p, *currents(), VDD, aux_share=0.15)
        moved = []
        for drift in (0.1, -0.1):
            drifting = gm.measure(VCM, gm_n, gm_p, *currents(drift=drift), VDD, aux_share=0.15)
            for name in ("switch_low_aux_v", "switch_high_aux_v"):
                self.assertAlmostEqual(drifting[name], plain[name], delta=0.3e-3)
            moved.append(drifting["switch_high_main_v"] - plain["switch_high_main_v"])
        self.assertLess(moved[0] * moved[1], 0)

    def test_main_share_extrapolated(self):
        # The auxiliary current found on each port is the pair's own, to 1 % of
        # its tail, all along its half of the sweep.
        i_mn, i_an, i_mp, i_ap = pairs(drift=0.1)
        _, found = gm.split(VCM, *shaped_gm([]), i_mn + i_an, i_mp + i_ap, VDD, 0.15)
        low, high = VCM <= 1.65, VCM >= 1.65
        self.assertLess(np.max(np.abs(found[3][low] - i_ap[low])), 0.01 * I_PAIR)
        self.assertLess(np.max(np.abs(found[1][high] - i_an[high])), 0.01 * I_PAIR)
        self.assertLess(np.max(np.abs(found[0][low] - i_mn[low])), 1e-9)

    def test_auxiliary_pair_inside_the_fit(self):
        # An auxiliary pair that turns off slowly, 0.3 V wide, still carries
        # current where the main share is fitted, and must not pass unnoticed
        # as a shifted point of a sharp turn-off.
        gm_n, gm_p = shaped_gm([])
        i_mn, i_an, i_mp, _ = pairs()
        slow = I_PAIR / (1 + np.exp((VCM - P_AUX_OFF) / 0.3))
        figures = gm.measure(VCM, gm_n, gm_p, i_mn + i_an, i_mp + slow, VDD, aux_share=0.15)
        expected = P_AUX_OFF + 0.3 * np.log(0.85 / 0.15)
        self.assertGreater(abs(figures["switch_low_aux_v"] - expected), 0.05)

    def test_auxiliary_pair_off_at_its_rail(self):
        gm_n, gm_p = shaped_gm([])
        with self.assertRaisesRegex(MeasureError, "auxiliary P pair is not on"):
            gm.measure(VCM, gm_n, gm_p, *currents(p_aux_off=-5.0), VDD)

    def test_auxiliary_pair_on_everywhere(self):
        # The N ports then never fall to the main N pair alone.
        gm_n, gm_p = shaped_gm([])
        with self.assertRaisesRegex(MeasureError, "N turn-on not found"):
            gm.measure(VCM, gm_n, gm_p, *currents(n_aux_on=-5.0), VDD)

    def test_overlapping_pairs_give_negative_gap(self):
        gm_n, gm_p = shaped_gm([])
        figures = gm.measure(VCM, gm_n, gm_p, *currents(n_aux_on=2.40), VDD)
        self.assertAlmostEqual(figures["switch_high_gap_mv"], -46, delta=2)

    def test_missing_auxiliary_turn_on(self):
        gm_n, gm_p = shaped_gm([])
        with self.assertRaisesRegex(MeasureError, "auxiliary N pair is not on"):
            gm.measure(VCM, gm_n, gm_p, *currents(n_aux_on=5.0), VDD)


class AuxiliaryShare(unittest.TestCase):

    def test_share_moves_auxiliary_points(self):
        # With a logistic turn-on of width w, the share s is crossed at centre + w ln(s / (1 - s)).
        gm_n, gm_p = shaped_gm([])
        figures = gm.measure(VCM, gm_n, gm_p, *currents(), VDD, aux_share=0.15)
        offset = 0.03 * np.log(0.15 / 0.85)
        self.assertAlmostEqual(figures["switch_low_aux_v"], P_AUX_OFF - offset, delta=1.5e-3)
        self.assertAlmostEqual(figures["switch_high_aux_v"], N_AUX_ON + offset, delta=1.5e-3)
        self.assertAlmostEqual(figures["switch_low_main_v"], N_MAIN_ON, delta=1e-3)


class Followers(unittest.TestCase):

    def test_error_at_each_switch_over(self):
        gm_n, gm_p = shaped_gm([])
        figures = gm.measure(VCM, gm_n, gm_p, *currents(), VDD)
        ramp = 0.6 + 0.01 * VCM
        flat_p, flat_n = np.full_like(VCM, 0.61), np.full_like(VCM, 0.64)
        result = gm.followers(VCM, figures, ramp, flat_p, ramp + 0.02, flat_n)
        self.assertAlmostEqual(result["follower_p_vgs_mv"], 1e3 * (0.6 + 0.01 * N_MAIN_ON), delta=0.05)
        self.assertAlmostEqual(result["follower_p_error_mv"], 1e3 * (0.01 * N_MAIN_ON - 0.01), delta=0.05)
        self.assertAlmostEqual(result["follower_n_error_mv"], 1e3 * (0.62 + 0.01 * P_MAIN_OFF - 0.64), delta=0.05)
        # copy above the follower reads negative
        swapped = gm.followers(VCM, figures, flat_p, ramp, flat_n, ramp + 0.02)
        self.assertAlmostEqual(swapped["follower_p_error_mv"], -result["follower_p_error_mv"], delta=0.05)


class Response(unittest.TestCase):

    def test_single_pole(self):
        frequency = np.logspace(3, 9, 121)
        pole = 40e6
        magnitude = 0.9 / np.sqrt(1 + (frequency / pole) ** 2)
        expected = -10 * np.log10(1 + (100e6 / pole) ** 2)
        self.assertAlmostEqual(gm.response(frequency, magnitude), expected, delta=0.05)
        self.assertAlmostEqual(gm.response(frequency, magnitude, at=20e6), -10 * np.log10(1.25), delta=0.05)

    def test_outside_sweep_fails(self):
        frequency = np.logspace(3, 7, 41)
        with self.assertRaisesRegex(MeasureError, "outside the sweep"):
            gm.response(frequency, np.ones_like(frequency))


class Flatness(unittest.TestCase):

    def measure(self, features):
        return gm.measure(VCM, *shaped_gm(features), *currents(), VDD)

    def test_flat(self):
        figures = self.measure([(0.9, -0.1), (2.5, 0.08)])
        self.assertAlmostEqual(figures["gm_mid_ms"], 1.0, delta=1e-6)
        self.assertAlmostEqual(figures["gm_min_ms"], 0.9, delta=1e-6)
        self.assertAlmostEqual(figures["gm_max_ms"], 1.08, delta=1e-6)
        self.assertAlmostEqual(figures["gm_flatness_pct"], 20.0, delta=1e-4)
        self.assertEqual(figures["gm_dip_flag"], 0)

    def test_dip_near_low_rail(self):
        figures = self.measure([(0.3, -0.55), (3.0, -0.3), (1.0, 0.2), (2.2, 0.1)])
        self.assertAlmostEqual(figures["gm_min_ms"], 0.45, delta=1e-6)
        self.assertAlmostEqual(figures["gm_max_ms"], 1.2, delta=1e-6)
        self.assertEqual(figures["gm_dip_flag"], 1)

    def test_dip_near_high_rail(self):
        figures = self.measure([(0.3, -0.3), (3.0, -0.55), (1.0, 0.1), (2.2, 0.2)])
        self.assertAlmostEqual(figures["gm_min_ms"], 0.45, delta=1e-6)
        self.assertAlmostEqual(figures["gm_max_ms"], 1.2, delta=1e-6)
        self.assertAlmostEqual(figures["gm_flatness_pct"], (1.2 / 0.45 - 1) * 100, delta=1e-4)
        self.assertEqual(figures["gm_dip_flag"], 1)

    def test_dip_just_short_of_half(self):
        self.assertEqual(self.measure([(0.3, -0.49)])["gm_dip_flag"], 0)

    def test_mid_row_follows_supply(self):
        gm_n, gm_p = shaped_gm([(1.5, 0.3)])
        self.assertAlmostEqual(gm.measure(VCM, gm_n, gm_p, *currents(), 3.0)["gm_mid_ms"], 1.3, delta=1e-6)


class Files(unittest.TestCase):

    def test_summary_and_order(self):
        names = ["vcm", "gm_n", "gm_p", "i_n", "i_p"]
        columns = [VCM, *shaped_gm([]), *currents()]
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "gm.dat")
            write_wrdata(path, names, columns)
            gm.run(folder, VDD)
            with open(os.path.join(folder, "gm_summary.csv")) as stream:
                rows = list(csv.reader(stream))
            self.assertEqual(len(rows), len(VCM) + 1)

            write_wrdata(path, names, [column[::-1] for column in columns])
            with self.assertRaisesRegex(MeasureError, "vcm does not increase"):
                gm.run(folder, VDD)

    def test_follower_columns_and_response_file_required(self):
        names = ["vcm", "gm_n", "gm_p", "i_n", "i_p"]
        columns = [VCM, *shaped_gm([]), *currents()]
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "gm.dat"), names, columns)
            with self.assertRaisesRegex(MeasureError, "vgs_fp"):
                gm.run(folder, VDD, with_followers=True)
            with self.assertRaises(MeasureError):
                gm.run(folder, VDD, with_response=True)

            frequency = np.logspace(3, 9, 61)
            write_wrdata(os.path.join(folder, "aux.dat"), ["frequency", "aux_p", "aux_n"],
                         [frequency, np.ones_like(frequency), 0.5 * np.ones_like(frequency)])
            figures = gm.run(folder, VDD, with_response=True).figures
            self.assertAlmostEqual(figures["aux_p_response_db"], 0.0, delta=1e-9)
            self.assertAlmostEqual(figures["aux_n_response_db"], 0.0, delta=1e-9)


if __name__ == "__main__":
    unittest.main()
