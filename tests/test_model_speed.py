# ==============================================================================
# test_model_speed.py  Model speed benchmark refuses a missing or wrong deck
# ==============================================================================

import os
import subprocess
import sys
import tempfile
import unittest

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "model_speed.py")


class ModelSpeedInputs(unittest.TestCase):

    def run_script(self, run, work):
        return subprocess.run([sys.executable, SCRIPT, run, work], capture_output=True, text=True, timeout=60)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            done = self.run_script(os.path.join(folder, "none"), os.path.join(folder, "work"))
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("run.sp is missing", done.stdout + done.stderr)
            self.assertNotIn("ngspice_s", done.stdout)

    def test_deck_of_another_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            deck = os.path.join(folder, "spec", "step", "tt")
            os.makedirs(deck)
            os.makedirs(os.path.join(folder, "spice"))
            with open(os.path.join(deck, "run.sp"), "w") as stream:
                stream.write("* run at ss_hot, 3.0 V\n")
            with open(os.path.join(folder, "spice", ".spiceinit"), "w") as stream:
                stream.write("\n")
            done = self.run_script(folder, os.path.join(folder, "work"))
            self.assertNotEqual(done.returncode, 0)
            self.assertIn("is not a run at tt", done.stdout + done.stderr)


if __name__ == "__main__":
    unittest.main()
