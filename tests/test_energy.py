import unittest

import numpy as np

from benches.lib.energy import energy_per_bit


class Energy(unittest.TestCase):
    def test_constant_current(self):
        time = np.linspace(0, 10e-9, 1001)
        current = np.full(time.size, -10e-3)
        value = energy_per_bit(time, current, 0.7, 1e-9, 9e-9, 16e9)
        self.assertAlmostEqual(value * 1e12, 0.4375, places=6)

    def test_window_picks_the_right_part(self):
        time = np.linspace(0, 10e-9, 10001)
        current = np.where(time < 5e-9, -2e-3, -8e-3)
        early = energy_per_bit(time, current, 0.7, 1e-9, 4e-9, 16e9)
        late = energy_per_bit(time, current, 0.7, 6e-9, 9e-9, 16e9)
        self.assertAlmostEqual(late / early, 4.0, places=6)

    def test_sign_and_garbled_input_refused(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(ValueError):
            energy_per_bit(time, np.full(101, 1e-3), 0.7, 1e-9, 9e-9, 16e9)
        with self.assertRaises(ValueError):
            energy_per_bit(time, np.full(100, -1e-3), 0.7, 1e-9, 9e-9, 16e9)
        with self.assertRaises(ValueError):
            energy_per_bit(time, np.full(101, -1e-3), 0.7, 1e-9, 11e-9, 16e9)

    def test_zero_record_refused(self):
        time = np.linspace(0, 10e-9, 101)
        with self.assertRaises(ValueError):
            energy_per_bit(time, np.zeros(101), 0.7, 1e-9, 9e-9, 16e9)


if __name__ == "__main__":
    unittest.main()
