import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches.lib import waves


class Waves(unittest.TestCase):
    def test_crossings_both_directions(self):
        time = np.linspace(0.25, 4.25, 401)
        wave = np.sin(2 * np.pi * time / 2)
        rising = waves.crossings(time, wave, 0.0, rising=True)
        falling = waves.crossings(time, wave, 0.0, rising=False)
        np.testing.assert_allclose(rising, [2.0, 4.0], atol=1e-4)
        np.testing.assert_allclose(falling, [1.0, 3.0], atol=1e-4)

    def test_crossings_refuse_garbled(self):
        with self.assertRaises(ValueError):
            waves.crossings([0, 1], [0, np.nan], 0.5)
        with self.assertRaises(ValueError):
            waves.crossings([0, 1, 2], [0, 1], 0.5)

    def test_logic_levels(self):
        bits = waves.logic_levels([0.0, 0.7, 0.36, 0.1, 0.6], 0.7)
        self.assertEqual(list(bits), [0, 1, -1, 0, 1])

    def test_read_table(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "t.dat"
            path.write_text("time v(a) v(b)\n0 1 2\n1e-12 3 4\n")
            time, table = waves.read_table(path, ["v(b)"])
            np.testing.assert_allclose(table["v(b)"], [2, 4])
            with self.assertRaises(KeyError):
                waves.read_table(path, ["v(c)"])
            path.write_text("0 1 2\n")
            with self.assertRaises(ValueError):
                waves.read_table(path, ["v(a)"])
            with self.assertRaises(FileNotFoundError):
                waves.read_table(Path(folder) / "missing.dat", ["v(a)"])


if __name__ == "__main__":
    unittest.main()
