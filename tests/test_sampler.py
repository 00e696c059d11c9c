import math
import re
import subprocess
import sys
import unittest
from pathlib import Path

from benches import sampler
from benches.lib import mismatch, spice
from model import trim

VDD = 0.7
HIGH, LOW = 0.7, 0.0


def bisect(truth, window, steps, centre=0.0):
    """Levels and q values that the deck's bisection gives for a sampler of known threshold."""
    low, high = centre - window, centre + window
    levels, outputs = [], []
    for _ in range(steps):
        middle = (low + high) / 2
        decision = middle > truth
        levels.append(middle)
        outputs.append(HIGH if decision else LOW)
        if decision:
            high = middle
        else:
            low = middle
    return levels, outputs


def bent_curve(shift=0.0, lower=1.0, upper=1.0):
    """A trim curve in mV by index with a bend and a carry step at 47 to 48, each half
    scaled about mid-scale on its own."""
    values = [(index - 31.5) * 1.4 + 0.002 * (index - 31.5) ** 3 / 31.5 + (0.4 if index >= 48 else 0.0)
              for index in range(64)]
    middle = values[sampler.MID_INDEX]
    return [middle + shift + (value - middle) * (lower if index < sampler.MID_INDEX else upper)
            for index, value in enumerate(values)]


def model_log(curves, nominal):
    """A log as the model deck writes it, for four samplers of known thresholds by index."""
    lines = ["figure gain_trim sampler=0 value=0.6", "figure idle_trim_v sampler=0 value=0.0012"]
    for index, curve in enumerate(curves):
        levels, outputs = bisect(curve[sampler.MID_INDEX], sampler.MID_WINDOW_MV, sampler.MID_STEPS)
        lines += [f"trial phase=model sampler={index} code={sampler.code_of(sampler.MID_INDEX)} "
                  f"level_mv={level} q={q}" for level, q in zip(levels, outputs)]
    for position in sampler.MODEL_INDICES:
        if position == sampler.MID_INDEX:
            continue
        for index, curve in enumerate(curves):
            mid = sampler.threshold(*bisect(curve[sampler.MID_INDEX], sampler.MID_WINDOW_MV,
                                            sampler.MID_STEPS), VDD)[0]
            centre = mid + nominal[position] - nominal[sampler.MID_INDEX]
            levels, outputs = bisect(curve[position], sampler.END_WINDOW_MV, sampler.END_STEPS, centre)
            lines += [f"trial phase=model sampler={index} code={sampler.code_of(position)} "
                      f"level_mv={level} q={q}" for level, q in zip(levels, outputs)]
    return "\n".join(lines) + "\n"


def nominal_code_log(truths, codes):
    """A log as the nominal decks write it, for four samplers of known thresholds at whole codes."""
    lines = ["figure gain_trim sampler=0 value=0.52"]
    for index, (truth, code) in enumerate(zip(truths, codes)):
        levels, outputs = bisect(truth, sampler.NOMINAL_WINDOW_MV, sampler.NOMINAL_STEPS,
                                 (sampler.LINE_CENTRE_MV if code & trim.RAISE else
                                  -sampler.LINE_CENTRE_MV if code & trim.LOWER else 0.0))
        lines += [f"trial phase=nominal sampler={index} code={code} level_mv={level} q={q}"
                  for level, q in zip(levels, outputs)]
    return "\n".join(lines) + "\n"


def nominal_log(truths, indices):
    """A log as the nominal deck writes it, for four samplers of known thresholds."""
    return nominal_code_log(truths, [sampler.code_of(position) for position in indices])


def with_lines(curve, raised=24.0, lowered=22.0):
    """A curve of 192 places: the fine curve, then the raising and the lowering line's."""
    return list(curve) + [value + raised for value in curve] + [value - lowered for value in curve]


def line_log(truths, lines):
    """A log as the line deck writes it: each sampler with a line at its line's codes, of
    known thresholds by fine index, and a sampler without one at its fine codes."""
    lines_out = []
    for position in sampler.LINE_INDICES:
        for index, name in enumerate(sampler.NAMES):
            code = trim.whole_code(lines[name], position)
            truth = truths[index][position]
            levels, outputs = bisect(truth, sampler.END_WINDOW_MV, sampler.END_STEPS, round(truth) + 0.7)
            lines_out += [f"trial phase=line sampler={index} code={code} level_mv={level} q={q}"
                          for level, q in zip(levels, outputs)]
    return "\n".join(lines_out) + "\n"


def residual_log(truths, drifts, codes):
    """A log as the residual deck writes it, for samplers of known residuals at the trim
    temperature and known drifts to the other extreme."""
    lines = ["figure gain_trim sampler=0 value=0.6"]
    for index, name in enumerate(sampler.NAMES):
        levels, outputs = bisect(truths[index], sampler.TRIM_WINDOW_MV, sampler.TRIM_STEPS)
        lines += [f"trial phase=trim sampler={index} code={codes[name]} level_mv={level} q={q}"
                  for level, q in zip(levels, outputs)]
    lines.append("figure gain_other sampler=0 value=0.55")
    for index, name in enumerate(sampler.NAMES):
        centre = sampler.threshold(*bisect(truths[index], sampler.TRIM_WINDOW_MV, sampler.TRIM_STEPS), VDD)[0]
        levels, outputs = bisect(truths[index] + drifts[index], sampler.OTHER_WINDOW_MV,
                                 sampler.OTHER_STEPS, centre)
        lines += [f"trial phase=other sampler={index} code={codes[name]} level_mv={level} q={q}"
                  for level, q in zip(levels, outputs)]
    return "\n".join(lines) + "\n"


class Codes(unittest.TestCase):

    def test_whole_codes_place_each_line_after_the_fine_curve(self):
        self.assertEqual(trim.line_of(63), 0)
        self.assertEqual(trim.line_of(trim.RAISE | 63), 1)
        self.assertEqual(trim.line_of(trim.LOWER | 0), 2)
        self.assertEqual(trim.position_of(31), 0)
        self.assertEqual(trim.position_of(trim.RAISE | 31), 64)
        self.assertEqual(trim.position_of(trim.LOWER | 63), 191)
        self.assertEqual(trim.position_of(trim.RAISE | 40), 104)
        self.assertEqual(trim.position_of(trim.LOWER | 40), 168)
        for line in (0, 1, 2):
            for index in (0, 31, 32, 63):
                self.assertEqual(trim.position_of(trim.whole_code(line, index)), 64 * line + index)

    def test_both_lines_or_a_code_out_of_range_fails(self):
        for bad in (trim.RAISE | trim.LOWER, 0xFF, 256, -1, 1.0, True):
            with self.subTest(code=bad), self.assertRaises(ValueError):
                trim.position_of(bad)
        with self.assertRaises(ValueError):
            trim.whole_code(3, 0)

    def test_index_order_and_round_trip(self):
        self.assertEqual(trim.code_of(0), 31)
        self.assertEqual(trim.code_of(31), 0)
        self.assertEqual(trim.code_of(32), 32)
        self.assertEqual(trim.code_of(63), 63)
        for index in range(64):
            self.assertEqual(trim.index_of(trim.code_of(index)), index)

    def test_bad_codes_fail(self):
        for bad in (-1, 64, 2.0, True, None):
            with self.assertRaises(ValueError):
                trim.code_of(bad)
            with self.assertRaises(ValueError):
                trim.index_of(bad)

    def test_the_bench_and_the_model_share_one_mapping(self):
        from model import slice as slice_model
        self.assertIs(sampler.code_of, trim.code_of)
        self.assertIs(sampler.index_of, trim.index_of)
        self.assertIs(slice_model.index_of, trim.index_of)

    def test_the_model_loads_without_the_benches(self):
        probe = ("import sys, model, model.slice, model.trim, model.eye, model.framing, model.pi_code; "
                 "sys.exit(int(any(name.split('.')[0] == 'benches' for name in sys.modules)))")
        result = subprocess.run([sys.executable, "-c", probe], cwd=spice.ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)


class Threshold(unittest.TestCase):

    def test_known_thresholds_of_both_signs(self):
        for truth in (3.3, -7.81, 0.2, -0.2):
            levels, outputs = bisect(truth, 24.0, 8)
            value, width = sampler.threshold(levels, outputs, VDD)
            self.assertAlmostEqual(width, 48.0 / 2 ** 8)
            self.assertLessEqual(abs(value - truth), width / 2 + 1e-12)

    def test_decisions_in_any_order(self):
        value, width = sampler.threshold([5.0, -5.0, 1.0, -1.0], [HIGH, LOW, HIGH, LOW], VDD)
        self.assertEqual((value, width), (0.0, 2.0))
        value, width = sampler.threshold([-1.0, 1.0, -5.0, 5.0], [LOW, HIGH, LOW, HIGH], VDD)
        self.assertEqual((value, width), (0.0, 2.0))

    def test_swapped_decision_sense_moves_the_answer(self):
        levels, outputs = bisect(6.0, 24.0, 8)
        flipped = [HIGH - q for q in outputs]
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold(levels, flipped, VDD)

    def test_undecided_output_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold([1.0, -1.0], [HIGH, 0.33], VDD)
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold([1.0, -1.0], [HIGH, math.nan], VDD)

    def test_threshold_outside_the_window_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold(*bisect(30.0, 24.0, 6), VDD)
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold(*bisect(-30.0, 24.0, 6), VDD)

    def test_missing_or_uneven_input_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold([], [], VDD)
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold([1.0, 2.0], [HIGH], VDD)

    def test_not_monotonic_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.threshold([1.0, 2.0], [HIGH, LOW], VDD)


class Worst(unittest.TestCase):

    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(sampler.worst({"a": 1.0, "b": -3.0, "c": 2.0}), ("b", 3.0))
        self.assertEqual(sampler.worst({"c": 2.0, "b": -3.0, "a": 1.0}), ("b", 3.0))
        self.assertEqual(sampler.worst({"a": 4.0, "b": -3.0}), ("a", 4.0))
        self.assertEqual(sampler.worst({"b": -3.0, "a": 4.0}), ("a", 4.0))

    def test_empty_or_not_finite_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.worst({})
        with self.assertRaises(sampler.MeasurementError):
            sampler.worst({"a": math.nan, "b": 1.0})


class Curve(unittest.TestCase):

    def test_step_and_range_of_a_known_curve(self):
        offsets = {sampler.code_of(index): (index - 31.5) * 1.4 for index in range(64)}
        offsets[sampler.code_of(40)] += 0.3
        step, span = sampler.curve_summary(offsets)
        self.assertAlmostEqual(step, 1.7)
        self.assertAlmostEqual(span, 31.5 * 1.4)

    def test_range_is_the_smaller_end(self):
        offsets = {sampler.code_of(index): (index - 31.5) * 1.4 for index in range(64)}
        offsets[63] = 50.0
        self.assertAlmostEqual(sampler.curve_summary(offsets)[1], 31.5 * 1.4)

    def test_not_monotonic_fails(self):
        offsets = {sampler.code_of(index): (index - 31.5) * 1.4 for index in range(64)}
        offsets[48] = offsets[47] - 0.1
        with self.assertRaises(sampler.MeasurementError):
            sampler.curve_summary(offsets)


class SeedModel(unittest.TestCase):

    def test_a_shifted_and_scaled_curve_comes_back_whole(self):
        nominal = bent_curve()
        seed = bent_curve(shift=-7.3, lower=1.12, upper=1.12)
        points = {index: seed[index] for index in sampler.MODEL_INDICES}
        model = sampler.seed_thresholds(points, nominal)
        for index in range(64):
            self.assertAlmostEqual(model[index], seed[index], places=9)

    def test_unequal_ends_in_both_orders(self):
        nominal = bent_curve()
        for lower, upper in ((0.8, 1.3), (1.3, 0.8)):
            seed = bent_curve(shift=4.1, lower=lower, upper=upper)
            points = {index: seed[index] for index in sampler.MODEL_INDICES}
            model = sampler.seed_thresholds(points, nominal)
            for index in range(64):
                self.assertAlmostEqual(model[index], seed[index], places=9)
            self.assertAlmostEqual(model[1] - model[0], (nominal[1] - nominal[0]) * lower)
            self.assertAlmostEqual(model[63] - model[62], (nominal[63] - nominal[62]) * upper)

    def test_a_sign_step_unlike_the_nominal_is_kept(self):
        nominal = bent_curve()
        seed = [value - (2.0 if index < 32 else 0.0) for index, value in enumerate(bent_curve(shift=3.0))]
        points = {index: seed[index] for index in (0, 31, 32, 63)}
        model = sampler.seed_thresholds(points, nominal)
        self.assertAlmostEqual(model[31] - model[32], seed[31] - seed[32])
        self.assertAlmostEqual(model[20], seed[20])

    def test_a_step_under_the_resolution_is_flat_in_both_orders(self):
        nominal = bent_curve()
        for low, high in ((-1.5, -1.875), (-1.875, -1.5)):
            points = {0: -37.0, 31: low, 32: high, 63: 33.0}
            model = sampler.seed_thresholds(points, nominal, resolution=0.75)
            self.assertEqual(model[0], -37.0)
            expected = ((low + high) / 2, (low + high) / 2) if low > high else (low, high)
            self.assertAlmostEqual(model[31], expected[0])
            self.assertAlmostEqual(model[32], expected[1])
            self.assertTrue(all(later >= earlier for earlier, later in zip(model, model[1:])))
        model = sampler.seed_thresholds({0: -37.0, 31: -1.875, 32: -1.875, 63: 33.0}, nominal)
        self.assertEqual(model[31], model[32])

    def test_a_fall_beyond_the_resolution_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -37.0, 31: -1.0, 32: -1.875, 63: 33.0}, bent_curve(), resolution=0.75)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -37.0, 31: -1.5, 32: -1.875, 63: 33.0}, bent_curve())

    def test_measured_points_come_back_on_a_straight_nominal(self):
        nominal = [(index - 31.5) * 1.5 for index in range(64)]
        points = {0: -41.0, 32: 2.5, 63: 50.0}
        model = sampler.seed_thresholds(points, nominal)
        self.assertEqual([model[index] for index in (0, 32, 63)], [-41.0, 2.5, 50.0])
        self.assertAlmostEqual(model[16], 2.5 - 43.5 / 2)
        self.assertAlmostEqual(model[48], 2.5 + 47.5 * 16 / 31)

    def test_a_flat_nominal_step_is_kept_and_a_flat_span_fails(self):
        nominal = bent_curve()
        nominal[31] = nominal[32]
        values = sampler.seed_thresholds({0: -40.0, 32: 1.0, 63: 42.0}, nominal)
        self.assertEqual(values[31], values[32])
        self.assertEqual((values[0], values[32], values[63]), (-40.0, 1.0, 42.0))
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -40.0, 31: 1.0, 32: 1.0, 63: 42.0}, nominal)

    def test_missing_end_or_bad_curve_fails(self):
        nominal = bent_curve()
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -40.0, 32: 0.0}, nominal)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({32: 0.0, 63: 40.0}, nominal)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -40.0, 32: 0.0, 63: math.nan}, nominal)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: 40.0, 32: 0.0, 63: -40.0}, nominal)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -40.0, 32: 0.0, 63: 40.0}, nominal[:63])
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_thresholds({0: -40.0, 32: 0.0, 63: 40.0}, nominal[::-1])


class Nominal(unittest.TestCase):

    def test_interpolation_between_measured_indices(self):
        curve = sampler.interpolated({0: -30.0, 31: -0.5, 32: 0.0, 63: 40.0})
        self.assertEqual(len(curve), 64)
        self.assertEqual((curve[0], curve[31], curve[32], curve[63]), (-30.0, -0.5, 0.0, 40.0))
        self.assertAlmostEqual(curve[10], -30.0 + 29.5 * 10 / 31)
        self.assertAlmostEqual(curve[48], 40.0 * 16 / 31)

    def test_missing_end_or_not_monotonic_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({0: -30.0, 32: 0.0})
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({0: -30.0, 32: 5.0, 40: 4.0, 63: 30.0})
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({})

    def test_a_fall_within_the_resolution_is_flat_in_both_orders(self):
        rising = sampler.interpolated({0: -30.0, 31: -0.05, 32: 0.03, 63: 40.0}, resolution=0.094)
        self.assertEqual((rising[31], rising[32]), (-0.05, 0.03))
        falling = sampler.interpolated({0: -30.0, 31: 0.03, 32: -0.05, 63: 40.0}, resolution=0.094)
        self.assertAlmostEqual(falling[31], -0.01)
        self.assertAlmostEqual(falling[32], -0.01)
        self.assertAlmostEqual(falling[16], -30.0 + 29.99 * 16 / 31)
        flat = sampler.interpolated({0: -30.0, 31: 0.2, 32: 0.2, 63: 40.0}, resolution=0.094)
        self.assertEqual((flat[31], flat[32], flat[0], flat[63]), (0.2, 0.2, -30.0, 40.0))

    def test_a_fall_past_the_resolution_or_a_flat_step_without_one_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({0: -30.0, 31: 0.2, 32: 0.05, 63: 40.0}, resolution=0.094)
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({0: -30.0, 31: 0.2, 32: 0.2, 63: 40.0})
        with self.assertRaises(sampler.MeasurementError):
            sampler.interpolated({0: -30.0, 31: math.nan, 32: 0.2, 63: 40.0}, resolution=0.094)

    def test_model_indices_and_the_sign_change_are_measured(self):
        for index in sampler.MODEL_INDICES + (31, 32):
            self.assertIn(index, sampler.NOMINAL_INDICES)

    def test_decks_of_four_in_rising_order_with_the_sign_change_on_one_sampler(self):
        decks = sampler.NOMINAL_DECKS
        self.assertTrue(all(len(deck) == 4 and list(deck) == sorted(deck) for deck in decks))
        self.assertEqual(sorted({index for deck in decks for index in deck}), list(sampler.NOMINAL_INDICES))
        below = [deck for deck in decks if 31 in deck]
        above = [deck for deck in decks if 32 in deck]
        self.assertEqual((len(below), len(above)), (1, 1))
        self.assertEqual(below[0].index(31), above[0].index(32))
        self.assertEqual([index for index in below[0] if index != 31], [index for index in above[0] if index != 32])

    def test_one_curve_a_trim_temperature(self):
        original = sampler.spice.run
        calls = []

        def run(deck, workdir, name):
            temp = 125 if "option temp=125" in deck else -40
            found = dict(re.findall(r"^echo trial phase=nominal sampler=(\d) code=(\d+) ", deck, re.MULTILINE))
            codes = [int(found[str(index)]) for index in range(4)]
            calls.append((temp, Path(workdir).parent.name, tuple(codes)))
            scale = 0.9 if temp > 0 else 1.0
            curve = with_lines(bent_curve(lower=scale, upper=scale), 25.0 * scale, 24.0 * scale)
            return nominal_code_log([curve[trim.position_of(code)] for code in codes], codes)

        sampler.spice.run = run
        try:
            curves = sampler.nominal_curves(Deck.HEADER, Deck.NETLIST, "unused", [125, -40, 125, -40])
        finally:
            sampler.spice.run = original
        decks = len(sampler.NOMINAL_DECKS) + 1
        self.assertEqual(sorted(call[0] for call in calls), [-40] * decks + [125] * decks)
        self.assertEqual(sorted({call[1] for call in calls}), ["nominal_-40", "nominal_125"])
        self.assertEqual(sorted({sampler.index_of(code) for call in calls if call[0] == -40 for code in call[2]
                                 if code < 64}), list(sampler.NOMINAL_INDICES))
        bracket = 2 * sampler.NOMINAL_WINDOW_MV / 2 ** sampler.NOMINAL_STEPS
        for temp, scale in ((-40, 1.0), (125, 0.9)):
            truth = bent_curve(lower=scale, upper=scale)
            for index in sampler.NOMINAL_INDICES:
                self.assertAlmostEqual(curves[temp][index], truth[index], delta=bracket)
            self.assertAlmostEqual(curves[temp][6], (curves[temp][4] + curves[temp][8]) / 2)
            # Each line's curve is the fine curve moved by its shift, raising then lowering
            self.assertEqual(len(curves[temp]), 192)
            for index in (0, 17, 63):
                self.assertAlmostEqual(curves[temp][64 + index], curves[temp][index] + 25.0 * scale,
                                       delta=2 * bracket)
                self.assertAlmostEqual(curves[temp][128 + index], curves[temp][index] - 24.0 * scale,
                                       delta=2 * bracket)
            line_codes = [code for call in calls if call[0] == temp for code in call[2] if code >= 64]
            self.assertEqual(sorted(line_codes), sorted([trim.RAISE | 31, trim.RAISE | 63, trim.LOWER | 31,
                                                         trim.LOWER | 63]))

    def test_a_line_that_leaves_a_gap_fails(self):
        original = sampler.spice.run

        def run(deck, workdir, name):
            found = dict(re.findall(r"^echo trial phase=nominal sampler=(\d) code=(\d+) ", deck, re.MULTILINE))
            codes = [int(found[str(index)]) for index in range(4)]
            curve = with_lines(bent_curve(), 95.0, 21.0)
            return nominal_code_log([curve[trim.position_of(code)] for code in codes], codes)

        sampler.spice.run = run
        try:
            with self.assertRaises(sampler.MeasurementError):
                sampler.nominal_curves(Deck.HEADER, Deck.NETLIST, "unused", [125])
        finally:
            sampler.spice.run = original



    def test_an_index_read_in_two_decks_takes_the_mean(self):
        original = sampler.spice.run

        def run(deck, workdir, name):
            found = dict(re.findall(r"^echo trial phase=nominal sampler=(\d) code=(\d+) ", deck, re.MULTILINE))
            codes = [int(found[str(index)]) for index in range(4)]
            if any(code >= 64 for code in codes):
                curve = with_lines(bent_curve(), 25.0, 24.0)
                return nominal_code_log([curve[trim.position_of(code)] for code in codes], codes)
            indices = [sampler.index_of(code) for code in codes]
            shift = -0.2 if 31 in indices else 0.2 if 32 in indices else 0.0
            truths = [bent_curve()[index] + (shift if index == 28 else 0.0) for index in indices]
            return nominal_log(truths, indices)

        sampler.spice.run = run
        try:
            curve = sampler.nominal_curves(Deck.HEADER, Deck.NETLIST, "unused", [-40])[-40]
        finally:
            sampler.spice.run = original
        self.assertAlmostEqual(curve[28], bent_curve()[28], delta=0.05)


class NominalDeck(unittest.TestCase):

    INDICES = [0, 2, 4, 8]

    def test_the_seeds_circuit_without_draws(self):
        deck = sampler.nominal_deck(Deck.HEADER, Deck.NETLIST, self.INDICES, -40)
        model, _ = sampler.model_deck(Deck.HEADER, Deck.NETLIST, "amber", -40, bent_curve())
        self.assertNotIn("delvtrand", deck)
        circuit = deck[deck.index("* SUPPLY"):deck.index(".control")]
        seed = model[model.index("* SUPPLY"):model.index(".control")]
        self.assertEqual(circuit, re.sub(r"(rx_buffer|rx_sampler)_amber(_\w+)?\b", r"\1", seed))
        for name in sampler.NAMES:
            self.assertIn(f"Xsampler_{name} samp_p samp_n ck_{name} ", circuit)

    def test_one_index_a_sampler_referred_through_the_drive_gain(self):
        deck = sampler.nominal_deck(Deck.HEADER, Deck.NETLIST, self.INDICES, 125)
        self.assertIn("option temp=125", deck)
        self.assertEqual(deck.count("\ntran "), 1)
        self.assertLess(deck.index("let gain = "), deck.index("\ntran "))
        for index, name in enumerate(sampler.NAMES):
            code = sampler.code_of(self.INDICES[index])
            self.assertIn(f"alter @vtrim_{name}_0[pwl] = [ 0 {(code & 1) * 0.7:.4f} ", deck)
            self.assertEqual(deck.count(f"echo trial phase=nominal sampler={index} code={code} "),
                             sampler.NOMINAL_STEPS)
            self.assertIn(f"let low{index} = {-sampler.NOMINAL_WINDOW_MV}", deck)
            self.assertIn(f"let drive{index} = middle{index} / 1000 / gain", deck)

    def test_known_thresholds_are_read_back(self):
        truths = [-37.1, -35.02, -33.3, 29.9]
        found = sampler.nominal_result(nominal_log(truths, self.INDICES), VDD, self.INDICES)
        bracket = 2 * sampler.NOMINAL_WINDOW_MV / 2 ** sampler.NOMINAL_STEPS
        self.assertLess(bracket, 0.1)
        for index, truth in zip(self.INDICES, truths):
            self.assertAlmostEqual(found[index], truth, delta=bracket)

    def test_the_line_deck_moves_each_window_to_its_line_side(self):
        deck = sampler.nominal_line_deck(Deck.HEADER, Deck.NETLIST, -40)
        codes = [trim.RAISE | 31, trim.RAISE | 63, trim.LOWER | 31, trim.LOWER | 63]
        for index, (name, code) in enumerate(zip(sampler.NAMES, codes)):
            self.assertEqual(deck.count(f"echo trial phase=nominal sampler={index} code={code} "),
                             sampler.NOMINAL_STEPS)
            self.assertIn(f"alter @vtrim_{name}_6[pwl] = [ 0 {0.7 if code & trim.RAISE else 0.0:.4f} ", deck)
            self.assertIn(f"alter @vtrim_{name}_7[pwl] = [ 0 {0.7 if code & trim.LOWER else 0.0:.4f} ", deck)
        self.assertIn(f"let centre0 = {sampler.LINE_CENTRE_MV:.4f}", deck)
        self.assertIn(f"let centre3 = {-sampler.LINE_CENTRE_MV:.4f}", deck)
        self.assertNotIn("delvtrand", deck)

    def test_known_line_thresholds_are_read_back(self):
        codes = [trim.RAISE | 31, trim.RAISE | 63, trim.LOWER | 31, trim.LOWER | 63]
        truths = [-9.4, 55.4, -55.1, 9.7]
        found = sampler.nominal_line_result(nominal_code_log(truths, codes), VDD)
        for code, truth in zip(codes, truths):
            self.assertAlmostEqual(found[code], truth, delta=0.1)
        swapped = nominal_code_log(truths, [codes[1], codes[0]] + codes[2:])
        with self.assertRaises(sampler.MeasurementError):
            sampler.nominal_line_result(swapped, VDD)

    def test_a_missing_gain_phase_or_step_or_another_code_fails(self):
        log = nominal_log([-37.1, -35.0, -33.3, -29.9], self.INDICES)
        broken = [log.replace("figure gain_trim sampler=0 value=0.52\n", ""),
                  log.replace("value=0.52", "value=-0.52"),
                  "\n".join(line for line in log.splitlines() if "sampler=2 " not in line),
                  "\n".join(log.splitlines()[:-1]),
                  log.replace(f"code={sampler.code_of(4)} ", f"code={sampler.code_of(5)} ")]
        for text in broken:
            with self.assertRaises(sampler.MeasurementError):
                sampler.nominal_result(text, VDD, self.INDICES)


class TrimPoints(unittest.TestCase):

    def points(self, raised, lowered, fine_scale=1.0):
        original = sampler.curve_points
        asked = []

        def curve_points(header, netlist, workdir, codes, jobs=1, temp=None, steps=None):
            asked.append(list(codes))
            curve = with_lines(bent_curve(lower=fine_scale, upper=fine_scale), raised, lowered)
            return {code: curve[trim.position_of(code)] for code in codes}

        sampler.curve_points = curve_points
        try:
            return sampler.trim_points("", "", "unused"), asked
        finally:
            sampler.curve_points = original

    def test_range_with_the_lines_is_the_smaller_end(self):
        fine = bent_curve()
        for raised, lowered in ((24.0, 20.0), (20.0, 24.0)):
            with self.subTest(raised=raised, lowered=lowered):
                found, asked = self.points(raised, lowered)
                self.assertEqual(len(asked), 1)
                self.assertAlmostEqual(found["range_mv"], min(fine[63] + raised, -(fine[0] - lowered)))
                self.assertAlmostEqual(found["fine_range_mv"], min(fine[63], -fine[0]))
                self.assertAlmostEqual(found["line_overlap_mv"],
                                       min(fine[63] - (fine[0] + raised), (fine[63] - lowered) - fine[0]))
                self.assertEqual(found["line_codes"], [trim.RAISE | 31, trim.RAISE | 63, trim.LOWER | 31,
                                                       trim.LOWER | 63])

    def test_a_line_on_the_wrong_side_or_past_the_fine_span_fails(self):
        for raised, lowered in ((-24.0, 20.0), (24.0, -20.0), (95.0, 20.0)):
            with self.subTest(raised=raised, lowered=lowered), self.assertRaises(sampler.MeasurementError):
                self.points(raised, lowered)


class ModelLog(unittest.TestCase):

    def test_known_thresholds_are_read_back(self):
        nominal = bent_curve()
        curves = [bent_curve(-12.3, 1.1, 1.0), bent_curve(4.1, 0.95, 1.05),
                  bent_curve(0.0), bent_curve(20.0, 1.0, 0.9)]
        points, gain = sampler.model_result(model_log(curves, nominal), VDD)
        self.assertEqual(gain, 0.6)
        for index, name in enumerate(sampler.NAMES):
            self.assertEqual(sorted(points[name]), sorted(sampler.MODEL_INDICES))
            for position in sampler.MODEL_INDICES:
                self.assertAlmostEqual(points[name][position], curves[index][position], delta=0.375)

    def test_a_missing_point_or_phase_fails(self):
        nominal = bent_curve()
        log = model_log([bent_curve(1.0)] * 4, nominal)
        without = "\n".join(line for line in log.splitlines()
                            if not line.startswith(f"trial phase=model sampler=2 code={sampler.code_of(63)} "))
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(without, VDD)
        without = "\n".join(line for line in log.splitlines() if "sampler=3" not in line)
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(without, VDD)
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(log.replace("phase=model", "phase=trim"), VDD)
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(log.replace("figure gain_trim", "figure gain_other"), VDD)

    def test_garbled_or_extra_lines_fail(self):
        log = model_log([bent_curve(1.0)] * 4, bent_curve())
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(log.replace("trial phase=model sampler=1", "trial phase=model sampler=x", 1), VDD)
        extra = log + "trial phase=model sampler=0 code=5 level_mv=1.0 q=0.7\n"
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_result(extra, VDD)


class ResidualLog(unittest.TestCase):

    CODES = {"d0": 33, "e90": 2, "d180": 32, "e270": 63}

    def test_known_residuals_at_both_temperatures(self):
        truths, drifts = [0.4, -1.3, 2.2, -0.1], [9.0, -6.5, 0.0, 3.3]
        result = sampler.residual_result(residual_log(truths, drifts, self.CODES), VDD, self.CODES)
        for index, name in enumerate(sampler.NAMES):
            self.assertAlmostEqual(result["trim"][name], truths[index], delta=0.375)
            self.assertAlmostEqual(result["other"][name], truths[index] + drifts[index], delta=0.625 + 0.375)

    def test_a_missing_phase_fails(self):
        log = residual_log([0.0] * 4, [1.0] * 4, self.CODES)
        for phase in ("trim", "other"):
            without = "\n".join(line for line in log.splitlines() if f"phase={phase} sampler=1" not in line)
            with self.assertRaises(sampler.MeasurementError):
                sampler.residual_result(without, VDD, self.CODES)

    def test_another_code_than_the_calibration_fails(self):
        log = residual_log([0.0] * 4, [1.0] * 4, self.CODES)
        with self.assertRaises(sampler.MeasurementError):
            sampler.residual_result(log, VDD, dict(self.CODES, e90=3))


class Run(unittest.TestCase):

    def test_reads_take_the_samplers_in_turn_on_their_own_edges(self):
        edges = sampler.read_edges(8)
        self.assertEqual([index for index, _ in edges], [3, 2, 1, 0, 3, 2, 1, 0])
        self.assertAlmostEqual(edges[0][1], sampler.edge_time(3, 1))
        self.assertAlmostEqual(edges[1][1], sampler.edge_time(2, 1))
        self.assertAlmostEqual(edges[3][1], sampler.edge_time(0, 3))
        self.assertAlmostEqual(edges[4][1], sampler.edge_time(3, 4))

    def test_every_read_follows_a_decision_of_the_same_sampler(self):
        for index, edge in sampler.read_edges(8):
            self.assertGreaterEqual(edge - sampler.PERIOD, sampler.edge_time(index, 0) - 1e-15)

    def test_a_read_off_the_clock_fails(self):
        original = sampler.READ_SPACING
        sampler.READ_SPACING = 2.5 * sampler.PHASE
        try:
            with self.assertRaises(sampler.MeasurementError):
                sampler.read_edges(4)
        finally:
            sampler.READ_SPACING = original

    def test_the_drive_holds_now_and_switches_only_after_the_pause(self):
        edges = sampler.read_edges(8)
        lines = sampler.wave_lines(2, edges, 0.58, 2e-9)
        values = dict(line[4:].split(" = ") for line in lines if line.startswith("let wave["))
        self.assertEqual(values["wave[1]"], f"0.580000 + drive{edges[3][0]} / 2")
        times = [float(values[f"wave[{2 * k}]"]) for k in range(7)]
        self.assertEqual(times, sorted(times))
        self.assertGreater(times[1], edges[2][1] + sampler.READ_DELAY + sampler.MAX_STEP)
        self.assertEqual(values["wave[13]"], f"0.580000 + drive{edges[2][0]} / 2")

    def test_one_operating_point_a_trim_code_and_each_read_paused_on(self):
        codes = {"d0": 30, "e90": 33, "d180": 35, "e270": 31}
        deck, _ = sampler.model_deck(Deck.HEADER, Deck.NETLIST, "amber", 125, bent_curve())
        self.assertEqual(deck.count("\ntran "), len(sampler.MODEL_INDICES))
        reads = sampler.MID_STEPS + (len(sampler.MODEL_INDICES) - 1) * sampler.END_STEPS
        self.assertEqual(deck.count("\nmeas tran q"), 4 * reads)
        self.assertEqual(deck.count("\nresume"), 4 * reads - len(sampler.MODEL_INDICES))
        residual, _ = sampler.residual_deck(Deck.HEADER, Deck.NETLIST, "amber", (125, -40), codes,
                                            {name: 0.0 for name in sampler.NAMES}, 0.6)
        self.assertEqual(residual.count("\ntran "), 2)
        self.assertEqual(residual.count("\nmeas tran q"), 4 * (sampler.TRIM_STEPS + sampler.OTHER_STEPS))

    def test_the_curve_holds_each_level_for_two_decisions_and_reads_the_second(self):
        deck = sampler.curve_deck(Deck.HEADER, "", [31, 32], steps=3)
        reads = [float(line.split("at=")[1]) for line in deck.splitlines() if line.startswith("meas tran q0")]
        switches = sorted({float(line.split(" = ")[1]) for line in deck.splitlines()
                           if line.startswith("let input[2] = ")})
        self.assertEqual(len(reads), 3)
        self.assertEqual(len(switches), 2)
        for switch, read in zip(switches, reads[1:]):
            edges = [sampler.CLOCK_DELAY + cycle * sampler.PERIOD for cycle in range(40)]
            after = [edge for edge in edges if switch < edge < read - sampler.READ_DELAY + 1e-15]
            self.assertEqual(len(after), 2)
            self.assertAlmostEqual(after[-1] + sampler.READ_DELAY, read)


class Calibration(unittest.TestCase):

    def setUp(self):
        self.logic_loop = sampler.logic_loop
        self.original = self.logic_loop.offset_cal
        self.calls = []

    def tearDown(self):
        self.logic_loop.offset_cal = self.original

    def fake(self, outcomes):
        def offset_cal(sets, noise_rms_v, workdir, seed, names):
            self.calls.append((sets, noise_rms_v, names))
            return [{"passed": passed, "codes": dict(codes)} for codes, passed in outcomes]
        self.logic_loop.offset_cal = offset_cal

    def test_every_seed_in_one_run_in_volts_and_codes_come_back_in_order(self):
        first = {"d0": 33, "e90": 2 | trim.LOWER, "d180": 32, "e270": 63 | trim.RAISE}
        second = {"d0": 1, "e90": 63, "d180": 31, "e270": 40}
        self.fake([(first, True), (second, False)])
        curves = {name: [(index - 31.5) * 1.4 for index in range(64)] for name in sampler.NAMES}
        shifted = {name: [value + 2.0 for value in curve] for name, curve in curves.items()}
        found = sampler.calibrate({"amber": curves, "basalt": shifted}, "unused")
        self.assertEqual(found, {"amber": (first, True), "basalt": (second, False)})
        self.assertEqual(len(self.calls), 1)
        sets, noise, names = self.calls[0]
        self.assertEqual(names, ["amber", "basalt"])
        self.assertAlmostEqual(sets[0]["d0"][0], -31.5 * 1.4e-3)
        self.assertAlmostEqual(sets[1]["e270"][63], (31.5 * 1.4 + 2.0) * 1e-3)
        self.assertAlmostEqual(noise, 1.8e-3)

    def test_a_code_out_of_range_missing_or_a_lost_seed_fails(self):
        curves = {name: [float(index) for index in range(64)] for name in sampler.NAMES}
        for bad in (256, trim.RAISE | trim.LOWER | 5, -1):
            with self.subTest(code=bad):
                self.fake([({"d0": bad, "e90": 2, "d180": 32, "e270": 0}, True)])
                with self.assertRaises(sampler.MeasurementError):
                    sampler.calibrate({"amber": curves}, "unused")
        self.fake([({"d0": 1, "e90": 2, "d180": 32}, True)])
        with self.assertRaises(KeyError):
            sampler.calibrate({"amber": curves}, "unused")
        self.fake([({"d0": 1, "e90": 2, "d180": 32, "e270": 0}, True)])
        with self.assertRaises(sampler.MeasurementError):
            sampler.calibrate({"amber": curves, "basalt": curves}, "unused")


class Offsets(unittest.TestCase):

    HEADER = "* tt\n.temp 25\n.param vdd=0.7\n"
    CURVES = [bent_curve(-3.0), bent_curve(1.0), bent_curve(6.0, 1.1, 0.9), bent_curve(-0.5)]
    FOUND = {"d0": 30, "e90": 33, "d180": 35, "e270": 31}

    def setUp(self):
        self.original = (sampler.spice.run, sampler.nominal_curves)
        self.decks = []
        self.calls = []

        def run(deck, workdir, name):
            self.decks.append((Path(workdir).name, name, deck))
            if name == "model":
                return model_log(self.CURVES, bent_curve())
            return residual_log([0.3, -0.2, 0.1, 0.0], [2.0, -4.0, 1.0, 0.5], self.FOUND)

        sampler.spice.run = run
        sampler.nominal_curves = lambda header, netlist, workdir, temperatures, jobs: {
            temp: with_lines(bent_curve()) for temp in temperatures}

    def tearDown(self):
        sampler.spice.run, sampler.nominal_curves = self.original

    def calibration(self, passed):
        def calibrate(thresholds_by_seed, workdir):
            self.calls.append(sorted(thresholds_by_seed))
            for thresholds in thresholds_by_seed.values():
                self.assertEqual(len(thresholds["d180"]), 192)
            return {seed: (dict(self.FOUND), passed[seed]) for seed in thresholds_by_seed}
        return calibrate

    def test_models_then_one_calibration_then_residuals_of_passed_seeds(self):
        cpu = {}
        results, draws = sampler.offsets(self.HEADER, Deck.NETLIST, "unused", seeds=["amber", "basalt"], jobs=1,
                                         calibration=self.calibration({"amber": True, "basalt": False}), cpu=cpu)
        self.assertEqual(sorted(cpu), ["calibration", "lines", "model", "nominal", "residual"])
        self.assertEqual(self.calls, [["amber", "basalt"]])
        names = [(seed, name) for seed, name, _ in self.decks]
        self.assertEqual(sorted(names[:2]), [("amber", "model"), ("basalt", "model")])
        self.assertEqual(names[2:], [("amber", "residual")])
        self.assertEqual(len(draws), 2 * (1 + 4 * 2))
        self.assertTrue(results["amber"]["passed"])
        self.assertAlmostEqual(results["amber"]["raw"]["d180"], 6.0 + bent_curve()[32], delta=0.375)
        self.assertAlmostEqual(results["amber"]["other"]["e90"], -4.2, delta=1.0)
        self.assertIn("phase=trim sampler=2 code=35 ", self.decks[2][2])
        self.assertFalse(results["basalt"]["passed"])
        self.assertEqual(results["basalt"]["trim"], {})
        self.assertEqual(results["basalt"]["code"]["d0"], 30)

    def test_a_seed_with_a_line_is_measured_with_it_and_calibrated_again(self):
        # basalt's d180 takes the lowering line and e90 the raising one at the first
        # calibration; the line deck measures both, 1.5 and 2 mV off the estimate, and the
        # second calibration on basalt alone sees the measured curves
        lined = {"d0": 30, "e90": 40 | trim.RAISE, "d180": 20 | trim.LOWER, "e270": 31}
        estimate = [with_lines(curve) for curve in self.CURVES]
        truths = [curve[:64] for curve in estimate]
        truths[1] = [value + 2.0 for value in estimate[1][64:128]]
        truths[2] = [value + 1.5 for value in estimate[2][128:]]
        seen = []

        def calibrate(thresholds_by_seed, workdir):
            seen.append({seed: thresholds for seed, thresholds in thresholds_by_seed.items()})
            return {seed: (dict(lined) if seed == "basalt" else dict(self.FOUND), True)
                    for seed in thresholds_by_seed}

        original = sampler.spice.run

        def run(deck, workdir, name):
            if name == "line":
                self.decks.append((Path(workdir).name, name, deck))
                return line_log(truths, {"d0": 0, "e90": 1, "d180": 2, "e270": 0})
            if name == "residual" and Path(workdir).name == "basalt":
                self.decks.append((Path(workdir).name, name, deck))
                return residual_log([0.3, -0.2, 0.1, 0.0], [2.0, -4.0, 1.0, 0.5], lined)
            return original(deck, workdir, name)

        sampler.spice.run = run
        cpu = {}
        results, _ = sampler.offsets(self.HEADER, Deck.NETLIST, "unused", seeds=["amber", "basalt"], jobs=1,
                                     calibration=calibrate, cpu=cpu)
        names = [(seed, name) for seed, name, _ in self.decks]
        self.assertEqual(names[2], ("basalt", "line"))
        self.assertEqual(sorted(names[3:]), [("amber", "residual"), ("basalt", "residual")])
        self.assertEqual([sorted(call) for call in seen], [["amber", "basalt"], ["basalt"]])
        again = seen[1]["basalt"]
        for place, value in ((64 + 40, truths[1][40]), (128 + 20, truths[2][20]), (64, truths[1][0])):
            self.assertAlmostEqual(again["e90" if place < 128 else "d180"][place], value, delta=0.4)
        self.assertEqual(again["d0"], seen[0]["basalt"]["d0"])
        line = [deck for seed, name, deck in self.decks if name == "line"][0]
        self.assertIn(f"code={trim.RAISE | 63} ", line)
        self.assertIn(f"code={trim.LOWER | 31} ", line)
        residual = [deck for seed, name, deck in self.decks if (seed, name) == ("basalt", "residual")][0]
        self.assertIn(f"phase=trim sampler=2 code={20 | trim.LOWER} ", residual)
        centre = [line for line in residual.splitlines() if line.startswith("let centre2 = ")][-1]
        self.assertAlmostEqual(float(centre.split(" = ")[1]), truths[2][trim.index_of(20)], delta=0.4)
        self.assertEqual(results["basalt"]["code"]["e90"], 40 | trim.RAISE)

    def test_no_line_no_line_deck(self):
        self.offsets_without_lines = sampler.offsets(
            self.HEADER, Deck.NETLIST, "unused", seeds=["amber"], jobs=1,
            calibration=self.calibration({"amber": True}))
        self.assertNotIn("line", [name for _, name, _ in self.decks])
        self.assertEqual(self.calls, [["amber"]])

    def test_a_seed_without_an_outcome_fails(self):
        def calibrate(thresholds_by_seed, workdir):
            return {"amber": (dict(self.FOUND), True)}
        with self.assertRaises(sampler.MeasurementError):
            sampler.offsets(self.HEADER, Deck.NETLIST, "unused", seeds=["amber", "basalt"], jobs=1,
                            calibration=calibrate)


class Draws(unittest.TestCase):

    def test_the_named_seeds_draw_at_least_the_specified_pair_sigma(self):
        netlist = sampler.expand(spice.netlist_text())
        draws = []
        for seed in mismatch.SEEDS:
            draws += sampler.seed_circuit(spice.corner_header("tt"), netlist, seed, "draws")[1]
        self.assertGreaterEqual(mismatch.pair_sigma(draws), 15e-3)
        self.assertAlmostEqual(sampler.DEVICE_SIGMA_MV_ONE_FIN, 15.5 / 2 ** 0.5)


class Figures(unittest.TestCase):

    DRAWS = [("N1", 1, 0.012), ("N2", 1, -0.004), ("N3", 4, 0.003), ("N4", 4, -0.006)]

    @staticmethod
    def seed(raw, trim, other, passed=True):
        names = sampler.NAMES
        return {"raw": dict(zip(names, raw)), "code": dict(zip(names, [31, 32, 33, 34])), "passed": passed,
                "trim": dict(zip(names, trim)) if passed else {},
                "other": dict(zip(names, other)) if passed else {}}

    def values(self, lines):
        return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))

    def test_a_failed_calibration_is_counted_and_printed(self):
        results = {"amber": self.seed([1, 2, 3, 4], [0.5, -1.0, 0.2, 0.1], [3.0, -2.0, 1.0, 0.0]),
                   "basalt": self.seed([9, 8, 7, 6], [0, 0, 0, 0], [0, 0, 0, 0], passed=False),
                   "cedar": self.seed([0, 0, 0, 0], [0.3, 0.3, -1.5, 0.3], [1.0, 1.0, 1.0, 1.0])}
        lines, worst_key = sampler.figures(results, self.DRAWS)
        values = self.values(lines)
        self.assertEqual(values["seed_basalt_cal_failed"], 1)
        self.assertEqual(values["seed_amber_cal_failed"], 0)
        self.assertEqual(values["cal_failures"], 1)
        self.assertEqual(values["seeds"], 2)
        self.assertEqual(values["offset_residual_mv"], 3.0)
        self.assertEqual(values["offset_residual_trim_temp_mv"], 1.5)
        self.assertEqual(values["raw_offset_max_mv"], 9.0)
        self.assertEqual(values["seed_basalt_d0_code"], 31)
        self.assertNotIn("seed_basalt_d0_residual_trim_mv", values)
        self.assertEqual(worst_key, "amber_d0_other")

    def test_worst_of_either_temperature_in_both_orders(self):
        for trim, other, expected in (([-6.0, 0, 0, 0], [2.0, 0, 0, 0], "amber_d0_trim"),
                                      ([2.0, 0, 0, 0], [-6.0, 0, 0, 0], "amber_d0_other")):
            lines, worst_key = sampler.figures({"amber": self.seed([1, 2, 3, 4], trim, other)}, self.DRAWS)
            self.assertEqual(self.values(lines)["offset_residual_mv"], 6.0)
            self.assertEqual(worst_key, expected)

    def test_no_seed_passing_fails(self):
        results = {"amber": self.seed([1, 2, 3, 4], [], [], passed=False)}
        with self.assertRaises(sampler.MeasurementError):
            sampler.figures(results, self.DRAWS)


class Deck(unittest.TestCase):

    NETLIST = """.subckt rx_buffer in_p in_n out_p out_n cal_en vdd vss
Npair_p out_n in_p tail vss nmos_lvt l=21n nfin=96 $ 96 fins
.ends rx_buffer
.subckt rx_sampler in_p in_n clk trim5 trim4 trim3 trim2 trim1 trim0 q vdd vss
Nin_p int_p in_p tail vss nmos_lvt l=21n nfin=16 $ 16 fins
Nin_n int_n in_n tail vss nmos_lvt l=21n nfin=16 $ 16 fins
.ends rx_sampler
"""
    HEADER = "* tt\n.temp 25\n.param vdd=0.7\n"

    def test_every_sampler_and_the_buffer_get_their_own_draw(self):
        deck, draws = sampler.model_deck(self.HEADER, self.NETLIST, "amber", -40, bent_curve())
        self.assertEqual(len(draws), 1 + 4 * 2)
        for name in sampler.NAMES:
            self.assertIn(f".subckt rx_sampler_amber_{name}", deck)
        self.assertIn(".subckt rx_buffer_amber", deck)
        self.assertIn("option temp=-40", deck)
        self.assertNotIn("option temp=125", deck)
        again, _ = sampler.model_deck(self.HEADER, self.NETLIST, "amber", -40, bent_curve())
        self.assertEqual(deck, again)
        other, _ = sampler.model_deck(self.HEADER, self.NETLIST, "basalt", -40, bent_curve())
        self.assertNotEqual(deck.split("delvtrand=")[1][:12], other.split("delvtrand=")[1][:12])

    def test_both_decks_of_a_seed_draw_the_same_values(self):
        codes = {"d0": 30, "e90": 33, "d180": 35, "e270": 31}
        expected = {name: 0.5 for name in sampler.NAMES}
        model, model_draws = sampler.model_deck(self.HEADER, self.NETLIST, "amber", 125, bent_curve())
        residual, residual_draws = sampler.residual_deck(self.HEADER, self.NETLIST, "amber", (125, -40),
                                                         codes, expected, 0.61)
        self.assertEqual(model_draws, residual_draws)
        self.assertEqual(model.split(".control")[0].split("\n", 1)[1], residual.split(".control")[0].split("\n", 1)[1])
        self.assertLess(residual.index("option temp=125"), residual.index("option temp=-40"))
        self.assertLess(residual.index("let gain = 0.610000"), residual.index("* TRIM"))
        self.assertEqual(residual.count("\nop\n"), 2)
        trim, other = residual.split("* OTHER")
        for index, name in enumerate(sampler.NAMES):
            for part in (trim, other):
                self.assertIn(f"sampler={index} code={codes[name]} ", part)
                self.assertIn(f"alter @vtrim_{name}_5[pwl] = [ 0 {(codes[name] >> 5) * 0.7:.4f} ", part)
        trim, other = residual.split("* OTHER")
        self.assertIn(f"let low1 = centre1 - {sampler.TRIM_WINDOW_MV}", trim)
        self.assertIn(f"let high1 = centre1 + {sampler.TRIM_WINDOW_MV}", trim)
        self.assertIn(f"let low2 = residual2 - {sampler.OTHER_WINDOW_MV}", other)
        self.assertIn(f"let high2 = residual2 + {sampler.OTHER_WINDOW_MV}", other)

    def test_end_points_are_bisected_around_the_nominal_distance(self):
        nominal = bent_curve()
        deck, _ = sampler.model_deck(self.HEADER, self.NETLIST, "amber", -40, nominal)
        below = nominal[0] - nominal[32]
        above = nominal[63] - nominal[32]
        self.assertIn(f"let centre0 = mid0 - {-below:.4f}", deck)
        self.assertIn(f"let centre3 = mid3 + {above:.4f}", deck)

    def test_header_without_corner_values_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.model_deck("* nothing\n", self.NETLIST, "amber", -40, bent_curve())

    def test_seeds_alternate_their_trim_temperature_between_extremes(self):
        self.assertEqual(sampler.trim_temperatures(0, 25), (-40, 125))
        self.assertEqual(sampler.trim_temperatures(1, 25), (125, -40))

    def test_a_hot_or_cold_corner_trims_every_seed_at_its_own_temperature(self):
        for position in (0, 1):
            self.assertEqual(sampler.trim_temperatures(position, 125), (125, -40))
            self.assertEqual(sampler.trim_temperatures(position, -40), (-40, 125))


if __name__ == "__main__":
    unittest.main()
