# ==============================================================================
# test_measure_injection.py  Double injection and netlist breaks
# ==============================================================================

import unittest

import numpy as np

from measure import MeasureError
from measure import injection

# gm stage into R1 C1, series R2 and shunt C2 to the break, loaded by the
# gm stage's own input R3 C3
GM = 1e-3
R1 = 100e3
C1 = 1e-12
R2 = 2e3
C2 = 0.2e-12
R3 = 100e3
C3 = 0.5e-12

FREQUENCY = np.logspace(3, 10, 141)


def admittances(frequency):
    s = 2j * np.pi * frequency
    return 1 / R1 + s * C1, np.full_like(s, 1 / R2), s * C2, 1 / R3 + s * C3


def exact_gain(frequency):
    # Loop cut at the gm input, the driver loaded by that input's own impedance
    y1, y2, y3, y_load = admittances(frequency)
    z_out = 1 / y1
    z_end = 1 / (y3 + y_load)
    return GM * z_out * z_end / (z_out + 1 / y2 + z_end)


def injected(frequency):
    # Nodal solution with the break in place: node o, driving node x, loading
    # node y. Voltage run: v_y - v_x = 1. Current run: 1 A into the joined node.
    y1, y2, y3, y_load = admittances(frequency)
    v_x, v_y, i_x, i_y = (np.zeros(len(frequency), dtype=complex) for _ in range(4))
    for k in range(len(frequency)):
        # unknowns v_o, v_x, v_y
        voltage = np.array([
            [0,          -1,                  1],
            [-y2[k],     y2[k] + y3[k],       y_load[k]],
            [y1[k] + y2[k], -y2[k],           GM],
        ], dtype=complex)
        v_o, v_x[k], v_y[k] = np.linalg.solve(voltage, [1, 0, 0])

        # unknowns v_o, v, i leaving x into the break
        current = np.array([
            [-y2[k],        y2[k] + y3[k], 1],
            [0,             y_load[k],     -1],
            [y1[k] + y2[k], GM - y2[k],    0],
        ], dtype=complex)
        _, v, i_x[k] = np.linalg.solve(current, [0, 1, 0])
        i_y[k] = v * y_load[k]
    return v_x, v_y, i_x, i_y


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

class LoopGain(unittest.TestCase):

    def setUp(self):
        self.exact = exact_gain(FREQUENCY)
        self.v_x, self.v_y, self.i_x, self.i_y = injected(FREQUENCY)

    def test_known_loading(self):
        gain = injection.loop_gain(self.v_x, self.v_y, self.i_x, self.i_y)
        np.testing.assert_allclose(gain, self.exact, rtol=1e-9)
        self.assertAlmostEqual(abs(gain[0]), GM * R1 * R3 / (R1 + R2 + R3), delta=1e-3)

    def test_each_injection_alone_is_wrong(self):
        # The loading on both sides is large, so neither ratio alone is the loop gain.
        voltage_ratio = -self.v_x / self.v_y
        current_ratio = -self.i_x / self.i_y
        self.assertGreater(np.min(np.abs(voltage_ratio / self.exact - 1)), 0.3)
        self.assertGreater(np.min(np.abs(current_ratio / self.exact - 1)), 0.3)

    def test_sides_swapped(self):
        gain = injection.loop_gain(self.v_y, self.v_x, self.i_y, self.i_x)
        self.assertGreater(np.max(np.abs(gain / self.exact - 1)), 0.1)

    def test_sign_of_either_ratio(self):
        for args in ((-self.v_x, self.v_y, self.i_x, self.i_y),
                     (self.v_x, self.v_y, -self.i_x, self.i_y)):
            gain = injection.loop_gain(*args)
            self.assertGreater(np.max(np.abs(gain / self.exact - 1)), 0.1)

    def test_voltage_and_current_runs_exchanged(self):
        # The formula is symmetric in its two ratios, so only a run read as the
        # other one's quantities can show an exchange.
        gain = injection.loop_gain(self.i_x, self.i_y, self.v_x, self.v_y)
        np.testing.assert_allclose(gain, self.exact, rtol=1e-9)
        mixed = injection.loop_gain(self.v_x, self.v_y, self.v_x, self.v_y)
        self.assertGreater(np.max(np.abs(mixed / self.exact - 1)), 0.1)

    def test_silent_loading_side(self):
        v_y = self.v_y.copy()
        v_y[5] = 0
        with self.assertRaisesRegex(MeasureError, "no signal"):
            injection.loop_gain(self.v_x, v_y, self.i_x, self.i_y)

    def test_bode(self):
        mag, phase = injection.bode(np.array([-10.0, 1j]))
        np.testing.assert_allclose(mag, [20, 0], atol=1e-12)
        np.testing.assert_allclose(np.abs(phase), [180, 90], atol=1e-12)


# ------------------------------------------------------------------------------
# Netlist break
# ------------------------------------------------------------------------------

NETLIST = """\
* two blocks
.subckt replica vdd vss ptop plift
XPSH   ptop   plift  vdd  vdd  sg13_hv_pmos w=48u l=2u ng=6 $ shunt
XPLB   plift  pbias  vdd  vdd  sg13_hv_pmos
+ w=5u l=1u ng=1
XPSA   pa_g   nbias  vss  vss  sg13_hv_nmos w=2.5u l=1u ng=1
.ends replica
.subckt other a b
XPSH   a  b  a  a  sg13_hv_pmos w=1u l=1u
.ends other
"""


class Cut(unittest.TestCase):

    def test_gate_cut(self):
        text = injection.cut(NETLIST, "replica", "XPSH", "g", "plift", "ptop")
        lines = text.splitlines()
        self.assertIn("XPSH ptop ptop_load vdd vdd sg13_hv_pmos w=48u l=2u ng=6", lines)
        self.assertIn("vinj_ptop   ptop_break  plift   dc 0  ac 1", lines)
        self.assertIn("iinj_ptop   0  ptop_break   dc 0  ac 0", lines)
        self.assertIn("vload_ptop  ptop_break  ptop_load  dc 0", lines)
        # the sources stand inside the block that was cut, ahead of its .ends
        ends = lines.index(".ends replica")
        self.assertEqual(lines.index("vload_ptop  ptop_break  ptop_load  dc 0"), ends - 1)
        self.assertLess(lines.index("XPSA   pa_g   nbias  vss  vss  sg13_hv_nmos w=2.5u l=1u ng=1"), ends)
        # nothing else moves
        self.assertIn("XPSH   a  b  a  a  sg13_hv_pmos w=1u l=1u", lines)
        self.assertEqual(text.count("plift"), NETLIST.count("plift"))

    def test_continued_device(self):
        text = injection.cut(NETLIST, "replica", "XPLB", "d", "plift", "lift")
        lines = text.splitlines()
        self.assertIn("XPLB lift_load pbias vdd vdd sg13_hv_pmos w=5u l=1u ng=1", lines)
        self.assertNotIn("+ w=5u l=1u ng=1", lines)
        self.assertEqual(lines[lines.index(".ends replica") - 1], "vload_lift  lift_break  lift_load  dc 0")

    def test_wrong_net(self):
        with self.assertRaisesRegex(MeasureError, "g terminal of XPSH is plift, not ptop"):
            injection.cut(NETLIST, "replica", "XPSH", "g", "ptop", "ptop")

    def test_missing_device(self):
        with self.assertRaisesRegex(MeasureError, "no device XM3 in replica"):
            injection.cut(NETLIST, "replica", "XM3", "g", "plift", "ptop")

    def test_missing_cell(self):
        with self.assertRaisesRegex(MeasureError, "no subcircuit output_stage"):
            injection.cut(NETLIST, "output_stage", "XPSH", "g", "plift", "ptop")

    def test_source_with_its_bulk(self):
        netlist = ".subckt f vdd pbot nshift\nXPFB nshift pb_d pbot pbot sg13_hv_pmos w=120u l=1u\n.ends f\n"
        text = injection.cut(netlist, "f", "XPFB", "sb", "pbot", "pbot")
        self.assertIn("XPFB nshift pb_d pbot_load pbot_load sg13_hv_pmos w=120u l=1u", text.splitlines())
        # the source alone would leave the body on the driving side
        with self.assertRaisesRegex(MeasureError, "cut both as \"sb\""):
            injection.cut(netlist, "f", "XPFB", "s", "pbot", "pbot")

    def test_not_a_transistor(self):
        with self.assertRaisesRegex(MeasureError, "not a four-terminal device"):
            injection.cut(".subckt c a b\nR1 a b 1k\n.ends c\n", "c", "R1", "d", "a", "r")

    def test_unknown_terminal(self):
        with self.assertRaisesRegex(MeasureError, "not letters of dgsb"):
            injection.cut(NETLIST, "replica", "XPSH", "x", "plift", "ptop")

    def test_garbled_netlist(self):
        with self.assertRaisesRegex(MeasureError, "defined twice"):
            injection.cut(NETLIST + NETLIST, "replica", "XPSH", "g", "plift", "ptop")


if __name__ == "__main__":
    unittest.main()
