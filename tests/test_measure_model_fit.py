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


def two_pole(gain, first, second, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def relaxing(tau, start, stop, share=0.75, step=2e-11, span=300e-9):
    """Chain gate after an input step, from the chain equation by forward Euler.

    The static gate is half the input, and tau maps the gate to its time constant.
    """
    t = np.arange(0, span, step)
    vin = stop + (start - stop) * np.exp(-np.maximum(t - 10e-9, 0) / 2e-9)
    gate = np.empty_like(t)
    gate[0] = start / 2
    for i in range(1, len(t)):
        g = gate[i - 1]
        gate[i] = g + share * (vin[i] - vin[i - 1]) + (vin[i - 1] / 2 - g) / tau(g) * step
    static = np.array([0.0, 3.3])
    return t[::10], vin[::10], gate[::10], static, static / 2, np.array([-1.0, 3.0]), np.full(2, share)


def scalars():
    return {name: 1.0 + k for k, name in enumerate(model_fit.SCALARS)}


def tables():
    return {"gm": [(0.2, 7e-4), (1.0, 3e-4), (3.1, 7e-4)],
            "static": [(0.0, 2.0, 0.15), (3.3, 3.13, 1.3)],
            "chain_p": [(2.0, 1.5e-8, 0.8), (3.1, 7e-9, 0.6)],
            "chain_n": [(0.15, 7e-9, 0.7), (1.3, 1.3e-8, 0.8)]}


class OpenLoop(unittest.TestCase):

    def test_poles_recovered(self):
        gain, first, second = model_fit.two_pole(FREQUENCY, two_pole(30000, 1.5e3, 120e6))
        self.assertAlmostEqual(gain, 30000, delta=30)
        self.assertAlmostEqual(first / 1.5e3, 1, delta=0.02)
        self.assertAlmostEqual(second / 120e6, 1, delta=0.02)

    def test_second_pole_near_crossover(self):
        # a 45 MHz crossover with a second pole at 60 MHz, about 53 deg of margin
        _, first, second = model_fit.two_pole(FREQUENCY, two_pole(3000, 20e3, 60e6))
        self.assertAlmostEqual(first / 20e3, 1, delta=0.02)
        self.assertAlmostEqual(second / 60e6, 1, delta=0.02)

    def test_crossover_of_two_poles(self):
        response = two_pole(30000, 1.5e3, 120e6)
        magnitude = np.abs(response)
        at = np.interp(0, -np.log10(magnitude), np.log10(FREQUENCY))
        self.assertAlmostEqual(model_fit.crossover(30000, 1.5e3, 120e6) / 10 ** at, 1, delta=0.005)

    def test_miller_capacitance(self):
        # 0.7 mS into 2 pF makes 55.7 MHz of gain-bandwidth
        gbw = 0.7e-3 / (2 * math.pi * 2e-12)
        self.assertAlmostEqual(model_fit.miller(0.7e-3, 1e4, gbw / 1e4) * 1e12, 2.0, delta=1e-9)

    def test_model_ugb_takes_the_dip(self):
        vcm = [0.2, 0.8, 1.6, 2.5, 3.1]
        gm = [0.7e-3, 0.35e-3, 0.7e-3, 0.6e-3, 0.7e-3]
        ugb, where = model_fit.model_ugb(vcm, gm, 2e-12, 1e5, 1e12)
        self.assertEqual(where, 0.8)
        self.assertAlmostEqual(ugb / (0.35e-3 / (2 * math.pi * 2e-12)), 1, delta=1e-3)

    def test_zero_cancelling_second_pole(self):
        # a zero on the second pole leaves one pole, crossover near 45 MHz
        response = two_pole(30000, 1.5e3, 120e6) * (1 + 1j * FREQUENCY / 120e6)
        _, first, second = model_fit.two_pole(FREQUENCY, response)
        self.assertAlmostEqual(first / 1.5e3, 1, delta=0.02)
        self.assertAlmostEqual(second / (45e6 / math.tan(math.radians(1.0))), 1, delta=0.05)

    def test_strong_lead_fails(self):
        response = two_pole(30000, 1.5e3, 120e6) * (1 + 1j * FREQUENCY / 10e6)
        with self.assertRaisesRegex(MeasureError, "leaves no second pole"):
            model_fit.two_pole(FREQUENCY, response)

    def test_no_crossover(self):
        with self.assertRaisesRegex(MeasureError, "never falls through 1"):
            model_fit.two_pole(FREQUENCY, two_pole(30000, 1.5e3, 120e6) + 2)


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
        rows = model_fit.chain_table(vin, gate, np.full(30, 0.5), response, 10e6)
        gates = [row[0] for row in rows]
        self.assertTrue(all(b > a for a, b in zip(gates, gates[1:])))
        self.assertAlmostEqual(gates[-1], 3.13, delta=0.11)
        self.assertLess(len(rows), 30)

    def test_relaxation_constant(self):
        for start, stop in ((1.0, 2.0), (2.0, 1.0)):
            points = model_fit.relaxation(*relaxing(lambda g: 20e-9, start, stop))
            self.assertGreater(len(points), 5)
            for gate, tau in points:
                self.assertAlmostEqual(tau / 20e-9, 1, delta=0.03, msg=f"gate {gate:.3f} V")

    def test_relaxation_follows_the_gate(self):
        def tau(g):
            return 10e-9 + 20e-9 * g
        points = model_fit.relaxation(*relaxing(tau, 1.0, 2.5))
        self.assertGreater(points[-1][0] - points[0][0], 0.25)
        for gate, value in points:
            self.assertAlmostEqual(value / tau(gate), 1, delta=0.03, msg=f"gate {gate:.3f} V")

    def test_relaxation_leaves_out_the_far_gate(self):
        # the gate rises about 0.6 V above its static level of 1.6 V
        record = relaxing(lambda g: 40e-9, 0.2, 3.2, span=600e-9)
        points = model_fit.relaxation(*record)
        self.assertLess(max(gate for gate, _ in points), 1.6 + model_fit.RELAX_REACH)
        with mock.patch.object(model_fit, "RELAX_REACH", 10.0):
            points = model_fit.relaxation(*record)
        self.assertGreater(max(gate for gate, _ in points), 1.6 + model_fit.RELAX_REACH + model_fit.RELAX_BIN)

    def test_relaxation_needs_a_relaxing_gate(self):
        t, vin, gate, static, static_gate, share_gate, share = relaxing(lambda g: 20e-9, 1.0, 2.0)
        with self.assertRaisesRegex(MeasureError, "never relaxes"):
            model_fit.relaxation(t, vin, vin / 2, static, static_gate, share_gate, share)

    def test_relaxation_garbled(self):
        t, vin, gate, static, static_gate, share_gate, share = relaxing(lambda g: 20e-9, 1.0, 2.0)
        broken = gate.copy()
        broken[40] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.relaxation(t, vin, broken, static, static_gate, share_gate, share)
        with self.assertRaisesRegex(MeasureError, "time does not increase"):
            model_fit.relaxation(t[::-1], vin, gate, static, static_gate, share_gate, share)
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.relaxation(t, vin[:-1], gate, static, static_gate, share_gate, share)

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

    def test_input_capacitance(self):
        t = np.linspace(0, 100e-9, 2001)
        vin = 1 + np.tanh(t / 10e-9)
        gate_p = 2.9 + 0.5 * np.sin(t / 7e-9)
        gate_n = 0.2 + 0.3 * np.cos(t / 13e-9)
        current = (0.4e-12 * np.gradient(vin, t) + 0.7e-12 * np.gradient(vin - gate_p, t)
                   + 0.6e-12 * np.gradient(vin - gate_n, t))
        values = model_fit.input_capacitance(t, vin + 1e3 * current, vin, gate_p, gate_n, 1e3)
        np.testing.assert_allclose(np.array(values) * 1e12, [0.4, 0.7, 0.6], rtol=1e-6)


class LargeSignal(unittest.TestCase):

    def test_slew_each_way(self):
        t = np.linspace(0, 200e-9, 20001)
        rise = np.clip(0.5 + 100e6 * (t - 10e-9), 0.5, 2.8)
        fall = np.clip(2.8 - 50e6 * (t - 10e-9), 0.5, 2.8)
        self.assertAlmostEqual(model_fit.slew(t, rise, 0, 200e-9, 0.5, 2.8) / 100e6, 1, delta=0.01)
        self.assertAlmostEqual(model_fit.slew(t, fall, 0, 200e-9, 2.8, 0.5) / 50e6, 1, delta=0.01)

    def test_range_gaps(self):
        level = np.linspace(0, 3.3, 331)
        values = np.where((level > 0.3) & (level < 3.1), 120e-6, 50e-6)
        low, high = model_fit.range_gaps(level[::-1], values[::-1], 3.3)
        self.assertAlmostEqual(low, 0.31, delta=1e-9)
        self.assertAlmostEqual(high, 0.21, delta=1e-9)

    def test_swing_gaps(self):
        self.assertEqual(model_fit.swing_gaps(np.array([0.05, 1.0, 3.2]), 3.3), (0.05, 3.3 - 3.2))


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
            lines = [line for line in stream if not line.startswith("slew_fall")]
        with open(self.path, "w") as stream:
            stream.writelines(lines)
        with self.assertRaisesRegex(MeasureError, "no value for slew_fall"):
            model_fit.read_params(self.path)

    def test_garbled_value(self):
        model_fit.write_params(self.path, scalars(), tables(), "a test")
        with open(self.path) as stream:
            text = stream.read().replace("c_miller      7", "c_miller      7x")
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
