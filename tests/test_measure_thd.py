# ==============================================================================
# test_measure_thd.py  Harmonic distortion of the follower output
# ==============================================================================

import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import thd
from test_measure_data import write_wrdata

AMPLITUDE = 1.3


def record(frequency=1e6, periods=6, h2_dbc=-50.0, h3_dbc=-66.0, amplitude=AMPLITUDE):
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.2, 0.8, int(periods / frequency / 0.5e-9) + 100) * 1e-9
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= periods / frequency]
    t[-1] = periods / frequency

    w = 2 * math.pi * frequency
    a2 = amplitude * 10 ** (h2_dbc / 20)
    a3 = amplitude * 10 ** (h3_dbc / 20)
    vout = (1.65 + amplitude * np.sin(w * t) + a2 * np.sin(2 * w * t + 0.3)
            + a3 * np.sin(3 * w * t + 1.1) + 0.5 * np.exp(-t / 100e-9))
    return t, vout


class Distortion(unittest.TestCase):

    def test_known_harmonics(self):
        figures = thd.measure(*record(), 1e6, 4)
        expected = 20 * math.log10(math.hypot(10 ** (-50 / 20), 10 ** (-66 / 20)))
        self.assertAlmostEqual(figures["h2_dbc"], -50.0, delta=0.05)
        self.assertAlmostEqual(figures["h3_dbc"], -66.0, delta=0.05)
        self.assertAlmostEqual(figures["thd_dbc"], expected, delta=0.05)
        self.assertAlmostEqual(figures["amplitude_vpp"], 2 * AMPLITUDE, delta=1e-4)

    def test_third_dominant(self):
        figures = thd.measure(*record(h2_dbc=-72.0, h3_dbc=-55.0), 1e6, 4)
        self.assertAlmostEqual(figures["h2_dbc"], -72.0, delta=0.05)
        self.assertAlmostEqual(figures["h3_dbc"], -55.0, delta=0.05)

    def test_other_frequency_and_periods(self):
        figures = thd.measure(*record(frequency=2.5e6, periods=5), 2.5e6, 3)
        self.assertAlmostEqual(figures["h2_dbc"], -50.0, delta=0.05)
        self.assertAlmostEqual(figures["amplitude_vpp"], 2 * AMPLITUDE, delta=1e-4)

    def test_record_too_short(self):
        with self.assertRaisesRegex(MeasureError, "shorter than 4 periods"):
            thd.measure(*record(periods=3), 1e6, 4)

    def test_no_signal(self):
        t, _ = record()
        with self.assertRaisesRegex(MeasureError, "below 1 mV"):
            thd.measure(t, np.full_like(t, 1.65), 1e6, 4)

    def test_run_reads_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "thd.dat"), ["time", "vout"], record())
            figures = thd.run(folder).figures
        self.assertAlmostEqual(figures["h3_dbc"], -66.0, delta=0.05)


if __name__ == "__main__":
    unittest.main()
