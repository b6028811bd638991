# ==============================================================================
# test_measure_swing.py  Full-swing settling and bias-line kick
# ==============================================================================

import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import model_fit, swing
from test_measure_data import write_wrdata

LOW, HIGH = 0.2, 3.1
START     = 500e-9
HOLD      = 500e-9
EDGE      = 1e-9
STEP      = 0.2e-9
LEVELS    = np.array([LOW, HIGH])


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


def record(taus, kicks=(0, 0, 0, 0), pkicks=(0, 0, 0, 0), edges=4, tail=HOLD,
           offsets=(0, 0), creep=0, creep_tau=1e-6):
    # The output relaxes to each level plus its offset with its own time
    # constant, and a creep of the given size rides on each edge from the side
    # it came from. The bias lines jump by the given amount at each edge and
    # decay with 20 ns.
    t, vsrc, midpoints = source(edges, tail)
    vout = np.full_like(t, LOW + offsets[0])
    nbias = np.full_like(t, 0.75)
    pbias = np.full_like(t, 2.6)
    level = LOW
    for k, midpoint in enumerate(midpoints):
        after = t > midpoint
        elapsed = t[after] - midpoint
        start = np.interp(midpoint, t, vout)
        level = HIGH if level == LOW else LOW
        target = level + offsets[level == HIGH]
        slow = -creep if level == HIGH else creep
        vout[after] = (target + slow * np.exp(-elapsed / creep_tau)
                       + (start - target - slow) * np.exp(-elapsed / taus[k]))
        nbias[after] = 0.75 + kicks[k] * np.exp(-elapsed / 20e-9)
        pbias[after] = 2.6 + pkicks[k] * np.exp(-elapsed / 20e-9)
    return t, vsrc, vout, nbias, pbias


def measure(columns, outputs=LEVELS, levels=LEVELS):
    return swing.measure(*columns, np.asarray(levels), np.asarray(outputs))


def slew_v_us(tau, swing_v=HIGH - LOW):
    # an exponential crosses 20 % and 80 % of its step tau ln 4 apart
    return 0.6 * swing_v / (tau * math.log(4)) * 1e-6


def settle_ns(tau, swing_v=HIGH - LOW):
    return tau * math.log(swing_v / 1e-3) * 1e9


class Swing(unittest.TestCase):

    def test_exponential_settling(self):
        report = measure(record([10e-9, 12e-9, 10e-9, 12e-9]))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(10e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(12e-9), delta=0.05)
        self.assertEqual(report.warnings, [])

    def test_worse_edge_of_each_direction(self):
        # slower edge first, then second, in each direction
        report = measure(record([14e-9, 9e-9, 10e-9, 16e-9]))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(14e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(16e-9), delta=0.05)

        report = measure(record([9e-9, 16e-9, 14e-9, 10e-9]))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(14e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(16e-9), delta=0.05)

    def test_rise_and_fall_not_swapped(self):
        report = measure(record([8e-9, 15e-9, 8e-9, 15e-9]))
        self.assertLess(report.figures["settle_rise_ns"], report.figures["settle_fall_ns"])
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(8e-9), delta=0.05)

    def test_never_settles(self):
        report = measure(record([10e-9, 10e-9, 10e-9, 200e-9]))
        self.assertAlmostEqual(report.figures["settle_fall_ns"], 500.5, delta=0.01)
        self.assertEqual(report.warnings, ["not settled"])

    def test_slew_of_exponential(self):
        report = measure(record([10e-9, 12e-9, 10e-9, 12e-9]))
        self.assertAlmostEqual(report.figures["slew_rise_v_us"], slew_v_us(10e-9), delta=0.5)
        self.assertAlmostEqual(report.figures["slew_fall_v_us"], slew_v_us(12e-9), delta=0.5)

    def test_slowest_slew_of_each_direction(self):
        report = measure(record([14e-9, 9e-9, 10e-9, 16e-9]))
        self.assertAlmostEqual(report.figures["slew_rise_v_us"], slew_v_us(14e-9), delta=0.5)
        self.assertAlmostEqual(report.figures["slew_fall_v_us"], slew_v_us(16e-9), delta=0.5)

        report = measure(record([9e-9, 16e-9, 14e-9, 10e-9]))
        self.assertAlmostEqual(report.figures["slew_rise_v_us"], slew_v_us(14e-9), delta=0.5)
        self.assertAlmostEqual(report.figures["slew_fall_v_us"], slew_v_us(16e-9), delta=0.5)

    def test_slew_of_ramp(self):
        # 100 V/us up and 50 V/us down, then held
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4)
        vout = np.full_like(t, LOW)
        level = LOW
        for midpoint in source()[2]:
            after = t > midpoint
            elapsed = t[after] - midpoint
            if level == LOW:
                vout[after] = np.minimum(LOW + 100e6 * elapsed, HIGH)
                level = HIGH
            else:
                vout[after] = np.maximum(HIGH - 50e6 * elapsed, LOW)
                level = LOW
        report = measure((t, vsrc, vout, nbias, pbias))
        self.assertAlmostEqual(report.figures["slew_rise_v_us"], 100, delta=0.5)
        self.assertAlmostEqual(report.figures["slew_fall_v_us"], 50, delta=0.5)

    def test_slew_of_stalled_edge(self):
        # the second rising edge stops halfway
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4)
        midpoints = source()[2]
        inside = (t > midpoints[2]) & (t < midpoints[3])
        vout[inside] = np.minimum(vout[inside], 0.5 * (LOW + HIGH))
        with self.assertRaisesRegex(MeasureError, "never reaches 80%"):
            measure((t, vsrc, vout, nbias, pbias))

    def test_bias_kick_largest_of_both_lines(self):
        report = measure(record([10e-9] * 4, kicks=(0.004, -0.012, 0.003, 0.002),
                                pkicks=(0.001, 0.002, -0.007, 0.003)))
        self.assertAlmostEqual(report.figures["nbias_kick_mv"], 12, delta=0.1)
        self.assertAlmostEqual(report.figures["pbias_kick_mv"], 7, delta=0.1)
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 12, delta=0.1)

        report = measure(record([10e-9] * 4, kicks=(0.001, 0.002, 0.003, -0.002),
                                pkicks=(0.001, 0.002, 0.009, 0.003)))
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 9, delta=0.1)

    def test_kick_from_level_before_edge(self):
        # a line that sits 50 mV off its nominal value kicks by its excursion only
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4, kicks=(0.005, 0.005, 0.005, 0.005))
        report = measure((t, vsrc, vout, nbias + 0.05, pbias))
        self.assertAlmostEqual(report.figures["nbias_kick_mv"], 5, delta=0.05)

    def test_cut_off_waveform(self):
        with self.assertRaisesRegex(MeasureError, "ends .* after the last edge"):
            measure(record([10e-9] * 4, tail=200e-9))

    def test_missing_edge(self):
        with self.assertRaisesRegex(MeasureError, "2 rising and 1 falling edges found"):
            measure(record([10e-9] * 3, edges=3))

    def test_flat_input(self):
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4)
        with self.assertRaisesRegex(MeasureError, "0 rising and 0 falling"):
            measure((t, np.full_like(t, LOW), vout, nbias, pbias))


class SwingReference(unittest.TestCase):

    # An 8 ns edge alone settles in 63.8 ns. Against the mean of the last 25 ns
    # of each hold, the two tails below read 67.9 ns and 83.7 ns.
    def test_slow_tail_of_10_mv(self):
        report = measure(record([8e-9] * 4, creep=10e-3, creep_tau=10e-6))
        self.assertGreater(report.figures["settle_rise_ns"], 499)
        self.assertGreater(report.figures["settle_fall_ns"], 499)
        self.assertEqual(report.warnings, ["not settled"])

    def test_slow_tail_of_3_mv(self):
        report = measure(record([8e-9] * 4, creep=3e-3, creep_tau=1e-6))
        self.assertGreater(report.figures["settle_rise_ns"], 499)
        self.assertGreater(report.figures["settle_fall_ns"], 499)
        self.assertEqual(report.warnings, ["not settled"])

    def test_tail_on_one_edge(self):
        # only the last falling edge carries the tail
        t, vsrc, clean, nbias, pbias = record([8e-9] * 4)
        _, _, tailed, _, _ = record([8e-9] * 4, creep=3e-3, creep_tau=1e-6)
        vout = np.where(t > 2.0e-6, tailed, clean)
        report = measure((t, vsrc, vout, nbias, pbias))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(8e-9), delta=0.05)
        self.assertGreater(report.figures["settle_fall_ns"], 499)

    def test_leaves_the_band_again(self):
        # a 2 mV drift over the last 100 ns of the last hold
        t, vsrc, vout, nbias, pbias = record([10e-9] * 4)
        drift = np.clip((t - 2.4e-6) / 100e-9, 0, 1) * 2e-3
        report = measure((t, vsrc, vout + drift, nbias, pbias))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(10e-9), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], 500.5, delta=0.01)
        self.assertEqual(report.warnings, ["not settled"])

    def test_static_offset_carried_by_reference(self):
        offsets = (3e-3, -4e-3)
        columns = record([10e-9, 12e-9, 10e-9, 12e-9], offsets=offsets)
        swing_v = (HIGH + offsets[1]) - (LOW + offsets[0])
        report = measure(columns, outputs=LEVELS + np.array(offsets))
        self.assertAlmostEqual(report.figures["settle_rise_ns"], settle_ns(10e-9, swing_v), delta=0.05)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(12e-9, swing_v), delta=0.05)
        self.assertEqual(report.warnings, [])

        # the same record against the bare input levels never enters the band
        report = measure(columns)
        self.assertGreater(report.figures["settle_rise_ns"], 499)
        self.assertGreater(report.figures["settle_fall_ns"], 499)

    def test_hold_ends_in_comments(self):
        report = measure(record([10e-9] * 4, offsets=(-0.25e-3, 0)), outputs=(LOW - 0.25e-3, HIGH))
        self.assertEqual(len(report.comments), 2)
        self.assertRegex(report.comments[0], r"^reference low: 0.19975 V at 0.2 V")
        self.assertRegex(report.comments[1], r"^reference high: 3.1 V at 3.1 V")

    def test_missing_level(self):
        with self.assertRaisesRegex(MeasureError, "no reference output at the input level 3.1 V"):
            measure(record([10e-9] * 4), levels=[LOW], outputs=[LOW])

    def test_level_of_another_supply(self):
        with self.assertRaisesRegex(MeasureError, "no reference output at the input level 3.1 V"):
            measure(record([10e-9] * 4), levels=[LOW, 3.4], outputs=[LOW, 3.4])

    def test_extra_level(self):
        with self.assertRaisesRegex(MeasureError, r"reference level 1.65 V is not an input level "
                                                  r"of the record \(0.2 V and 3.1 V\)"):
            measure(record([10e-9] * 4), levels=[LOW, 1.65, HIGH], outputs=[LOW, 1.65, HIGH])

    def test_level_twice(self):
        with self.assertRaisesRegex(MeasureError, "2 reference outputs at the input level 0.2 V"):
            measure(record([10e-9] * 4), levels=[LOW, LOW, HIGH], outputs=[LOW, LOW, HIGH])

    def test_swapped_outputs(self):
        with self.assertRaisesRegex(MeasureError, "reference output 3.1 V lies 2900 mV from its input level 0.2 V"):
            measure(record([10e-9] * 4), outputs=[HIGH, LOW])


class SwingFiles(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, columns, names=("time", "vsrc", "vout", "nbias", "pbias")):
        write_wrdata(os.path.join(self.folder.name, "swing.dat"), list(names), columns)

    def write_reference(self, levels=LEVELS, outputs=LEVELS):
        write_wrdata(os.path.join(self.folder.name, "swing_dc.dat"), ["v-sweep", "level", "vout"],
                     [np.asarray(levels), np.asarray(levels), np.asarray(outputs)])

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read swing.dat"):
            swing.run(self.folder.name)

    def test_missing_column(self):
        t, vsrc, vout, nbias, _ = record([10e-9] * 4)
        self.write([t, vsrc, vout, nbias], ["time", "vsrc", "vout", "nbias"])
        self.write_reference()
        with self.assertRaisesRegex(MeasureError, "no column pbias"):
            swing.run(self.folder.name)

    def test_from_file(self):
        self.write(record([10e-9, 12e-9, 10e-9, 12e-9], kicks=(0.003, 0, 0, 0)))
        self.write_reference()
        report = swing.run(self.folder.name)
        self.assertAlmostEqual(report.figures["settle_fall_ns"], settle_ns(12e-9), delta=0.1)
        self.assertAlmostEqual(report.figures["bias_kick_mv"], 3, delta=0.05)

    def test_missing_reference_file(self):
        self.write(record([10e-9] * 4))
        with self.assertRaisesRegex(MeasureError, "cannot read swing_dc.dat"):
            swing.run(self.folder.name)

    def test_missing_reference_column(self):
        self.write(record([10e-9] * 4))
        write_wrdata(os.path.join(self.folder.name, "swing_dc.dat"), ["v-sweep", "level"],
                     [LEVELS, LEVELS])
        with self.assertRaisesRegex(MeasureError, "swing_dc.dat: no column vout"):
            swing.run(self.folder.name)

    def test_reference_not_a_number(self):
        self.write(record([10e-9] * 4))
        self.write_reference(outputs=[LOW, math.nan])
        with self.assertRaisesRegex(MeasureError, "swing_dc.dat: column vout holds NaN"):
            swing.run(self.folder.name)

    def test_garbled_reference(self):
        self.write(record([10e-9] * 4))
        with open(os.path.join(self.folder.name, "swing_dc.dat"), "w") as stream:
            stream.write(" v-sweep level vout\n 2.0e-01 2.0e-01 1.9975e-01\n 3.1e+00 3.1e+00 3.09?9e+00\n")
        with self.assertRaisesRegex(MeasureError, "swing_dc.dat: line 3 does not parse as numbers"):
            swing.run(self.folder.name)

    def test_empty_reference(self):
        self.write(record([10e-9] * 4))
        with open(os.path.join(self.folder.name, "swing_dc.dat"), "w") as stream:
            stream.write(" v-sweep level vout\n")
        with self.assertRaisesRegex(MeasureError, "swing_dc.dat: 0 rows"):
            swing.run(self.folder.name)


class ModelAgainstTransistors(unittest.TestCase):

    # The transistors settle with 10 ns rising and 12 ns falling, so a swap of
    # the edges or a share taken twice reads another figure.
    TRANSISTOR = [10e-9, 12e-9, 10e-9, 12e-9]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, taus, edges=4, change=None):
        t, vsrc, vout, _, _ = record(taus, kicks=(0,) * edges, pkicks=(0,) * edges, edges=edges)
        if change is not None:
            vout = change(t, vout)
        wave = os.path.join(self.folder.name, f"{name}.dat")
        static = os.path.join(self.folder.name, f"{name}_dc.dat")
        write_wrdata(wave, ["time", "vsrc", "vout"], [t, vsrc, vout])
        write_wrdata(static, ["level", "vout"], [LEVELS, LEVELS])
        return wave, static

    def settling(self, name, rise_share, fall_share, **options):
        taus = [tau * (rise_share if k % 2 == 0 else fall_share) for k, tau in enumerate(self.TRANSISTOR)]
        return swing.record_settling(*self.write(name, taus, **options))

    def error(self, model):
        transistor = self.settling("transistor", 1.0, 1.0)
        return model_fit.swing_error(transistor, model)

    def test_known_share(self):
        model = {"icarus": self.settling("icarus", 1.08, 0.97), "verilator": self.settling("verilator", 1.08, 0.97)}
        self.assertAlmostEqual(model["icarus"][0], 1.08 * settle_ns(10e-9), delta=0.05)
        self.assertAlmostEqual(model["icarus"][1], 0.97 * settle_ns(12e-9), delta=0.05)
        error, where = self.error(model)
        self.assertAlmostEqual(error, 8.0, delta=0.1)
        self.assertEqual(where, ("icarus", "rise"))

    def test_share_of_the_falling_edge(self):
        error, where = self.error({"icarus": self.settling("icarus", 1.0, 0.75)})
        self.assertAlmostEqual(error, 25.0, delta=0.1)
        self.assertEqual(where, ("icarus", "fall"))

    def test_worst_of_unequal_errors_either_order(self):
        small = self.settling("small", 1.04, 1.0)
        large = self.settling("large", 1.0, 0.88)
        self.assertEqual(self.error({"icarus": small, "verilator": large})[1], ("verilator", "fall"))
        self.assertEqual(self.error({"icarus": large, "verilator": small})[1], ("icarus", "fall"))
        for order in ({"icarus": small, "verilator": large}, {"icarus": large, "verilator": small}):
            self.assertAlmostEqual(self.error(order)[0], 12.0, delta=0.1)

        rising = self.settling("rising", 1.10, 1.05)
        falling = self.settling("falling", 1.05, 1.10)
        self.assertEqual(self.error({"icarus": rising})[1], ("icarus", "rise"))
        self.assertEqual(self.error({"icarus": falling})[1], ("icarus", "fall"))
        self.assertAlmostEqual(self.error({"icarus": rising})[0], 10.0, delta=0.1)
        self.assertAlmostEqual(self.error({"icarus": falling})[0], 10.0, delta=0.1)

    def test_model_that_never_settles_reads_its_segment(self):
        model = self.settling("icarus", 1.0, 20.0)
        self.assertFalse(model[2])
        error, where = self.error({"icarus": model})
        self.assertAlmostEqual(error, (500.5 / settle_ns(12e-9) - 1) * 100, delta=0.1)
        self.assertEqual(where, ("icarus", "fall"))

    def test_transistor_that_never_settles_fails(self):
        transistor = self.settling("transistor", 20.0, 1.0)
        with self.assertRaisesRegex(MeasureError, "transistor full swing never settles"):
            model_fit.swing_error(transistor, {"icarus": self.settling("icarus", 1.0, 1.0)})

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read model.dat"):
            swing.record_settling(os.path.join(self.folder.name, "model.dat"),
                                  os.path.join(self.folder.name, "model_dc.dat"))
        wave, _ = self.write("model", self.TRANSISTOR)
        with self.assertRaisesRegex(MeasureError, "cannot read none_dc.dat"):
            swing.record_settling(wave, os.path.join(self.folder.name, "none_dc.dat"))

    def test_not_a_number(self):
        def spoil(t, vout):
            return np.where(np.abs(t - 1.7e-6) < 1e-9, math.nan, vout)
        with self.assertRaisesRegex(MeasureError, "model.dat: column vout holds NaN"):
            swing.record_settling(*self.write("model", self.TRANSISTOR, change=spoil))

    def test_garbled_line(self):
        wave, static = self.write("model", self.TRANSISTOR)
        with open(wave, "a") as stream:
            stream.write("3.6e-06 0.2 0.2x\n")
        with self.assertRaisesRegex(MeasureError, "does not parse as numbers"):
            swing.record_settling(wave, static)

    def test_missing_edge(self):
        with self.assertRaisesRegex(MeasureError, "2 rising and 1 falling edges found, 2 of each expected"):
            swing.record_settling(*self.write("model", self.TRANSISTOR[:3], edges=3))

    def test_wrong_edge_count(self):
        with self.assertRaisesRegex(MeasureError, "3 rising and 3 falling edges found, 2 of each expected"):
            swing.record_settling(*self.write("model", self.TRANSISTOR * 2, edges=6))

    def test_record_without_its_settling(self):
        with self.assertRaisesRegex(MeasureError, "a rise, a fall and whether it settled"):
            model_fit.swing_error((60.0, 70.0), {"icarus": (60.0, 70.0, True)})


if __name__ == "__main__":
    unittest.main()
