import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches.lib import logic_loop
from model import framing
from model import slice as slice_model


def result_text(words=3, runs=1, final=None):
    columns = {name: [0] * words for name in logic_loop.WORD_COLUMNS if name != "phase_error"}
    columns["trims"] = [[32, 32, 32, 32]] * words
    columns["phase_error"] = []
    final = final if final is not None else [[0x12, 1], [0x11, 5], [0x12, 1], [0x01, 0x40]]
    run = {"columns": columns, "beats": {"first_slot": [], "time_ps": []}, "flips": [], "events": [],
           "resets": [], "final": final, "stopped": "rule"}
    return json.dumps({"complete": True, "runs": [run] * runs})


class Parsing(unittest.TestCase):
    def test_good_result(self):
        runs = logic_loop.parse_result(result_text(words=5, runs=2), 2)
        self.assertEqual(len(runs), 2)
        self.assertEqual(len(runs[1]["columns"]["word"]), 5)

    def test_garbled_results_raise(self):
        good = json.loads(result_text())
        cases = ["", "{", json.dumps({"complete": False, "runs": good["runs"]}), result_text(runs=1)]
        short = json.loads(result_text())
        short["runs"][0]["columns"]["status"] = [0]
        cases.append(json.dumps(short))
        bad = json.loads(result_text())
        bad["runs"][0]["columns"]["word"] = ["x", 0, 0]
        cases.append(json.dumps(bad))
        empty = json.loads(result_text(words=0))
        cases.append(json.dumps(empty))
        no_resets = json.loads(result_text())
        del no_resets["runs"][0]["resets"]
        cases.append(json.dumps(no_resets))
        for index, text in enumerate(cases):
            expected_runs = 2 if index == 3 else 1
            with self.subTest(case=index), self.assertRaises(logic_loop.HarnessError):
                logic_loop.parse_result(text, expected_runs)

    def test_cocotb_results(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "results.xml"
            path.write_text('<testsuites><testsuite><testcase name="a"/></testsuite></testsuites>')
            self.assertEqual(logic_loop.test_failures(path), [])
            path.write_text('<testsuites><testsuite><testcase name="a"><failure message="boom"/>'
                            '</testcase></testsuite></testsuites>')
            self.assertEqual(logic_loop.test_failures(path), ["boom"])
            path.write_text("<testsuites>")
            with self.assertRaises(logic_loop.HarnessError):
                logic_loop.test_failures(path)
            path.write_text("<testsuites/>")
            with self.assertRaises(logic_loop.HarnessError):
                logic_loop.test_failures(path)
            with self.assertRaises(logic_loop.HarnessError):
                logic_loop.test_failures(Path(folder) / "none.xml")

    def test_bit_count_from_three_words(self):
        run = {"final": [[0x11, 0xFFF0], [0x12, 2], [0x13, 0x0103]]}
        self.assertEqual(logic_loop.final_registers(run)["prbs_bits"], 0x0103 << 32 | 2 << 16 | 0xFFF0)
        run = {"final": [[0x13, 1], [0x11, 4], [0x12, 0]]}
        self.assertEqual(logic_loop.final_registers(run)["prbs_bits"], 1 << 32 | 4)
        for final in ([[0x11, 4], [0x12, 0]], [[0x11, 4], [0x13, 0]], [[0x11, 4], [0x12, 0], [0x13, 0], [0x12, 1]]):
            with self.subTest(final=final), self.assertRaises(logic_loop.HarnessError):
                logic_loop.final_registers({"final": final})


class Wires(unittest.TestCase):
    def test_changes_counted_in_each_word(self):
        # one weight at the second word, then a select and two weights in the third
        states = [0, 0, 0, 1, 1, 1, 1, 1 | 1 << 16, 1 << 16 | 3 | 4]
        self.assertEqual(logic_loop.wire_changes(states, [0, 3, 6]), [(0, 0), (1, 0), (2, 1)])
        self.assertEqual(logic_loop.wire_changes(states, [0, 6]), [(1, 0), (2, 1)])
        self.assertEqual(logic_loop.split_changes(3 << 16 | 1 << 15), (1, 2))
        with self.assertRaises(logic_loop.HarnessError):
            logic_loop.wire_changes(states, [3, 0])

    def test_one_wire_a_word(self):
        # a weight and a select together, two weights, a two-code step with one wire, and
        # two selects; a select alone with the code held passes
        columns = {"unwrapped_code": [15, 16, 16, 16, 18, 18, 17], "weight_changes": [0, 1, 0, 2, 1, 0, 0],
                   "select_changes": [0, 1, 1, 0, 0, 2, 0]}
        self.assertEqual(logic_loop.step_violations(columns), [1, 3, 4, 5])
        columns["select_changes"][1] = 0
        self.assertEqual(logic_loop.step_violations(columns), [3, 4, 5])

    def test_code_step_across_a_reset_is_left_out(self):
        columns = {"unwrapped_code": [52, 52, 0, 0, 1], "weight_changes": [0, 0, 0, 0, 1],
                   "select_changes": [0] * 5}
        self.assertEqual(logic_loop.step_violations(columns), [2])
        self.assertEqual(logic_loop.step_violations(columns, [{"word": 2, "wires": 13}]), [])
        self.assertEqual(logic_loop.step_violations(columns, [{"word": 3, "wires": 13}]), [2])


class WordCheck(unittest.TestCase):
    def setUp(self):
        self.far = slice_model.FarEnd("frames", seed="seed-granite", start_slot=30)
        first = 30 + 12 * 7
        bits = self.far.reference_bits(np.arange(first, first + 24 * 50))
        self.first = first
        self.words = [slice_model.pack(bits[24 * k:24 * k + 24]) for k in range(50)]

    def test_clean_words(self):
        found = logic_loop.check_words(self.words, self.far.reference_bits, self.first + 10,
                                         frame_start=30)
        self.assertEqual((found["errors"], found["bits"], found["first_slot"]), (0, 1200, self.first))
        self.assertTrue(found["frame_aligned"])

    def test_one_flipped_bit_is_one_error(self):
        words = list(self.words)
        words[45] ^= 1 << 13
        found = logic_loop.check_words(words, self.far.reference_bits, self.first + 10)
        self.assertEqual(found["errors"], 1)
        self.assertEqual(found["error_words"], [45])

    def test_locked_word_errors_by_word(self):
        # Frame lock over words 0 to 3 and 10 to 49; two bits wrong in word 2, one in
        # word 12 and one in word 7, which has no frame lock
        words = list(self.words)
        words[2] ^= 0b101 << 4
        words[7] ^= 1
        words[12] ^= 1 << 20
        statuses = [logic_loop.STATUS_FRAME if word < 4 or word >= 10 else 0 for word in range(50)]
        run = {"columns": {"word": words, "status": statuses, "beats": [3 * word + 1 for word in range(50)]},
               "beats": {"first_slot": [self.first + 8 * beat - 8 for beat in range(151)]}}
        self.assertEqual(logic_loop.locked_word_errors(run, self.far), {2: 2, 12: 1})
        run["columns"]["status"] = [0] * 50
        self.assertEqual(logic_loop.locked_word_errors(run, self.far), {})

    def test_wrong_frame_offset_is_seen(self):
        far = slice_model.FarEnd("frames", seed="seed-granite", start_slot=30)
        bits = far.reference_bits(np.arange(self.first + 5, self.first + 5 + 24 * 50))
        words = [slice_model.pack(bits[24 * k:24 * k + 24]) for k in range(50)]
        found = logic_loop.check_words(words, far.reference_bits, self.first + 20, frame_start=30)
        self.assertEqual(found["errors"], 0)
        self.assertFalse(found["frame_aligned"])

    def test_word_bits_oldest_first(self):
        self.assertEqual(list(logic_loop.word_bits([0b101])[:4]), [1, 0, 1, 0])

    def test_locked_segments(self):
        statuses = [0] * 5 + [4] * 50 + [0] + [4] * 10 + [4 | 2] * 45
        self.assertEqual(logic_loop.locked_segments(statuses), [(5, 55), (56, 111)])
        self.assertEqual(logic_loop.locked_segments([4] * 7 + [0] + [4] * 8), [(8, 16)])

    def test_no_words_raises(self):
        with self.assertRaises(logic_loop.HarnessError):
            logic_loop.check_words([], self.far.reference_bits, 100)


class Specs(unittest.TestCase):
    def test_idle_covers_the_trim(self):
        # ten trials of 256 decisions at 12 a word, each with a word discarded
        self.assertGreaterEqual(logic_loop.idle_words(), 10 * (22 + 1))
        spec = logic_loop.bring_up_spec(300)
        self.assertEqual(spec["far_end"]["start_slot"], logic_loop.idle_words() * 24)
        self.assertEqual(spec["far_end"]["ppm"], 300)

    def test_unknown_setting_raises(self):
        with self.assertRaises(logic_loop.HarnessError):
            logic_loop.bring_up_spec(0, colour="blue")

    def test_offset_cal_needs_every_sampler(self):
        with self.assertRaises(logic_loop.HarnessError):
            logic_loop.offset_cal_spec({"d0": [0.0] * 64}, 1e-3, "seed-granite")
        for count in (63, 128, 193):
            thresholds = {name: [0.0] * count for name in slice_model.SAMPLERS}
            with self.subTest(count=count), self.assertRaises(logic_loop.HarnessError):
                logic_loop.offset_cal_spec(thresholds, 1e-3, "seed-granite")

    def test_offset_cal_takes_the_coarse_lines(self):
        thresholds = {name: [0.001 * value for value in range(192)] for name in slice_model.SAMPLERS}
        spec = logic_loop.offset_cal_spec(thresholds, 1e-3, "seed-granite")
        self.assertEqual(len(spec["slice"]["thresholds_v"]["e270"]), 192)
        self.assertAlmostEqual(spec["slice"]["thresholds_v"]["d0"][150], 0.15)

    def test_offset_cal_needs_one_distinct_name_a_trim(self):
        thresholds = {name: [0.0] * 64 for name in slice_model.SAMPLERS}
        for names in (["amber"], ["amber", "amber"], ["amber", "basalt", "cedar"]):
            with self.assertRaises(logic_loop.HarnessError):
                logic_loop.offset_cal([thresholds, thresholds], 1e-3, "unused", names=names)

    def test_frame_bits(self):
        self.assertEqual(framing.FRAME_BITS * 2, logic_loop.WORD_BITS)


class Tracking(unittest.TestCase):
    CDR, FRAME = logic_loop.STATUS_CDR, logic_loop.STATUS_FRAME

    def test_lock_drops_counted_after_the_start(self):
        c, f = self.CDR, self.FRAME
        statuses = [0, c, c | f, c | f, f, c | f, c | f, 0, c | f]
        self.assertEqual(logic_loop.lock_drops(statuses, 2), 2)
        self.assertEqual(logic_loop.lock_drops(statuses, 5), 1)
        self.assertEqual(logic_loop.lock_drops(statuses, 8), 0)
        self.assertEqual(logic_loop.lock_drops([c | f] * 5, 0), 0)

    def fake(self, frame_lock=3, words=8, errors=None):
        c, f = self.CDR, self.FRAME
        statuses = [0, 0, c] + [c | f] * (words - 3)
        statuses[5] = f
        errors = errors if errors is not None else [[-0.01 * k, 0.02 * k] for k in range(words)]
        run = {"columns": {"phase_error": errors, "unwrapped_code": list(range(words))}}
        return {"run": run, "frame_lock_word": frame_lock, "trim_word": 1,
                "statuses": statuses, "word_errors": 0, "word_bits": 0}

    def track(self, found, words, require_lock=True):
        original = logic_loop.bring_up
        logic_loop.bring_up = lambda *args, **kwargs: found
        try:
            return logic_loop.track({}, "unused", 300, words, require_lock=require_lock)
        finally:
            logic_loop.bring_up = original

    def test_errors_drops_and_words_from_frame_lock(self):
        found = self.track(self.fake(), 5)
        self.assertEqual(found["errors"].shape, (5, 2))
        self.assertAlmostEqual(found["errors"][0, 0], -0.03)
        self.assertAlmostEqual(found["errors"][-1, 1], 0.14)
        self.assertEqual(found["lock_drops"], 1)
        self.assertEqual(found["lock_words"], 5)
        self.assertEqual(list(found["codes"]), [3, 4, 5, 6, 7])

    def test_a_short_or_garbled_record_fails(self):
        with self.assertRaises(logic_loop.HarnessError):
            self.track(self.fake(), 6)
        with self.assertRaises(logic_loop.HarnessError):
            self.track(self.fake(errors=[0.01] * 8), 5)
        with self.assertRaises(logic_loop.HarnessError):
            self.track(self.fake(frame_lock=None), 5)

    def test_no_frame_lock_counts_no_words(self):
        found = self.track(self.fake(frame_lock=None), 5, require_lock=False)
        self.assertEqual(found["errors"].shape, (7, 2))
        self.assertEqual((found["lock_drops"], found["lock_words"]), (0, 0))


if __name__ == "__main__":
    unittest.main()


class FrequencyStep(unittest.TestCase):
    """A far end that steps from -300 to +300 ppm at slot 1000."""

    def far_end(self):
        far = slice_model.FarEnd("frames", ppm=-300)
        far.step_ppm(300, 1000)
        return far

    def test_launch_times_are_continuous_with_the_new_ui(self):
        far = self.far_end()
        slow, fast = framing.UI / (1 - 300e-6), framing.UI / (1 + 300e-6)
        times = far.launch_times([998, 999, 1000, 1001, 1002])
        self.assertAlmostEqual(times[0], 998 * slow, delta=1e-18)
        self.assertAlmostEqual(times[2], 1000 * slow, delta=1e-18)
        np.testing.assert_allclose(np.diff(times), [slow, slow, fast, fast], rtol=1e-9)

    def test_slot_position_inverts_the_launch_times(self):
        far = self.far_end()
        slots = np.array([0.0, 500.25, 999.5, 1000.0, 1000.75, 5000.5])
        np.testing.assert_allclose(far.slot_position(far.launch_times(slots)), slots, atol=1e-9)
        self.assertEqual(far.ui_at(999), framing.UI / (1 - 300e-6))
        self.assertEqual(far.ui_at(1000), framing.UI / (1 + 300e-6))
        self.assertEqual(far.ui_at(-3), framing.UI / (1 - 300e-6))

    def test_without_a_step_nothing_moves(self):
        far = slice_model.FarEnd("frames", ppm=300)
        slots = np.arange(0, 3000, 7)
        np.testing.assert_array_equal(far.launch_times(slots), slots * far.ui_far)
        np.testing.assert_array_equal(far.slot_position(slots * far.ui_far), slots * far.ui_far / far.ui_far)

    def test_bad_steps_raise(self):
        far = self.far_end()
        with self.assertRaises(slice_model.ModelError):
            far.step_ppm(0, 900)
        with self.assertRaises(slice_model.ModelError):
            far.step_ppm(float("nan"), 2000)
        with self.assertRaises(slice_model.ModelError):
            far.step_ppm(2e4, 2000)

    def test_phase_error_before_the_first_slot(self):
        # The first periods of a run sample ahead of slot 0, with or without a step
        parameters = logic_loop.stand_in_parameters(None, 0.0)
        thresholds = {name: [0.0] * 64 for name in slice_model.SAMPLERS}
        for far in (slice_model.FarEnd("frames", ppm=300), self.far_end()):
            model = slice_model.Slice(parameters, far, thresholds_v=thresholds, jitter_s=0)
            errors = np.diff([model.edge_error(period, 0) for period in range(1, 4)])
            np.testing.assert_allclose(errors, 2 * 300e-6 * (1 if far.ppm > 0 else -1), atol=1e-6)

    def test_the_drift_changes_sign_at_the_step(self):
        # At a fixed code the data moves 24 * ppm * 1e-6 UI a word against the clock
        parameters = logic_loop.stand_in_parameters(None, 0.0)
        thresholds = {name: [0.0] * 64 for name in slice_model.SAMPLERS}
        model = slice_model.Slice(parameters, self.far_end(), thresholds_v=thresholds, jitter_s=0)
        model._median_crossing = -framing.UI / 2
        before = np.diff([model.edge_error(12 * word, 20) for word in range(10, 15)])
        after = np.diff([model.edge_error(12 * word, 20) for word in range(100, 105)])
        np.testing.assert_allclose(before, -0.0072, atol=1e-5)
        np.testing.assert_allclose(after, 0.0072, atol=1e-5)

    def test_unlaunched_slot_follows_the_last_decision(self):
        parameters = logic_loop.stand_in_parameters(None, 0.0)
        thresholds = {name: [0.0] * 64 for name in slice_model.SAMPLERS}
        model = slice_model.Slice(parameters, slice_model.FarEnd("idle"), thresholds_v=thresholds, jitter_s=0)
        with self.assertRaises(slice_model.ModelError):
            model.unlaunched_slot()
        model.sample_beat(400, 0, {name: 32 for name in slice_model.SAMPLERS}, False)
        slot = model.unlaunched_slot()
        self.assertGreater(model.far_end.launch_times([slot])[0], model.last_instant)
        self.assertLessEqual(model.far_end.launch_times([slot - 1])[0], model.last_instant)
