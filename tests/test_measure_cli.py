# ==============================================================================
# test_measure_cli.py  Command line run on a temporary run folder
# ==============================================================================

import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

import numpy as np

from measure.__main__ import BENCHES, main
from measure.internal_loops import LABELS
from test_measure_data import write_wrdata
from test_measure_gm import VCM, currents, shaped_gm
from test_measure_headroom import columns as headroom_columns
from test_measure_step import record as step_record
from test_measure_thd import record as thd_record

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


class CommandLine(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def measure(self, *args, env=None):
        environment = {key: value for key, value in os.environ.items()
                       if key not in ("SIGNOFF_DIR", "SIGNOFF_VDD")}
        environment.update(env or {})
        return subprocess.run([sys.executable, "-m", "measure", *args], cwd=ROOT, env=environment,
                              capture_output=True, text=True, timeout=60)

    def write(self, name, names, data):
        write_wrdata(os.path.join(self.dir, name), names, data)

    def figures(self, stdout):
        pairs = [line.split(" = ") for line in stdout.splitlines() if not line.startswith("*")]
        names = [name for name, _ in pairs]
        self.assertEqual(len(names), len(set(names)))
        return {name: float(value) for name, value in pairs}

    def write_offset(self, rows=1000):
        t = np.linspace(0, 10e-6, rows)
        self.write("offset.dat", ["time", "vin", "vout"], [t, np.full_like(t, 1.65), np.full_like(t, 1.6475)])

    def test_offset(self):
        self.write_offset()
        result = self.measure("offset", "--dir", self.dir, "--vdd", "3.3")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "offset_mv = -2.5\n")
        self.assertEqual(result.stderr, "")

    def test_folder_and_supply_from_environment(self):
        self.write("gm.dat", ["vcm", "gm_n", "gm_p", "i_n", "i_p"], [VCM, *shaped_gm([]), *currents()])
        result = self.measure("gm", env={"SIGNOFF_DIR": self.dir, "SIGNOFF_VDD": "3.3"})
        self.assertEqual(result.returncode, 0, result.stderr)
        figures = self.figures(result.stdout)
        self.assertEqual(len(figures), 11)
        self.assertIn("gm_dip_flag = 0\n", result.stdout)
        self.assertAlmostEqual(figures["switch_low_main_v"], 0.803, delta=1e-3)

    def test_thd_options(self):
        self.write("thd.dat", ["time", "vout"], thd_record(frequency=2.5e6, periods=5))
        result = self.measure("thd", "--dir", self.dir, "--freq", "2.5e6", "--periods", "3")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertAlmostEqual(self.figures(result.stdout)["h2_dbc"], -50, delta=0.05)

    def test_step_not_settled(self):
        self.write("step.dat", ["time", "vsrc", "vout"], step_record(20e-9, 300e-9))
        result = self.measure("step", "--dir", self.dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stderr, "step: not settled\n")
        self.assertAlmostEqual(self.figures(result.stdout)["settle_fall_ns"], 999.5, delta=0.01)

    def test_headroom_device_as_comment(self):
        data = headroom_columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6])
        self.write("headroom.dat", list(data), list(data.values()))
        result = self.measure("headroom", "--dir", self.dir)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines()[-1], "* margin_min_device = m2")
        self.assertEqual(self.figures(result.stdout)["margin_min_mv"], 50)

    def test_offset_at_the_low_rail(self):
        t = np.linspace(0, 10e-6, 1000)
        self.write("offset.dat", ["time", "vin", "vout"], [t, np.full_like(t, 0.3), np.full_like(t, 0.3042)])
        result = self.measure("offset", "--dir", self.dir, "--vdd", "3.3", "--level", "low")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout, "offset_mv = 4.2\n")

    def test_offset_level_from_a_row_that_lost_its_parameter(self):
        self.write_offset()
        result = self.measure("offset", "--dir", self.dir, "--vdd", "3.3", "--level", "high")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("expected 3 V", result.stderr)

    def test_missing_file(self):
        result = self.measure("supply", "--dir", self.dir)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("supply.dat", result.stderr)

    def test_garbled_file(self):
        self.write_offset()
        with open(os.path.join(self.dir, "offset.dat"), "a") as stream:
            stream.write(" 1.00000000e-05  1.65000000e+00  ******\n")
        result = self.measure("offset", "--dir", self.dir, "--vdd", "3.3")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("line 1002", result.stderr)

    def test_missing_column(self):
        t = np.linspace(0, 10e-6, 1000)
        self.write("offset.dat", ["time", "vin", "v(out)"], [t, t, t])
        result = self.measure("offset", "--dir", self.dir, "--vdd", "3.3")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")

    def test_failed_crossing_prints_nothing(self):
        self.write("gm.dat", ["vcm", "gm_n", "gm_p", "i_n", "i_p"],
                   [VCM, *shaped_gm([]), *currents(n_aux_on=5.0)])
        result = self.measure("gm", "--dir", self.dir, "--vdd", "3.3")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("auxiliary N pair is not on", result.stderr)

    def test_loop_without_supply(self):
        result = self.measure("loop", "--dir", self.dir)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_VDD", result.stderr)

    def test_no_folder(self):
        result = self.measure("offset")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("SIGNOFF_DIR", result.stderr)

    def test_unknown_bench(self):
        result = self.measure("noise", "--dir", self.dir)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")


class EveryBench(unittest.TestCase):

    def run_main(self, folder, bench):
        stdout, stderr = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            code = main([bench, "--dir", folder, "--vdd", "3.3", "--temp", "27"])
        return code, stdout.getvalue(), stderr.getvalue()

    def test_missing_input(self):
        for bench in BENCHES:
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                code, stdout, stderr = self.run_main(folder, bench)
                self.assertNotEqual(code, 0)
                self.assertEqual(stdout, "")
                self.assertTrue(stderr.startswith(f"{bench}: "))

    def test_garbled_input(self):
        for bench in BENCHES:
            names = {
                "loop":           [f"loop_{k}.dat" for k in range(59)],
                "internal_loops": [f"{label}_{k}.dat" for label in LABELS for k in range(3)],
                "noise":          [f"noise_{k}.dat" for k in range(3)],
            }.get(bench, [f"{bench}.dat"])
            contents = {name: " time vout\n 0.0 1.0\n 1e-9 1.0\n 2e-9 1.0 1.0\n" for name in names}
            if bench == "noise_devices":
                # a netlist it can read, and a device list garbled in line 4
                contents = {"cells.spice": ".subckt compensation out cp cn vss\n"
                                           "XR1 out cp_mid vss rppd w=0.5u l=3.6u\n.ends\n"}
                for k in range(3):
                    contents[f"noise_totals_{k}.txt"] = "inoise_total = 1e-4\nonoise_total = 1e-4\n" \
                                                        "onoise_total_n.xdut.x5.xr1.nr1 = 1e-5\n1e-5\n"
            with self.subTest(bench=bench), tempfile.TemporaryDirectory() as folder:
                for name, text in contents.items():
                    with open(os.path.join(folder, name), "w") as stream:
                        stream.write(text)
                code, stdout, stderr = self.run_main(folder, bench)
                self.assertNotEqual(code, 0)
                self.assertEqual(stdout, "")
                self.assertIn("line 4", stderr)


if __name__ == "__main__":
    unittest.main()
