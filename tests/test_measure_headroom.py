# ==============================================================================
# test_measure_headroom.py  Saturation margin along the sweep
# ==============================================================================

import os
import re
import tempfile
import unittest

import numpy as np

from measure import MeasureError
from measure import headroom
from test_measure_data import write_wrdata

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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


# ------------------------------------------------------------------------------
# Device copies in the bench
# ------------------------------------------------------------------------------

def statements(path):
    with open(os.path.join(ROOT, path)) as stream:
        lines = stream.read().splitlines()
    joined = []
    for line in lines:
        line = line.split("$", 1)[0].rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return [line.split() for line in joined]


def subcircuit(path, name):
    inside, ports, devices = False, None, {}
    for fields in statements(path):
        if fields[0].lower() == ".subckt" and fields[1] == name:
            inside, ports = True, fields[2:]
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            devices[fields[0].lower()] = fields[1:]
    return ports, devices


def sizes(fields):
    return {key: value for key, value in (field.split("=") for field in fields if "=" in field)}


class Copies(unittest.TestCase):

    def setUp(self):
        summing_ports, self.devices = subcircuit("spice/summing_stage.spice", "summing_stage")
        top_ports, top = subcircuit("spice/sample_buffer.spice", "sample_buffer")
        self.bench = {fields[0].lower(): fields[1:] for fields in statements("benches/headroom.sp")}

        # summing_stage net to its name in the bench
        bench_name = dict(zip(top_ports, ["vdd", "0", "inp", "out", "out", "en", "ibias"]))
        connections = next(fields[:-1] for name, fields in top.items()
                           if fields[-1] == "summing_stage")
        self.outer = {}
        for port, net in zip(summing_ports, connections):
            self.outer[port] = bench_name.get(net, f"xdut.{net}")

    def net(self, name):
        return self.outer.get(name, f"xdut.x3.{name}")

    def test_every_device_has_a_copy(self):
        devices = sorted(name for name in self.devices if name.startswith("xm"))
        self.assertEqual(len(devices), 10)
        for device in devices:
            with self.subTest(device=device):
                self.assertIn("xc" + device[2:], self.bench)

    def test_sizes_and_model(self):
        for device, fields in self.devices.items():
            if not device.startswith("xm"):
                continue
            with self.subTest(device=device):
                copy = self.bench["xc" + device[2:]]
                self.assertEqual(copy[4], fields[4])
                self.assertEqual(sizes(copy[5:]), sizes(fields[5:]))

    def test_terminals_follow_the_real_nets(self):
        for device, fields in self.devices.items():
            if not device.startswith("xm"):
                continue
            number = device[2:]
            copy = self.bench["xc" + number]
            for terminal, letter in enumerate("dgsb"):
                with self.subTest(device=device, terminal=letter):
                    source = self.bench[f"ec{number}{letter}"]
                    self.assertEqual(source[0], copy[terminal])
                    self.assertEqual(source[2:5], [self.net(fields[terminal]), "0", "1"])

    def test_vds_from_the_real_nets(self):
        lets = {}
        for fields in statements("benches/headroom.sp"):
            if fields[0] == "let" and fields[1].startswith("vds_"):
                lets[fields[1][4:]] = re.findall(r"v\(([\w.]+)\)", " ".join(fields[3:]))
        for device, fields in self.devices.items():
            if not device.startswith("xm"):
                continue
            drain, source = self.net(fields[0]), self.net(fields[2])
            high, low = (source, drain) if fields[4].endswith("pmos") else (drain, source)
            expected = [net for net in (high, low) if net != "0"]
            with self.subTest(device=device):
                self.assertEqual(lets[device], expected)


if __name__ == "__main__":
    unittest.main()
