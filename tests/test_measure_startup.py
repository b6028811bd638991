# ==============================================================================
# test_measure_startup.py  Start-up from supply and enable, power-down
# ==============================================================================

import math
import unittest

import numpy as np

from measure import MeasureError
from measure import startup

VDD     = 3.3
RAMP    = (0.1e-6, 1.1e-6)
DISABLE = 10e-6
ENABLE  = 15e-6
STOP    = 25e-6
EDGE    = 1e-9
PD_VOUT = 0.02
PD_IDD  = 0.4e-6


def record(tau_supply, tau_enable, enable=True, disable=True, settled_value=0.0, again=None):
    t = np.arange(0, STOP + 1e-13, 1e-9)

    # supply ramp and enable
    vdd = np.interp(t, [0, RAMP[0], RAMP[1], STOP], [0, 0, VDD, VDD])
    corners, levels = [0, RAMP[0], RAMP[1]], [0, 0, VDD]
    if disable:
        corners, levels = corners + [DISABLE, DISABLE + EDGE], levels + [VDD, 0]
        if enable:
            corners, levels = corners + [ENABLE, ENABLE + EDGE], levels + [0, VDD]
            if again:
                corners, levels = corners + [again, again + EDGE], levels + [VDD, 0]
    en = np.interp(t, corners + [STOP], levels + [levels[-1]])
    vsrc = vdd / 2

    # output and supply current, reacting right at the en crossings
    ramp_end = RAMP[0] + 0.999 * (RAMP[1] - RAMP[0])
    off, on = DISABLE + EDGE / 2, ENABLE + EDGE / 2
    vout = np.zeros_like(t)
    idd = np.full_like(t, 0.9e-3)

    running = t > ramp_end
    vout[running] = VDD / 2 * (1 - np.exp(-(t[running] - ramp_end) / tau_supply))
    if disable:
        at_off = VDD / 2 * (1 - math.exp(-(off - ramp_end) / tau_supply))
        low = t > off
        vout[low] = PD_VOUT + (at_off - PD_VOUT) * np.exp(-(t[low] - off) / 50e-9)
        idd[t > off + 100e-9] = PD_IDD
        idd[(t > off + 100e-9) & (t < 13.5e-6)] += 1e-6
    if disable and enable:
        high = t > on
        target = VDD / 2 + settled_value
        vout[high] = target + (PD_VOUT - target) * np.exp(-(t[high] - on) / tau_enable)
        idd[high] = 0.9e-3
    return t, vdd, en, vsrc, vout, idd


class Startup(unittest.TestCase):

    def check(self, tau_supply, tau_enable):
        report = startup.measure(*record(tau_supply, tau_enable))
        figures = report.figures
        supply_us = tau_supply * math.log(VDD / 2 / 1e-3) * 1e6
        enable_us = tau_enable * math.log((VDD / 2 - PD_VOUT) / 1e-3) * 1e6
        self.assertAlmostEqual(figures["startup_supply_us"], supply_us, delta=1e-3)
        self.assertAlmostEqual(figures["startup_enable_us"], enable_us, delta=1e-3)
        self.assertAlmostEqual(figures["startup_us"], max(supply_us, enable_us), delta=1e-3)
        self.assertAlmostEqual(figures["pd_current_ua"], PD_IDD * 1e6, delta=1e-6)
        self.assertAlmostEqual(figures["pd_vout_v"], PD_VOUT, delta=1e-6)
        self.assertEqual(report.warnings, [])

    def test_supply_slower(self):
        self.check(0.15e-6, 0.1e-6)

    def test_enable_slower(self):
        self.check(0.08e-6, 0.2e-6)

    def test_not_settled_after_enable(self):
        report = startup.measure(*record(0.1e-6, 0.1e-6, settled_value=5e-3))
        self.assertAlmostEqual(report.figures["startup_enable_us"], (STOP - ENABLE - EDGE / 2) * 1e6,
                               delta=1e-6)
        self.assertEqual(report.figures["startup_us"], report.figures["startup_enable_us"])
        self.assertEqual(report.warnings, ["not settled"])

    def test_enable_window_ends_at_next_disable(self):
        report = startup.measure(*record(0.1e-6, 0.1e-6, settled_value=5e-3, again=20e-6))
        self.assertAlmostEqual(report.figures["startup_enable_us"], 20 - 15.0005, delta=1e-6)

    def test_no_low_period(self):
        with self.assertRaisesRegex(MeasureError, "never low"):
            startup.measure(*record(0.1e-6, 0.1e-6, disable=False))

    def test_no_enable_edge(self):
        with self.assertRaisesRegex(MeasureError, "never rises again"):
            startup.measure(*record(0.1e-6, 0.1e-6, enable=False))


def three_edges(taus):
    # Enable edges at 6, 16 and 26 us, with the input at mid-rail, 0.2 V and
    # VDD - 0.2 V and the output held at the other end while disabled.
    t = np.arange(0, 34e-6 + 1e-13, 1e-9)
    vdd = np.interp(t, [0, RAMP[0], RAMP[1], 34e-6], [0, 0, VDD, VDD])
    corners, levels = [0, RAMP[0], RAMP[1]], [0, 0, VDD]
    for off, on in ((3e-6, 6e-6), (13e-6, 16e-6), (23e-6, 26e-6)):
        corners += [off, off + EDGE, on, on + EDGE]
        levels += [VDD, 0, 0, VDD]
    en = np.interp(t, corners + [34e-6], levels + [VDD])
    inputs = ((VDD / 2, PD_VOUT), (0.2, VDD - 0.2), (VDD - 0.2, 0.2))
    vsrc = np.full_like(t, VDD / 2)
    vout = np.full_like(t, VDD / 2)
    idd = np.full_like(t, 0.9e-3)
    vout[t < RAMP[1]] = 0
    for (off, on), (target, held), tau in zip(((3e-6, 6e-6), (13e-6, 16e-6), (23e-6, 26e-6)),
                                            inputs, taus):
        vsrc[t > off + 1e-6] = target
        vout[(t > off + EDGE / 2) & (t <= on + EDGE / 2)] = held
        idd[(t > off + 100e-9) & (t <= on + EDGE / 2)] = PD_IDD
        high = t > on + EDGE / 2
        vout[high] = target + (held - target) * np.exp(-(t[high] - on - EDGE / 2) / tau)
    return t, vdd, en, vsrc, vout, idd


class StartupFromHeldOutput(unittest.TestCase):

    def expected(self, taus):
        swings = (VDD / 2 - PD_VOUT, VDD - 0.4, VDD - 0.4)
        return [tau * math.log(swing / 1e-3) * 1e6 for tau, swing in zip(taus, swings)]

    def check(self, taus):
        figures = startup.measure(*three_edges(taus)).figures
        expected = self.expected(taus)
        for number, value in enumerate(expected, start=1):
            self.assertAlmostEqual(figures[f"startup_enable_{number}_us"], value, delta=2e-3)
        self.assertAlmostEqual(figures["startup_enable_us"], max(expected), delta=2e-3)
        self.assertAlmostEqual(figures["pd_current_ua"], PD_IDD * 1e6, delta=1e-6)

    def test_low_edge_slowest(self):
        self.check((0.05e-6, 0.2e-6, 0.1e-6))

    def test_high_edge_slowest(self):
        self.check((0.05e-6, 0.1e-6, 0.2e-6))

    def test_worst_edge_sets_startup(self):
        figures = startup.measure(*three_edges((0.05e-6, 0.1e-6, 0.3e-6))).figures
        self.assertAlmostEqual(figures["startup_us"], self.expected((0, 0, 0.3e-6))[2], delta=2e-3)


if __name__ == "__main__":
    unittest.main()
