# ==============================================================================
# test_measure_headroom.py  Saturation margin along the sweep
# ==============================================================================

import os
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import headroom
from test_measure_data import write_wrdata


def columns(m1_vds, m2_vds):
    return {
        "vout":    np.array([0.2, 1.65, 3.1]),
        "vds_m1":  np.array(m1_vds),
        "vdss_m1": np.array([0.2, 0.2, 0.2]),
        "vds_m2":  np.array(m2_vds),
        "vdss_m2": np.array([0.25, 0.25, 0.25]),
    }


class Headroom(unittest.TestCase):

    def test_worst_in_second_device(self):
        report = headroom.measure(columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6]))
        figures = report.figures
        self.assertAlmostEqual(figures["margin_m1_row2_mv"], 100, delta=1e-9)
        self.assertAlmostEqual(figures["margin_m2_row0_mv"], 50, delta=1e-9)
        self.assertAlmostEqual(figures["margin_min_mv"], 50, delta=1e-9)
        self.assertEqual(report.comments, ["margin_min_device = m2"])
        self.assertEqual(len(figures), 7)

    def test_worst_in_first_device(self):
        report = headroom.measure(columns([0.5, 0.4, 0.24], [0.3, 0.35, 0.6]))
        self.assertAlmostEqual(report.figures["margin_min_mv"], 40, delta=1e-9)
        self.assertEqual(report.comments, ["margin_min_device = m1"])

    def test_ngspice_column_order(self):
        data = {"v-sweep": np.array([0.2, 1.65, 3.1])}
        data.update(columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6]))
        self.assertAlmostEqual(headroom.measure(data).figures["margin_min_mv"], 50, delta=1e-9)

    def test_negative_margin(self):
        report = headroom.measure(columns([0.5, 0.4, 0.15], [0.3, 0.35, 0.6]))
        self.assertAlmostEqual(report.figures["margin_min_mv"], -50, delta=1e-9)

    def test_unpaired_vds(self):
        data = columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6])
        del data["vdss_m2"]
        with self.assertRaisesRegex(MeasureError, "vds_m2 has no vdss_m2"):
            headroom.measure(data)

    def test_unpaired_vdss(self):
        data = columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6])
        del data["vds_m1"]
        with self.assertRaisesRegex(MeasureError, "vdss_m1 has no vds_m1"):
            headroom.measure(data)

    def test_signed_pmos_column(self):
        data = columns([0.5, 0.4, 0.3], [-0.3, -0.35, -0.6])
        with self.assertRaisesRegex(MeasureError, "magnitudes"):
            headroom.measure(data)

    def test_stray_column(self):
        data = columns([0.5, 0.4, 0.3], [0.3, 0.35, 0.6])
        data["ids_m1"] = np.ones(3)
        with self.assertRaisesRegex(MeasureError, "ids_m1"):
            headroom.measure(data)

    def test_single_row(self):
        with tempfile.TemporaryDirectory() as folder:
            data = columns([0.5], [0.3])
            data = {name: values[:1] for name, values in data.items()}
            write_wrdata(os.path.join(folder, "headroom.dat"), list(data), list(data.values()))
            with self.assertRaisesRegex(MeasureError, "1 rows, at least 2"):
                headroom.run(folder)


if __name__ == "__main__":
    unittest.main()
