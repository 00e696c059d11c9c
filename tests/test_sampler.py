import math
import unittest

from benches import sampler

VDD = 0.7
HIGH, LOW = 0.7, 0.0


def bisect(truth, window, steps):
    """Levels and q values that the deck's bisection gives for a sampler of known threshold."""
    low, high = -window, window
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


def search(offsets):
    """Trim indices tried and q values of the deck's search at zero drive.

    offsets[index] is the threshold minus the idle input at that trim index, so q is high
    where it is negative.
    """
    kept, tried, outputs = 0, [], []
    for bit in range(sampler.SEARCH_BITS - 1, -1, -1):
        trial = kept + (1 << bit)
        tried.append(trial)
        decision = offsets[trial] < 0
        outputs.append(HIGH if decision else LOW)
        if decision:
            kept = trial
    return tried, outputs, kept


def linear_trim(raw, step):
    """Threshold minus idle input against trim index for a sampler of known raw offset."""
    return [raw + (index - 31.5) * step for index in range(64)]


def seed_log(raws, step, drift):
    """A log as the seed deck writes it, for four samplers of known raw offsets.

    The trim's step is the same at both temperatures and the other temperature adds drift.
    """
    lines = ["figure gain_trim sampler=0 value=0.6"]
    for index, raw in enumerate(raws):
        levels, outputs = bisect(linear_trim(raw, step)[32], sampler.RAW_WINDOW_MV, sampler.RAW_STEPS)
        lines += [f"trial phase=raw sampler={index} code=32 level_mv={level} q={q}"
                  for level, q in zip(levels, outputs)]
    chosen = []
    for index, raw in enumerate(raws):
        offsets = linear_trim(raw, step)
        tried, outputs, kept = search(offsets)
        lines += [f"trial phase=search sampler={index} code={sampler.code_of(trial)} level_mv=0 q={q}"
                  for trial, q in zip(tried, outputs)]
        below, above = kept, min(kept + 1, 63)
        found = {}
        for label, position in (("below", below), ("above", above)):
            levels, outputs = bisect(offsets[position], sampler.TRIM_WINDOW_MV, sampler.TRIM_STEPS)
            lines += [f"trial phase={label} sampler={index} code={sampler.code_of(position)} "
                      f"level_mv={level} q={q}" for level, q in zip(levels, outputs)]
            found[label] = sampler.threshold(levels, outputs, VDD)[0]
        position = above if abs(found["above"]) < abs(found["below"]) else below
        chosen.append(position)
        lines.append(f"figure chosen sampler={index} value={sampler.code_of(position)}")
    for index, raw in enumerate(raws):
        offsets = linear_trim(raw, step)
        truth = offsets[chosen[index]] + drift
        levels, outputs = bisect(truth, sampler.OTHER_WINDOW_MV, sampler.OTHER_STEPS)
        lines += [f"trial phase=other sampler={index} code={sampler.code_of(chosen[index])} "
                  f"level_mv={level} q={q}" for level, q in zip(levels, outputs)]
    return "\n".join(lines) + "\n", chosen


class Codes(unittest.TestCase):

    def test_index_order_and_round_trip(self):
        self.assertEqual(sampler.code_of(0), 31)
        self.assertEqual(sampler.code_of(31), 0)
        self.assertEqual(sampler.code_of(32), 32)
        self.assertEqual(sampler.code_of(63), 63)
        for index in range(64):
            self.assertEqual(sampler.index_of(sampler.code_of(index)), index)

    def test_bad_codes_fail(self):
        for bad in (-1, 64, 2.0, True, None):
            with self.assertRaises(ValueError):
                sampler.code_of(bad)
            with self.assertRaises(ValueError):
                sampler.index_of(bad)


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


class Search(unittest.TestCase):

    def test_search_ends_below_the_zero_crossing(self):
        for raw in (-20.3, -0.4, 0.4, 11.0, 30.0):
            offsets = linear_trim(raw, 1.4)
            tried, outputs, kept = search(offsets)
            self.assertEqual(sampler.search_result(tried, outputs, VDD), kept)
            self.assertLess(offsets[kept], 0)
            self.assertGreaterEqual(offsets[kept + 1], 0)

    def test_out_of_range_ends_at_a_full_scale(self):
        tried, outputs, kept = search(linear_trim(60.0, 1.4))
        self.assertEqual(sampler.search_result(tried, outputs, VDD), 0)
        tried, outputs, kept = search(linear_trim(-60.0, 1.4))
        self.assertEqual(sampler.search_result(tried, outputs, VDD), 63)

    def test_a_trial_off_the_sequence_fails(self):
        tried, outputs, _ = search(linear_trim(5.0, 1.4))
        tried[3] += 1
        with self.assertRaises(sampler.MeasurementError):
            sampler.search_result(tried, outputs, VDD)

    def test_short_or_undecided_search_fails(self):
        tried, outputs, _ = search(linear_trim(5.0, 1.4))
        with self.assertRaises(sampler.MeasurementError):
            sampler.search_result(tried[:-1], outputs[:-1], VDD)
        outputs[2] = VDD / 2
        with self.assertRaises(sampler.MeasurementError):
            sampler.search_result(tried, outputs, VDD)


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


class SeedLog(unittest.TestCase):

    def test_known_seed_is_read_back(self):
        raws = [-12.3, 4.1, 0.0, 25.0]
        log, chosen = seed_log(raws, 1.4, drift=2.5)
        result = sampler.seed_result(log, VDD)
        for index, name in enumerate(sampler.NAMES):
            self.assertEqual(result["code"][name], sampler.code_of(chosen[index]))
            self.assertLessEqual(abs(result["trim"][name]), 0.7 + 0.25)
            self.assertAlmostEqual(result["other"][name] - result["trim"][name], 2.5, delta=0.75)
            self.assertAlmostEqual(result["raw"][name], raws[index] + 0.7, delta=2.0)

    def test_a_large_step_beside_the_crossing_is_bisected_whole(self):
        # a 5 mV step leaves the code above the crossing up to 5 mV off
        raws = [0.3, -2.2, 1.9, 4.6]
        log, chosen = seed_log(raws, 5.0, drift=0.0)
        result = sampler.seed_result(log, VDD)
        for index, name in enumerate(sampler.NAMES):
            self.assertEqual(result["code"][name], sampler.code_of(chosen[index]))
            self.assertLessEqual(abs(result["trim"][name]), 2.5 + 0.4)

    def test_garbled_or_missing_lines_fail(self):
        log, _ = seed_log([1.0, 2.0, 3.0, 4.0], 1.4, drift=0.0)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_result(log.replace("trial phase=other sampler=2", "trial phase=other sampler=x", 1), VDD)
        without = "\n".join(line for line in log.splitlines() if "phase=other sampler=3" not in line)
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_result(without, VDD)

    def test_a_chosen_code_that_disagrees_fails(self):
        log, chosen = seed_log([1.0, 2.0, 3.0, 4.0], 1.4, drift=0.0)
        wrong = sampler.code_of(min(chosen[0] + 2, 63))
        log = log.replace(f"figure chosen sampler=0 value={sampler.code_of(chosen[0])}",
                          f"figure chosen sampler=0 value={wrong}")
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_result(log, VDD)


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
        deck, draws = sampler.seed_deck(self.HEADER, self.NETLIST, "amber", (-40, 125))
        self.assertEqual(len(draws), 1 + 4 * 2)
        for name in sampler.NAMES:
            self.assertIn(f".subckt rx_sampler_amber_{name}", deck)
        self.assertIn(".subckt rx_buffer_amber", deck)
        self.assertIn("option temp=-40", deck)
        self.assertIn("option temp=125", deck)
        again, _ = sampler.seed_deck(self.HEADER, self.NETLIST, "amber", (-40, 125))
        self.assertEqual(deck, again)
        other, _ = sampler.seed_deck(self.HEADER, self.NETLIST, "basalt", (-40, 125))
        self.assertNotEqual(deck.split("delvtrand=")[1][:12], other.split("delvtrand=")[1][:12])

    def test_header_without_corner_values_fails(self):
        with self.assertRaises(sampler.MeasurementError):
            sampler.seed_deck("* nothing\n", self.NETLIST, "amber", (-40, 125))

    def test_seeds_alternate_their_trim_temperature_between_extremes(self):
        self.assertEqual(sampler.trim_temperatures(0, 25), (-40, 125))
        self.assertEqual(sampler.trim_temperatures(1, 25), (125, -40))

    def test_a_hot_or_cold_corner_trims_every_seed_at_its_own_temperature(self):
        for position in (0, 1):
            self.assertEqual(sampler.trim_temperatures(position, 125), (125, -40))
            self.assertEqual(sampler.trim_temperatures(position, -40), (-40, 125))


if __name__ == "__main__":
    unittest.main()
