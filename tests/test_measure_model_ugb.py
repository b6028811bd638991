# ==============================================================================
# test_measure_model_ugb.py  Unity-gain bandwidth of the model from its steps
# ==============================================================================

import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import model_fit

STEP    = 2e-3
SETTLE  = 300e-9
QUIET   = 20e-9
RECORD  = 300e-9
SPACING = (5e-12, 40e-12)


def first_order(f_u):
    # follower of a loop gain w_u / s
    return lambda t: 1 - np.exp(-2 * math.pi * f_u * t)


def second_order(f_a, f_p):
    # follower of a loop gain w_a / (s (1 + s / w_p)), underdamped
    w_n = 2 * math.pi * math.sqrt(f_a * f_p)
    zeta = 2 * math.pi * f_p / (2 * w_n)
    w_d = w_n * math.sqrt(1 - zeta ** 2)
    return lambda t: 1 - np.exp(-zeta * w_n * t) * (np.cos(w_d * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(w_d * t))


def behind_source(f_u, tau):
    # first-order follower behind a source pole at 1 / (2 pi tau)
    a, b = 1 / tau, 2 * math.pi * f_u
    return lambda t: 1 - (b * np.exp(-a * t) - a * np.exp(-b * t)) / (b - a)


def second_order_crossover(f_a, f_p):
    return f_p * math.sqrt((math.sqrt(1 + 4 * (f_a / f_p) ** 2) - 1) / 2)


def record(levels, responses, jump=STEP, length=RECORD, spacing=SPACING, seed=1):
    """Rows of model/tb_ugb.sv for a follower with the given step responses,
    on uneven time steps: a row at each level, its quiet stretch, then the step."""
    rng = np.random.default_rng(seed)
    t, vin, vout = [], [], []
    now, output = 1e-9, levels[0]
    for level, response in zip(levels, responses):
        t.append(now)
        vin.append(level)
        vout.append(output)
        quiet = now + SETTLE - QUIET + np.cumsum(rng.uniform(*spacing, size=int(QUIET / spacing[0])))
        quiet = quiet[quiet < now + SETTLE]
        t += list(quiet)
        vin += [level] * len(quiet)
        vout += [level] * len(quiet)

        start = now + SETTLE
        offsets = np.concatenate(([0.0], np.cumsum(rng.uniform(*spacing, size=int(length / spacing[0])))))
        offsets = offsets[offsets < length]
        t += list(start + offsets)
        vin += [level + jump] * len(offsets)
        vout += list(level + jump * response(offsets))
        now, output = start + length, vout[-1]
    t.append(now)
    vin.append(vin[-1])
    vout.append(output)
    return np.array(t), np.array(vin), np.array(vout)


class FollowerBandwidth(unittest.TestCase):

    def test_first_order_loop(self):
        for f_u in (5e6, 40e6, 200e6):
            with self.subTest(f_u=f_u):
                found, level = model_fit.follower_ugb(*record([1.65], [first_order(f_u)]), [1.65])
                self.assertAlmostEqual(found / f_u, 1, delta=1e-3)
                self.assertEqual(level, 1.65)

    def test_second_order_loop(self):
        expected = second_order_crossover(50e6, 100e6)
        self.assertAlmostEqual(expected / 45.51e6, 1, delta=1e-3)
        found, _ = model_fit.follower_ugb(*record([0.8], [second_order(50e6, 100e6)]), [0.8])
        self.assertAlmostEqual(found / expected, 1, delta=1e-3)

    def test_falling_step(self):
        found, _ = model_fit.follower_ugb(*record([2.0], [first_order(40e6)], jump=-STEP), [2.0])
        self.assertAlmostEqual(found / 40e6, 1, delta=1e-3)

    def test_lowest_level_either_order(self):
        levels, responses = [0.5, 1.65, 2.8], [first_order(45e6), first_order(30e6), first_order(60e6)]
        for order in (1, -1):
            with self.subTest(order=order):
                found, level = model_fit.follower_ugb(*record(levels[::order], responses[::order]), levels[::order])
                self.assertEqual(level, 1.65)
                self.assertAlmostEqual(found / 30e6, 1, delta=1e-3)

    def test_source_pole_divided_out(self):
        tau = 0.5e-9
        t, vin, vout = record([1.65], [behind_source(40e6, tau)])
        found, _ = model_fit.follower_ugb(t, vin, vout, [1.65], source_tau=tau)
        self.assertAlmostEqual(found / 40e6, 1, delta=1e-3)
        found, _ = model_fit.follower_ugb(t, vin, vout, [1.65])
        self.assertLess(found, 0.95 * 40e6)

    def test_source_time_constant(self):
        scalars = {"source_ohm": 1e3}
        tables = {"input": [(-1.0, 2.6e-13), (0.5, 5.6e-13)]}
        self.assertAlmostEqual(model_fit.source_time_constant(scalars, tables) / 4.6e-10, 1, delta=1e-9)

    def test_record_from_file(self):
        t, vin, vout = record([1.65], [first_order(40e6)])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ugb.dat")
            with open(path, "w") as stream:
                stream.write("time input output\n")
                for row in zip(t, vin, vout):
                    stream.write("%.12e %.9f %.9f\n" % row)
            found, _ = model_fit.follower_ugb(*model_fit.follower_record(path), [1.65])
            self.assertAlmostEqual(found / 40e6, 1, delta=1e-3)


class FollowerBandwidthRefused(unittest.TestCase):

    def test_missing_record(self):
        with self.assertRaisesRegex(MeasureError, "cannot read"):
            model_fit.follower_record(os.path.join(tempfile.gettempdir(), "no_such_ugb_record.dat"))
        with self.assertRaisesRegex(MeasureError, "0 rows"):
            model_fit.follower_ugb([], [], [], [1.65])

    def test_missing_step(self):
        t, vin, vout = record([0.5, 1.65], [first_order(40e6)] * 2)
        with self.assertRaisesRegex(MeasureError, "6 expected"):
            model_fit.follower_ugb(t, vin, vout, [0.5, 1.65, 2.8])
        before = t < t[-1] - RECORD
        with self.assertRaisesRegex(MeasureError, "3 runs"):
            model_fit.follower_ugb(t[before], vin[before], vout[before], [0.5, 1.65])

    def test_short_record(self):
        t, vin, vout = record([1.65], [first_order(40e6)])
        kept = t < t[-1] - RECORD + 10e-9
        with self.assertRaisesRegex(MeasureError, "has not settled"):
            model_fit.follower_ugb(t[kept], vin[kept], vout[kept], [1.65])
        kept = t < t[-1] - RECORD + 0.1e-9
        with self.assertRaisesRegex(MeasureError, "at least 20 needed"):
            model_fit.follower_ugb(t[kept], vin[kept], vout[kept], [1.65])

    def test_nan(self):
        t, vin, vout = record([1.65], [first_order(40e6)])
        vout[len(vout) // 2] = np.nan
        with self.assertRaisesRegex(MeasureError, "NaN"):
            model_fit.follower_ugb(t, vin, vout, [1.65])

    def test_time_not_increasing(self):
        t, vin, vout = record([1.65], [first_order(40e6)])
        middle = len(t) // 2
        t[middle], t[middle + 1] = t[middle + 1], t[middle]
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            model_fit.follower_ugb(t, vin, vout, [1.65])
        t[middle + 1] = t[middle]
        with self.assertRaisesRegex(MeasureError, "does not increase"):
            model_fit.follower_ugb(t, vin, vout, [1.65])

    def test_garbled_record(self):
        t, vin, vout = record([0.5, 1.65], [first_order(40e6)] * 2)
        with self.assertRaisesRegex(MeasureError, "not from its level"):
            model_fit.follower_ugb(t, vin, vout, [0.5, 1.6])
        broken = vin.copy()
        broken[len(vin) // 4] += 1e-3
        with self.assertRaisesRegex(MeasureError, "runs of equal input"):
            model_fit.follower_ugb(t, broken, vout, [0.5, 1.65])
        with self.assertRaisesRegex(MeasureError, "differ in length"):
            model_fit.follower_ugb(t, vin, vout[:-1], [0.5, 1.65])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ugb.dat")
            with open(path, "w") as stream:
                stream.write("time input output\n1e-9 0.5 0.5\n2e-9 0.5 0.5x\n")
            with self.assertRaisesRegex(MeasureError, "does not parse"):
                model_fit.follower_record(path)
            with open(path, "w") as stream:
                stream.write("time input\n" + "".join(f"{k}e-9 0.5\n" for k in range(1, 31)))
            with self.assertRaisesRegex(MeasureError, "no column output"):
                model_fit.follower_record(path)

    def test_output_moving_ahead_of_the_step(self):
        t, vin, vout = record([1.65], [first_order(40e6)])
        quiet = (t > 1e-9) & (t < 1e-9 + SETTLE)
        vout[quiet] += 0.02 * STEP * (t[quiet] - t[quiet][0]) / QUIET
        with self.assertRaisesRegex(MeasureError, "still moves"):
            model_fit.follower_ugb(t, vin, vout, [1.65])

    def test_step_too_small(self):
        with self.assertRaisesRegex(MeasureError, "below 0.1 mV"):
            model_fit.follower_ugb(*record([1.65], [first_order(40e6)], jump=0.05e-3), [1.65])

    def test_no_crossing_in_range(self):
        with self.assertRaisesRegex(MeasureError, "never falls through 1"):
            model_fit.follower_ugb(*record([1.65], [first_order(2e9)]), [1.65])
        slow = record([1.65], [first_order(0.5e6)], length=4e-6, spacing=(0.1e-9, 0.5e-9))
        with self.assertRaisesRegex(MeasureError, "already below 1"):
            model_fit.follower_ugb(*slow, [1.65])

    def test_broken_path(self):
        with self.assertRaisesRegex(MeasureError, "already below 1"):
            model_fit.follower_ugb(*record([1.65], [lambda t: 0.01 * first_order(40e6)(t)]), [1.65])


if __name__ == "__main__":
    unittest.main()
