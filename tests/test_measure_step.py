# ==============================================================================
# test_measure_step.py  Follower settling after the input steps
# ==============================================================================

import math
import unittest

import numpy as np

from measure import MeasureError
from measure import step

EDGE   = 1e-9
RISE   = 100e-9
FALL   = 1100e-9
STOP   = 2100e-9
LN1000 = math.log(1000)


def record(tau_rise, tau_fall, stop=STOP, again=None, fall_target=1.0):
    t = np.arange(0, stop + 1e-13, 0.2e-9)
    corners = [0, RISE, RISE + EDGE, FALL, FALL + EDGE]
    levels = [1.0, 1.0, 2.0, 2.0, 1.0]
    if again is not None:
        corners += [again, again + EDGE]
        levels += [1.0, 2.0]
    vsrc = np.interp(t, corners + [stop], levels + [levels[-1]])

    rise_mid, fall_mid = RISE + EDGE / 2, FALL + EDGE / 2
    vout = np.ones_like(t)
    rising = (t > rise_mid) & (t <= fall_mid)
    vout[rising] = 2 - np.exp(-(t[rising] - rise_mid) / tau_rise)
    at_fall = 2 - math.exp(-(fall_mid - rise_mid) / tau_rise)
    falling = t > fall_mid
    vout[falling] = fall_target + (at_fall - fall_target) * np.exp(-(t[falling] - fall_mid) / tau_fall)
    return t, vsrc, vout


class Step(unittest.TestCase):

    def test_exponential_settling(self):
        report = step.measure(*record(20e-9, 35e-9))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], 20 * LN1000, delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], 35 * LN1000, delta=0.05)
        self.assertEqual(report.warnings, [])

    def test_final_value_off_target(self):
        # A follower offset moves the band with the final value
        report = step.measure(*record(20e-9, 35e-9, fall_target=1.004))
        self.assertAlmostEqual(report.figures["settle_fall_ns"],
                               35 * math.log(0.996 / 1e-3), delta=0.05)

    def test_slow_drift_after_step(self):
        # 1.5 mV of drift over the segment sets the final value from the last 5 %
        t, vsrc, vout = record(20e-9, 35e-9)
        rise_mid, length = RISE + EDGE / 2, FALL - RISE - EDGE / 2
        drifting = (t > rise_mid) & (t <= FALL + EDGE / 2)
        vout[drifting] += 1.5e-3 * (t[drifting] - rise_mid) / length
        report = step.measure(t, vsrc, vout)
        self.assertAlmostEqual(report.figures["settle_rise_ns"], (0.975 - 1 / 1.5) * length * 1e9, delta=0.3)

    def test_never_settles(self):
        report = step.measure(*record(20e-9, 300e-9))
        self.assertAlmostEqual(report.figures["settle_fall_ns"], (STOP - FALL) * 1e9 - 0.5, delta=0.01)
        self.assertAlmostEqual(report.figures["settle_rise_ns"], 20 * LN1000, delta=0.05)
        self.assertEqual(report.warnings, ["not settled"])

    def test_settles_too_late_in_segment(self):
        report = step.measure(*record(125e-9, 20e-9))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], (FALL - RISE) * 1e9 - 0.5, delta=0.01)
        self.assertEqual(report.warnings, ["not settled"])

    def test_segment_ends_at_next_edge(self):
        report = step.measure(*record(20e-9, 300e-9, stop=3100e-9, again=2100e-9))
        self.assertAlmostEqual(report.figures["settle_fall_ns"], 999.5, delta=0.01)

    def test_no_falling_edge(self):
        t, vsrc, vout = record(20e-9, 35e-9)
        keep = t < 1000e-9
        with self.assertRaisesRegex(MeasureError, "never falls"):
            step.measure(t[keep], vsrc[keep], vout[keep])

    def test_no_rising_edge(self):
        t, _, vout = record(20e-9, 35e-9)
        with self.assertRaisesRegex(MeasureError, "never rises"):
            step.measure(t, np.ones_like(t), vout)


if __name__ == "__main__":
    unittest.main()
