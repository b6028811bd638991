# ==============================================================================
# test_measure_sensitivity.py  Offset shares from steps and mismatch
# ==============================================================================

import math
import unittest

import numpy as np

from measure import MeasureError
from measure import sensitivity as sens

KIT = {"nmos_delvto": 0.007, "nmos_factuo": 0.005, "nmos_dw": 3e-9, "nmos_dl": 3e-9,
       "pmos_delvto": 0.0045, "pmos_factuo": 0.004, "pmos_dw": 3e-9, "pmos_dl": 3e-9}

NETLIST = """\
.subckt pair vdd vss inp inn out
XM1   out  inp  tail vss sg13_hv_nmos w=10u l=1u ng=2  $ input
XM2   vdd  inn
+     tail vss sg13_hv_nmos w=10u l=1u ng=2
XR1   out  vdd  vss  rppd w=1u l=61.2u
XC1   out  vss  cap_cmim w=10u l=10u
.ends pair
.subckt other a b
XM9   a b b b sg13_hv_pmos w=2u l=1u
.ends other
"""

EXTRACTED = """\
.subckt pair vdd vss inp inn out
X0 tail inp out vss sg13_hv_nmos ad=1p w=5u l=1u
X1 out inp tail vss sg13_hv_nmos ad=1p w=5u l=1u
X2 vdd inn tail vss sg13_hv_nmos w=5u l=1u
X3 vdd out vss rppd w=1u l=61.2u
.ends pair
"""


class Numbers(unittest.TestCase):

    def test_units(self):
        self.assertAlmostEqual(sens.value("48u"), 48e-6, delta=1e-18)
        self.assertAlmostEqual(sens.value("0.95p"), 0.95e-12, delta=1e-24)
        self.assertAlmostEqual(sens.value("10meg"), 1e7, delta=1e-6)
        self.assertAlmostEqual(sens.value("2.5e-6"), 2.5e-6, delta=1e-18)

    def test_garbled(self):
        for text in ("48uu", "u", "", "1.5x"):
            with self.subTest(text=text):
                with self.assertRaisesRegex(MeasureError, "is not a number"):
                    sens.value(text)


class Instrument(unittest.TestCase):

    def test_sources_beside_devices(self):
        text, instances = sens.instrument(NETLIST, ("pair",))
        self.assertEqual([item.name for item in instances], ["XM1", "XM2", "XR1"])
        self.assertEqual([item.index for item in instances], [1, 2, 3])
        self.assertIn("XM1 out inp__sens1 tail vss sg13_hv_nmos w=10u l=1u ng=2", text)
        self.assertIn("XM2 vdd inn__sens2 tail vss sg13_hv_nmos w=10u l=1u ng=2", text)
        self.assertIn("XR1 out__sens3 vdd vss rppd w=1u l=61.2u", text)
        self.assertIn("Bsens1 inp__sens1 inp V = 0.001 * max(0, 1 - abs(V(sens_sel) - 1))", text)
        self.assertIn("Bsens3 out__sens3 out V", text)
        self.assertTrue(text.startswith(".global sens_sel\n"))

        # the block not listed and the capacitor are left alone
        self.assertIn("XM9   a b b b sg13_hv_pmos w=2u l=1u", text)
        self.assertIn("XC1   out  vss  cap_cmim w=10u l=10u", text)
        self.assertAlmostEqual(instances[1].width, 10e-6, delta=1e-15)
        self.assertAlmostEqual(instances[2].length, 61.2e-6, delta=1e-15)

    def test_no_device(self):
        with self.assertRaisesRegex(MeasureError, "no MOS or resistor"):
            sens.instrument(NETLIST, ("missing",))

    def test_short_line(self):
        with self.assertRaisesRegex(MeasureError, "too few nets"):
            sens.instrument(".subckt pair a b\nXM1 a b sg13_hv_nmos w=1u l=1u\n.ends\n", ("pair",))

    def test_device_path(self):
        _, instances = sens.instrument(NETLIST, ("pair",))
        paths = {"pair": "x2"}
        self.assertEqual(sens.device_path(instances[0], paths), "n.xdut.x2.xm1.nsg13_hv_nmos")
        self.assertEqual(sens.device_path(instances[2], paths), "n.xdut.x2.xr1.nr1")


class Names(unittest.TestCase):

    def test_fingers_take_schematic_names(self):
        _, instances = sens.instrument(EXTRACTED, ("pair",))
        sens.name_devices(instances, sens.schematic_names({"pair": NETLIST}))
        # drain and source swapped in X0 still name XM1
        self.assertEqual([item.device for item in instances], ["XM1", "XM1", "XM2", "XR1"])

    def test_unknown_keeps_own_name(self):
        _, instances = sens.instrument(EXTRACTED.replace("X2 vdd inn", "X2 vdd inp"), ("pair",))
        sens.name_devices(instances, sens.schematic_names({"pair": NETLIST}))
        self.assertEqual(instances[2].device, "X2")


    def test_halves_in_series(self):
        # one resistor drawn as two halves, and a string of two drawn as four
        schematic = ".subckt chain a b c\nXR1 a b vss rppd w=1u l=60u\nXR2 b c vss rppd w=1u l=60u\n" \
                    "XR3 a c vss rppd w=1u l=60u\nXM1 c a b vss sg13_hv_nmos w=1u l=1u\n.ends\n"
        schematic = schematic.replace("XR1 a b", "XR1 p q").replace("XR2 b c", "XR2 q r")
        extracted = ".subckt chain a b c\n" \
                    "X0 p n1 vss rppd w=1u l=30u\nX1 n1 q vss rppd w=1u l=30u\n" \
                    "X2 q n2 vss rppd w=1u l=30u\nX3 n2 r vss rppd w=1u l=30u\n" \
                    "X4 a n3 vss rppd w=1u l=30u\nX5 c n3 vss rppd w=1u l=30u\n" \
                    "X6 vss vss vss rppd w=1u l=30u\nX7 c a b vss sg13_hv_nmos w=1u l=1u\n.ends\n"
        _, instances = sens.instrument(extracted, ("chain",))
        sens.name_devices(instances, sens.schematic_names({"chain": schematic}),
                          sens.net_use(extracted, ("chain",)))
        self.assertEqual([item.device for item in instances],
                         ["XR1/XR2"] * 4 + ["XR3"] * 2 + ["dummy", "XM1"])

    def test_joint_with_a_third_device_ends_the_string(self):
        # n1 also reaches a gate, so the halves stay two devices
        extracted = ".subckt chain a b\nX0 a n1 vss rppd w=1u l=30u\nX1 n1 b vss rppd w=1u l=30u\n" \
                    "X2 b n1 a vss sg13_hv_nmos w=1u l=1u\n.ends\n"
        _, instances = sens.instrument(extracted, ("chain",))
        ends = sens.series_ends(instances, sens.net_use(extracted, ("chain",)))
        self.assertEqual(ends, {1: ("a", "n1"), 2: ("n1", "b")})


class Mismatch(unittest.TestCase):

    def kit_text(self):
        return "\n".join(f".param sg13g2_hv_{key}_mm  = {value}" for key, value in KIT.items())

    def test_kit_figures(self):
        self.assertEqual(sens.kit_mismatch(self.kit_text()), KIT)

    def test_kit_figure_missing(self):
        text = self.kit_text().replace("sg13g2_hv_pmos_dl_mm", "sg13g2_hv_pmos_dl")
        with self.assertRaisesRegex(MeasureError, "no sg13g2_hv_pmos_dl_mm"):
            sens.kit_mismatch(text)

    def test_mos_sigmas(self):
        item = sens.Instance(1, "pair", "XM1", "sg13_hv_nmos", ("d", "g", "s", "b"), 10e-6, 1e-6)
        sigma_vt, sigma_beta = sens.mos_sigmas(item, KIT)
        self.assertAlmostEqual(sigma_vt, 0.007 / math.sqrt(10), delta=1e-9)
        self.assertAlmostEqual(sigma_beta, math.sqrt(0.005 ** 2 / 10 + 0.003 ** 2 + 0.0003 ** 2), delta=1e-9)

        # the PMOS figures, not the NMOS ones
        item.model = "sg13_hv_pmos"
        self.assertAlmostEqual(sens.mos_sigmas(item, KIT)[0], 0.0045 / math.sqrt(10), delta=1e-9)

    def test_no_area(self):
        item = sens.Instance(1, "pair", "XM1", "sg13_hv_nmos", ("d", "g", "s", "b"), 0.0, 1e-6)
        with self.assertRaisesRegex(MeasureError, "no gate area"):
            sens.mos_sigmas(item, KIT)

    def test_sample_sigma(self):
        draws = np.random.default_rng(7).normal(5.0, 0.02, 4000)
        self.assertAlmostEqual(sens.sample_sigma(draws) / 0.02, 1.0, delta=0.04)
        self.assertAlmostEqual(sens.sample_sigma([1.0, 3.0] * 6), math.sqrt(12 / 11), delta=1e-12)

    def test_samples_missing_or_garbled(self):
        with self.assertRaisesRegex(MeasureError, "at least 10"):
            sens.sample_sigma([1.0, 2.0, 3.0])
        with self.assertRaisesRegex(MeasureError, "not finite"):
            sens.sample_sigma([1.0] * 11 + [float("nan")])


class Shares(unittest.TestCase):

    def setUp(self):
        _, self.instances = sens.instrument(NETLIST, ("pair",))
        self.operating = {1: (1e-4, 1e-5), 2: (1e-4, 1e-5), 3: (-0.5, 16e3)}
        self.resistors = {(1.0, 61.2): 0.002}

    def test_known_shares(self):
        # 2 mV at the output for 1 mV on XM1, -0.5 mV for XM2, 0.3 mV for 1 mV in series with XR1
        steps = {1: 2e-3, 2: -0.5e-3, 3: 0.3e-3}
        parts = sens.shares(self.instances, steps, self.operating, KIT, self.resistors)
        sigma_vt, sigma_beta = sens.mos_sigmas(self.instances[0], KIT)
        self.assertAlmostEqual(parts[1][0], 2 * sigma_vt, delta=1e-12)
        self.assertAlmostEqual(parts[1][1], 2 * sigma_beta * 0.1, delta=1e-12)
        self.assertAlmostEqual(parts[2][0], 0.5 * sigma_vt, delta=1e-12)
        self.assertEqual(parts[3], (0.0, 0.0, 0.3 * 0.5 * 0.002))

    def test_devices_and_total(self):
        steps = {1: 2e-3, 2: 1e-3, 3: 0.0}
        parts = sens.shares(self.instances, steps, self.operating, KIT, self.resistors)
        for item in self.instances:
            item.device = "M" if item.is_mos else "R"
        devices = sens.by_device(self.instances, parts)
        self.assertAlmostEqual(devices[("pair", "M")][0], math.hypot(parts[1][0], parts[2][0]), delta=1e-15)
        self.assertAlmostEqual(sens.total(parts), math.sqrt(sum(np.sum(np.square(p)) for p in parts.values())),
                               delta=1e-15)

    def test_missing_step(self):
        with self.assertRaisesRegex(MeasureError, "XR1"):
            sens.shares(self.instances, {1: 1e-3, 2: 1e-3}, self.operating, KIT, self.resistors)

    def test_missing_resistor_figure(self):
        with self.assertRaisesRegex(MeasureError, "w=1.0u l=61.2u"):
            sens.shares(self.instances, {1: 0, 2: 0, 3: 0}, self.operating, KIT, {})


if __name__ == "__main__":
    unittest.main()
