# ==============================================================================
# test_measure_internal_loops.py  Replica and class-AB loop margins
# ==============================================================================

import csv
import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import internal_loops
from test_measure_data import write_wrdata
from test_measure_loop import COLUMNS, FREQUENCY, closed_form, injections, two_pole

VDD    = 3.3
CORNER = 1e8


def local(frequency, gain, pole=False):
    # A loop below 0 dB: an all-pass section turns it regenerative above
    # CORNER, and an optional pole at CORNER lowers its gain there.
    x = frequency / CORNER
    response = gain * (1 - 1j * x) / (1 + 1j * x)
    if pole:
        response = response / (1 + 1j * x)
    return 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))


def margin(gain, pole=False):
    # With the pole the phase, -3 atan(x), passes -90 deg at x = 1/sqrt(3),
    # where the gain has fallen by sqrt(3)/2.
    return -20 * math.log10(gain * (math.sqrt(3) / 2 if pole else 1))


class Loops(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, label, curves, levels=None):
        levels = internal_loops.levels(VDD) if levels is None else levels
        for k, ((mag, phase), level) in enumerate(zip(curves, levels)):
            write_wrdata(os.path.join(self.dir, f"{label}_{k}.dat"), COLUMNS,
                         [FREQUENCY, *injections(mag, phase), np.full_like(FREQUENCY, level)])

    def write_all(self, poles=None, class_ab_gain=0.1):
        poles = poles or {}
        for label in internal_loops.LABELS:
            if label.startswith("class_ab"):
                self.write(label, [local(FREQUENCY, class_ab_gain)] * 3)
            else:
                self.write(label, [two_pole(FREQUENCY, pole_2=pole) for pole in poles.get(label, [60e6] * 3)])

    def test_worst_loop_and_level(self):
        for slow, fast in (("pbot", "nbot"), ("nbot", "pbot")):
            with self.subTest(slow=slow):
                self.write_all({slow: [60e6, 15e6, 60e6], fast: [120e6] * 3})
                figures = internal_loops.run(self.dir, VDD).figures
                ugb, pm = closed_form(pole_2=15e6)
                self.assertAlmostEqual(figures["pm_min_deg"], pm, delta=0.1)
                self.assertAlmostEqual(figures[f"{slow}_pm_deg"], pm, delta=0.1)
                self.assertAlmostEqual(figures[f"{slow}_ugb_mhz"], ugb / 1e6, delta=1e-3 * ugb / 1e6)
                self.assertAlmostEqual(figures[f"{fast}_pm_deg"], closed_form(pole_2=120e6)[1], delta=0.1)
                self.assertGreater(figures["ptop_pm_deg"], pm + 10)

    def test_loop_below_0_db(self):
        self.write_all(class_ab_gain=0.1)
        figures = internal_loops.run(self.dir, VDD).figures
        self.assertAlmostEqual(figures["class_ab_p_gain_margin_db"], margin(0.1), delta=0.01)
        self.assertNotIn("class_ab_p_pm_deg", figures)
        self.assertAlmostEqual(figures["pm_min_deg"], closed_form()[1], delta=0.1)

    def test_loop_crossing_at_one_level_only(self):
        self.write_all()
        self.write("class_ab_n", [two_pole(FREQUENCY, pole_2=30e6), local(FREQUENCY, 0.1), local(FREQUENCY, 0.2)])
        figures = internal_loops.run(self.dir, VDD).figures
        self.assertAlmostEqual(figures["class_ab_n_pm_deg"], closed_form(pole_2=30e6)[1], delta=0.1)
        self.assertAlmostEqual(figures["class_ab_n_gain_margin_db"], margin(0.2), delta=0.01)
        self.assertEqual(figures["pm_min_deg"], figures["class_ab_n_pm_deg"])

    def test_gain_near_0_db_at_dc(self):
        # 0.9 at low frequency is no hazard while the phase is near zero; the
        # margin is read where the feedback turns regenerative.
        self.write_all()
        self.write("class_ab_p", [local(FREQUENCY, 0.9, pole=True)] * 3)
        figures = internal_loops.run(self.dir, VDD).figures
        self.assertAlmostEqual(figures["class_ab_p_gain_margin_db"], margin(0.9, pole=True), delta=0.15)
        self.assertGreater(figures["class_ab_p_gain_margin_db"], -20 * math.log10(0.9) + 1)

    def test_peak_through_0_db_fails(self):
        self.write_all()
        peaking = 20 * np.log10(0.5 / np.abs(1 - (FREQUENCY / CORNER) ** 2 + 0.2j * FREQUENCY / CORNER))
        self.write("class_ab_p", [(peaking, np.zeros_like(peaking))] * 3)
        with self.assertRaisesRegex(MeasureError, "class_ab_p_0.dat: loop gain rises through 0 dB"):
            internal_loops.run(self.dir, VDD)

    def test_missing_level(self):
        self.write_all()
        os.remove(os.path.join(self.dir, "ntop_2.dat"))
        with self.assertRaisesRegex(MeasureError, "missing ntop_2.dat"):
            internal_loops.run(self.dir, VDD)

    def test_level_of_another_supply(self):
        self.write_all()
        self.write("ptop", [two_pole(FREQUENCY)] * 3, levels=internal_loops.levels(3.0))
        with self.assertRaisesRegex(MeasureError, "ptop_1.dat: vcm 1.5 V, expected 1.65 V"):
            internal_loops.run(self.dir, VDD)

    def test_garbled_phasor(self):
        self.write_all()
        with open(os.path.join(self.dir, "nbot_1.dat"), "a") as stream:
            stream.write(" 1.1e+10 0.5 0.5\n")
        with self.assertRaisesRegex(MeasureError, "nbot_1.dat: line"):
            internal_loops.run(self.dir, VDD)

    def test_summary(self):
        self.write_all()
        internal_loops.run(self.dir, VDD)
        with open(os.path.join(self.dir, "internal_loops_summary.csv")) as stream:
            rows = list(csv.reader(stream))
        self.assertEqual(rows[0], ["loop", "vcm", "ugb_mhz", "pm_deg", "gain_db"])
        self.assertEqual(len(rows), 1 + 3 * len(internal_loops.LABELS))


if __name__ == "__main__":
    unittest.main()
