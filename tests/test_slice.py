import copy
import unittest

import numpy as np

from model import framing
from model import slice as slice_model
from model.pulse import ModelError

UI = framing.UI
STEP = 0.5e-12
PER_UI = 125
RECTANGLE_START = 10           # UI from the slot start to the rectangle


def rectangle_parameters(amplitude=0.005):
    """A one-UI rectangle pulse with no ISI, a linear front end and an ideal interpolator."""
    volts = np.zeros(16 * PER_UI)
    volts[RECTANGLE_START * PER_UI:(RECTANGLE_START + 1) * PER_UI] = amplitude
    return {"ui_s": UI,
            "pulse": {"step_s": STEP, "volts": list(volts)},
            "transfer": {"linear_v": list(np.linspace(-1, 1, 9)), "output_v": list(np.linspace(-1, 1, 9))},
            "interpolator": {"delays_ps": [code * 125 / 64 for code in range(64)], "period_ps": 125.0},
            "clock": {"ck0_edge_s": 0.0},
            "aperture": {"instant_s": 0.0},
            "noise": {"buffer_rms_v": 0.0, "sampler_rms_v": 0.0},
            "trim": {"codes": [31, 22, 13, 4, 36, 45, 54, 63],
                     "offset_mv": [-33.6, -24.8, -15.2, -5.1, 5.1, 15.3, 25.0, 33.9]}}


MID_TRIMS = {name: 32 for name in slice_model.SAMPLERS}
# Mid-scale sits a tenth of the way between the measured points either side of it
MID_THRESHOLD = -5.1e-3 + (5.1e-3 + 5.1e-3) * (32 - 27) / 9


def steady(level_sign, count=4000):
    return slice_model.FarEnd("symbols", symbols=[level_sign] * count)


class Input(unittest.TestCase):
    def test_single_pulse_at_its_main_cursor(self):
        parameters = rectangle_parameters()
        volts = np.array(parameters["pulse"]["volts"])
        volts[RECTANGLE_START * PER_UI + 40] = 0.0071   # a peak inside the rectangle
        parameters["pulse"]["volts"] = list(volts)
        symbols = [0] * 30 + [1] + [0] * 30
        model = slice_model.Slice(parameters, slice_model.FarEnd("symbols", symbols=symbols), jitter_s=0)
        peak = 30 * UI + (RECTANGLE_START * PER_UI + 40) * STEP
        self.assertAlmostEqual(model.level([peak])[0], 0.0071, delta=1e-9)
        self.assertAlmostEqual(model.level([peak - 2 * UI])[0], 0.0, delta=1e-12)
        self.assertAlmostEqual(model.main_time, (RECTANGLE_START * PER_UI + 40) * STEP, delta=1e-15)

    def test_compressed_pulse_of_the_front_end(self):
        parameters = rectangle_parameters(0.3)
        parameters["transfer"] = {"linear_v": list(np.linspace(-1, 1, 9)),
                                  "output_v": list(0.5 * np.linspace(-1, 1, 9) ** 3 + 0.5 * np.linspace(-1, 1, 9))}
        model = slice_model.Slice(parameters, steady(1), jitter_s=0)
        # the linearised pulse undoes the compression, so one symbol gives back the pulse
        self.assertAlmostEqual(model.level([200 * UI])[0], 0.3, delta=2e-3)

    def test_cal_en_leaks_a_share_of_the_line(self):
        model = slice_model.Slice(rectangle_parameters(0.1), steady(-1), jitter_s=0)
        self.assertAlmostEqual(model.level([100 * UI], cal_en=True)[0], -0.1 * slice_model.CAL_LEAK, delta=1e-9)
        idle = slice_model.Slice(rectangle_parameters(0.1), slice_model.FarEnd("idle"), jitter_s=0)
        self.assertEqual(idle.level([100 * UI], cal_en=True)[0], 0.0)


class Threshold(unittest.TestCase):
    offset = 0.010

    def decisions(self, level_sign, offset):
        # the steady line sits at level_sign * offset / 2 everywhere
        parameters = rectangle_parameters(self.offset / 2)
        model = slice_model.Slice(parameters, steady(level_sign), offsets_v={name: offset - MID_THRESHOLD
                                                                           for name in slice_model.SAMPLERS},
                                  jitter_s=0)
        beat = model.sample_beat(100, 0, MID_TRIMS, False)
        return beat.data, beat.edges

    def test_positive_offset_flips_half_its_size_above(self):
        self.assertEqual(self.decisions(1, 0.0), (0xFF, 0xFF))
        self.assertEqual(self.decisions(1, self.offset), (0, 0))
        self.assertEqual(self.decisions(-1, 0.0), (0, 0))
        self.assertEqual(self.decisions(-1, self.offset), (0, 0))

    def test_negative_offset_flips_half_its_size_below(self):
        self.assertEqual(self.decisions(-1, -self.offset), (0xFF, 0xFF))
        self.assertEqual(self.decisions(1, -self.offset), (0xFF, 0xFF))

    def test_trim_index_orders_the_threshold(self):
        model = slice_model.Slice(rectangle_parameters(), steady(1), jitter_s=0)
        self.assertAlmostEqual(model.threshold("d0", 31), -33.6e-3, delta=1e-9)
        self.assertAlmostEqual(model.threshold("d0", 63), 33.9e-3, delta=1e-9)
        self.assertAlmostEqual(model.threshold("d0", 32), MID_THRESHOLD, delta=1e-9)
        self.assertLess(model.threshold("d0", 0), model.threshold("d0", 32))


class Timing(unittest.TestCase):
    def test_beat_order_oldest_first(self):
        rng = np.random.default_rng(7)
        bits = rng.integers(0, 2, 3000)
        model = slice_model.Slice(rectangle_parameters(), slice_model.FarEnd("symbols", symbols=list(2 * bits - 1)),
                                  jitter_s=0)
        # D0 edges a quarter UI into a slot of the rectangle, so every edge sample
        # falls three quarters into the slot of its data sample
        code = 8
        beat = model.sample_beat(400, code, MID_TRIMS, False)
        first_slot = int(np.floor((400 * 125e-12 + 62.5e-12 + code * 125e-12 / 64) / UI - RECTANGLE_START))
        expected = slice_model.pack(bits[first_slot:first_slot + 8])
        self.assertNotEqual(expected, slice_model.pack(bits[first_slot + 1:first_slot + 9]))
        self.assertEqual(beat.data, expected)
        self.assertEqual(beat.edges, expected)

    def test_frequency_offset_moves_the_data_against_the_clock(self):
        for ppm, sign in ((300, 1), (-300, -1)):
            model = slice_model.Slice(rectangle_parameters(), slice_model.FarEnd("idle", ppm=ppm), jitter_s=0)
            model._median_crossing = -UI / 2
            errors = [model.edge_error(1000 + 12 * word, 20) for word in range(5)]
            steps = np.diff(errors)
            for step in steps:
                self.assertAlmostEqual(step, sign * 0.0072, delta=1e-5)

    def test_decisions_a_sampling_instant_after_the_pins_of_one_code(self):
        parameters = rectangle_parameters()
        # a 3 ps bump at code 21 only: the E90 clock of code 5 must not take it
        parameters["interpolator"]["delays_ps"][21] += 3.0
        pin = slice_model.Slice(parameters, steady(1), jitter_s=0)
        parameters["aperture"]["instant_s"] = 6e-12
        late = slice_model.Slice(parameters, steady(1), jitter_s=0)
        for name, quarter in (("d0", 0), ("e90", 1), ("d180", 2), ("e270", 3)):
            expected = 10 * 125e-12 + 5 * 125e-12 / 64 + quarter * 125e-12 / 4
            self.assertAlmostEqual(pin.decision(10, 5, name), expected, delta=1e-16)
            self.assertAlmostEqual(late.decision(10, 5, name), expected + 6e-12, delta=1e-16)
        data, edges = late.instants(10, 5)
        self.assertAlmostEqual(data[1] - data[0], 62.5e-12, delta=1e-16)
        self.assertAlmostEqual(edges[1] - data[1], 31.25e-12, delta=1e-16)
        self.assertAlmostEqual(data[0], late.decision(10, 5, "d180"), delta=1e-16)
        pin._median_crossing = late._median_crossing = -UI / 2
        self.assertAlmostEqual(late.edge_error(1000, 5) - pin.edge_error(1000, 5), 6e-12 / UI,
                               delta=1e-9)

    def test_missing_instant_raises(self):
        parameters = rectangle_parameters()
        del parameters["aperture"]
        for far_end in (steady(1), slice_model.FarEnd("idle")):
            with self.assertRaises(ModelError):
                slice_model.Slice(parameters, far_end)
        parameters["aperture"] = {"instant_s": "soon"}
        with self.assertRaises(ModelError):
            slice_model.Slice(parameters, slice_model.FarEnd("idle"))

    def test_code_turn_adds_a_period(self):
        model = slice_model.Slice(rectangle_parameters(), steady(1), jitter_s=0)
        self.assertAlmostEqual(model.delay(64 + 5) - model.delay(5), 125e-12, delta=1e-18)
        self.assertAlmostEqual(model.delay(-1) - model.delay(63), -125e-12, delta=1e-18)


class FarEnd(unittest.TestCase):
    def test_frames_and_flips(self):
        far = slice_model.FarEnd("frames", seed="seed-granite", start_slot=5, flips=[3])
        slots = np.arange(0, 5 + 24)
        reference = far.reference_bits(slots)
        line = far.line_bits(slots)
        self.assertTrue(np.all(reference[:5] == -1))
        serial, _ = framing.frames(2, slice_model.prbs_state("seed-granite"))
        self.assertEqual(list(reference[5:]), serial)
        self.assertEqual(int(np.sum(reference != line)), 1)
        self.assertNotEqual(line[5 + 4], reference[5 + 4])

    def test_repeated_payload(self):
        far = slice_model.FarEnd("repeat", payload="0000011111")
        self.assertEqual("".join(map(str, far.reference_bits(np.arange(24)))), "100000111110" * 2)

    def test_bad_sources_raise(self):
        with self.assertRaises(ModelError):
            slice_model.FarEnd("noise")
        with self.assertRaises(ModelError):
            slice_model.FarEnd("repeat", payload="00001")
        with self.assertRaises(ModelError):
            slice_model.FarEnd("frames", flips=[-1])


class Garbled(unittest.TestCase):
    def test_missing_or_garbled_parameters_raise(self):
        for path, value in ((("trim",), None), (("noise",), None), (("interpolator", "delays_ps"), [1.0] * 63),
                            (("pulse", "volts"), [0.0] * 100), (("clock", "ck0_edge_s"), "soon"),
                            (("transfer",), None), (("noise", "buffer_rms_v"), float("nan"))):
            parameters = copy.deepcopy(rectangle_parameters())
            target = parameters
            for key in path[:-1]:
                target = target[key]
            if value is None:
                del target[path[-1]]
            else:
                target[path[-1]] = value
            with self.subTest(path=path), self.assertRaises(ModelError):
                slice_model.Slice(parameters, steady(1))

    def test_coarse_lines_follow_the_fine_curve_between_their_points(self):
        parameters = rectangle_parameters()
        parameters["trim"].update(line_codes=[0x40 | 31, 0x40 | 63, 0x80 | 31, 0x80 | 63],
                                  line_offset_mv=[-10.0, 60.0, -57.6, 9.9])
        model = slice_model.Slice(parameters, steady(1), jitter_s=0)
        self.assertAlmostEqual(model.threshold("d0", 0x40 | 31), -10.0e-3, delta=1e-9)
        self.assertAlmostEqual(model.threshold("d0", 0x40 | 63), 60.0e-3, delta=1e-9)
        self.assertAlmostEqual(model.threshold("d0", 0x80 | 63), 9.9e-3, delta=1e-9)
        # Mid-scale with the lowering line: the fine curve's place there, scaled to the line
        fraction = (MID_THRESHOLD + 33.6e-3) / (33.9e-3 + 33.6e-3)
        self.assertAlmostEqual(model.threshold("e90", 0x80 | 32), -57.6e-3 + fraction * 67.5e-3, delta=1e-9)
        self.assertAlmostEqual(model.threshold("e90", 32), MID_THRESHOLD, delta=1e-9)
        with self.assertRaises(ModelError):
            model.threshold("d0", 0xC0 | 32)

    def test_coarse_lines_garbled_raise(self):
        for codes, values in (([0x40 | 31, 0x40 | 63, 0x80 | 31], [-10.0, 60.0, -57.6]),
                              ([0x40 | 31, 0x40 | 63, 0x80 | 31, 0x80 | 40], [-10.0, 60.0, -57.6, 9.9]),
                              ([0x40 | 31, 0x40 | 63, 0x80 | 31, 0x80 | 63], [60.0, -10.0, -57.6, 9.9]),
                              ([31, 0x40 | 63, 0x80 | 31, 0x80 | 63], [-10.0, 60.0, -57.6, 9.9]),
                              ([0x40 | 31, 0x40 | 63, 0x80 | 31, 0x80 | 63], [-10.0, 60.0, -57.6, None])):
            parameters = rectangle_parameters()
            parameters["trim"].update(line_codes=codes, line_offset_mv=values)
            with self.subTest(codes=codes, values=values), self.assertRaises(ModelError):
                slice_model.Slice(parameters, steady(1))

    def test_a_line_code_without_line_thresholds_raises(self):
        model = slice_model.Slice(rectangle_parameters(), steady(1))
        with self.assertRaises(ModelError):
            model.threshold("d0", 0x40 | 32)

    def test_missing_trim_code_raises(self):
        model = slice_model.Slice(rectangle_parameters(), steady(1))
        with self.assertRaises(ModelError):
            model.sample_beat(10, 0, {"d0": 32}, False)
        with self.assertRaises(ModelError):
            model.sample_beat(10, 0, dict(MID_TRIMS, d0=64), False)


if __name__ == "__main__":
    unittest.main()
