# ==============================================================================
# test_measure_noise.py  Noise density, band integral and resistor noise
# ==============================================================================

import math
import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import noise
from test_measure_data import write_wrdata

FREQUENCY = np.logspace(3, 8, 101)
WHITE     = 10e-9
CORNER    = 1e5


def spectrum(white=WHITE, corner=CORNER):
    # white floor with a 1/f corner, as V/rtHz
    return white * np.sqrt(1 + corner / FREQUENCY)


def expected_rms(white=WHITE, corner=CORNER, start=1e3, stop=1e8):
    return white * math.sqrt(stop - start + corner * math.log(stop / start))


class Band(unittest.TestCase):

    def test_white(self):
        density = np.full_like(FREQUENCY, WHITE)
        self.assertAlmostEqual(noise.band_rms(FREQUENCY, density, 1e3, 1e8) / 100e-6, 1.0, delta=1e-3)

    def test_flicker(self):
        density = 100e-9 * np.sqrt(1e3 / FREQUENCY)
        value = 100e-9 * math.sqrt(1e3 * math.log(1e5))
        self.assertAlmostEqual(noise.band_rms(FREQUENCY, density, 1e3, 1e8) / value, 1.0, delta=1e-6)

    def test_white_and_flicker(self):
        self.assertAlmostEqual(noise.band_rms(FREQUENCY, spectrum(), 1e3, 1e8) / expected_rms(),
                               1.0, delta=1e-3)

    def test_part_of_sweep(self):
        density = np.full_like(FREQUENCY, WHITE)
        value = WHITE * math.sqrt(1e6 - 2e4)
        self.assertAlmostEqual(noise.band_rms(FREQUENCY, density, 2e4, 1e6) / value, 1.0, delta=1e-3)

    def test_sweep_too_short(self):
        with self.assertRaisesRegex(MeasureError, "does not cover"):
            noise.band_rms(FREQUENCY[:-1], spectrum()[:-1], 1e3, 1e8)

    def test_spot_density(self):
        self.assertAlmostEqual(noise.density_at(FREQUENCY, spectrum(), 1e5) / (WHITE * math.sqrt(2)),
                               1.0, delta=1e-6)


class RunFolder(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write_level(self, k, level, scale=1.0, totals=None):
        density = spectrum() * scale
        write_wrdata(os.path.join(self.dir, f"noise_{k}.dat"),
                     ["frequency", "inoise_spectrum", "onoise_spectrum", "vcm"],
                     [FREQUENCY, density, 0.9 * density, np.full_like(FREQUENCY, level)])
        rms = expected_rms() * scale
        lines = totals or [f"inoise_total = {rms:.10e}",
                           f"onoise_total = {0.9 * rms:.10e}",
                           f"onoise_total_n.xdut.x2.xm1.nsg13_hv_nmos = {0.5 * rms:.10e}",
                           f"onoise_total_n.xdut.x5.xr1.nr1 = {0.7 * rms:.10e}",
                           f"onoise_total_n.xdut.x5.xr1.nr1_body thermal noise = {0.7 * rms:.10e}"]
        with open(os.path.join(self.dir, f"noise_totals_{k}.txt"), "w") as stream:
            stream.write("\n".join(lines) + "\n")

    def write_levels(self, vdd=3.3):
        for k, level in enumerate(noise.levels(vdd)):
            self.write_level(k, level, scale=1.0 + k)

    def test_figures(self):
        self.write_levels()
        report = noise.run(self.dir, 3.3)
        self.assertAlmostEqual(report.figures["in_rms_low_uv"], expected_rms() * 1e6, delta=0.1)
        self.assertAlmostEqual(report.figures["in_rms_high_uv"], 3 * expected_rms() * 1e6, delta=0.3)
        self.assertAlmostEqual(report.figures["out_rms_mid_uv"], 1.8 * expected_rms() * 1e6, delta=0.2)
        self.assertAlmostEqual(report.figures["in_1m_mid_nv"], 2 * WHITE * math.sqrt(1.1) * 1e9, delta=0.01)
        self.assertAlmostEqual(report.figures["in_1k_low_nv"], WHITE * math.sqrt(101) * 1e9, delta=0.01)
        self.assertIn("n.xdut.x5.xr1.nr1,", report.comments[0])

    def test_wrong_level(self):
        self.write_levels()
        self.write_level(1, 1.5)
        with self.assertRaisesRegex(MeasureError, "noise_1.dat: vcm 1.5 V, expected 1.65 V"):
            noise.run(self.dir, 3.3)

    def test_missing_level(self):
        self.write_levels()
        os.remove(os.path.join(self.dir, "noise_2.dat"))
        with self.assertRaisesRegex(MeasureError, "cannot read noise_2.dat"):
            noise.run(self.dir, 3.3)

    def test_missing_totals(self):
        self.write_levels()
        os.remove(os.path.join(self.dir, "noise_totals_0.txt"))
        with self.assertRaisesRegex(MeasureError, "cannot read noise_totals_0.txt"):
            noise.run(self.dir, 3.3)

    def test_negative_contribution(self):
        self.write_levels()
        self.write_level(0, 0.3, totals=["inoise_total = 1e-4", "onoise_total = 1e-4",
                                         "onoise_total_n.xdut.x1.xrsw.nsg13_hv_nmos = -2e-6"])
        with self.assertRaisesRegex(MeasureError, "xrsw.nsg13_hv_nmos is -2e-06"):
            noise.run(self.dir, 3.3)

    def test_garbled_totals(self):
        self.write_levels()
        self.write_level(0, 0.3, totals=["inoise_total = 1e-4", "onoise_total 1e-4"])
        with self.assertRaisesRegex(MeasureError, "line 2 is not 'name = value'"):
            noise.run(self.dir, 3.3)

    def test_totals_disagree(self):
        # ngspice's total at half the spectrum's integral
        self.write_levels()
        rms = expected_rms()
        self.write_level(0, 0.3, totals=[f"inoise_total = {0.5 * rms}", f"onoise_total = {0.9 * rms}",
                                         f"onoise_total_x = {0.1 * rms}"])
        with self.assertRaisesRegex(MeasureError, "inoise_total"):
            noise.run(self.dir, 3.3)

    def test_zero_density(self):
        self.write_levels()
        path = os.path.join(self.dir, "noise_1.dat")
        write_wrdata(path, ["frequency", "inoise_spectrum", "onoise_spectrum", "vcm"],
                     [FREQUENCY, np.zeros_like(FREQUENCY), spectrum(), np.full_like(FREQUENCY, 1.65)])
        with self.assertRaisesRegex(MeasureError, "inoise_spectrum is not positive"):
            noise.run(self.dir, 3.3)


class Shares(unittest.TestCase):

    def totals(self, first, second):
        # ngspice lists each device as the linear sum of its parts' rms values
        return {"inoise_total": 1e-4, "onoise_total": 1e-4,
                "onoise_total_n.x1.xm1.nsg13_hv_nmos": first[0] + first[1],
                "onoise_total_n.x1.xm1.nsg13_hv_nmos_idid": first[0],
                "onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker": first[1],
                "onoise_total_n.x1.xr2.nr1": second,
                "onoise_total_n.x1.xr2.nr1_body thermal noise": second}

    def test_parts_add_as_powers(self):
        shares = noise.device_shares(self.totals((3e-6, 4e-6), 6e-6))
        self.assertAlmostEqual(shares["n.x1.xm1.nsg13_hv_nmos"], 5e-6, delta=1e-12)
        self.assertAlmostEqual(shares["n.x1.xr2.nr1"], 6e-6, delta=1e-12)
        self.assertEqual(len(shares), 2)

    def test_largest_in_both_orders(self):
        # by linear sums the MOS would lead with 7 against 6
        self.assertEqual(noise.largest(self.totals((3e-6, 4e-6), 6e-6))[0], "n.x1.xr2.nr1")
        self.assertEqual(noise.largest(self.totals((6e-6, 4e-6), 6e-6))[0], "n.x1.xm1.nsg13_hv_nmos")

    def test_repeated_part(self):
        path = os.path.join(self.enterContext(tempfile.TemporaryDirectory()), "totals.txt")
        with open(path, "w") as stream:
            stream.write("inoise_total = 1e-4\nonoise_total = 1e-4\n"
                         "onoise_total_n.x1.xm1.nsg13_hv_nmos = 7e-6\n"
                         "onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker = 3e-6\n"
                         "onoise_total_n.x1.xm1.nsg13_hv_nmos_flicker = 4e-6\n")
        shares = noise.device_shares(noise.read_totals(path))
        self.assertAlmostEqual(shares["n.x1.xm1.nsg13_hv_nmos"], 5e-6, delta=1e-12)

    def test_no_devices(self):
        with self.assertRaisesRegex(MeasureError, "no device contributions"):
            noise.device_shares({"inoise_total": 1e-4, "onoise_total": 1e-4})


class SchematicDevices(unittest.TestCase):

    BLOCKS = {
        "bias_network":  ".subckt bias_network vdd vss\nXB1 vdd vdd vss vss sg13_hv_nmos w=1u l=1u\n.ends\n",
        "input_stage":   ".subckt input_stage vdd vss a\nXM1 a a vss vss sg13_hv_nmos w=10u l=1u ng=2\n"
                         "XR1 a vdd vss rppd w=1u l=60u\n.ends\n",
        "summing_stage": ".subckt summing_stage vdd vss\n.ends\n",
        "output_stage":  ".subckt output_stage vdd vss\n.ends\n",
        "compensation":  ".subckt compensation vdd vss\n.ends\n",
        "slew_boost":    ".subckt slew_boost vdd vss\n.ends\n",
    }
    TOP = ".subckt sample_buffer vdd vss\nx1 vdd vss bias_network\nx2 vdd vss a input_stage\n.ends\n"
    # the drawn input stage: XM1 as two fingers, XR1 as two halves
    CELLS = ".subckt input_stage vdd vss a\nX0 a a vss vss sg13_hv_nmos w=5u l=1u\n" \
            "X1 vss a a vss sg13_hv_nmos w=5u l=1u\nX2 a m vss rppd w=1u l=30u\n" \
            "X3 m vdd vss rppd w=1u l=30u\n.ends\n" + BLOCKS["bias_network"]

    def setUp(self):
        self.root = self.enterContext(tempfile.TemporaryDirectory())
        self.run = os.path.join(self.root, "run")
        os.makedirs(os.path.join(self.root, "spice"))
        os.makedirs(self.run)
        for name, text in {**self.BLOCKS, "sample_buffer": self.TOP}.items():
            with open(os.path.join(self.root, "spice", f"{name}.spice"), "w") as stream:
                stream.write(text)
        with open(os.path.join(self.run, "cells.spice"), "w") as stream:
            stream.write(self.CELLS)

    def write_totals(self, k, finger, piece, extra=()):
        whole = math.sqrt(2 * finger ** 2 + 2 * piece ** 2 + 1e-12)
        lines = ["inoise_total = 1e-4", f"onoise_total = {whole:.10e}"]
        for name, value in (("x2.x0.nsg13_hv_nmos", finger), ("x2.x1.nsg13_hv_nmos", finger),
                            ("x2.x2.nr1", piece), ("x2.x3.nr1", piece), ("x1.xb1.nsg13_hv_nmos", 1e-6)):
            part = "body thermal noise" if name.endswith("nr1") else "idid"
            lines += [f"onoise_total_n.xdut.{name} = {value:.10e}",
                      f"onoise_total_n.xdut.{name}_{part} = {value:.10e}"]
        lines += extra
        with open(os.path.join(self.run, f"noise_totals_{k}.txt"), "w") as stream:
            stream.write("\n".join(lines) + "\n")

    def test_fingers_and_halves_add_as_powers(self):
        for k in range(3):
            self.write_totals(k, 3e-6 * (k + 1), 4e-6)
        report = noise.device_run(self.run, self.root)
        self.assertIn("low: input_stage XR1 5.7 uV", report.comments[0])
        self.assertIn("low: input_stage XM1 4.2 uV", report.comments[1])
        self.assertIn("high: input_stage XM1 12.7 uV", report.comments[-3])
        self.assertAlmostEqual(report.figures["listed_mid_pct"], 100.0, delta=0.01)

    def test_unknown_instance_fails(self):
        for k in range(3):
            self.write_totals(k, 3e-6, 4e-6, extra=["onoise_total_n.xdut.x2.x9.nsg13_hv_nmos = 1e-6"])
        with self.assertRaisesRegex(MeasureError, "x9.nsg13_hv_nmos is in no listed block"):
            noise.device_run(self.run, self.root)

    def test_missing_netlist_fails(self):
        os.remove(os.path.join(self.run, "cells.spice"))
        with self.assertRaisesRegex(MeasureError, "cannot read cells.spice"):
            noise.device_run(self.run, self.root)


class Resistors(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def write(self, share=1.0, rsil=None):
        four_kt = 4 * noise.BOLTZMANN * (27 + noise.KELVIN)
        frequency = np.logspace(3, 8, 6)
        columns = [frequency]
        for name, ohm in (("rppd", 2619.5), ("rhigh", 14246.7), ("rsil", 73.8)):
            density = np.full_like(frequency, share * math.sqrt(four_kt * ohm))
            if name == "rsil" and rsil is not None:
                density = rsil
            columns += [np.full_like(frequency, ohm), density]
        write_wrdata(os.path.join(self.dir, "resistor_noise.dat"),
                     ["frequency", "r_rppd", "n_rppd", "r_rhigh", "n_rhigh", "r_rsil", "n_rsil"], columns)

    def test_thermal(self):
        # 4kTR of 2619.5 ohm at 27 C is 6.589 nV/rtHz
        self.write()
        report = noise.resistor_run(self.dir, 27)
        for name in noise.RESISTORS:
            self.assertAlmostEqual(report.figures[f"{name}_ratio"], 1.0, delta=1e-4)
        self.assertIn("6.589 nV/rtHz", report.comments[0])

    def test_half_power(self):
        self.write(share=math.sqrt(0.5))
        self.assertAlmostEqual(noise.resistor_run(self.dir, 27).figures["rhigh_ratio"], 0.7071, delta=1e-3)

    def test_not_white(self):
        self.write(rsil=np.linspace(1e-9, 2e-9, 6))
        with self.assertRaisesRegex(MeasureError, "rsil noise is not white"):
            noise.resistor_run(self.dir, 27)

    def test_missing(self):
        with self.assertRaisesRegex(MeasureError, "cannot read resistor_noise.dat"):
            noise.resistor_run(self.dir, 27)


if __name__ == "__main__":
    unittest.main()
