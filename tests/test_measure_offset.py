# ==============================================================================
# test_measure_offset.py  Follower input offset
# ==============================================================================

import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import offset
from test_measure_data import write_wrdata


def record(offset_v, rows=2001):
    t = np.linspace(0, 20e-6, rows)
    vin = np.full_like(t, 1.65)
    vout = vin + offset_v + 0.2 * np.exp(-t / 0.5e-6)
    return t, vin, vout


class Offset(unittest.TestCase):

    def test_negative_offset(self):
        self.assertAlmostEqual(offset.offset_mv(*record(-2.5e-3)), -2.5, delta=1e-4)

    def test_positive_offset(self):
        self.assertAlmostEqual(offset.offset_mv(*record(1.2e-3)), 1.2, delta=1e-4)

    def test_uneven_steps_weighted_by_time(self):
        # Dense samples at +1 mV and sparse ones at -1 mV over equal spans
        dense = np.linspace(18e-6, 19e-6, 1001)
        sparse = np.linspace(19e-6, 20e-6, 11)[1:]
        t = np.concatenate((np.linspace(0, 18e-6, 181)[:-1], dense, sparse))
        vin = np.full_like(t, 1.65)
        vout = vin + np.where(t <= 19e-6, 1e-3, -1e-3)
        self.assertAlmostEqual(offset.offset_mv(t, vin, vout), 0.0, delta=0.1)

    def test_tail_only(self):
        t, vin, vout = record(0.0)
        vout[t < 17.9e-6] += 5e-3
        self.assertAlmostEqual(offset.offset_mv(t, vin, vout), 0.0, delta=1e-4)

    def test_too_few_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "offset.dat"), ["time", "vin", "vout"], record(1e-3, rows=99))
            with self.assertRaisesRegex(MeasureError, "99 rows, at least 100"):
                offset.run(folder, "mid", 3.3)

    def test_levels(self):
        self.assertEqual(offset.expected_level("low", 3.3), 0.3)
        self.assertEqual(offset.expected_level("mid", 3.3), 1.65)
        self.assertAlmostEqual(offset.expected_level("high", 3.6), 3.3, delta=1e-12)
        with self.assertRaisesRegex(MeasureError, "not one of"):
            offset.expected_level("top", 3.3)

    def run_at(self, vin_level, level, vdd=3.3):
        t, vin, vout = record(-1e-3)
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "offset.dat"), ["time", "vin", "vout"],
                         (t, vin - 1.65 + vin_level, vout - 1.65 + vin_level))
            return offset.run(folder, level, vdd).figures["offset_mv"]

    def test_rail_levels(self):
        self.assertAlmostEqual(self.run_at(0.3, "low"), -1.0, delta=1e-4)
        self.assertAlmostEqual(self.run_at(3.0, "high"), -1.0, delta=1e-4)
        self.assertAlmostEqual(self.run_at(3.3, "high", vdd=3.6), -1.0, delta=1e-4)

    def test_wrong_level_fails(self):
        # the mid-rail record handed to a rail row, and the two rails swapped
        for vin_level, level in ((1.65, "low"), (1.65, "high"), (3.0, "low"), (0.3, "high"), (0.3, "mid")):
            with self.subTest(vin=vin_level, level=level):
                with self.assertRaisesRegex(MeasureError, "expected"):
                    self.run_at(vin_level, level)


if __name__ == "__main__":
    unittest.main()
