import contextlib
import io
import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches import model, pi
from benches.lib import spice

PERIOD_PS = 125.0


def summary(step, inl, settle=0.05, rise=18.0):
    return {"step_max_ps": step, "inl_deg": inl, "settle_step_ps": settle,
            "edge_rise_ps": rise, "clock_low_share": 0.02, "clock_high_share": 0.97,
            "delays_ps": [90.0 + code * PERIOD_PS / 64 for code in range(64)],
            "duty": [0.5] * 64}


def seed_figures(delays_ps):
    """Sweep figures of one seed from a delay curve, with the settling pairs read again
    one edge later unchanged."""
    figures = {}
    for code, delay in enumerate(delays_ps):
        late = (delay + PERIOD_PS) * 1e-12 if pi.schedule_checked(code) else None
        figures[code] = {"delay": (delay % PERIOD_PS) * 1e-12, "high": 62.5e-12, "late": late,
                         "rise": 18e-12, "fall": 17e-12, "swing": (0.01, 0.99)}
    return figures


class WorstSeedTest(unittest.TestCase):

    def test_known_worst_over_the_sixteen_seeds(self):
        results = {seed: summary(3.80 + index * 0.01, 9.0 - index * 0.1)
                   for index, seed in enumerate(pi.MISMATCH_SEEDS)}
        results["kestrel"] = summary(4.21, 8.0)
        results["dune"] = summary(3.70, 11.5)
        worst = pi.worst_of_seeds(results)
        self.assertEqual(worst["step_max_ps"], (4.21, "kestrel"))
        self.assertEqual(worst["inl_deg"], (11.5, "dune"))

    def test_unequal_values_in_both_orders(self):
        seeds = ("amber", "basalt")
        first = {"amber": summary(4.2, 7.0), "basalt": summary(3.9, 9.0)}
        second = {"amber": summary(3.9, 9.0), "basalt": summary(4.2, 7.0)}
        self.assertEqual(pi.worst_of_seeds(first, seeds),
                         {"step_max_ps": (4.2, "amber"), "inl_deg": (9.0, "basalt")})
        self.assertEqual(pi.worst_of_seeds(second, seeds),
                         {"step_max_ps": (4.2, "basalt"), "inl_deg": (9.0, "amber")})

    def test_a_missing_or_unnamed_seed_fails(self):
        results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS}
        del results["onyx"]
        with self.assertRaises(pi.BenchError):
            pi.worst_of_seeds(results)
        results["onyx"] = summary(3.9, 8.0)
        results["quartz"] = summary(3.9, 8.0)
        with self.assertRaises(pi.BenchError):
            pi.worst_of_seeds(results)
        with self.assertRaises(pi.BenchError):
            pi.worst_of_seeds({}, ())

    def test_a_garbled_figure_fails(self):
        for value in (math.nan, None, "4.1", math.inf):
            results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS}
            results["iris"]["step_max_ps"] = value
            with self.assertRaises(pi.BenchError):
                pi.worst_of_seeds(results)
        results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS}
        del results["iris"]["inl_deg"]
        with self.assertRaises(pi.BenchError):
            pi.worst_of_seeds(results)

    def test_seeds_are_the_model_and_sampler_seeds(self):
        self.assertEqual(list(pi.MISMATCH_SEEDS), list(model.SKEW_SEEDS))
        self.assertEqual(len(set(pi.MISMATCH_SEEDS)), 16)


class SeedSweepTest(unittest.TestCase):

    def test_a_seed_with_one_long_step(self):
        # 2.35 ps late from code 21 on: one step of 1.953 + 2.35 ps, and the 21 codes
        # before it 2.35 x 43/64 ps under the best line
        delays = [90.0 + code * PERIOD_PS / 64 + (2.35 if code >= 21 else 0.0) for code in range(64)]
        figures = seed_figures(delays)
        with mock.patch.object(pi, "sweep_part", return_value=(figures, 400e-6, 100e-6, 90e-12)) as part:
            result = pi.seed_sweep("* ff_cold\n", spice.netlist_text(["rx_pi", "rx_clkbuf"]),
                                   "unused", "lichen")
        self.assertAlmostEqual(result["step_max_ps"], PERIOD_PS / 64 + 2.35, places=9)
        self.assertAlmostEqual(result["inl_deg"], 2.35 * 43 / 64 * 360 / PERIOD_PS, places=9)
        self.assertAlmostEqual(result["settle_step_ps"], 0.0, places=9)
        self.assertAlmostEqual(result["clock_path_ps"], 90.0, places=9)
        args, keywords = part.call_args
        self.assertEqual(args[3], "sweep_lichen")
        self.assertEqual(args[4], list(range(64)))
        self.assertEqual(keywords["cells"], {"d0": ("rx_pi_d0_lichen", "rx_clkbuf_d0_lichen")})

    def test_the_slice_carries_the_skew_decks_draws_for_d0(self):
        netlist = spice.netlist_text(["rx_pi", "rx_clkbuf"])
        cells, text = pi.seed_slice(netlist, "marble")
        self.assertEqual(text.count(".subckt "), 2)
        _, skew = pi.mismatch_variants(netlist, "marble")
        for name in cells["d0"]:
            self.assertEqual(pi.mismatch.subckt(text, name), pi.mismatch.subckt(skew, name))
        other = pi.seed_slice(netlist, "nettle")[1]
        self.assertNotEqual(other.replace("nettle", "marble"), text)

    def test_every_seed_runs_and_a_failed_seed_is_kept(self):
        def fake(header, netlist, workdir, seed):
            if seed == "fjord":
                raise pi.spice.SimulationError("timestep too small")
            return summary(3.9, 8.0)
        with mock.patch.object(pi, "seed_sweep", side_effect=fake) as sweep:
            results, errors = pi.mismatch_sweeps("", "", "unused", jobs=2)
        self.assertEqual(sweep.call_count, 16)
        self.assertEqual(list(errors), ["fjord"])
        self.assertEqual(len(results), 15)
        with self.assertRaises(pi.BenchError):
            pi.mismatch_sweeps("", "", "unused", jobs=0)


class ReportTest(unittest.TestCase):

    def report(self, results, errors=None):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            problems = pi.report_mismatch(results, errors or {})
        return output.getvalue(), problems

    def test_figures_and_worst_are_printed(self):
        results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS}
        results["granite"] = summary(4.1234, 8.5, settle=0.12)
        text, problems = self.report(results)
        self.assertEqual(problems, [])
        self.assertIn("step_max_ps_granite = 4.1234\n", text)
        self.assertIn("inl_deg_amber = 8.0000\n", text)
        self.assertIn("pi_mismatch_step_max_ps = 4.1234\n", text)
        self.assertIn("pi_mismatch_inl_deg = 8.5000\n", text)
        self.assertIn("pi_mismatch_settle_step_ps = 0.1200\n", text)
        self.assertIn("worst seeds: granite for the step, granite for the INL", text)
        with tempfile.TemporaryDirectory() as folder:
            pi.write_seed_tables(folder, results)
            rows = (Path(folder) / "seeds.csv").read_text().splitlines()
            self.assertEqual(rows[0], "seed,step_max_ps,inl_deg,settle_step_ps")
            self.assertEqual(len(rows), 17)
            self.assertIn("granite,4.1234,8.5000,0.1200", rows)
            delays = (Path(folder) / "delays_granite.csv").read_text().splitlines()
            self.assertEqual(len(delays), 65)

    def test_a_failed_seed_prints_no_worst(self):
        results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS if seed != "heath"}
        text, problems = self.report(results, {"heath": pi.BenchError("no rising edge")})
        self.assertNotIn("pi_mismatch_step_max_ps", text)
        self.assertNotIn("step_max_ps_heath", text)
        self.assertEqual(problems, ["seed heath: no rising edge"])

    def test_an_unsettled_or_short_clock_fails_after_printing(self):
        results = {seed: summary(3.9, 8.0) for seed in pi.MISMATCH_SEEDS}
        results["ember"] = summary(3.9, 8.0, settle=0.31)
        results["pumice"] = summary(3.9, 8.0, rise=None)
        text, problems = self.report(results)
        self.assertIn("pi_mismatch_step_max_ps = 3.9000\n", text)
        self.assertEqual(len(problems), 2)
        self.assertTrue(problems[0].startswith("seed ember: steps still moving"))
        self.assertTrue(problems[1].startswith("seed pumice: the D0 sampler clock swings"))
        results["ember"] = summary(3.9, 8.0, settle=math.nan)
        results["pumice"] = summary(3.9, 8.0)
        self.assertEqual(len(self.report(results)[1]), 1)


if __name__ == "__main__":
    unittest.main()
