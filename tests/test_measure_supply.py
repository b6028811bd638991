# ==============================================================================
# test_measure_supply.py  Quiescent supply current
# ==============================================================================

import unittest

import numpy as np

from measure import MeasureError
from measure import supply

T = np.linspace(0, 10e-6, 1001)


class Supply(unittest.TestCase):

    def test_settled_current(self):
        idd = 0.85e-3 + 2e-3 * np.exp(-T / 0.3e-6)
        self.assertAlmostEqual(supply.iq_ma(T, idd), 0.85, delta=1e-6)

    def test_drifting_current(self):
        idd = 0.85e-3 * (1 + 0.2 * T / T[-1])
        with self.assertRaisesRegex(MeasureError, "not settled"):
            supply.iq_ma(T, idd)

    def test_slow_tail_within_limit(self):
        idd = 0.85e-3 * (1 + 0.05 * T / T[-1])
        self.assertAlmostEqual(supply.iq_ma(T, idd), 0.85 * 1.0475, delta=1e-6)

    def test_sign_of_source_current(self):
        with self.assertRaisesRegex(MeasureError, "not positive"):
            supply.iq_ma(T, np.full_like(T, -0.85e-3))


if __name__ == "__main__":
    unittest.main()
