import math
import os
import unittest

# One BLAS thread, or the lane's correlation search crawls on a busy machine
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches.lib import timeline  # noqa: E402
from model import framing  # noqa: E402
from model import bathtub, cdr, lane, margin, peak  # noqa: E402
from model.pulse import ModelError, Transfer, cursors, linearised, waveform  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12


def single_pole_pulse(amplitude, tau, length_ui=30):
    """Response of a single pole of time constant tau to a one-UI pulse starting at 0."""
    time = np.arange(int(round(length_ui * UI / STEP))) * STEP
    rising = amplitude * (1 - np.exp(-time / tau))
    falling = amplitude * (1 - math.exp(-UI / tau)) * np.exp(-(time - UI) / tau)
    return np.where(time < UI, rising, falling)


def rectangle_pulse(amplitude, start_ui=5, length_ui=12):
    """One UI at the amplitude, with a hump of a thousandth that puts the peak mid-UI."""
    per_ui = int(round(UI / STEP))
    index = np.arange(length_ui * per_ui)
    inside = (index >= start_ui * per_ui) & (index < (start_ui + 1) * per_ui)
    hump = 1e-3 * (1 - np.abs(2 * (index / per_ui - start_ui) - 1))
    return np.where(inside, amplitude * (1 + hump), 0.0)


class SinglePole(unittest.TestCase):
    amplitude = 0.2
    tau = 0.5 * UI
    decay = math.exp(-2.0)

    def test_cursors_at_the_pulse_end(self):
        volts = single_pole_pulse(self.amplitude, self.tau)
        values, main = cursors(volts, STEP, UI, UI)
        main_value = self.amplitude * (1 - self.decay)
        self.assertAlmostEqual(values[main], main_value, delta=1e-6)
        self.assertAlmostEqual(values[main - 1], 0.0, delta=1e-9)
        for k in (1, 2, 3):
            self.assertAlmostEqual(values[main + k], main_value * self.decay ** k, delta=1e-6)

    def test_peak_distortion_eye(self):
        volts = single_pole_pulse(self.amplitude, self.tau)
        height, width, phase = peak.peak_distortion_eye(volts, STEP, UI)
        self.assertAlmostEqual(height, 2 * self.amplitude * (1 - 2 * self.decay), delta=1e-4)
        self.assertAlmostEqual(width, 1 + 0.5 * math.log(1 - self.decay), delta=0.01)
        self.assertAlmostEqual(phase, UI, delta=2 * STEP)

    def test_superposition_matches_the_pole(self):
        bits = [1, 1, -1, 1, -1, -1, -1, 1, 1, 1, 1, -1]
        volts = single_pole_pulse(self.amplitude, self.tau, length_ui=40)
        time, wave = waveform(volts, STEP, bits, UI)
        level = 0.0
        for k, bit in enumerate(bits):
            level = bit * self.amplitude + (level - bit * self.amplitude) * self.decay
            self.assertAlmostEqual(np.interp((k + 1) * UI, time, wave), level, delta=1e-6)

    def test_pattern_eye_of_the_pole(self):
        volts = single_pole_pulse(self.amplitude, self.tau, length_ui=40)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)}}
        symbols = timeline.symbols_for(8, 20, 8, 19)[0]
        height, width = lane.pattern_eye(parameters, symbols, 8, 20)
        # PRBS7 in frames holds the isolated bit after a long run, the worst case here
        self.assertAlmostEqual(height, 2 * self.amplitude * (1 - 2 * self.decay), delta=0.01)
        self.assertGreater(width, 0.85)
        self.assertLess(width, 0.95)

    def test_garbled_pulse_fails(self):
        volts = single_pole_pulse(self.amplitude, self.tau)
        volts[100] = np.nan
        with self.assertRaises(ModelError):
            peak.peak_distortion_eye(volts, STEP, UI)
        with self.assertRaises(ModelError):
            waveform(single_pole_pulse(self.amplitude, self.tau), STEP, [1, 2, -1], UI)
        with self.assertRaises(ModelError):
            waveform(-single_pole_pulse(self.amplitude, self.tau), STEP, [1, -1], UI)
        with self.assertRaises(ModelError):
            waveform(single_pole_pulse(self.amplitude, self.tau), 0.3e-12, [1, -1], UI)

    def test_idle_in_compared_frames_fails(self):
        volts = single_pole_pulse(self.amplitude, self.tau)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)}}
        symbols = timeline.symbols_for(8, 20, 8, 19)[0]
        with self.assertRaises(ModelError):
            lane.pattern_eye(parameters, symbols, 4, 20)


def tanh_transfer(swing=0.3):
    linear = np.linspace(-1.0, 1.0, 401)
    return Transfer(linear, swing * np.tanh(linear / swing))


class Compression(unittest.TestCase):
    def test_round_trip(self):
        transfer = tanh_transfer()
        levels = np.array([-0.25, -0.1, 0.0, 0.05, 0.2])
        self.assertTrue(np.allclose(transfer(transfer.inverse(levels)), levels, atol=1e-5))
        self.assertAlmostEqual(float(transfer.inverse(0.3 * math.tanh(0.5))), 0.15, delta=1e-4)

    def test_peak_distortion_through_the_compression(self):
        transfer = tanh_transfer()
        values = np.array([0.05, 0.25, -0.08])
        opening = peak.worst_opening(values, 1, transfer)
        self.assertAlmostEqual(opening, 2 * 0.3 * math.tanh(0.12 / 0.3), delta=1e-4)
        self.assertAlmostEqual(peak.worst_opening(values, 1), 0.24, delta=1e-12)

    def test_pulse_beyond_the_swing_fails(self):
        transfer = tanh_transfer()
        with self.assertRaises(ModelError):
            linearised(np.array([0.0, 0.1, 0.31, 0.1]), transfer)

    def test_garbled_curve_fails(self):
        linear = np.linspace(-1.0, 1.0, 20)
        with self.assertRaises(ModelError):
            Transfer(linear, np.abs(linear))
        with self.assertRaises(ModelError):
            Transfer(linear[:5], linear[:5])
        broken = linear.copy()
        broken[3] = np.nan
        with self.assertRaises(ModelError):
            Transfer(linear, broken)


class Bathtub(unittest.TestCase):
    def test_gaussian_jitter_width(self):
        for jitter in (0.5e-12, 1e-12, 2e-12):
            volts = rectangle_pulse(0.1)
            phases, rates = bathtub.bathtub(volts, STEP, UI, 0.0, 0.0, jitter)
            left, right = bathtub.walls(phases, rates, 1e-12)
            # half the neighbours differ, so each wall sits where Q(x) / 2 = 1e-12
            expected = UI - 2 * bathtub.tail_inverse(2e-12) * jitter
            self.assertAlmostEqual(right - left, expected, delta=0.25e-12)

    def test_noise_rate_and_offset(self):
        values = np.array([0.0, 0.02, 0.0])
        for threshold in (0.005, -0.005):
            rate = bathtub.error_rate(values, 1, 0.004, threshold)
            expected = 0.5 * (bathtub.tail((0.02 - 0.005) / 0.004) + bathtub.tail((0.02 + 0.005) / 0.004))
            self.assertAlmostEqual(rate / expected, 1.0, delta=1e-3)
        self.assertGreater(bathtub.error_rate(values, 1, 0.004, 0.01),
                           bathtub.error_rate(values, 1, 0.004, 0.005))

    def test_inner_level(self):
        level = bathtub.inner_level(np.array([0.03, 0.1, -0.03]), 1, 0.002, 1e-12)
        # the worst one is 0.1 - 0.06 and then seven sigma of noise less a quarter's share
        expected = 0.04 - bathtub.tail_inverse(4e-12) * 0.002
        self.assertAlmostEqual(level, expected, delta=2e-4)

    def test_tail(self):
        self.assertAlmostEqual(bathtub.tail_inverse(1e-12), 7.0345, places=3)
        self.assertAlmostEqual(float(bathtub.tail(-1.0)), 1 - float(bathtub.tail(1.0)), places=6)

    def test_closed_bathtub_has_no_width(self):
        volts = rectangle_pulse(0.01)
        phases, rates = bathtub.bathtub(volts, STEP, UI, 0.01, 0.0, 0.5e-12)
        left, right = bathtub.walls(phases, rates, 1e-12)
        self.assertEqual(left, right)
        self.assertLess(margin.timing_margin(left, right, left - 1e-12, left + 1e-12), 0)

    def test_garbled_rates_fail(self):
        phases = np.arange(10) * STEP
        rates = np.full(10, 1e-20)
        rates[4] = np.nan
        with self.assertRaises(ModelError):
            bathtub.walls(phases, rates, 1e-12)


class Margin(unittest.TestCase):
    def test_smaller_side_in_both_orders(self):
        self.assertAlmostEqual(margin.timing_margin(0.0, 10.0, 3.0, 6.0), 6.0)
        self.assertAlmostEqual(margin.timing_margin(0.0, 10.0, 4.0, 7.0), 6.0)
        self.assertAlmostEqual(margin.timing_margin(-2.0, 10.0, 3.0, 6.0), 8.0)

    def test_out_of_order_fails(self):
        with self.assertRaises(ModelError):
            margin.timing_margin(10.0, 0.0, 3.0, 6.0)
        with self.assertRaises(ModelError):
            margin.timing_margin(0.0, 10.0, 6.0, 3.0)

    def test_window_keeps_a_flat_level(self):
        volts = np.concatenate([np.zeros(50), np.ones(200), np.zeros(50)])
        filtered = margin.through_window(volts, STEP, 10e-12)
        self.assertAlmostEqual(filtered[150], 1.0)
        self.assertAlmostEqual(filtered[50], 11 / 21, places=6)


class StatisticalEye(unittest.TestCase):
    def test_isolated_pulse_with_noise(self):
        volts = rectangle_pulse(0.1)
        for noise in (1e-3, 4e-3):
            eye = margin.statistical_eye(volts, STEP, UI, noise, 1e-12, offset=0.0, jitter=0.0)
            # no interference, so the one's level sits Q^-1(1e-12) sigma under the amplitude
            expected = 2 * (0.1 - bathtub.tail_inverse(1e-12) * noise)
            self.assertAlmostEqual(eye["height_v"], expected, delta=0.5e-3)
            self.assertAlmostEqual(eye["clean_right_s"] - eye["clean_left_s"], UI, delta=2 * STEP)

    def test_offset_and_jitter_narrow_the_eye(self):
        volts = single_pole_pulse(0.1, 0.5 * UI)
        plain = margin.statistical_eye(volts, STEP, UI, 2e-3, 1e-12, offset=0.0, jitter=0.0)
        offset = margin.statistical_eye(volts, STEP, UI, 2e-3, 1e-12, offset=12e-3, jitter=0.0)
        jitter = margin.statistical_eye(volts, STEP, UI, 2e-3, 1e-12, offset=0.0, jitter=1e-12)
        width = {name: eye["right_s"] - eye["left_s"] for name, eye in
                 (("plain", plain), ("offset", offset), ("jitter", jitter))}
        self.assertLess(width["offset"], width["plain"] - 2 * STEP)
        self.assertLess(width["jitter"], width["plain"] - 2 * STEP)
        self.assertAlmostEqual(offset["clean_right_s"] - offset["clean_left_s"], width["plain"],
                               delta=1e-15)

    def test_closed_eye_has_a_negative_height(self):
        eye = margin.statistical_eye(rectangle_pulse(0.01), STEP, UI, 0.01, 1e-12)
        self.assertEqual(eye["left_s"], eye["right_s"])
        self.assertLess(eye["height_v"], 0)


class Loop(unittest.TestCase):
    delays = list(100 + np.arange(64) * 125 / 64)

    def run_loop(self, ppm, words=4000):
        phase = cdr.code_phase(self.delays, 125.0, UI)
        rng = np.random.default_rng(3)
        crossings = np.zeros(1)
        return cdr.track(phase, crossings, [6], ppm, words, rng)

    def test_tracks_a_known_offset(self):
        for ppm in (300, -300):
            errors, codes, frequency = self.run_loop(ppm)
            drift_codes = ppm * 1e-6 * cdr.WORD_UI * 32
            self.assertAlmostEqual(frequency, drift_codes, delta=0.02)
            self.assertAlmostEqual((codes[-1] - codes[2000]) / 2000, drift_codes, delta=0.01)
            low, high = cdr.wander(errors, 2000)
            self.assertLess(high - low, 0.15)
            self.assertLess(abs(np.mean(errors[2000:])), 0.05)
            self.assertLessEqual(np.max(np.abs(np.diff(codes))), 1)

    def test_code_phase_wraps_one_period(self):
        phase = cdr.code_phase(self.delays, 125.0, UI)
        self.assertAlmostEqual(phase(64) - phase(0), 2.0)
        self.assertAlmostEqual(phase(-1) - phase(0), -1 / 32)

    def test_garbled_curve_fails(self):
        with self.assertRaises(ModelError):
            cdr.code_phase(self.delays[:63], 125.0, UI)
        broken = list(self.delays)
        broken[5] = float("nan")
        with self.assertRaises(ModelError):
            cdr.code_phase(broken, 125.0, UI)


class CentreCode(unittest.TestCase):
    def test_code_lands_on_the_centre(self):
        volts = single_pole_pulse(0.2, 0.5 * UI, length_ui=40)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)},
                      "clock": {"ck0_edge_s": 16.7e-12}, "aperture": {"instant_s": 6e-12}}
        runs = timeline.lane_parts(23)
        centre = lane.eye_centre(parameters, runs)
        step = 125e-12 / 64
        for target, turns in ((10, 0), (42, 3), (29, -2)):
            delays = [(centre - 16.7e-12 - 6e-12 + (code - target) * step + turns * UI) * 1e12
                      for code in range(64)]
            parameters["interpolator"] = {"delays_ps": delays}
            offsets = lane.code_offsets(parameters, runs)
            self.assertAlmostEqual(offsets[target], 0.0, places=6)
            self.assertAlmostEqual(abs(offsets[(target + 16) % 64]), 0.5, places=6)
            self.assertEqual(lane.centre_code(parameters, runs), target % 32)

    def test_lock_points_at_one_code_and_missing_instant(self):
        volts = single_pole_pulse(0.2, 0.5 * UI, length_ui=40)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)},
                      "clock": {"ck0_edge_s": 16.7e-12}, "aperture": {"instant_s": 6e-12}}
        runs = timeline.lane_parts(23)
        centre = lane.eye_centre(parameters, runs)
        step = 125e-12 / 64
        for late_ps in (4.0, -7.0):
            delays = [(centre - 16.7e-12 - 6e-12 + late_ps * 1e-12 + (code - 12) * step) * 1e12
                      for code in range(64)]
            # another quadrant's INL must not reach D180
            delays[44] += 3.0
            parameters["interpolator"] = {"delays_ps": delays}
            points = lane.lock_points(parameters, runs, 12)
            self.assertAlmostEqual(points["d0"], late_ps * 1e-12 / UI, places=6)
            self.assertAlmostEqual(points["d180"], late_ps * 1e-12 / UI, places=6)
            self.assertAlmostEqual(lane.lock_points(parameters, runs, 13)["d0"],
                                   (late_ps * 1e-12 + step) / UI, places=6)
        with self.assertRaises(ModelError):
            lane.lock_points(parameters, runs, 12.0)
        del parameters["aperture"]
        with self.assertRaises(ModelError):
            lane.lock_points(parameters, runs, 12)

    def test_short_curve_fails(self):
        volts = single_pole_pulse(0.2, 0.5 * UI, length_ui=40)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)},
                      "clock": {"ck0_edge_s": 16.7e-12}, "aperture": {"instant_s": 6e-12},
                      "interpolator": {"delays_ps": [100.0] * 32}}
        with self.assertRaises(ModelError):
            lane.centre_code(parameters, timeline.lane_parts(23))

    def test_joined_runs_give_the_eye_of_each_and_its_centre(self):
        volts = single_pole_pulse(0.2, 0.5 * UI, length_ui=40)
        parameters = {"ui_s": UI, "pulse": {"step_s": STEP, "volts": list(volts)}}
        runs = timeline.lane_parts(23)
        self.assertEqual([run["frames"] for run in runs], [14, 14])
        self.assertNotEqual(runs[0]["symbols"], runs[1]["symbols"])
        height, width, centre = lane.joined_eye(parameters, runs)
        first = lane.joined_eye(parameters, runs[:1])
        self.assertLessEqual(height, first[0] + 1e-12)
        self.assertAlmostEqual(centre, first[2], delta=0.02 * UI)
        # a single pole's eye opens widest a little after its peak, inside the first UI
        self.assertGreater(centre, 0.0)
        self.assertLess(centre, 1.5 * UI)
        with self.assertRaises(ModelError):
            lane.joined_eye(parameters, [])


class Pattern(unittest.TestCase):
    def test_framed_symbols(self):
        symbols = margin.framed_symbols(4)
        serial, _ = framing.frames(4, framing.MODEL_SEED)
        self.assertEqual(symbols, [1 if bit else -1 for bit in serial])

    def test_crossings_of_a_symmetric_pulse(self):
        volts = single_pole_pulse(0.2, 0.2 * UI, length_ui=20)
        offsets, words = margin.crossing_offsets(volts, STEP, UI, margin.framed_symbols(40))
        self.assertTrue(np.all(offsets < 0) and np.all(offsets > -UI))
        # a single pole peaks at the end of its pulse and crosses zero near tau ln 2 after
        # the start of the new bit
        expected = -UI + 0.2 * UI * math.log(2)
        self.assertAlmostEqual(float(np.median(offsets)), expected, delta=0.1 * UI)
        # every word holds two frames, so two stop-to-start edges at least
        self.assertTrue(np.all(words >= 2))


if __name__ == "__main__":
    unittest.main()
