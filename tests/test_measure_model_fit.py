# ==============================================================================
# test_measure_model_fit.py  Parameter fit of the real-number model
# ==============================================================================

import math
import os
import tempfile
import unittest
from unittest import mock

import numpy as np

from measure import MeasureError
from measure import model_fit
from test_measure_step import LN1000, record

FREQUENCY = np.logspace(1, 9, 321)


def loop(gain, first, pair, q, frequency=FREQUENCY):
    x = frequency / pair
    return gain / ((1 + 1j * frequency / first) * (1 - x * x + 1j * x / q))


def sigmoid(x, centre, width):
    return 1 / (1 + np.exp((x - centre) / width))


def relaxing(tau, levels=(1.0, 2.0), share=0.75, step=2e-11, hold=300e-9, shift=0.0, slew=None):
    """Both chains of one side while the follower steps through levels, by
    forward Euler.

    The static gate is half the input, vin settles with 2 ns and vout with
    6 ns, and tau maps the gate to its time constant. Every edge kicks both
    gates by shift, which decays with 100 ns. A gate further than 0.4 V from
    its static level moves at most at slew (V/s).
    """
    t = np.arange(0, hold * len(levels), step)
    vin = np.full_like(t, levels[0])
    vout = np.full_like(t, levels[0])
    common = np.zeros_like(t)
    for k in range(1, len(levels)):
        after = t >= k * hold
        elapsed = t[after] - k * hold
        vin[after] = levels[k] + (levels[k - 1] - levels[k]) * np.exp(-elapsed / 2e-9)
        vout[after] = levels[k] + (levels[k - 1] - levels[k]) * np.exp(-elapsed / 6e-9)
        common[after] = shift * np.exp(-elapsed / 100e-9)
    gates = []
    for v in (vin, vout):
        gate = np.empty_like(t)
        gate[0] = v[0] / 2
        for i in range(1, len(t)):
            g = gate[i - 1]
            relax = (v[i - 1] / 2 - g) / tau(g)
            if slew is not None and abs(v[i - 1] / 2 - g) > 0.4:
                relax = math.copysign(min(abs(relax), slew), relax)
            gate[i] = g + share * (v[i] - v[i - 1]) + relax * step
        gates.append(gate + common)
    static = np.array([0.0, 3.3])
    return (t[::10], vin[::10], vout[::10], gates[0][::10], gates[1][::10], static, static / 2,
            np.array([-1.0, 3.0]), np.full(2, share))


def scalars():
    return {name: 1.0 + k for k, name in enumerate(model_fit.SCALARS)}


def tables():
    return {"gm": [(0.2, 7e-4), (1.0, 3e-4), (3.1, 7e-4)],
            "aux": [(0.2, 3.8e-4, 0.0), (3.1, 0.0, 3.7e-4)],
            "pair": [(0.2, 1.6e8, 0.7), (1.5, 1.5e8, 1.1), (3.1, 1.5e8, 0.9)],
            "tail": [(0.0, 0.0, 1.25e-4), (3.3, 1.28e-4, 0.0)],
            "static": [(0.0, 2.0, 0.15), (3.3, 3.13, 1.3)],
            "chain_p": [(2.0, 1.5e-8, 0.8), (3.1, 7e-9, 0.6)],
            "chain_n": [(0.15, 7e-9, 0.7), (1.3, 1.3e-8, 0.8)],
            "input": [(-1.0, 2.6e-13), (0.0, 4.6e-13), (1.0, 5.3e-13)],
            "boost": [(-2.3, -1e-3), (0.0, 0.0), (2.3, 1.2e-3)],
            "charge": [(-1.7, 6.6e-13), (-0.9, 4.9e-13), (0.9, 4.0e-13), (1.7, 5.9e-13)]}


OFF = [(-2.5, 0.0), (2.5, 0.0)]


def dead_zone(drive):
    # 400 uA/V beyond 1 V either way, the sign of the drive
    return np.sign(drive) * 400e-6 * np.maximum(np.abs(drive) - 1.0, 0.0)


def dead_zone_rows():
    drive = np.linspace(-2.5, 2.5, 501)
    return list(zip(drive, dead_zone(drive)))


# Mean of dead_zone over a ramp of inp - out from 0.89 V to 1.81 V, the window
# from 30 % to 70 % of a step from 0.5 V to 2.8 V against an input at 3.0 V
# (or the mirror image): 400 uA/V * 0.81^2 / 2 / 0.92.
DEAD_ZONE_MEAN = 400e-6 * 0.81 ** 2 / 2 / 0.92


class OpenLoop(unittest.TestCase):

    def test_dominant_pole_recovered(self):
        gain, first = model_fit.dominant(FREQUENCY, loop(30000, 1.5e3, 150e6, 1.1))
        self.assertAlmostEqual(gain, 30000, delta=30)
        self.assertAlmostEqual(first / 1.5e3, 1, delta=0.02)

    def test_pole_pair_recovered(self):
        for q in (0.6, 1.4):
            response = loop(30000, 1.5e3, 150e6, q)
            gain, first = model_fit.dominant(FREQUENCY, response)
            pair, found = model_fit.pole_pair(FREQUENCY, response, gain, first)
            self.assertAlmostEqual(pair / 150e6, 1, delta=0.01, msg=f"Q {q}")
            self.assertAlmostEqual(found / q, 1, delta=0.01, msg=f"Q {q}")

    def test_pole_pair_of_two_real_poles(self):
        # 120 MHz and 480 MHz make a pair at 240 MHz with Q 0.4
        response = 30000 / ((1 + 1j * FREQUENCY / 1.5e3) * (1 + 1j * FREQUENCY / 120e6)
                            * (1 + 1j * FREQUENCY / 480e6))
        gain, first = model_fit.dominant(FREQUENCY, response)
        pair, q = model_fit.pole_pair(FREQUENCY, response, gain, first)
        self.assertAlmostEqual(pair / 240e6, 1, delta=0.02)
        self.assertAlmostEqual(q / 0.4, 1, delta=0.02)

    def test_first_order_lag_held_at_the_floor(self):
        # one real pole at 60 MHz: no curvature, so Q sits at the floor with the same lag
        response = 30000 / ((1 + 1j * FREQUENCY / 1.5e3) * (1 + 1j * FREQUENCY / 60e6))
        gain, first = model_fit.dominant(FREQUENCY, response)
        pair, q = model_fit.pole_pair(FREQUENCY, response, gain, first)
        self.assertEqual(q, model_fit.Q_FLOOR)
        self.assertAlmostEqual(q * pair / 60e6, 1, delta=0.02)

    def test_far_second_pole_held_at_the_floor(self):
        # 60 MHz and 2 GHz give Q 0.17, below the floor; the near pole is kept
        response = 30000 / ((1 + 1j * FREQUENCY / 1.5e3) * (1 + 1j * FREQUENCY / 60e6)
                            * (1 + 1j * FREQUENCY / 2e9))
        gain, first = model_fit.dominant(FREQUENCY, response)
        pair, q = model_fit.pole_pair(FREQUENCY, response, gain, first)
        self.assertEqual(q, model_fit.Q_FLOOR)
        self.assertAlmostEqual(q * pair / (1 / (1 / 60e6 + 1 / 2e9)), 1, delta=0.03)

    def test_growing_pair_fails(self):
        x = FREQUENCY / 150e6
        response = 30000 / ((1 + 1j * FREQUENCY / 1.5e3) * (1 - x * x - 1j * x / 1.1))
        with self.assertRaisesRegex(MeasureError, "does not fit a damped pole pair"):
            model_fit.pole_pair(FREQUENCY, response, 30000, 1.5e3)

    def test_pole_pair_needs_the_crossover(self):
        low = FREQUENCY[FREQUENCY < 1e5]
        with self.assertRaisesRegex(MeasureError, "at least 3 needed"):
            model_fit.pole_pair(low, loop(30000, 1.5e3, 150e6, 1.1, low), 30000, 1.5e3)

    def test_garbled_loop_gain(self):
        response = loop(30000, 1.5e3, 150e6, 1.1)
        response[50] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.dominant(FREQUENCY, response)
        with self.assertRaisesRegex(MeasureError, "not above 1"):
            model_fit.dominant(FREQUENCY, loop(0.5, 1.5e3, 150e6, 1.1))

    def test_miller_capacitance(self):
        # 0.7 mS into 2 pF makes 55.7 MHz of gain-bandwidth
        gbw = 0.7e-3 / (2 * math.pi * 2e-12)
        self.assertAlmostEqual(model_fit.miller(0.7e-3, 1e4, gbw / 1e4) * 1e12, 2.0, delta=1e-9)


class ShiftChain(unittest.TestCase):

    def test_share_and_time_constant(self):
        slope, share, tau, frequency = 0.3, 0.75, 8e-9, 10e6
        x = 2 * math.pi * frequency * tau
        response = (slope + 1j * x * share) / (1 + 1j * x)
        found_share, found_tau = model_fit.chain(slope, response, frequency)
        self.assertAlmostEqual(found_share, share, delta=1e-9)
        self.assertAlmostEqual(found_tau / tau, 1, delta=1e-9)

    def test_flat_phasor_gives_no_fit(self):
        # slope equal to share: the gate follows at every frequency
        self.assertIsNone(model_fit.chain(0.8, 0.8 + 0.001j, 10e6))

    def test_lone_outlier_removed(self):
        values = np.array([10.0, 11.0, 12.0, 4.0, 14.0, 15.0, 16.0])
        np.testing.assert_allclose(model_fit.running_median(values), [10, 10, 11, 12, 14, 15, 16])

    def test_table_rises_with_gate(self):
        vin = np.linspace(0.2, 3.1, 30)
        gate = np.minimum(vin + 1.9, 3.13)
        x = 2 * math.pi * 10e6 * 8e-9
        response = np.full(30, (0.5 + 1j * x * 0.7) / (1 + 1j * x))
        rows = model_fit.chain_table(vin, gate, np.full(30, 0.5), response, 10e6, np.full(30, 0.7))
        gates = [row[0] for row in rows]
        self.assertTrue(all(b > a for a, b in zip(gates, gates[1:])))
        self.assertAlmostEqual(gates[-1], 3.13, delta=0.11)
        self.assertLess(len(rows), 30)

    def test_table_takes_the_fast_share(self):
        # Near the knee the slope lies close to the share, and the fit of the
        # phasor is left to its neighbours; the share is read at high frequency.
        vin = np.linspace(0.2, 3.1, 30)
        slope = np.where(vin > 2.0, 0.5, 0.7)
        x = 2 * math.pi * 10e6 * 8e-9
        response = (slope + 1j * x * 0.7) / (1 + 1j * x)
        fast = np.linspace(0.3, 0.7, 30)
        rows = model_fit.chain_table(vin, vin / 2, slope, response, 10e6, fast)
        np.testing.assert_allclose([row[2] for row in rows], fast)
        np.testing.assert_allclose([row[1] for row in rows], 8e-9, rtol=1e-6)

    def test_table_refuses_a_garbled_share(self):
        vin = np.linspace(0.2, 3.1, 30)
        x = 2 * math.pi * 10e6 * 8e-9
        response = np.full(30, (0.5 + 1j * x * 0.7) / (1 + 1j * x))
        for fast in (np.full(29, 0.7), np.where(vin > 1, np.nan, 0.7), np.full(30, -0.1), np.full(30, 1.5)):
            with self.assertRaisesRegex(MeasureError, "shift chain share"):
                model_fit.chain_table(vin, vin / 2, np.full(30, 0.5), response, 10e6, fast)

    def test_relaxation_constant(self):
        for levels in ((1.0, 2.0, 1.0), (2.0, 1.0, 2.0)):
            points = model_fit.relaxation(*relaxing(lambda g: 20e-9, levels))
            self.assertEqual([round(level, 2) for level, _ in points], sorted({levels[1] / 2, levels[2] / 2}))
            for level, tau in points:
                self.assertAlmostEqual(tau / 20e-9, 1, delta=0.03, msg=f"level {level:.3f} V")

    def test_relaxation_at_each_level(self):
        def tau(g):
            return 14e-9 + 4e-9 * g
        points = model_fit.relaxation(*relaxing(tau, (1.0, 2.0, 1.0, 2.6, 1.4, 3.0)))
        self.assertEqual([round(level, 2) for level, _ in points], [0.5, 0.7, 1.0, 1.3, 1.5])
        for level, value in points:
            self.assertAlmostEqual(value / tau(level), 1, delta=0.03, msg=f"level {level:.3f} V")

    def test_relaxation_ignores_a_common_shift(self):
        # the kicked lines move both gates by 80 mV, more than the lag of either
        points = model_fit.relaxation(*relaxing(lambda g: 20e-9, (1.0, 2.0, 1.0), shift=0.08))
        for level, tau in points:
            self.assertAlmostEqual(tau / 20e-9, 1, delta=0.03, msg=f"level {level:.3f} V")

    def test_relaxation_leaves_out_the_far_gate(self):
        # Both inputs hold still at two levels while the b-side gate returns
        # from 0.9 V above its static level, at 2 mV/ns down to 0.5 V and then
        # with 20 ns. Only the reach keeps the slewing samples out.
        t = np.arange(0, 800e-9, 0.1e-9)
        level = np.where(t < 400e-9, 2.0, 2.4)
        elapsed = np.where(t < 400e-9, t, t - 400e-9)
        slewing = elapsed < 200e-9
        offset = np.where(slewing, 0.9 - 2e6 * elapsed, 0.5 * np.exp(-(elapsed - 200e-9) / 20e-9))
        static, share = np.array([0.0, 3.3]), np.full(2, 0.75)
        record = (t, level, level, level / 2 + offset, level / 2, static, static / 2, np.array([-1.0, 3.0]), share)
        for _, tau in model_fit.relaxation(*record):
            self.assertAlmostEqual(tau / 20e-9, 1, delta=0.03)
        with mock.patch.object(model_fit, "RELAX_REACH", 10.0):
            for _, tau in model_fit.relaxation(*record):
                self.assertGreater(tau / 20e-9, 2)

    def test_relaxation_needs_a_relaxing_gate(self):
        t, vin, vout, gate_b, gate_a, static, static_gate, share_gate, share = relaxing(lambda g: 20e-9)
        with self.assertRaisesRegex(MeasureError, "never relax"):
            model_fit.relaxation(t, vin, vout, vin / 2, vout / 2, static, static_gate, share_gate, share)

    def test_relaxation_garbled(self):
        t, vin, vout, gate_b, gate_a, static, static_gate, share_gate, share = relaxing(lambda g: 20e-9)
        broken = gate_a.copy()
        broken[40] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.relaxation(t, vin, vout, gate_b, broken, static, static_gate, share_gate, share)
        with self.assertRaisesRegex(MeasureError, "time does not increase"):
            model_fit.relaxation(t[::-1], vin, vout, gate_b, gate_a, static, static_gate, share_gate, share)
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.relaxation(t, vin, vout[:-1], gate_b, gate_a, static, static_gate, share_gate, share)

    def test_relaxed_chain(self):
        rows = [(0.2, 5e-9, 0.7), (0.6, 15e-9, 0.8), (1.0, 15e-9, 0.8)]
        points = [(0.1, 3e-9), (0.5, 20e-9)]
        expected = [(0.1, 3e-9, 0.7), (0.2, 7.25e-9, 0.7), (0.6, 15e-9, 0.8), (1.0, 15e-9, 0.8)]
        for order in (1, -1):
            merged = model_fit.relaxed_chain(rows[::order], points[::order])
            self.assertEqual(len(merged), len(expected))
            for found, wanted in zip(merged, expected):
                np.testing.assert_allclose(found, wanted, rtol=1e-9)

    def test_relaxed_chain_refuses_a_negative_time_constant(self):
        with self.assertRaisesRegex(MeasureError, "not positive"):
            model_fit.relaxed_chain([(0.2, 5e-9, 0.7), (0.6, 15e-9, 0.8)], [(0.1, -3e-9), (0.5, 20e-9)])

class InputPin(unittest.TestCase):

    def test_input_table_sorted(self):
        drive = np.array([-1.0, -0.5, 0.0, 0.5, 1.0])
        capacitance = np.array([2.6, 2.7, 4.6, 5.0, 5.3]) * 1e-13
        for order in (1, -1):
            rows = model_fit.input_table(drive[::order], capacitance[::order])
            np.testing.assert_allclose([row[0] for row in rows], drive)
            np.testing.assert_allclose([row[1] for row in rows], capacitance)

    def test_input_table_must_span_balance(self):
        with self.assertRaisesRegex(MeasureError, "does not span balance"):
            model_fit.input_table([0.1, 0.5, 1.0], [4e-13, 5e-13, 5.3e-13])

    def test_input_table_refuses_garbled_rows(self):
        with self.assertRaisesRegex(MeasureError, "not positive"):
            model_fit.input_table([-1.0, 0.0, 1.0], [2.6e-13, -4.6e-13, 5.3e-13])
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.input_table([-1.0, 0.0, 1.0], [2.6e-13, np.nan, 5.3e-13])
        with self.assertRaisesRegex(MeasureError, "appears twice"):
            model_fit.input_table([-1.0, 0.0, 0.0, 1.0], [2.6e-13, 4.6e-13, 4.6e-13, 5.3e-13])
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.input_table([-1.0, 0.0, 1.0], [2.6e-13, 4.6e-13])


class AuxiliaryGm(unittest.TestCase):

    def sweep(self, slope=0.9):
        # main pair drifting by 10 uS/V, auxiliary P pair of 300 uS that turns off near 0.7 V
        vcm = np.linspace(0.2, 3.1, 117)
        auxiliary = 300e-6 * sigmoid(vcm, 0.7, 0.05)
        port = 320e-6 + 10e-6 * vcm + auxiliary
        return vcm, port, np.full(len(vcm), slope), auxiliary

    def test_gate_gm_on_the_low_end(self):
        vcm, port, slope, auxiliary = self.sweep()
        gate = model_fit.auxiliary_gm(vcm, port, slope, 3.3, True)
        for level in (0.3, 0.6, 0.7):
            i = np.argmin(np.abs(vcm - level))
            self.assertAlmostEqual(gate[i] / (auxiliary[i] / 0.9), 1, delta=0.02, msg=f"{level} V")
        self.assertTrue(np.all(gate[vcm > 1.2] == 0))

    def test_gate_gm_follows_the_chain_slope(self):
        vcm, port, _, _ = self.sweep()
        steep = model_fit.auxiliary_gm(vcm, port, np.full(len(vcm), 0.9), 3.3, True)
        shallow = model_fit.auxiliary_gm(vcm, port, np.full(len(vcm), 0.45), 3.3, True)
        np.testing.assert_allclose(shallow, 2 * steep, rtol=1e-9)

    def test_gate_gm_on_the_high_end(self):
        vcm, port, slope, auxiliary = self.sweep()
        mirrored = 3.3 - vcm[::-1]
        gate = model_fit.auxiliary_gm(mirrored, port[::-1], slope, 3.3, False)
        i = np.argmin(np.abs(mirrored - 3.0))
        self.assertAlmostEqual(gate[i] / (auxiliary[::-1][i] / 0.9), 1, delta=0.02)
        self.assertTrue(np.all(gate[mirrored < 2.1] == 0))

    def test_clipped_chain_refused(self):
        vcm, port, slope, _ = self.sweep()
        slope[vcm < 0.5] = 0.1
        with self.assertRaisesRegex(MeasureError, "slope falls below"):
            model_fit.auxiliary_gm(vcm, port, slope, 3.3, True)

    def test_garbled_sweep(self):
        vcm, port, slope, _ = self.sweep()
        broken = port.copy()
        broken[10] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.auxiliary_gm(vcm, broken, slope, 3.3, True)
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.auxiliary_gm(vcm, port[:-1], slope, 3.3, True)
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            model_fit.auxiliary_gm(vcm[::-1], port, slope, 3.3, True)


class LargeSignal(unittest.TestCase):

    def test_slew_each_way(self):
        t = np.linspace(0, 200e-9, 20001)
        rise = np.clip(0.5 + 100e6 * (t - 10e-9), 0.5, 2.8)
        fall = np.clip(2.8 - 50e6 * (t - 10e-9), 0.5, 2.8)
        self.assertAlmostEqual(model_fit.slew(t, rise, 0, 200e-9, 0.5, 2.8) / 100e6, 1, delta=0.01)
        self.assertAlmostEqual(model_fit.slew(t, fall, 0, 200e-9, 2.8, 0.5) / 50e6, 1, delta=0.01)

    def ramp(self, rate, stop=2.8):
        t = np.linspace(0, 100e-9, 50001)
        vout = np.clip(0.5 + rate * (t - 5e-9), 0.5, stop)
        return t, np.full(len(t), 3.0), vout

    def test_tail_capacitance(self):
        # N pairs at 3.0 V carry 90.77 uA, P pairs average 34.16 uA over 1.19 V to 2.11 V
        level = np.array([0.0, 1.0, 2.0, 3.3])
        tail_n = np.array([0.0, 20e-6, 60e-6, 100e-6])
        tail_p = np.array([100e-6, 60e-6, 20e-6, 0.0])
        current = 60e-6 + 40e-6 / 1.3 + (36.2e-6 * 0.81 + (20e-6 - 20e-6 / 1.3 * 0.055) * 0.11) / 0.92
        t, vin, vout = self.ramp(current / 2.2e-12)
        found = model_fit.tail_capacitance(t, vin, vout, level, tail_n, tail_p, OFF, 2e-12, 0, 100e-9, 0.5, 2.8)
        self.assertAlmostEqual(found / 0.2e-12, 1, delta=0.01)

    def boosted(self, rate, rising):
        """Ramp with an input 0.2 V beyond its far end, sampled 20 times more
        densely while inp - out lies inside the dead zone, as the simulator
        does once the boost turns off."""
        start = 5e-9
        calm = start + 1.5 / rate
        t = np.unique(np.concatenate([np.linspace(0, 100e-9, 5001), np.linspace(calm, calm + 0.8 / rate, 20001)]))
        ramp = np.clip(rate * (t - start), 0, 2.3)
        if rising:
            return t, np.full(len(t), 3.0), 0.5 + ramp
        return t, np.full(len(t), 0.3), 2.8 - ramp

    def test_tail_capacitance_with_the_boost(self):
        level = np.array([0.0, 3.3])
        tail = np.array([50e-6, 50e-6])
        t, vin, vout = self.boosted((100e-6 + DEAD_ZONE_MEAN) / 2.2e-12, True)
        found = model_fit.tail_capacitance(t, vin, vout, level, tail, tail, dead_zone_rows(), 2e-12,
                                           0, 100e-9, 0.5, 2.8)
        self.assertAlmostEqual(found / 0.2e-12, 1, delta=0.01)

    def test_tail_capacitance_refuses_a_boost_against_the_step(self):
        level = np.array([0.0, 3.3])
        tail = np.array([50e-6, 50e-6])
        t, vin, vout = self.boosted((100e-6 + DEAD_ZONE_MEAN) / 2.2e-12, True)
        against = [(x, -i) for x, i in dead_zone_rows()]
        with self.assertRaisesRegex(MeasureError, "not positive"):
            model_fit.tail_capacitance(t, vin, vout, level, tail, tail, against, 2e-12, 0, 100e-9, 0.5, 2.8)

    def test_tail_capacitance_refuses_a_fast_ramp(self):
        level = np.array([0.0, 3.3])
        tail = np.array([60e-6, 60e-6])
        t, vin, vout = self.ramp(120e-6 / 1.8e-12)
        with self.assertRaisesRegex(MeasureError, "not positive"):
            model_fit.tail_capacitance(t, vin, vout, level, tail, tail, OFF, 2e-12, 0, 100e-9, 0.5, 2.8)

    def test_tail_capacitance_needs_the_step(self):
        level = np.array([0.0, 3.3])
        tail = np.array([60e-6, 60e-6])
        t, vin, vout = self.ramp(50e6, stop=1.0)
        with self.assertRaisesRegex(MeasureError, "never crosses"):
            model_fit.tail_capacitance(t, vin, vout, level, tail, tail, OFF, 2e-12, 0, 100e-9, 0.5, 2.8)

    def test_tail_capacitance_refuses_a_garbled_boost_table(self):
        level = np.array([0.0, 3.3])
        tail = np.array([60e-6, 60e-6])
        t, vin, vout = self.ramp(50e6)
        with self.assertRaisesRegex(MeasureError, "boost table does not increase"):
            model_fit.tail_capacitance(t, vin, vout, level, tail, tail, OFF[::-1], 2e-12, 0, 100e-9, 0.5, 2.8)

    def test_fold_limit_without_the_boost(self):
        t, vin, vout = self.boosted(60e6, False)
        found = model_fit.fold_limit(t, vin, vout, OFF, 2e-12, 0, 100e-9, 2.8, 0.5)
        self.assertAlmostEqual(found / 120e-6, 1, delta=0.01)

    def test_fold_limit_less_the_boost(self):
        t, vin, vout = self.boosted((130e-6 + DEAD_ZONE_MEAN) / 2e-12, False)
        found = model_fit.fold_limit(t, vin, vout, dead_zone_rows(), 2e-12, 0, 100e-9, 2.8, 0.5)
        self.assertAlmostEqual(found / 130e-6, 1, delta=0.01)

    def test_fold_limit_reads_the_falling_side(self):
        # a boost on the rising side only leaves the fall to the fold current
        rows = [(x, max(i, 0.0)) for x, i in dead_zone_rows()]
        t, vin, vout = self.boosted(65e6, False)
        found = model_fit.fold_limit(t, vin, vout, rows, 2e-12, 0, 100e-9, 2.8, 0.5)
        self.assertAlmostEqual(found / 130e-6, 1, delta=0.01)

    def test_fold_limit_refuses_a_boost_beyond_the_ramp(self):
        t, vin, vout = self.boosted(0.5 * DEAD_ZONE_MEAN / 2e-12, False)
        with self.assertRaisesRegex(MeasureError, "fold limit .* is not positive"):
            model_fit.fold_limit(t, vin, vout, dead_zone_rows(), 2e-12, 0, 100e-9, 2.8, 0.5)

    def test_fold_limit_needs_a_falling_step(self):
        t, vin, vout = self.boosted(60e6, True)
        with self.assertRaisesRegex(MeasureError, "does not fall"):
            model_fit.fold_limit(t, vin, vout, OFF, 2e-12, 0, 100e-9, 0.5, 2.8)
        with self.assertRaisesRegex(MeasureError, "crosses its levels out of order"):
            model_fit.fold_limit(t, vin, vout, OFF, 2e-12, 0, 100e-9, 2.8, 0.5)

    def test_range_gaps(self):
        level = np.linspace(0, 3.3, 331)
        values = np.where((level > 0.3) & (level < 3.1), 120e-6, 50e-6)
        low, high = model_fit.range_gaps(level[::-1], values[::-1], 3.3)
        self.assertAlmostEqual(low, 0.31, delta=1e-9)
        self.assertAlmostEqual(high, 0.21, delta=1e-9)

    def test_swing_gaps(self):
        self.assertEqual(model_fit.swing_gaps(np.array([0.05, 1.0, 3.2]), 3.3), (0.05, 3.3 - 3.2))


class SlewBoost(unittest.TestCase):

    def test_table_in_either_order(self):
        drive = np.linspace(-2.3, 2.3, 231)
        current = dead_zone(drive)
        rising = model_fit.boost_table(drive, current)
        falling = model_fit.boost_table(drive[::-1], current[::-1])
        self.assertEqual(rising, falling)
        self.assertEqual(len(rising), 231)
        self.assertAlmostEqual(rising[-1][1], 520e-6, delta=1e-12)
        self.assertAlmostEqual(rising[0][1], -520e-6, delta=1e-12)

    def test_table_must_be_monotonic(self):
        drive = np.array([-1.0, 0.0, 2.0, 1.0])
        with self.assertRaisesRegex(MeasureError, "not monotonic"):
            model_fit.boost_table(drive, dead_zone(drive))
        with self.assertRaisesRegex(MeasureError, "not monotonic"):
            model_fit.boost_table([-1.0, 0.0, 0.0, 1.0], [0.0, 0.0, 0.0, 0.0])

    def test_table_must_span_balance(self):
        drive = np.linspace(0.1, 2.3, 111)
        with self.assertRaisesRegex(MeasureError, "does not span balance"):
            model_fit.boost_table(drive, dead_zone(drive))
        with self.assertRaisesRegex(MeasureError, "does not span balance"):
            model_fit.boost_table(-drive, dead_zone(-drive))

    def test_boost_on_at_balance_fails(self):
        drive = np.linspace(-2.3, 2.3, 231)
        with self.assertRaisesRegex(MeasureError, "at balance"):
            model_fit.boost_table(drive, dead_zone(drive) + 0.5e-6)
        with self.assertRaisesRegex(MeasureError, "at balance"):
            model_fit.boost_table(drive, dead_zone(drive) - 0.5e-6)
        model_fit.boost_table(drive, dead_zone(drive) + 0.05e-6)

    def test_boost_against_the_drive_fails(self):
        drive = np.linspace(-2.3, 2.3, 231)
        with self.assertRaisesRegex(MeasureError, "opposes the drive"):
            model_fit.boost_table(drive, -dead_zone(drive))
        with self.assertRaisesRegex(MeasureError, "at -2.3 V opposes"):
            model_fit.boost_table(drive, np.abs(dead_zone(drive)))

    def test_garbled_sweep(self):
        drive = np.linspace(-2.3, 2.3, 231)
        current = dead_zone(drive)
        broken = current.copy()
        broken[5] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.boost_table(drive, broken)
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.boost_table(drive, current[:-1])
        with self.assertRaisesRegex(MeasureError, "fewer than 2"):
            model_fit.boost_table([0.5], [0.0])


def boost_steps(delays, finals, jumps=(1.7, -1.7), hold=40e-9, rise=0.5e-9, step=0.02e-9):
    # drive steps from balance to each jump; the current stays at zero for
    # the delay of each step and then rises linearly over rise
    t = np.arange(0, len(jumps) * hold + 20e-9, step)
    drive = np.zeros_like(t)
    current = np.zeros_like(t)
    for k, (delay, final, jump) in enumerate(zip(delays, finals, jumps)):
        begin = 10e-9 + k * hold
        inside = (t >= begin) & (t < begin + hold - 10e-9)
        drive[inside] = jump
        ramp = np.clip((t[inside] - begin - delay) / rise, 0.0, 1.0)
        current[inside] = final * ramp
    return t, drive, current


class BoostCharge(unittest.TestCase):

    def charge(self, delay, final):
        # the onset point lies BOOST_ONSET of the rise after the delay
        return (delay + model_fit.BOOST_ONSET * 0.5e-9) * abs(final)

    def test_known_charge(self):
        t, drive, current = boost_steps((2e-9, 3e-9), (600e-6, -400e-6))
        rows = model_fit.boost_charge(t, drive, current)
        self.assertEqual([row[0] for row in rows], [-1.7, 1.7])
        for (_, found), expected in zip(rows, (self.charge(3e-9, -400e-6), self.charge(2e-9, 600e-6))):
            self.assertAlmostEqual(found, expected, delta=0.01 * expected)

    def test_row_for_every_height(self):
        jumps = (0.9, -0.9, 1.7, -1.7)
        t, drive, current = boost_steps((5e-9, 8e-9, 1e-9, 2e-9), (150e-6, -120e-6, 700e-6, -600e-6), jumps)
        rows = model_fit.boost_charge(t, drive, current)
        self.assertEqual([row[0] for row in rows], [-1.7, -0.9, 0.9, 1.7])
        expected = [self.charge(2e-9, 600e-6), self.charge(8e-9, 120e-6),
                    self.charge(5e-9, 150e-6), self.charge(1e-9, 700e-6)]
        # one sample of 20 ps at the start of a step is 1 % of the shortest delay
        for (_, found), charge in zip(rows, expected):
            self.assertAlmostEqual(found, charge, delta=0.02 * charge)

    def test_step_below_threshold_gives_no_row(self):
        jumps = (0.5, -0.5, 1.7, -1.7)
        t, drive, current = boost_steps((2e-9, 2e-9, 1e-9, 2e-9), (0.0, 0.0, 700e-6, -600e-6), jumps)
        rows = model_fit.boost_charge(t, drive, current)
        self.assertEqual([row[0] for row in rows], [-1.7, 1.7])

    def test_steps_in_either_order(self):
        t, drive, current = boost_steps((1e-9, 4e-9), (300e-6, -800e-6))
        first = model_fit.boost_charge(t, drive, current)
        t, drive, current = boost_steps((4e-9, 1e-9), (800e-6, -300e-6))
        second = model_fit.boost_charge(t, -drive, -current)
        for (level, found), (other_level, other) in zip(first, second):
            self.assertEqual(level, other_level)
            self.assertAlmostEqual(found, other, delta=0.01 * found)

    def test_current_against_the_drive_fails(self):
        t, drive, current = boost_steps((2e-9, 2e-9), (600e-6, 400e-6))
        with self.assertRaisesRegex(MeasureError, "does not turn on both ways"):
            model_fit.boost_charge(t, drive, current)

    def test_one_way_fails(self):
        t, drive, current = boost_steps((2e-9, 2e-9), (600e-6, -400e-6))
        with self.assertRaisesRegex(MeasureError, "both ways"):
            model_fit.boost_charge(t, np.abs(drive), np.abs(current))

    def test_garbled_record(self):
        t, drive, current = boost_steps((2e-9, 2e-9), (600e-6, -400e-6))
        broken = current.copy()
        broken[100] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.boost_charge(t, drive, broken)
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.boost_charge(t, drive, current[:-1])
        with self.assertRaisesRegex(MeasureError, "at least 2 needed"):
            model_fit.boost_charge(t, np.zeros_like(t), current)


class Settling(unittest.TestCase):

    def test_known_exponential(self):
        rise, fall = model_fit.settle_times(*record(12e-9, 18e-9))
        self.assertAlmostEqual(rise, 12 * LN1000, delta=0.05)
        self.assertAlmostEqual(fall, 18 * LN1000, delta=0.05)

    def test_never_settles(self):
        with self.assertRaisesRegex(MeasureError, "never settles"):
            model_fit.settle_times(*record(12e-9, 300e-9))

    def test_worst_error_either_order(self):
        transistor = (60.0, 70.0)
        first = {"icarus": (63.0, 70.0), "verilator": (60.0, 63.0)}
        second = {"icarus": (60.0, 63.0), "verilator": (63.0, 70.0)}
        self.assertEqual(model_fit.settle_error(first, transistor), (10.0, ("verilator", "fall")))
        self.assertEqual(model_fit.settle_error(second, transistor), (10.0, ("icarus", "fall")))

    def test_error_of_swapped_edges(self):
        worst, where = model_fit.settle_error({"icarus": (70.0, 60.0)}, (60.0, 70.0))
        self.assertAlmostEqual(worst, 100 / 6, delta=1e-9)
        self.assertEqual(where, ("icarus", "rise"))

    def test_error_below_the_transistor(self):
        self.assertAlmostEqual(model_fit.settle_error({"icarus": (30.0, 70.0)}, (60.0, 70.0))[0], 50.0)

    def test_figures(self):
        found = model_fit.figures("settle_rise_ns = 61.2\nnoise\nsettle_fall_ns = 68.0\n",
                                  ("settle_rise_ns", "settle_fall_ns"))
        self.assertEqual(found, {"settle_rise_ns": 61.2, "settle_fall_ns": 68.0})

    def test_figure_missing(self):
        with self.assertRaisesRegex(MeasureError, "no line for settle_fall_ns"):
            model_fit.figures("settle_rise_ns = 61.2\n", ("settle_rise_ns", "settle_fall_ns"))

    def test_figure_garbled(self):
        with self.assertRaisesRegex(MeasureError, "does not parse"):
            model_fit.figures("settle_rise_ns = 61.2x\n", ("settle_rise_ns",))


class ParameterFile(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "params.txt")

    def tearDown(self):
        self.folder.cleanup()

    def test_round_trip(self):
        model_fit.write_params(self.path, scalars(), tables(), "a test")
        with open(self.path) as stream:
            self.assertEqual(stream.readline(), "# generated by a test; do not edit\n")
        read, rows = model_fit.read_params(self.path)
        self.assertEqual(read, scalars())
        self.assertEqual(rows["gm"][1], [1.0, 3e-4])
        self.assertEqual(len(rows["static"]), 2)

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            model_fit.read_params(self.path)

    def test_missing_parameter(self):
        model_fit.write_params(self.path, scalars(), tables(), "a test")
        with open(self.path) as stream:
            lines = [line for line in stream if not line.startswith("fold_limit")]
        with open(self.path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaisesRegex(MeasureError, "no value for fold_limit"):
            model_fit.read_params(self.path)

    def test_garbled_value(self):
        model_fit.write_params(self.path, scalars(), tables(), "a test")
        with open(self.path) as stream:
            text = stream.read().replace("c_miller      4", "c_miller      4x")
        with open(self.path, "w") as stream:
            stream.write(text)
        with self.assertRaisesRegex(MeasureError, "does not parse"):
            model_fit.read_params(self.path)

    def test_table_out_of_order(self):
        rows = tables()
        rows["gm"] = [(1.0, 3e-4), (0.2, 7e-4)]
        model_fit.write_params(self.path, scalars(), rows, "a test")
        with self.assertRaisesRegex(MeasureError, "table gm does not increase"):
            model_fit.read_params(self.path)

    def test_unwritten_parameter(self):
        values = scalars()
        del values["offset"]
        with self.assertRaisesRegex(MeasureError, "no value for offset"):
            model_fit.write_params(self.path, values, tables(), "a test")


if __name__ == "__main__":
    unittest.main()
