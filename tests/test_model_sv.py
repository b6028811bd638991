# =======================================================================
# test_model_sv.py  Model testbench in Icarus Verilog and Verilator
# =======================================================================

import math
import os
import shutil
import subprocess
import tempfile
import unittest

from measure import model_fit, swing

ROOT    = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = [os.path.join(ROOT, "model", name) for name in ("sample_buffer.sv", "tb_sample_buffer.sv")]
UGB     = [os.path.join(ROOT, "model", name) for name in ("sample_buffer.sv", "tb_ugb.sv")]
PARAMS  = os.path.join(ROOT, "model", "params", "tt.txt")
FIGURES = ("settle_rise_ns", "settle_fall_ns")
TIMEOUT = 300
RISE_AT = 2.0e-6
FALL_AT = 3.001e-6
QUIET   = (2.5e-6, 3.0e-6)
WAKE    = 2e-9
SETTLE  = 200e-9


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise AssertionError(f"{name} is not on PATH, so the model testbench cannot run")
    return path


def build(work, top, sources):
    """Builds one testbench in both simulators; returns the command of each."""
    image = os.path.join(work, f"{top}.vvp")
    commands = (
        [tool("iverilog"), "-g2012", "-s", top, "-o", image, *sources],
        [tool("verilator"), "--binary", "--timing", "--top-module", top,
         "-Mdir", os.path.join(work, f"{top}_verilator"), "-o", top, *sources],
    )
    for command in commands:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
        if done.returncode != 0:
            raise AssertionError(f"{os.path.basename(command[0])} failed:\n{done.stdout}{done.stderr}")
    return {"icarus": [tool("vvp"), "-n", image], "verilator": [os.path.join(work, f"{top}_verilator", top)]}


class ModelTestbench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.images = build(cls.folder.name, "tb_sample_buffer", SOURCES)
        cls.ugb_images = build(cls.folder.name, "tb_ugb", UGB)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_bench(self, simulator, *plusargs):
        return subprocess.run(self.images[simulator] + list(plusargs), cwd=self.folder.name,
                              capture_output=True, text=True, timeout=TIMEOUT)

    def run_ugb(self, simulator, *plusargs):
        return subprocess.run(self.ugb_images[simulator] + list(plusargs), cwd=self.folder.name,
                              capture_output=True, text=True, timeout=TIMEOUT)

    def written(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as stream:
            stream.write(text)
        return path

    def edited(self, name, change):
        with open(PARAMS) as stream:
            lines = stream.read().splitlines(keepends=True)
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as stream:
            stream.writelines(change(lines))
        return path

    def step_wave(self, simulator):
        wave = os.path.join(self.folder.name, f"step_{simulator}.dat")
        done = self.run_bench(simulator, f"+params={PARAMS}", f"+wave={wave}")
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        with open(wave) as stream:
            self.assertEqual(stream.readline().split(), ["time", "input", "output"])
            rows = [[float(value) for value in line.split()] for line in stream]
        return done, rows

    def test_step_in_both(self):
        found = {}
        for simulator in self.images:
            done, _ = self.step_wave(simulator)
            found[simulator] = model_fit.figures(done.stdout, FIGURES)
        for name in FIGURES:
            self.assertAlmostEqual(found["icarus"][name], found["verilator"][name], delta=0.02)
            self.assertTrue(15 < found["icarus"][name] < 100, found)

    # The testbench records the output on each of its changes, so a settled
    # model leaves no rows until the next edge.
    def test_quiet_while_input_holds(self):
        for simulator in self.images:
            _, rows = self.step_wave(simulator)
            held = [row for row in rows if QUIET[0] < row[0] < QUIET[1]]
            self.assertEqual(held, [], simulator)
            before = [row[2] for row in rows if row[0] <= QUIET[0]]
            self.assertLess(abs(before[-1] - 2.0), 1e-3, simulator)

    def test_edge_wakes(self):
        for simulator in self.images:
            _, rows = self.step_wave(simulator)
            for edge, level in ((RISE_AT, 2.0), (FALL_AT, 1.0)):
                moved = [row for row in rows if edge < row[0] < edge + WAKE]
                self.assertTrue(moved, f"{simulator}: no output change within {WAKE * 1e9:g} ns of {edge * 1e6:g} us")
                after = [row[2] for row in rows if row[0] <= edge + SETTLE]
                self.assertLess(abs(after[-1] - level), 1e-3, simulator)

    def test_ugb_in_both(self):
        levels = [0.475, 1.65]
        path = self.written("levels.txt", "".join(f"{level:.6f}\n" for level in levels))
        scalars, tables = model_fit.read_params(PARAMS)
        found = {}
        for simulator in self.ugb_images:
            wave = os.path.join(self.folder.name, f"ugb_{simulator}.dat")
            done = self.run_ugb(simulator, f"+params={PARAMS}", f"+levels={path}", f"+wave={wave}",
                                "+tolerance=2e-6")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            found[simulator] = model_fit.follower_ugb(*model_fit.follower_record(wave), levels,
                                                      model_fit.source_time_constant(scalars, tables))
        self.assertAlmostEqual(found["icarus"][0] / found["verilator"][0], 1, delta=1e-6)
        self.assertEqual(found["icarus"][1], found["verilator"][1])
        self.assertTrue(30e6 < found["icarus"][0] < 60e6, found)

    def test_ugb_level_file_refused(self):
        wave = os.path.join(self.folder.name, "ugb_refused.dat")
        garbled = self.written("garbled_levels.txt", "0.5\n1.6x5\n")
        outside = self.written("outside_levels.txt", "0.5\n3.4\n")
        cases = ((["+levels=" + os.path.join(self.folder.name, "none.txt")], "cannot open level file"),
                 (["+levels=" + garbled], "does not read as a number"),
                 (["+levels=" + outside], "lies outside the supply"),
                 ([], "no +levels=FILE"))
        for simulator in self.ugb_images:
            for plusargs, message in cases:
                with self.subTest(simulator=simulator, message=message):
                    done = self.run_ugb(simulator, f"+params={PARAMS}", f"+wave={wave}", *plusargs)
                    self.assertNotEqual(done.returncode, 0)
                    self.assertIn(message, done.stdout + done.stderr)

    def test_missing_parameter_fails(self):
        path = self.edited("short.txt", lambda lines: [line for line in lines if not line.startswith("fold_limit")])
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("parameter fold_limit is missing", done.stdout + done.stderr)
            self.assertNotIn("settle_rise_ns", done.stdout)

    def test_missing_table_fails(self):
        path = self.edited("no_input.txt", lambda lines: [line for line in lines if not line.startswith("input")])
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("a table has 0 rows", done.stdout + done.stderr)

    def test_growing_pole_pair_fails(self):
        def negative_q(lines):
            rows = [line.split() for line in lines]
            return [f"pair {row[1]} {row[2]} -{row[3]}\n" if row and row[0] == "pair" else line
                    for row, line in zip(rows, lines)]
        path = self.edited("negative_q.txt", negative_q)
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("pole pair", done.stdout + done.stderr)

    def test_table_not_positive_fails(self):
        cases = (("gm", "gm at"), ("chain_n", "N-side chain time constant at"),
                 ("chain_p", "P-side chain time constant at"), ("input", "input capacitance at"))
        for table, message in cases:
            def zeroed(lines, table=table):
                rows = [line.split() for line in lines]
                first = next(k for k, row in enumerate(rows) if row and row[0] == table)
                rows[first][2] = "0"
                return [" ".join(row) + "\n" if k == first else line for k, (row, line) in enumerate(zip(rows, lines))]
            path = self.edited(f"zero_{table}.txt", zeroed)
            for simulator in self.images:
                with self.subTest(table=table, simulator=simulator):
                    done = self.run_bench(simulator, f"+params={path}")
                    self.assertNotEqual(done.returncode, 0)
                    self.assertIn(message, done.stdout + done.stderr)
                    self.assertIn("is not positive", done.stdout + done.stderr)

    def boost_edited(self, name, change):
        def edit(lines):
            rows = [line.split() for line in lines]
            return [change(float(row[1]), float(row[2])) if row and row[0] == "boost" else line
                    for row, line in zip(rows, lines)]
        return self.edited(name, edit)

    def test_boost_against_the_drive_fails(self):
        path = self.boost_edited("boost_against.txt", lambda drive, current: f"boost {drive!r} {-current!r}\n")
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("opposes the drive", done.stdout + done.stderr)

    def test_boost_on_at_balance_fails(self):
        _, tables = model_fit.read_params(PARAMS)
        nearest = min((row[0] for row in tables["boost"]), key=abs)
        path = self.boost_edited("boost_on.txt", lambda drive, current: f"boost {drive!r} "
                                 f"{math.copysign(1e-6, drive) if drive == nearest else current!r}\n")
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("slew boost is not off at balance", done.stdout + done.stderr)

    def test_boost_one_sided_fails(self):
        path = self.boost_edited("boost_rising.txt",
                                 lambda drive, current: f"boost {drive!r} {current!r}\n" if drive > 0 else "")
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("slew boost table does not span balance", done.stdout + done.stderr)

    def test_garbled_value_fails(self):
        path = self.edited("garbled.txt", lambda lines: [line.replace("c_miller", "c_miller  x")
                                                         for line in lines])
        for simulator in self.images:
            done = self.run_bench(simulator, f"+params={path}")
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("does not read as a number", done.stdout + done.stderr)

    def test_missing_file_fails(self):
        for simulator in self.images:
            done = self.run_bench(simulator, "+params=" + os.path.join(self.folder.name, "none.txt"))
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("cannot open parameter file", done.stdout + done.stderr)

    def test_tolerance_out_of_range_fails(self):
        for simulator in self.images:
            for value in ("0", "-1e-6", "2e-3"):
                with self.subTest(simulator=simulator, value=value):
                    done = self.run_bench(simulator, f"+params={PARAMS}", f"+tolerance={value}")
                    self.assertNotEqual(done.returncode, 0)
                    self.assertIn("is not between 0 and 1 mV", done.stdout + done.stderr)

    def test_tighter_tolerance_keeps_settling(self):
        found = {}
        for value in ("2e-5", "2e-6"):
            done = self.run_bench("verilator", f"+params={PARAMS}", f"+tolerance={value}")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            found[value] = model_fit.figures(done.stdout, FIGURES)
        for name in FIGURES:
            self.assertAlmostEqual(found["2e-5"][name], found["2e-6"][name], delta=0.1)

    def test_no_file_named_fails(self):
        for simulator in self.images:
            done = self.run_bench(simulator)
            self.assertNotEqual(done.returncode, 0, simulator)
            self.assertIn("no +params=FILE", done.stdout + done.stderr)

    def test_committed_parameters_read(self):
        with open(PARAMS) as stream:
            self.assertTrue(stream.readline().startswith("# generated by make model-params"))
        scalars, tables = model_fit.read_params(PARAMS)
        self.assertEqual(scalars["supply"], 3.3)
        self.assertGreater(len(tables["gm"]), 100)
        self.assertEqual(len(tables["pair"]), 7)
        self.assertLess(min(row[0] for row in tables["input"]), 0)
        self.assertGreater(max(row[0] for row in tables["input"]), 0)
        self.assertLess(tables["boost"][0][1], 0)
        self.assertGreater(tables["boost"][-1][1], 0)


class SwingTestbench(unittest.TestCase):

    SOURCES = [os.path.join(ROOT, "model", name) for name in ("sample_buffer.sv", "tb_swing.sv")]

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.images = build(cls.folder.name, "tb_swing", cls.SOURCES)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def run_bench(self, simulator, *plusargs):
        return subprocess.run(self.images[simulator] + list(plusargs), cwd=self.folder.name,
                              capture_output=True, text=True, timeout=TIMEOUT)

    def files(self, simulator):
        return [os.path.join(self.folder.name, f"{name}_{simulator}.dat") for name in ("swing", "swing_dc")]

    def test_swing_in_both(self):
        found = {}
        for simulator in self.images:
            wave, static = self.files(simulator)
            done = self.run_bench(simulator, f"+params={PARAMS}", f"+wave={wave}", f"+reference={static}")
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            with open(static) as stream:
                self.assertEqual(stream.readline().split(), ["level", "vout"])
                rows = [[float(value) for value in line.split()] for line in stream]
            self.assertEqual([row[0] for row in rows], [0.2, 3.1])
            for level, output in rows:
                self.assertAlmostEqual(output, level, delta=1e-3)
            rise, fall, settled = swing.record_settling(wave, static)
            self.assertTrue(settled, simulator)
            self.assertTrue(30 < rise < 150 and 30 < fall < 150, (simulator, rise, fall))
            found[simulator] = (rise, fall)
        self.assertAlmostEqual(found["icarus"][0], found["verilator"][0], delta=0.02)
        self.assertAlmostEqual(found["icarus"][1], found["verilator"][1], delta=0.02)

    def test_missing_files_fail(self):
        wave, static = self.files("none")
        for simulator in self.images:
            for plusargs, message in (((f"+wave={wave}",), "no +reference=FILE"),
                                      ((f"+reference={static}",), "no +wave=FILE")):
                done = self.run_bench(simulator, f"+params={PARAMS}", *plusargs)
                self.assertNotEqual(done.returncode, 0, simulator)
                self.assertIn(message, done.stdout + done.stderr)

    def test_unwritable_wave_fails(self):
        wave = os.path.join(self.folder.name, "no_such_folder", "swing.dat")
        static = os.path.join(self.folder.name, "swing_dc.dat")
        done = self.run_bench("verilator", f"+params={PARAMS}", f"+wave={wave}", f"+reference={static}")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("cannot write", done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
