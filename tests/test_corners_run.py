import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import corners_run  # noqa: E402


class Figures(unittest.TestCase):
    def test_reads_the_named_figures(self):
        log = "corner = x\nsetup_slack_ps = 23.13\nhold_slack_ps = -4.5\nsetup_slack_phase0_ps = 1\n"
        self.assertEqual(corners_run.read_figures(log, ["setup_slack_ps", "hold_slack_ps"]),
                         {"setup_slack_ps": 23.13, "hold_slack_ps": -4.5})

    def test_a_missing_figure_fails(self):
        with self.assertRaises(corners_run.StudyError):
            corners_run.read_figures("setup_slack_ps = 23.13\n", ["setup_slack_ps", "hold_slack_ps"])

    def test_a_garbled_figure_is_not_read(self):
        with self.assertRaises(corners_run.StudyError):
            corners_run.read_figures("hold_slack_ps = about 20\nsetup_slack_ps = 1\n", ["setup_slack_ps", "hold_slack_ps"])


class Tables(unittest.TestCase):
    def test_rows_follow_the_crossings_and_a_failed_run_says_so(self):
        results = {("x_b", "pi"): {"figures": {"step_max_ps": 2.5, "inl_deg": 7.1, "duty_min": 0.475, "duty_max": 0.52}},
                   ("x_a", "pi"): {"figures": {"step_max_ps": 3.25, "inl_deg": 9.0, "duty_min": 0.49, "duty_max": 0.51}},
                   ("x_a", "retiming"): {"error": "exit 1"}}
        text = corners_run.tables(results, ["x_a", "x_b"])
        pi = text[text.index("pi:"):text.index("sampler:")]
        self.assertLess(pi.index("x_a       3.250 ps"), pi.index("x_b       2.500 ps"))
        self.assertIn("47.5 to 52.0%", pi)
        self.assertIn("no figure (exit 1)", text[text.index("retiming:"):])
        self.assertIn("no figure (not run)", text[text.index("sampler:"):text.index("retiming:")])


if __name__ == "__main__":
    unittest.main()
