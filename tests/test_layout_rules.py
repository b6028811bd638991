# ==============================================================================
# test_layout_rules.py  Tie reach and wide-metal spacing on small GDS cases
# ==============================================================================

import contextlib
import io
import os
import re
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path[0:0] = [os.path.join(ROOT, "layout"), os.path.join(ROOT, "tests", "cases")]

import make_layout_cases as cases  # noqa: E402
import rules  # noqa: E402

RULES = ["LU.b", "M1.e", "M1.f", "Mn.e", "Mn.f", "TM2.bR"]


class LayoutRules(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp(prefix="layout_cases_")
        cases.write_cases(cls.folder)

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def path(self, name):
        return os.path.join(self.folder, name)

    def run_main(self, *paths):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = rules.main(list(paths))
        return status, output.getvalue()

    def verdicts(self, name):
        return {rule: passed for rule, passed, _ in rules.check(self.path(name))}

    def test_passing_case(self):
        self.assertEqual(self.verdicts("pass.gds"), {rule: True for rule in RULES})
        status, output = self.run_main(self.path("pass.gds"))
        self.assertEqual(status, 0)
        self.assertEqual(len(output.splitlines()), len(RULES))

    def test_farthest_tie_distance(self):
        text = dict((rule, text) for rule, _, text in rules.check(self.path("pass.gds")))["LU.b"]
        farthest = float(re.search(r"farthest N\+ part ([0-9.]+) um", text).group(1))
        self.assertAlmostEqual(farthest, cases.TIE_GAP_PASS, delta=0.02)

    def test_farthest_of_two_areas_in_both_orders(self):
        for order in ((3.0, 12.0), (12.0, 3.0)):
            case = cases.Case()
            case.tie(20.0, 0.0)
            for gap in order:
                case.box(cases.ACTIV, 20.0 - gap - 1.0, 0.5, 20.0 - gap, 1.5)
            case.write(self.path("two_areas.gds"))
            text = rules.check(self.path("two_areas.gds"))[0][2]
            farthest = float(re.search(r"farthest N\+ part ([0-9.]+) um", text).group(1))
            self.assertAlmostEqual(farthest, 13.0, delta=0.02)

    def test_each_rule_missed_by_a_little(self):
        for rule in cases.FAILING:
            with self.subTest(rule=rule):
                verdicts = self.verdicts(cases.file_name(rule))
                own = rule.split()[0]
                self.assertFalse(verdicts[own])
                self.assertTrue(all(passed for name, passed in verdicts.items() if name != own))
                status, output = self.run_main(self.path(cases.file_name(rule)))
                self.assertEqual(status, 1)
                self.assertEqual(len([line for line in output.splitlines() if line.startswith("FAIL")]), 1)

    def test_spacing_reported_in_um(self):
        text = dict((rule, text) for rule, _, text in rules.check(self.path("fail_mn_e.gds")))["Mn.e"]
        self.assertIn("Metal3 0.230 um", text)

    def test_missing_layer_fails(self):
        with self.assertRaisesRegex(rules.RuleError, "no shapes on pSD"):
            rules.check(self.path("no_psd.gds"))
        status, output = self.run_main(self.path("no_psd.gds"))
        self.assertEqual(status, 1)
        self.assertIn("ERROR", output)

    def test_missing_file_fails(self):
        status, output = self.run_main(self.path("absent.gds"), self.path("pass.gds"))
        self.assertEqual(status, 1)
        self.assertIn("no such file", output)

    def test_unreadable_file_fails(self):
        with open(self.path("garbled.gds"), "w") as handle:
            handle.write("not a stream file\n")
        status, output = self.run_main(self.path("garbled.gds"))
        self.assertEqual(status, 1)
        self.assertIn("ERROR", output)


if __name__ == "__main__":
    unittest.main()
