import os
import tempfile
import unittest
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches import eye as eye_bench, model as bench  # noqa: E402
from model.bathtub import tail, tail_inverse  # noqa: E402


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


class ApertureSearch(unittest.TestCase):
    def search(self, flip, grid_size=48):
        """Offsets tried and rounds taken when decisions turn from ones to zeros at flip."""
        grid = np.arange(grid_size, dtype=float)
        tried, rounds = {}, 0
        while True:
            offsets = bench.next_offsets(tried, grid)
            if not offsets:
                return tried, rounds
            self.assertFalse(set(offsets) & set(tried))
            rounds += 1
            tried.update({k: int(k < flip) for k in offsets})

    def test_brackets_every_flip_in_three_rounds(self):
        for flip in range(1, 48):
            tried, rounds = self.search(flip)
            self.assertLessEqual(rounds, 3)
            self.assertLessEqual(len(tried), 11)
            self.assertEqual((tried[flip - 1], tried[flip]), (1, 0))

    def test_first_round_holds_both_ends(self):
        first = bench.next_offsets({}, np.arange(48.0))
        self.assertEqual((first[0], first[-1]), (0, 47))

    def test_no_crossing_stops_after_the_first_round(self):
        for flip in (0, 48):
            tried, rounds = self.search(flip)
            self.assertEqual(rounds, 1)
            with self.assertRaises(bench.CharacterisationError):
                bench.flip_point(np.array(sorted(tried), dtype=float),
                                 np.array([tried[k] for k in sorted(tried)]))

    def test_search_gives_the_scan_flip_point(self):
        lags = np.arange(48) * 1e-12 - 3.3e-12
        for flip in (2, 17, 40):
            tried, _ = self.search(flip)
            keys = sorted(tried)
            found = bench.flip_point(lags[keys], np.array([tried[k] for k in keys]))
            scan = bench.flip_point(lags, (np.arange(48) < flip).astype(int))
            self.assertAlmostEqual(found, scan, delta=1e-18)
            self.assertAlmostEqual(found, lags[flip] - 0.5e-12, delta=1e-18)


class ClockEdges(unittest.TestCase):
    def clock(self, rise, fall, vdd=0.7, period=125e-12, count=5, step=0.05e-12):
        """Trapezoid clock with linear 0-100% edges of the given lengths."""
        time = np.arange(0, count * period, step)
        phase = time % period
        high = period / 2
        wave = np.clip(np.minimum(phase / rise, (high + fall - phase) / fall), 0, 1) * vdd
        return time, wave

    def test_linear_edges_of_unequal_lengths(self):
        time, wave = self.clock(30e-12, 10e-12)
        rise, fall = bench.edge_times(time, wave, 0.7)
        self.assertAlmostEqual(rise, 0.6 * 30e-12, delta=0.1e-12)
        self.assertAlmostEqual(fall, 0.6 * 10e-12, delta=0.1e-12)
        rise, fall = bench.edge_times(time, wave, 0.7, 0.1, 0.9)
        self.assertAlmostEqual(rise, 0.8 * 30e-12, delta=0.1e-12)
        self.assertAlmostEqual(fall, 0.8 * 10e-12, delta=0.1e-12)
        time, wave = self.clock(10e-12, 30e-12)
        rise, fall = bench.edge_times(time, wave, 0.7)
        self.assertAlmostEqual(rise, 0.6 * 10e-12, delta=0.1e-12)
        self.assertAlmostEqual(fall, 0.6 * 30e-12, delta=0.1e-12)

    def test_flat_garbled_or_reversed_levels_fail(self):
        time, wave = self.clock(20e-12, 20e-12)
        with self.assertRaises(bench.CharacterisationError):
            bench.edge_times(time, np.full_like(wave, 0.35), 0.7)
        with self.assertRaises(bench.CharacterisationError):
            bench.edge_times(time, wave, 0.7, 0.8, 0.2)
        garbled = wave.copy()
        garbled[10] = np.nan
        with self.assertRaises(ValueError):
            bench.edge_times(time, garbled, 0.7)


class ClockNet(unittest.TestCase):
    def test_decision_deck_carries_the_lane_clock_load(self):
        deck, _ = bench.decision_deck("t", "* tt\n.param vdd=0.7\n", "", 0.5,
                                      [(0.0, 0.0), (1e-9, 0.0)], 1e-9, 1e-12)
        lines = deck.splitlines()
        flops = [line for line in lines if line.lower().endswith(" rx_clkpin")]
        pins = [line for line in flops if line.split()[1] == "ck_d0"]
        self.assertEqual(len(flops), 11)
        self.assertEqual(len(pins), 10)
        divider = [line for line in flops if line not in pins][0]
        # the divider pin sits behind three route sections from the sampler clock pin
        routes = [line.split() for line in lines if line.startswith("xdiv_route_d0")]
        self.assertEqual(len(routes), 3)
        self.assertEqual(routes[0][1], "ck_d0")
        self.assertEqual(routes[-1][2], divider.split()[1])
        self.assertTrue(all(line[-1] == "scale={wire_scale*wire_scale_clk}" for line in routes))
        self.assertIn("xclkbuf_d0 ck0 clkbuf_d0 vdd 0 rx_clkbuf", lines)
        self.assertTrue(any(line.startswith("xsampler_d0 in_p in_n ck_d0 ") for line in lines))


class NoiseSource(unittest.TestCase):
    def test_noise_samples_reach_the_deck_in_order(self):
        noise = [(0.0, 0.0)] + [(1e-12 + k * 2e-12, (-1) ** k * (k + 1) * 1e-4) for k in range(21)]
        deck, _ = bench.decision_deck("t", "* tt\n.param vdd=0.7\n", "", 0.5,
                                      [(0.0, 0.0), (1e-9, 0.0)], 1e-9, 1e-12, noise)
        lines = deck.splitlines()
        start = next(k for k, line in enumerate(lines) if line.startswith("Bnoise "))
        text = lines[start]
        for line in lines[start + 1:]:
            if not line.startswith("+"):
                break
            text += line[1:]
        self.assertTrue(text.startswith("Bnoise in_p route_p V=pwl(time,"))
        self.assertTrue(text.endswith(")"))
        values = [float(v) for v in text[len("Bnoise in_p route_p V=pwl(time,"):-1].split(",")]
        pairs = list(zip(values[0::2], values[1::2]))
        self.assertEqual(len(pairs), len(noise))
        for (t, v), (t_in, v_in) in zip(pairs, noise):
            self.assertAlmostEqual(t, t_in, delta=1e-18)
            self.assertAlmostEqual(v, v_in, delta=1e-9)
        self.assertIn("Rin_p src_p drive_p {360*res_spread}", lines)
        self.assertFalse(any(line.startswith("Vnoise") for line in lines))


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

    def test_last_aperture_step_is_held_before_the_next_level(self):
        last = bench.APERTURE_OFFSETS_PS[-1] * 1e-12
        levels = [(-0.5e-3, 0.5e-3, last), (-0.5e-3, 0.5e-3, bench.APERTURE_OFFSETS_PS[0] * 1e-12)]
        points = bench.level_schedule(levels, hold=bench.APERTURE_HOLD)
        times = [t for t, _ in points]
        values = [v for _, v in points]
        edge = bench.source_edge(2)
        # the first step's after level holds 20 ps past its step before the second starts
        self.assertAlmostEqual(np.interp(edge + last + 22e-12, times, values), 0.5e-3)
        self.assertAlmostEqual(np.interp(edge + bench.APERTURE_HOLD + 5e-12, times, values), -0.5e-3)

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

    def test_eye_bench_runs_only_what_the_eye_needs(self):
        self.assertEqual(set(eye_bench.BLOCKS), {"pulse", "transfer", "front_noise"})
        self.assertNotIn("front_noise", bench.MODEL_BLOCKS)
        self.assertEqual(set(bench.MODEL_BLOCKS),
                         {"sweep", "skew", "trim", "sampler", "pulse", "flight", "transfer"})

    def test_an_unknown_or_empty_choice_fails_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            for blocks in (("pulse", "nokit"), ()):
                with self.assertRaises(bench.CharacterisationError):
                    bench.characterise("* nokit\n", "", folder, blocks=blocks)
            self.assertEqual(sorted(p.name for p in Path(folder).iterdir()), [])

    def test_skew_without_the_lock_code_blocks_fails_before_any_run(self):
        self.assertEqual(set(bench.LOCK_BLOCKS), set(bench.PATTERN_BLOCKS) | {"sampler"})
        with tempfile.TemporaryDirectory() as folder:
            for blocks in (("skew", "pulse", "sweep"), ("skew",) + bench.PATTERN_BLOCKS):
                with self.assertRaises(bench.CharacterisationError):
                    bench.characterise("* nokit\n", "", folder, blocks=blocks)
            self.assertEqual(sorted(p.name for p in Path(folder).iterdir()), [])


class SkewRecord(unittest.TestCase):
    def test_table_in_ps_keyed_by_seed_and_code(self):
        outcome = {7: (1e-12, -2e-12, 3e-15), 15: (0.5e-12, 0.25e-12, 9e-15)}
        outcomes = {seed: outcome for seed in bench.SKEW_SEEDS}
        outcomes["nominal"] = {0: (0.1e-12, -0.1e-12, 1e-15), 7: (0.2e-12, 0.3e-12, 12e-15)}
        table = bench.skew_table([7, 15], outcomes)
        self.assertEqual(table["seeds"], list(bench.SKEW_SEEDS))
        self.assertEqual(len(table["seeds"]), 16)
        self.assertEqual(table["codes"], [7, 15])
        self.assertEqual(table["errors_ps"]["amber"]["15"], [0.5, 0.25])
        self.assertEqual(table["errors_ps"]["pumice"]["7"], [1.0, -2.0])
        self.assertEqual(table["nominal_ps"]["7"], [0.2, 0.3])
        self.assertAlmostEqual(table["settled_fs"], 12.0)

    def test_a_missing_seed_fails(self):
        outcomes = {seed: {7: (0.0, 0.0, 0.0)} for seed in bench.SKEW_SEEDS[1:]}
        outcomes["nominal"] = {7: (0.0, 0.0, 0.0)}
        with self.assertRaises(KeyError):
            bench.skew_table([7], outcomes)

    def test_lock_lines(self):
        runs = {300: {"frame_lock_word": 1805, "lock_drops": 1, "lock_words": 20140},
                -300: {"frame_lock_word": None, "lock_drops": 0, "lock_words": 0}}
        lines = {name: value for name, value, _ in bench.lock_lines(runs)}
        self.assertEqual(lines["lock_drops"], 1)
        self.assertEqual(lines["lock_words"], 0)
        self.assertEqual(lines["loop_frame_lock_p300ppm"], 1)
        self.assertEqual(lines["loop_frame_lock_m300ppm"], 0)
        runs[-300] = {"frame_lock_word": 1612, "lock_drops": 2, "lock_words": 20000}
        lines = {name: value for name, value, _ in bench.lock_lines(runs)}
        self.assertEqual((lines["lock_drops"], lines["lock_words"]), (3, 20000))
        self.assertEqual((lines["lock_drops_p300ppm"], lines["lock_drops_m300ppm"]), (1, 2))


class ChildCpu(unittest.TestCase):
    def test_a_finished_child_adds_its_cpu(self):
        import subprocess
        import sys
        before = bench.spice.children_cpu_s()
        subprocess.run([sys.executable, "-c", "sum(range(20000000))"], check=True)
        spent = bench.spice.children_cpu_s() - before
        self.assertGreater(spent, 0.05)
        self.assertLess(spent, 30)


class EyeBench(unittest.TestCase):
    ui = 62.5e-12
    step = 0.5e-12

    def parameters(self, amplitude, noise):
        """An isolated one-UI pulse with its peak mid-UI, a linear front end of gain 2."""
        per_ui = int(round(self.ui / self.step))
        index = np.arange(12 * per_ui)
        inside = (index >= 5 * per_ui) & (index < 6 * per_ui)
        hump = 1e-3 * (1 - np.abs(2 * (index / per_ui - 5) - 1))
        volts = np.where(inside, amplitude * (1 + hump), 0.0)
        line = list(np.linspace(-0.5, 0.5, 21))
        return {"ui_s": self.ui, "block_cpu_s": 12.0,
                "pulse": {"step_s": self.step, "volts": list(volts), "asymmetry": 0.01},
                "transfer": {"linear_v": line, "output_v": line, "gain": 2.0},
                "front_noise": {"buffer_rms_v": noise, "input_cm_v": 0.5}}

    def test_height_of_an_isolated_pulse_and_the_stated_assumptions(self):
        for amplitude, noise in ((0.1, 2e-3), (0.05, 1e-3)):
            printed = {name: value for name, value, _ in
                       eye_bench.figures(self.parameters(amplitude, noise))}
            expected = 2 * (amplitude - tail_inverse(1e-12) * noise) * 1e3
            self.assertAlmostEqual(printed["eye_height_mv"], expected, delta=1.0)
            self.assertAlmostEqual(printed["noise_rms_mv"], noise * 1e3)
            self.assertAlmostEqual(printed["random_jitter_ps"], 0.5)
            self.assertAlmostEqual(printed["threshold_offset_mv"], 12.0)
            self.assertAlmostEqual(printed["target_rate_log10"], -12.0)
            # square edges, so the walls are the jitter's: half the neighbours differ
            width = 1 - 2 * tail_inverse(2e-12) * 0.5e-12 / self.ui
            self.assertAlmostEqual(printed["eye_width_ui"], width, delta=0.01)
            self.assertLessEqual(printed["eye_width_ui"], printed["eye_width_zero_threshold_ui"])

    def test_more_noise_gives_a_lower_eye(self):
        low = dict((n, v) for n, v, _ in eye_bench.figures(self.parameters(0.1, 1e-3)))
        high = dict((n, v) for n, v, _ in eye_bench.figures(self.parameters(0.1, 4e-3)))
        self.assertGreater(low["eye_height_mv"], high["eye_height_mv"] + 30)

    def test_missing_noise_or_pulse_fails(self):
        parameters = self.parameters(0.1, 2e-3)
        del parameters["front_noise"]
        with self.assertRaises(KeyError):
            eye_bench.figures(parameters)
        parameters = self.parameters(0.1, 2e-3)
        parameters["pulse"]["volts"][40] = float("nan")
        with self.assertRaises(ValueError):
            eye_bench.figures(parameters)


if __name__ == "__main__":
    unittest.main()
