# ==============================================================================
# test_measure_readout.py  Sampled-level error over pixel levels
# ==============================================================================

import csv
import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import readout
from test_measure_data import write_wrdata

LEVELS  = [1.65, 0.2, 3.1, 0.5, 2.8, 1.0, 2.3, 0.35, 2.95, 1.4, 1.9, 0.8, 2.6]
PLATEAU = 1e-6
EDGE    = 1e-9
STEP    = 0.5e-9
DELAY   = 200e-9


def source(levels=LEVELS, tail=PLATEAU):
    corners, values = [0.0], [levels[0]]
    for level in levels[1:]:
        corners += [corners[-1] + PLATEAU, corners[-1] + PLATEAU + EDGE]
        values += [values[-1], level]
    stop = corners[-1] + tail
    t = np.arange(0, stop + STEP / 2, STEP)
    midpoints = np.array(corners[1::2]) + EDGE / 2
    return t, np.interp(t, corners + [stop], values + [values[-1]]), midpoints


def stepped_errors(errors, levels=LEVELS):
    t, vsrc, midpoints = source(levels)
    error = np.zeros_like(t)
    for midpoint, value in zip(midpoints, errors):
        error[t >= midpoint] = value
    return t, vsrc, vsrc + error


def first_order(t, vsrc, tau):
    # Exact response to a piecewise-linear input with corners on the samples
    vout = np.empty_like(vsrc)
    vout[0] = vsrc[0]
    decay = math.exp(-STEP / tau)
    for n in range(len(t) - 1):
        lag = tau * (vsrc[n + 1] - vsrc[n]) / STEP
        vout[n + 1] = vsrc[n + 1] - lag + (vout[n] - vsrc[n] + lag) * decay
    return vout


class Readout(unittest.TestCase):

    def check_worst(self, errors, worst):
        figures, _, measured = readout.measure(*stepped_errors(errors), 12, DELAY)
        np.testing.assert_allclose(measured, errors, atol=1e-7)
        self.assertAlmostEqual(figures["error_mv"], 1e3 * abs(errors[worst]), delta=1e-4)
        self.assertEqual(figures["error_worst_edge"], worst + 1)
        self.assertAlmostEqual(figures["error_worst_level_v"], LEVELS[worst + 1], delta=1e-6)

    def test_worst_edge_early(self):
        errors = [0.3e-3, -0.5e-3, 0.8e-3, 0.1e-3, -2.7e-3, 0.4e-3,
                  0.2e-3, -0.6e-3, 0.9e-3, 2.2e-3, -0.3e-3, 0.5e-3]
        self.check_worst(errors, worst=4)

    def test_worst_edge_late(self):
        errors = [0.3e-3, -0.5e-3, 0.8e-3, 0.1e-3, 2.2e-3, 0.4e-3,
                  0.2e-3, -0.6e-3, 0.9e-3, -2.7e-3, -0.3e-3, 0.5e-3]
        self.check_worst(errors, worst=9)

    def test_first_order_follower(self):
        tau = 40e-9
        t, vsrc, _ = source()
        figures, found, errors = readout.measure(t, vsrc, first_order(t, vsrc, tau), 12, DELAY)

        # ramp of EDGE from its start, sampled DELAY after its midpoint
        shape = tau / EDGE * math.expm1(EDGE / tau) * math.exp(-(DELAY + EDGE / 2) / tau)
        steps = np.diff(LEVELS)
        np.testing.assert_allclose(errors, -steps * shape, rtol=1e-6)
        worst = int(np.argmax(np.abs(steps)))
        self.assertAlmostEqual(figures["error_mv"], 1e3 * abs(steps[worst]) * shape,
                               delta=1e-6 * figures["error_mv"])
        self.assertEqual(figures["error_worst_edge"], worst + 1)

    def test_small_step_is_no_edge(self):
        levels = LEVELS[:6] + [LEVELS[5] + 5e-3] + LEVELS[6:]
        t, vsrc, _ = source(levels)
        self.assertEqual(len(readout.edges(t, vsrc)), 12)

    def test_wrong_edge_count(self):
        t, vsrc, vout = stepped_errors([0.0] * 12)
        with self.assertRaisesRegex(MeasureError, "12 edges found, 11 expected"):
            readout.measure(t, vsrc, vout, 11, DELAY)

    def test_delay_past_next_edge(self):
        t, vsrc, vout = stepped_errors([0.0] * 12)
        with self.assertRaisesRegex(MeasureError, "edge 1: .* past the next edge"):
            readout.measure(t, vsrc, vout, 12, 1.2e-6)

    def test_delay_past_data(self):
        t, vsrc, _ = source(tail=100e-9)
        with self.assertRaisesRegex(MeasureError, "edge 12: .* past the data"):
            readout.measure(t, vsrc, vsrc, 12, DELAY)

    def test_summary_file(self):
        with tempfile.TemporaryDirectory() as folder:
            write_wrdata(os.path.join(folder, "readout.dat"), ["time", "vsrc", "vout"],
                         stepped_errors([1e-3] * 12))
            readout.run(folder)
            with open(os.path.join(folder, "readout_summary.csv")) as stream:
                rows = list(csv.reader(stream))
        self.assertEqual(rows[0], ["edge", "from_v", "to_v", "error_mv"])
        self.assertEqual(len(rows), 13)
        self.assertEqual([float(value) for value in rows[3]], [3, 3.1, 0.5, 1.0])


if __name__ == "__main__":
    unittest.main()
