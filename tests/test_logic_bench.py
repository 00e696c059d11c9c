import unittest
from unittest import mock

from benches import logic
from benches.lib import logic_loop as loop

TRIM, CDR, FRAME, FAIL = loop.STATUS_TRIM, loop.STATUS_CDR, loop.STATUS_FRAME, loop.STATUS_FAIL


def failed_found(stage, not_idle=0, convergence=0, violations=()):
    statuses = [0] * 10 + [FAIL] * 5
    return {"stage": loop.STAGES["failed"], "failed_stage": stage, "final_status": FAIL,
            "frame_lock_word": None, "step_violations": list(violations), "not_idle": not_idle,
            "convergence": convergence, "statuses": statuses, "trim_word": None, "cdr_lock_word": None,
            "fail_word": 10, "line_errors": 0, "frame_aligned": True, "prbs_errors": 0,
            "run": {"columns": {"weight_changes": [0], "select_changes": [0]}}}


class StatusCounts(unittest.TestCase):

    def test_falls_and_rises(self):
        statuses = [0, CDR, CDR | FRAME, CDR, 0, CDR, CDR | FRAME, 0]
        self.assertEqual(logic.falls(statuses, CDR), 2)
        self.assertEqual(logic.falls(statuses, FRAME), 2)
        self.assertEqual(logic.rises(statuses, CDR), 2)
        # a bit set from the first word counts as one rise
        self.assertEqual(logic.rises([CDR, 0, CDR], CDR), 2)
        self.assertEqual(logic.falls([CDR, CDR], CDR), 0)

    def test_first_without(self):
        statuses = [CDR] * 5 + [0] + [CDR] * 3 + [0]
        self.assertEqual(logic.first_without(statuses, CDR, 0), 5)
        self.assertEqual(logic.first_without(statuses, CDR, 6), 9)
        self.assertIsNone(logic.first_without([CDR] * 4, CDR, 0))


class Verdicts(unittest.TestCase):

    def test_failed_in_names_the_stage(self):
        self.assertTrue(logic.failed_in(failed_found(1), loop.STAGES["trim"]))
        self.assertFalse(logic.failed_in(failed_found(2), loop.STAGES["trim"]))
        self.assertFalse(logic.failed_in(failed_found(1, violations=[40]), loop.STAGES["trim"]))
        found = failed_found(1)
        found["frame_lock_word"] = 12
        self.assertFalse(logic.failed_in(found, loop.STAGES["trim"]))

    def test_trim_failures_need_their_own_flag(self):
        cases = [(logic.not_idle_case, failed_found(1, not_idle=1), True),
                 (logic.not_idle_case, failed_found(1, convergence=1), False),
                 (logic.not_idle_case, failed_found(1, not_idle=1, convergence=1), False),
                 (logic.beyond_range_case, failed_found(1, convergence=1), True),
                 (logic.beyond_range_case, failed_found(1, not_idle=1), False),
                 (logic.beyond_range_case, failed_found(2, convergence=1), False)]
        parameters = {"trim": {"range_mv": 34.0}}
        for index, (case, found, verdict) in enumerate(cases):
            with self.subTest(case=index), mock.patch.object(logic, "run", return_value=found):
                self.assertEqual(case(parameters, None)[0], verdict)

    def test_coarse_line_case_needs_each_line_on_its_side_and_a_clean_lock(self):
        parameters = {"trim": {"range_mv": 50.0, "fine_range_mv": 30.0}}
        right = {"d0": 32, "e90": 0x40 | 45, "d180": 0x80 | 20, "e270": 33}
        swapped = dict(right, e90=0x80 | 45, d180=0x40 | 20)
        none = dict(right, e90=63, d180=0)
        for trims, registers, clean, verdict in ((right, right, True, True), (swapped, swapped, True, False),
                                                 (none, none, True, False), (right, none, True, False),
                                                 (right, right, False, False)):
            found = {"trims": trims, "trim_registers": registers}
            with self.subTest(trims=trims, registers=registers, clean=clean), \
                    mock.patch.object(logic, "run", return_value=found), \
                    mock.patch.object(logic, "clean_lock", return_value=clean):
                passed, figures = logic.coarse_line_case(parameters, None)
                self.assertEqual(passed, verdict)
                self.assertAlmostEqual(figures["coarse_line_offset_mv"], 40.0)

    def test_edge_late_must_time_out_in_cdr_lock(self):
        found = failed_found(2)
        found["trim_word"] = 255
        with mock.patch.object(logic, "run", return_value=found):
            passed, figures = logic.edge_late_case({}, None)
        self.assertTrue(passed)
        self.assertEqual(figures["edge_late_outcome"], 0)
        found = failed_found(3)
        found["trim_word"] = 255
        with mock.patch.object(logic, "run", return_value=found):
            self.assertFalse(logic.edge_late_case({}, None)[0])
        # a clean lock is no longer a pass
        clean = failed_found(0)
        clean.update(stage=loop.STAGES["running"], frame_lock_word=700, final_status=TRIM | CDR | FRAME,
                     trim_word=255, cdr_lock_word=690)
        with mock.patch.object(logic, "run", return_value=clean):
            passed, figures = logic.edge_late_case({}, None)
        self.assertFalse(passed)
        self.assertEqual(figures["edge_late_outcome"], 3)

    def loss_found(self, drop_after, relock_first_word):
        stopped = 400
        statuses = [TRIM | CDR | FRAME] * 3000
        for word in range(stopped + drop_after, relock_first_word):
            statuses[word] = TRIM
        return {"statuses": statuses, "events": [{"fired": stopped}], "stage": loop.STAGES["running"],
                "step_violations": [],
                "segments": [{"first_word": 100, "errors": 3, "frame_aligned": True, "bits": 7200},
                             {"first_word": relock_first_word, "errors": 0, "frame_aligned": True,
                              "bits": logic.CHECK_WORDS * loop.WORD_BITS}],
                "run": {"columns": {"weight_changes": [0], "select_changes": [0]}}}

    def test_real_loss_drops_within_a_few_windows(self):
        back = 400 + logic.LOSS_IDLE_WORDS
        with mock.patch.object(logic, "run", return_value=self.loss_found(171, back + 160)):
            passed, figures = logic.lock_loss_case({}, None)
        self.assertTrue(passed)
        self.assertEqual((figures["lock_loss_drop_words"], figures["lock_loss_relock_words"]), (171, 160))
        late = (logic.DROP_WINDOWS + 1) * logic.WINDOW_WORDS + 1
        with mock.patch.object(logic, "run", return_value=self.loss_found(late, back + 160)):
            self.assertFalse(logic.lock_loss_case({}, None)[0])
        # frames back before the data came back cannot be the recovery
        with mock.patch.object(logic, "run", return_value=self.loss_found(171, back - 10)):
            self.assertFalse(logic.lock_loss_case({}, None)[0])

    def test_flickering_lock_needs_returns_and_the_link_timeout(self):
        def found(stage, locks, fail_word):
            record = failed_found(stage)
            statuses = [TRIM] * 300
            for index in range(locks):
                statuses += [TRIM | CDR] * 100 + [TRIM] * 100
            statuses += [TRIM | FAIL] * 5
            record.update(statuses=statuses, trim_word=255, fail_word=fail_word)
            return record

        for stage, locks, fail_word, verdict in ((3, 5, 255 + 4001, True), (2, 2, 255 + 4000, True),
                                                 (3, 1, 255 + 4001, False), (3, 5, 255 + 4010, False),
                                                 (1, 5, 255 + 4001, False)):
            with self.subTest(stage=stage, locks=locks, fail_word=fail_word), \
                    mock.patch.object(logic, "run", return_value=found(stage, locks, fail_word)):
                self.assertEqual(logic.flickering_lock_case({}, None)[0], verdict)


if __name__ == "__main__":
    unittest.main()


class StepVerdicts(unittest.TestCase):
    BOTH = CDR | FRAME

    def statuses(self):
        # Frame lock from word 2, lost at word 10 with CDR lock cleared at 11, back at 20
        return [CDR] * 2 + [self.BOTH] * 8 + [CDR] + [0] * 5 + [CDR] * 4 + [self.BOTH] * 5

    def test_losses_and_rises(self):
        statuses = self.statuses()
        self.assertEqual(logic.frame_losses_at(statuses), [10])
        self.assertEqual(logic.frame_losses_at(statuses, 11), [])
        self.assertEqual(logic.frame_rises_at(statuses), [2, 20])
        self.assertEqual(logic.frame_rises_at([FRAME, 0, FRAME]), [0, 2])

    def test_clean_loss(self):
        verdicts = logic.step_verdicts(self.statuses(), {6: 2, 9: 12})
        self.assertTrue(verdicts["cleared"])
        self.assertTrue(verdicts["rises_under_cdr"])
        self.assertEqual(verdicts["errored"], [6, 9])
        self.assertEqual(verdicts["outside"], [])

    def test_errors_before_the_window_and_after_the_loss(self):
        # Word 5 lies five words before the loss; word 12 holds no lock bit and does not count
        verdicts = logic.step_verdicts(self.statuses(), {5: 1, 12: 3, 21: 1})
        self.assertEqual(verdicts["errored"], [5, 21])
        self.assertEqual(verdicts["outside"], [5, 21])

    def test_cdr_lock_held_through_a_loss(self):
        # CDR lock in the word of the loss and the next
        statuses = self.statuses()
        statuses[11] = CDR
        self.assertFalse(logic.step_verdicts(statuses, {})["cleared"])
        statuses[10] = 0
        self.assertTrue(logic.step_verdicts(statuses, {})["cleared"])

    def test_frame_lock_rising_without_cdr_lock(self):
        statuses = self.statuses()
        statuses[20] = FRAME
        self.assertFalse(logic.step_verdicts(statuses, {})["rises_under_cdr"])
