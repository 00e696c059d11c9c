import unittest

import numpy as np

from benches.lib import mismatch

CELL = """.subckt pair a b vdd vss
Nleft a a vss vss nmos_lvt l=21n nfin=4 $ 4 fins: matched
Nright b a vss vss nmos_lvt l=21n nfin=4 $ 4 fins: matched
Rload vdd b {1k*res_spread}
.ends pair
"""


class Mismatch(unittest.TestCase):

    def test_every_device_gets_its_own_draw(self):
        text, draws = mismatch.variant(CELL, "pair", "pair_amber", np.random.default_rng(1))
        self.assertIn(".subckt pair_amber", text)
        self.assertIn(".ends pair_amber", text)
        self.assertEqual(text.count("delvtrand="), 2)
        self.assertEqual([name for name, _, _ in draws], ["Nleft", "Nright"])
        self.assertIn("$ 4 fins: matched", text)

    def test_pair_sigma_is_the_law_of_15_5_mv_for_one_fin(self):
        self.assertEqual(mismatch.PAIR_SIGMA_ONE_FIN, 15.5e-3)
        rng = np.random.default_rng(7)
        lines = "\n".join(f"N{k} a b c c nmos_lvt l=21n nfin={1 + k % 2 * 3}" for k in range(40000))
        _, draws = mismatch.apply(lines, rng)
        sigma = mismatch.pair_sigma(draws)
        self.assertAlmostEqual(sigma, 15.5e-3, delta=0.2e-3)
        self.assertAlmostEqual(mismatch.device_sigma(1), 15.5e-3 / 2 ** 0.5)

    def test_pair_sigma_of_known_draws(self):
        draws = [("N1", 1, 0.010), ("N2", 1, -0.010), ("N3", 4, 0.005), ("N4", 4, 0.005),
                 ("N5", 1, 0.0), ("N6", 1, 0.0)]
        # Differences scaled to one fin: 20, 0 and 0 mV
        self.assertAlmostEqual(mismatch.pair_sigma(draws), 0.02 / 3 ** 0.5)
        with self.assertRaises(mismatch.MismatchError):
            mismatch.pair_sigma(draws[:3])

    def test_wider_device_has_less_spread(self):
        self.assertAlmostEqual(mismatch.device_sigma(1) / mismatch.device_sigma(4), 2.0)

    def test_named_seeds_are_stable_and_distinct(self):
        numbers = [mismatch.seed_number(name) for name in mismatch.SEEDS]
        self.assertEqual(len(set(numbers)), 16)
        self.assertEqual(mismatch.seed_number("amber"), mismatch.seed_number("amber"))

    def test_missing_cell_and_garbled_device_fail(self):
        with self.assertRaises(mismatch.MismatchError):
            mismatch.subckt(CELL, "nocell")
        with self.assertRaises(mismatch.MismatchError):
            mismatch.apply("N1 a b c c nmos_lvt l=21n", np.random.default_rng(1))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.apply("Rload a b 1k", np.random.default_rng(1))
        with self.assertRaises(mismatch.MismatchError):
            mismatch.seed_number("")


if __name__ == "__main__":
    unittest.main()
