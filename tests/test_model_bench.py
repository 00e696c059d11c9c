import os
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches import model as bench  # noqa: E402
from model.bathtub import tail  # noqa: E402


class SCurve(unittest.TestCase):
    def decisions(self, sigma, offset, count=3000, seed=11):
        rng = np.random.default_rng(seed)
        inputs = np.repeat(np.linspace(-3e-3, 3e-3, 15), count // 15)
        ones = rng.random(inputs.size) < 1 - tail((inputs - offset) / sigma)
        return inputs, ones.astype(int)

    def test_known_sigma_and_offset(self):
        for sigma, offset in ((1e-3, 0.0), (0.5e-3, 0.4e-3), (1e-3, -0.4e-3)):
            inputs, bits = self.decisions(sigma, offset)
            fitted_offset, fitted_sigma = bench.probit_fit(inputs, bits)
            self.assertAlmostEqual(fitted_sigma / sigma, 1.0, delta=0.12)
            self.assertAlmostEqual(fitted_offset, offset, delta=0.1e-3)

    def test_order_does_not_matter(self):
        inputs, bits = self.decisions(1e-3, 0.2e-3)
        order = np.random.default_rng(5).permutation(inputs.size)
        self.assertEqual(bench.probit_fit(inputs, bits), bench.probit_fit(inputs[order], bits[order]))

    def test_one_sided_or_short_fails(self):
        with self.assertRaises(bench.CharacterisationError):
            bench.probit_fit(np.linspace(-1, 1, 20), np.ones(20, dtype=int))
        with self.assertRaises(bench.CharacterisationError):
            bench.probit_fit(np.linspace(-1, 1, 20), np.ones(19, dtype=int))


class Aperture(unittest.TestCase):
    def test_flip_point(self):
        lags = np.array([-2.0, -1.0, 0.0, 1.0, 2.0, 3.0]) * 1e-12
        bits = np.array([1, 1, 1, 0, 0, 0])
        self.assertAlmostEqual(bench.flip_point(lags, bits), 0.5e-12)
        self.assertAlmostEqual(bench.flip_point(lags[::-1], bits[::-1]), 0.5e-12)

    def test_no_turn_or_two_turns_fail(self):
        lags = np.arange(6) * 1e-12
        with self.assertRaises(bench.CharacterisationError):
            bench.flip_point(lags, np.ones(6, dtype=int))
        with self.assertRaises(bench.CharacterisationError):
            bench.flip_point(lags, np.array([1, 0, 1, 0, 0, 0]))


class Schedule(unittest.TestCase):
    def test_levels_rise_in_time_and_hold_at_the_edge(self):
        levels = [(-1e-3, 2e-3, 30e-12), 0.5e-3, (-2e-3, 1e-3, -5e-12)]
        points = bench.level_schedule(levels, hold=58e-12)
        times = [t for t, _ in points]
        self.assertTrue(all(b > a for a, b in zip(times, times[1:])))
        edge = bench.source_edge(2)
        value = np.interp(edge + 10e-12, times, [v for _, v in points])
        self.assertAlmostEqual(value, -1e-3)
        value = np.interp(bench.source_edge(3), times, [v for _, v in points])
        self.assertAlmostEqual(value, 0.5e-3)

    def test_pulse_symbols(self):
        symbols = bench.pulse_symbols()
        self.assertEqual(symbols.count(1), 1)
        self.assertEqual(symbols.count(-1), 1)
        self.assertEqual(symbols.index(-1) - symbols.index(1), bench.PULSE_WINDOW_UI)


class Reading(unittest.TestCase):
    def test_sampler_fins(self):
        netlist = (".subckt rx_sampler in_p in_n clk q vdd vss\n"
                   "Ntail tail clk vss vss nmos_lvt l=21n nfin=24 $ 24 fins\n"
                   "Nin_p int_p in_p tail vss nmos_lvt l=21n nfin=16 $ 16 fins\n"
                   ".ends rx_sampler\n")
        self.assertEqual(bench.sampler_fins(netlist), (16, 24))
        with self.assertRaises(Exception):
            bench.sampler_fins(netlist.replace("rx_sampler", "rx_other"))
        with self.assertRaises(bench.CharacterisationError):
            bench.sampler_fins(netlist.replace("Ntail", "Nfoot"))

    def test_header_vdd(self):
        self.assertAlmostEqual(bench.header_vdd("* ss_hot\n.temp 125\n.param vdd=0.665\n"), 0.665)
        with self.assertRaises(bench.CharacterisationError):
            bench.header_vdd("* nokit\n.temp 25\n")

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "noise.dat"
            path.write_text("1e5 1e-9\n1e6 nan\n")
            with self.assertRaises(bench.CharacterisationError):
                bench.read_pairs(path)
            path.write_text("1e5 1e-9\n")
            with self.assertRaises(bench.CharacterisationError):
                bench.read_pairs(path)


class Blocks(unittest.TestCase):
    def test_pattern_blocks_are_block_simulations(self):
        self.assertEqual(set(bench.PATTERN_BLOCKS), {"pulse", "sweep", "transfer", "flight"})

    def test_an_unknown_or_empty_choice_fails_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            for blocks in (("pulse", "nokit"), ()):
                with self.assertRaises(bench.CharacterisationError):
                    bench.characterise("* nokit\n", "", folder, blocks=blocks)
            self.assertEqual(sorted(p.name for p in Path(folder).iterdir()), [])


if __name__ == "__main__":
    unittest.main()
