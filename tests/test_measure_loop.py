# ==============================================================================
# test_measure_loop.py  Loop gain bandwidth and phase margin
# ==============================================================================

import csv
import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import loop
from test_measure_data import write_wrdata

GAIN   = 3e4
POLE_1 = 1e3
POLE_2 = 60e6


def two_pole(frequency, gain=GAIN, pole_1=POLE_1, pole_2=POLE_2):
    response = gain / (1 + 1j * frequency / pole_1) / (1 + 1j * frequency / pole_2)
    return 20 * np.log10(np.abs(response)), np.degrees(np.angle(response))


def closed_form(gain=GAIN, pole_1=POLE_1, pole_2=POLE_2):
    # |L| = 1 as a quadratic in f^2, solved in its cancellation-free form
    a = 1 / (pole_1 ** 2 * pole_2 ** 2)
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - gain ** 2
    ugb = math.sqrt(-2 * c / (b + math.sqrt(b * b - 4 * a * c)))
    pm = 180 - math.degrees(math.atan(ugb / pole_1) + math.atan(ugb / pole_2))
    return ugb, pm


FREQUENCY = np.logspace(1, 10, 451)
COLUMNS   = ["frequency", "vx_re", "vx_im", "vy_re", "vy_im", "ix_re", "ix_im", "iy_re", "iy_im", "vcm"]


def injections(mag_db, phase_deg, frequency=FREQUENCY):
    # Break phasors of a loop with the given gain, driven through a source
    # impedance that rises with frequency into a unit load
    gain = 10 ** (mag_db / 20) * np.exp(1j * np.radians(phase_deg))
    ratio = 0.3 * (1 + 1j * frequency / 50e6)
    amplifier = gain * (1 + ratio)
    v_y = 0.4 - 0.2j
    i_y = 2e-4j
    v_x = -(amplifier + ratio) * v_y
    i_x = -(1 + amplifier) / ratio * i_y
    columns = []
    for phasor in (v_x, np.full_like(v_x, v_y), i_x, np.full_like(i_x, i_y)):
        columns += [phasor.real, phasor.imag]
    return columns


# ------------------------------------------------------------------------------
# One curve
# ------------------------------------------------------------------------------

class Curve(unittest.TestCase):

    def test_two_pole(self):
        mag, phase = two_pole(FREQUENCY)
        ugb, pm, gain = loop.measure_curve(FREQUENCY, mag, phase)
        expected_ugb, expected_pm = closed_form()
        self.assertAlmostEqual(ugb / expected_ugb, 1, delta=1e-3)
        self.assertAlmostEqual(pm, expected_pm, delta=0.1)
        self.assertAlmostEqual(gain, 20 * math.log10(GAIN), delta=0.01)

    def test_low_phase_margin(self):
        mag, phase = two_pole(FREQUENCY, pole_2=10e6)
        _, pm, _ = loop.measure_curve(FREQUENCY, mag, phase)
        self.assertAlmostEqual(pm, closed_form(pole_2=10e6)[1], delta=0.1)
        self.assertLess(pm, 40)

    def test_phase_shifted_by_turns(self):
        mag, phase = two_pole(FREQUENCY)
        expected = loop.measure_curve(FREQUENCY, mag, phase)[1]
        for turns in (-2, 1, 3):
            self.assertAlmostEqual(loop.measure_curve(FREQUENCY, mag, phase + 360 * turns)[1],
                                   expected, delta=1e-9)

    def test_wrapped_phase(self):
        # Three poles carry the phase past -180 deg, where ph() wraps it
        frequency = FREQUENCY
        response = 3e4 / (1 + 1j * frequency / 1e3) / (1 + 1j * frequency / 60e6) ** 2
        mag = 20 * np.log10(np.abs(response))
        wrapped = np.degrees(np.angle(response))
        continuous = np.degrees(np.unwrap(np.angle(response)))
        self.assertGreater(np.ptp(np.diff(wrapped)), 300)
        self.assertAlmostEqual(loop.measure_curve(frequency, mag, wrapped)[1],
                               loop.measure_curve(frequency, mag, continuous)[1], delta=1e-9)

    def test_never_below_0_db(self):
        frequency = np.logspace(1, 6, 51)
        mag, phase = two_pole(frequency)
        with self.assertRaisesRegex(MeasureError, "never falls"):
            loop.measure_curve(frequency, mag, phase)

    def test_below_0_db_at_start(self):
        mag, phase = two_pole(FREQUENCY, gain=0.5)
        with self.assertRaisesRegex(MeasureError, "already below"):
            loop.measure_curve(FREQUENCY, mag, phase)

    def test_too_few_frequencies(self):
        frequency = np.logspace(1, 10, 9)
        mag, phase = two_pole(frequency)
        with self.assertRaisesRegex(MeasureError, "9 frequencies"):
            loop.measure_curve(frequency, mag, phase)


# ------------------------------------------------------------------------------
# Common-mode sweep
# ------------------------------------------------------------------------------

class Sweep(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write_sweep(self, gains, vdd=3.3, count=None):
        count = loop.point_count(vdd) if count is None else count
        for k in range(count):
            mag, phase = two_pole(FREQUENCY, gain=gains.get(k, GAIN))
            vcm = np.full_like(FREQUENCY, 0.2 + 0.05 * k)
            write_wrdata(os.path.join(self.dir, f"loop_{k}.dat"), COLUMNS,
                         [FREQUENCY, *injections(mag, phase), vcm])

    def check_worst(self, slow, fast):
        self.write_sweep({slow: 0.7 * GAIN, fast: 1.2 * GAIN})
        figures = loop.run(self.dir, 3.3).figures
        slow_ugb, _ = closed_form(gain=0.7 * GAIN)
        fast_ugb, fast_pm = closed_form(gain=1.2 * GAIN)

        self.assertAlmostEqual(figures["ugb_min_mhz"], slow_ugb / 1e6, delta=1e-3 * slow_ugb / 1e6)
        self.assertAlmostEqual(figures["ugb_max_mhz"], fast_ugb / 1e6, delta=1e-3 * fast_ugb / 1e6)
        self.assertAlmostEqual(figures["ugb_flatness_pct"], (fast_ugb / slow_ugb - 1) * 100, delta=0.2)
        self.assertAlmostEqual(figures["pm_min_deg"], fast_pm, delta=0.1)
        self.assertAlmostEqual(figures["gain_min_db"], 20 * math.log10(0.7 * GAIN), delta=0.01)
        self.assertAlmostEqual(figures["ugb_min_vcm"], 0.2 + 0.05 * slow, delta=1e-6)
        self.assertAlmostEqual(figures["pm_min_vcm"], 0.2 + 0.05 * fast, delta=1e-6)

    def test_worst_near_low_rail(self):
        self.check_worst(slow=2, fast=55)

    def test_worst_near_high_rail(self):
        self.check_worst(slow=56, fast=1)

    def test_summary_file(self):
        self.write_sweep({})
        loop.run(self.dir, 3.3)
        with open(os.path.join(self.dir, "loop_summary.csv")) as stream:
            rows = list(csv.reader(stream))
        self.assertEqual(rows[0], ["vcm", "ugb_mhz", "pm_deg", "gain_db"])
        self.assertEqual(len(rows), 60)
        self.assertAlmostEqual(float(rows[-1][0]), 3.1, delta=1e-6)

    def test_point_count(self):
        self.assertEqual(loop.point_count(3.3), 59)
        self.assertEqual(loop.point_count(3.0), 53)
        self.assertEqual(loop.point_count(3.6), 65)

    def test_missing_point(self):
        self.write_sweep({})
        os.remove(os.path.join(self.dir, "loop_17.dat"))
        with self.assertRaisesRegex(MeasureError, "missing loop_17.dat"):
            loop.run(self.dir, 3.3)

    def test_extra_point(self):
        self.write_sweep({}, count=60)
        with self.assertRaisesRegex(MeasureError, "unexpected loop_59.dat"):
            loop.run(self.dir, 3.3)

    def test_sweep_of_another_supply(self):
        self.write_sweep({}, vdd=3.6)
        with self.assertRaisesRegex(MeasureError, "unexpected"):
            loop.run(self.dir, 3.3)

    def test_padded_name(self):
        self.write_sweep({})
        os.rename(os.path.join(self.dir, "loop_7.dat"), os.path.join(self.dir, "loop_07.dat"))
        with self.assertRaisesRegex(MeasureError, "unexpected loop_07.dat"):
            loop.run(self.dir, 3.3)

    def test_vcm_out_of_place(self):
        self.write_sweep({})
        mag, phase = two_pole(FREQUENCY)
        write_wrdata(os.path.join(self.dir, "loop_5.dat"), COLUMNS,
                     [FREQUENCY, *injections(mag, phase), np.full_like(FREQUENCY, 0.5)])
        with self.assertRaisesRegex(MeasureError, "loop_5.dat: vcm 0.5 V, expected 0.45 V"):
            loop.run(self.dir, 3.3)

    def test_missing_injection_column(self):
        self.write_sweep({})
        mag, phase = two_pole(FREQUENCY)
        write_wrdata(os.path.join(self.dir, "loop_9.dat"), COLUMNS[:5] + COLUMNS[7:],
                     [FREQUENCY, *injections(mag, phase)[:4], *injections(mag, phase)[6:],
                      np.full_like(FREQUENCY, 0.65)])
        with self.assertRaisesRegex(MeasureError, "loop_9.dat: no column ix_re"):
            loop.run(self.dir, 3.3)

    def test_garbled_point(self):
        self.write_sweep({})
        with open(os.path.join(self.dir, "loop_12.dat"), "a") as stream:
            stream.write(" 1.1e+10 " + "****** " * 9 + "\n")
        with self.assertRaisesRegex(MeasureError, "loop_12.dat: line 453 does not parse"):
            loop.run(self.dir, 3.3)

    def test_curve_error_names_file(self):
        self.write_sweep({30: 0.5})
        with self.assertRaisesRegex(MeasureError, "loop_30.dat: loop gain already below"):
            loop.run(self.dir, 3.3)


if __name__ == "__main__":
    unittest.main()
