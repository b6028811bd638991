# ==============================================================================
# test_measure_swing.py  Full-swing settling and bias-line kick
# ==============================================================================

import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import swing
from test_measure_data import write_wrdata

LOW, HIGH = 0.2, 3.1
START     = 500e-9
HOLD      = 500e-9
EDGE      = 1e-9
STEP      = 0.2e-9
LN1000    = math.log(1000)


def source(edges=4, tail=HOLD):
    corners, values = [0.0, START], [LOW, LOW]
    level = LOW
    for _ in range(edges):
        level = HIGH if level == LOW else LOW
        corners += [corners[-1] + EDGE, corners[-1] + HOLD]
        values += [level, level]
    corners[-1] = corners[-2] + tail
    t = np.arange(0, corners[-1] + STEP / 2, STEP)
    midpoints = np.array(corners[1:-1:2]) + EDGE / 2
    return t, np.interp(t, corners, values), midpoints


def record(taus, kicks=(0, 0, 0, 0), pkicks=(0, 0, 0, 0), edges=4, tail=HOLD):
    # Output relaxes to each level with its own time constant; the bias lines
    # jump by the given amount at each edge and decay with 20 ns.
    t, vsrc, midpoints = source(edges, tail)
    vout = np.full_like(t, LOW)
    nbias = np.full_like(t, 0.75)
    pbias = np.full_like(t, 2.6)
    level = LOW
    for k, midpoint in enumerate(midpoints):
        after = t > midpoint
        start = np.interp(midpoint, t, vout)
        target = HIGH if level == LOW else LOW
        vout[after] = target + (start - target) * np.exp(-(t[after] - midpoint) / taus[k])
        nbias[after] = 0.75 + kicks[k] * np.exp(-(t[after] - midpoint) / 20e-9)
        pbias[after] = 2.6 + pkicks[k] * np.exp(-(t[after] - midpoint) / 20e-9)
        level = target
    return t, vsrc, vout, nbias, pbias


def settle_ns(tau):
    return tau * math.log((HIGH - LOW) / 1e-3) * 1e9


class Swing(unittest.TestCase):

    def test_exponential_settling(self):
        report = swing.measure(*record([10e-9, 12e-9, 10e-9, 12e-9]))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(10e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(12e-9), delta=0.05)
        self.assertEqual(report.warnings, [])

    def test_worse_edge_of_each_direction(self):
        # slower edge first, then second, in each direction
        report = swing.measure(*record([14e-9, 9e-9, 10e-9, 16e-9]))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(14e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(16e-9), delta=0.05)

    def test_rise_and_fall_not_swapped(self):
        report = swing.measure(*record([8e-9, 15e-9, 8e-9, 15e-9]))
        self.assertLess(report.figures["settle_rise_ns"], report.figures["settle_fall_ns"])
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(8e-9), delta=0.05)

    def test_never_settles(self):
        report = swing.measure(*record([10e-9, 10e-9, 10e-9, 200e-9]))
        self.assertAlmostEqual(report.figures["settle_fall_ns"], 500.5, delta=0.01)
        self.assertEqual(report.warnings, ["not settled"])

    def test_bias_kick_largest_of_both_lines(self):
        report = swing.measure(*record([10e-9] * 4, kicks=(0.004, -0.012, 0.003, 0.002),
                                       pkicks=(0.001, 0.002, -0.007, 0.003)))
        self.assertAlmostEqual(report.figures["nbias_kick_mv"], 12, delta=0.1)
        self.assertAlmostEqual(report.figures["pbias_kick_mv"], 7, delta=0.1)
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 12, delta=0.1)

        report = swing.measure(*record([10e-9] * 4, kicks=(0.001, 0.002, 0.003, -0.002),
                                       pkicks=(0.001, 0.002, 0.009, 0.003)))
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 9, delta=0.1)

    def test_kick_from_level_before_edge(self):
        # a line that sits 50 mV off its nominal value kicks by its excursion only
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4, kicks=(0.005, 0.005, 0.005, 0.005))
        report = swing.measure(t, vsrc, vout, nbias + 0.05, pbias)
        self.assertAlmostEqual(report.figures["nbias_kick_mv"], 5, delta=0.05)

    def test_cut_off_waveform(self):
        with self.assertRaisesRegex(MeasureError, "ends .* after the last edge"):
            swing.measure(*record([10e-9] * 4, tail=200e-9))

    def test_missing_edge(self):
        with self.assertRaisesRegex(MeasureError, "2 rising and 1 falling edges found"):
            swing.measure(*record([10e-9] * 3, edges=3))

    def test_flat_input(self):
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4)
        with self.assertRaisesRegex(MeasureError, "0 rising and 0 falling"):
            swing.measure(t, np.full_like(t, LOW), vout, nbias, pbias)


class SwingFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read swing.dat"):
            swing.run(self.folder.name)

    def test_missing_column(self):
        t, vsrc, vout, nbias, _ = record([10e-9] * 4)
        write_wrdata(os.path.join(self.folder.name, "swing.dat"), ["time", "vsrc", "vout", "nbias"],
                     [t, vsrc, vout, nbias])
        with self.assertRaisesRegex(MeasureError, "no column pbias"):
            swing.run(self.folder.name)

    def test_from_file(self):
        columns = record([10e-9, 12e-9, 10e-9, 12e-9], kicks=(0.003, 0, 0, 0))
        write_wrdata(os.path.join(self.folder.name, "swing.dat"),
                     ["time", "vsrc", "vout", "nbias", "pbias"], columns)
        report = swing.run(self.folder.name)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(12e-9), delta=0.1)
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 3, delta=0.05)


if __name__ == "__main__":
    unittest.main()
