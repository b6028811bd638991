# ==============================================================================
# test_measure_data.py  Reader for ngspice wrdata files
# ==============================================================================

import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure.data import read_table


def write_wrdata(path, names, columns):
    rows = np.column_stack(columns)
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<15} " for name in names) + "\n")
        for row in rows:
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")


class ReadTable(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = os.path.join(self.folder.name, "step.dat")

    def tearDown(self):
        self.folder.cleanup()

    def write_text(self, text):
        with open(self.path, "w") as stream:
            stream.write(text)

    def test_columns_by_name(self):
        time = np.linspace(0, 1e-6, 5)
        write_wrdata(self.path, ["time", "vsrc", "vout"], [time, time * 2, -time * 3])
        table = read_table(self.path)
        self.assertEqual(len(table), 5)
        np.testing.assert_allclose(table.column("vout"), -3 * time, rtol=1e-8)
        np.testing.assert_allclose(table.column("VSRC"), 2 * time, rtol=1e-8)

    def test_missing_file(self):
        with self.assertRaisesRegex(MeasureError, "cannot read step.dat"):
            read_table(self.path)

    def test_missing_column(self):
        write_wrdata(self.path, ["time", "vsrc"], [np.arange(3.0), np.arange(3.0)])
        with self.assertRaisesRegex(MeasureError, "no column vout"):
            read_table(self.path).column("vout")

    def test_unparsed_line(self):
        self.write_text(" time vout\n 0.0 1.0\n 1.0e-9 1.0#\n")
        with self.assertRaisesRegex(MeasureError, "line 3"):
            read_table(self.path)

    def test_short_line(self):
        self.write_text(" time vout\n 0.0 1.0\n 1.0e-9\n")
        with self.assertRaisesRegex(MeasureError, "line 3 has 1 values"):
            read_table(self.path)

    def test_nan(self):
        self.write_text(" time vout\n 0.0 1.0\n 1.0e-9 -nan\n")
        with self.assertRaisesRegex(MeasureError, "NaN"):
            read_table(self.path).column("vout")

    def test_complex_vector_is_ambiguous(self):
        self.write_text(" frequency v(b) v(b)\n 1e3 1.0 -0.1\n 1e4 0.9 -0.3\n")
        with self.assertRaisesRegex(MeasureError, "appears 2 times"):
            read_table(self.path).column("v(b)")

    def test_no_header(self):
        self.write_text(" 0.0 1.0\n 1.0e-9 1.0\n")
        with self.assertRaisesRegex(MeasureError, "no header"):
            read_table(self.path)

    def test_too_few_rows(self):
        self.write_text(" time vout\n 0.0 1.0\n")
        with self.assertRaisesRegex(MeasureError, "1 rows, at least 2"):
            read_table(self.path)


if __name__ == "__main__":
    unittest.main()
