import argparse
import io
import sys
import tempfile
import unittest
import subprocess
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import wires_run  # noqa: E402
import wires_table  # noqa: E402
from benches.lib import spice  # noqa: E402


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def rows_of(text):
    """Cells of each list-table row, keyed by the row's first cell."""
    rows, current = {}, None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[len("   * - "):]]
            rows[current[0]] = current
        elif line.startswith("     - ") and current is not None:
            current.append(line[len("     - "):])
    return rows


def row(text, bench, name):
    return next(cells for label, cells in rows_of(text).items() if label.endswith(f"({bench} {name})"))


class WireScales(unittest.TestCase):

    def setUp(self):
        self.saved = dict(spice.WIRE_SCALES)

    def tearDown(self):
        spice.WIRE_SCALES.update(self.saved)

    def test_default_line_is_the_signoff_line(self):
        self.assertEqual(spice.wire_params(),
                         ".param wire_scale=1.0 wire_scale_pi=1.0 wire_scale_clk=1.0\n")

    def test_parsed_scales_reach_every_later_deck_and_are_printed(self):
        parser = argparse.ArgumentParser()
        spice.add_wire_options(parser)
        args = parser.parse_args(["--wire-scale-pi", "2", "--wire-scale-clk", "0.5"])
        output = io.StringIO()
        with redirect_stdout(output):
            spice.set_wire_scales(args)
        self.assertEqual(output.getvalue().splitlines(),
                         ["wire_scale = 1", "wire_scale_pi = 2", "wire_scale_clk = 0.5"])
        self.assertEqual(spice.wire_params(),
                         ".param wire_scale=1.0 wire_scale_pi=2.0 wire_scale_clk=0.5\n")
        self.assertIn("wire_scale=3.0 ", spice.wire_params(wire_scale=3))

    def test_bad_scales_fail(self):
        parser = argparse.ArgumentParser()
        spice.add_wire_options(parser)
        for bad in (["--wire-scale", "0"], ["--wire-scale", "-2"], ["--wire-scale-pi", "two"],
                    ["--wire-scale-clk", "nan"], ["--wire-scale", "inf"], ["--wire-scale", ""]):
            with self.subTest(bad=bad), redirect_stderr(io.StringIO()):
                with self.assertRaises(SystemExit):
                    parser.parse_args(bad)
        with self.assertRaises(argparse.ArgumentTypeError):
            spice.wire_params(wire_scale_clk=0)

    def test_every_margin_bench_refuses_a_bad_scale_before_it_runs(self):
        root = Path(__file__).resolve().parents[1]
        for bench in ("lane", "pi", "sampler", "retiming", "model", "eye"):
            with self.subTest(bench=bench):
                result = subprocess.run([sys.executable, str(root / "benches" / f"{bench}.py"),
                                         "--wire-scale-clk", "0", "--run-folder", "/nonexistent"],
                                        capture_output=True, text=True, timeout=120)
                self.assertEqual(result.returncode, 2)
                self.assertIn("--wire-scale-clk", result.stderr)


class Runner(unittest.TestCase):

    def test_queue_starts_with_the_longest_and_holds_every_run(self):
        runs = wires_run.queue()
        self.assertEqual(len(runs), 3 * 2 * 6)
        self.assertEqual([run[3] for run in runs[:6]], ["model"] * 6)
        self.assertEqual([run[3] for run in runs[-6:]], ["eye"] * 6)
        self.assertEqual(runs[0][2], "ss_hot")
        self.assertEqual(len({(run[0], run[2], run[3]) for run in runs}), 36)
        scales = {run[0]: run[1] for run in runs}
        self.assertEqual(scales, {"wire_scale_2": [2, 1, 1], "wire_scale_pi_2": [1, 2, 1],
                                  "wire_scale_clk_2": [1, 1, 2]})

    def test_pick_takes_the_first_run_that_fits(self):
        pending = [("a", None, "tt", "model", 2), ("b", None, "tt", "pi", 1)]
        self.assertEqual(wires_run.pick(pending, 2), 0)
        self.assertEqual(wires_run.pick(pending, 1), 1)
        self.assertIsNone(wires_run.pick(pending, 0))

    def test_command_passes_the_scales_and_folder(self):
        argv = wires_run.command("pi", "ss_hot", [1, 1, 2], Path("/tmp/x"), python="py")
        self.assertEqual(argv[2:], ["--corner", "ss_hot", "--wire-scale", "1", "--wire-scale-pi",
                                    "1", "--wire-scale-clk", "2", "--run-folder", "/tmp/x"])

    def test_a_failed_run_is_kept_and_reported(self):
        runs = [("wire_scale_2", [2, 1, 1], "tt", "pi", 1), ("wire_scale_2", [2, 1, 1], "tt", "eye", 2)]
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(io.StringIO()):
            fake = Path(folder) / "fake"
            fake.write_text("#!/bin/sh\necho \"step_max_ps = 1.5\"\ncase \"$1\" in *eye.py) exit 3;; esac\n")
            fake.chmod(0o755)
            finished, failed = wires_run.study(Path(folder) / "runs", 2, runs, python=str(fake),
                                               poll_s=0.01)
            self.assertEqual(len(finished), 2)
            self.assertEqual([(run[3], record["code"]) for run, record in failed], [("eye", 3)])
            self.assertEqual((Path(folder) / "runs" / "wire_scale_2" / "tt" / "eye" / "exit_code")
                             .read_text(), "3\n")
            self.assertIn("step_max_ps = 1.5", (Path(folder) / "runs" / "wire_scale_2" / "tt" / "pi"
                                                / "command.log").read_text())
            self.assertTrue((Path(folder) / "runs" / "commit").read_text().strip())

    def test_only_picks_named_runs_and_refuses_others(self):
        runs = wires_run.queue()
        picked = wires_run.selected(runs, ["wire_scale_clk_2/ss_hot/lane", "wire_scale_2/tt/model"])
        self.assertEqual([(run[0], run[2], run[3]) for run in picked],
                         [("wire_scale_2", "tt", "model"), ("wire_scale_clk_2", "ss_hot", "lane")])
        self.assertEqual(wires_run.selected(runs, None), runs)
        with self.assertRaises(wires_run.StudyError):
            wires_run.selected(runs, ["wire_scale_3/tt/model"])

    def test_a_run_made_again_keeps_the_study_commit(self):
        runs = [("wire_scale_2", [2, 1, 1], "tt", "pi", 1)]
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(io.StringIO()):
            fake = Path(folder) / "fake"
            fake.write_text("#!/bin/sh\nexit 0\n")
            fake.chmod(0o755)
            with self.assertRaises(wires_run.StudyError):
                wires_run.study(Path(folder) / "runs", 2, runs, python=str(fake), again=True)
            write(Path(folder) / "runs" / "commit", "0000000\n")
            wires_run.study(Path(folder) / "runs", 2, runs, python=str(fake), poll_s=0.01, again=True)
            self.assertEqual((Path(folder) / "runs" / "commit").read_text(), "0000000\n")
            self.assertNotEqual((Path(folder) / "runs" / "wire_scale_2" / "tt" / "pi" / "commit")
                                .read_text(), "0000000\n")

    def test_fewer_than_two_processes_fail(self):
        with self.assertRaises(wires_run.StudyError):
            wires_run.study("/nonexistent", 1, [])


class Table(unittest.TestCase):

    def tree(self, root):
        spec, runs = root / "spec", root / "runs"
        write(spec / "pi" / "tt" / "command.log", "step_max_ps = 2.8253\ninl_deg = 9.1982\n")
        write(spec / "lane" / "ss_hot" / "command.log", "eye_height_mv = 120.4\n")
        write(runs / "commit", "c36d5b0\n")
        write(runs / "wire_scale_2" / "tt" / "pi" / "command.log",
              "wire_scale = 2\nstep_max_ps = 4.2731\ninl_deg = 10.8248\n")
        write(runs / "wire_scale_2" / "tt" / "pi" / "exit_code", "0\n")
        write(runs / "wire_scale_pi_2" / "tt" / "pi" / "command.log", "wire_scale_pi = 2\nTraceback\n")
        write(runs / "wire_scale_pi_2" / "tt" / "pi" / "exit_code", "1\n")
        write(runs / "wire_scale_2" / "tt" / "lane" / "command.log",
              "eye_height_mv = 40.2\nenergy_pj_per_bit = 0.7\n")
        write(runs / "wire_scale_2" / "ss_hot" / "lane" / "command.log",
              "eye_height_mv = 40.2\nenergy_pj_per_bit = 0.9\n")
        write(runs / "wire_scale_clk_2" / "tt" / "lane" / "command.log", "energy_pj_per_bit = 0.9\n")
        return spec, runs

    def test_known_figure_failure_stopped_and_not_run(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, runs = self.tree(Path(folder))
            text = wires_table.table(runs, spec, "c36d5b0", "eef96c8")
        cells = row(text, "pi", "step_max_ps")
        # limit, tt: baseline, wire_scale, pi, clk, then ss_hot
        self.assertEqual(cells[1], "4 or less")
        self.assertEqual(cells[2:6], ["2.83", "4.27 (fails)", "stopped", "not run"])
        self.assertEqual(cells[6:10], ["not run"] * 4)
        self.assertEqual(row(text, "pi", "inl_deg")[2:4], ["9.20", "10.82"])
        self.assertIn("commit c36d5b0", text)
        self.assertIn("commit eef96c8", text)
        self.assertIn("pi at tt with wire_scale_pi=2 (exit 1)", text)

    def test_a_figure_of_a_failed_run_is_marked(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, runs = self.tree(Path(folder))
            write(runs / "wire_scale_2" / "ss_hot" / "pi" / "command.log",
                  "step_max_ps = 2.8724\ninl_deg = 15.5\n")
            write(runs / "wire_scale_2" / "ss_hot" / "pi" / "exit_code", "1\n")
            text = wires_table.table(runs, spec, "c36d5b0", "eef96c8")
        self.assertEqual(row(text, "pi", "step_max_ps")[7], "2.87 (run failed)")
        self.assertEqual(row(text, "pi", "inl_deg")[7], "15.50 (fails; run failed)")

    def test_a_run_again_at_another_commit_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, runs = self.tree(Path(folder))
            write(runs / "wire_scale_2" / "tt" / "pi" / "commit", "5c8b4dc\n")
            text = wires_table.table(runs, spec, "c36d5b0", "eef96c8")
        self.assertIn("Study started at commit c36d5b0, with runs also at 5c8b4dc (1 run), each named "
                      "in its run folder.", text)

    def test_a_corner_limit_is_judged_at_its_corners_only(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, runs = self.tree(Path(folder))
            text = wires_table.table(runs, spec, "c36d5b0", "eef96c8")
        height = row(text, "lane", "eye_height_mv")
        self.assertEqual(height[1], "50 or more at ss_hot, ss_cold")
        self.assertEqual(height[3], "40")
        self.assertEqual(height[6:8], ["120", "40 (fails)"])
        energy = row(text, "lane", "energy_pj_per_bit")
        self.assertEqual(energy[1], "0.8 or less at tt; stretch 0.6 or less at tt")
        self.assertEqual(energy[3], "0.700 (misses stretch)")
        self.assertEqual(energy[5], "0.900 (fails)")
        self.assertEqual(energy[7], "0.900")

    def test_limits_read_both_bounds_and_project_rows(self):
        found = wires_table.limits()
        self.assertEqual([r["min"] for r in found[("retiming", "setup_slack_ps")]], [10])
        self.assertEqual(wires_table.judged(found[("model", "timing_margin_ui")], "ss_hot", 0.141), "fails")
        self.assertEqual(wires_table.judged(found[("model", "timing_margin_ui")], "ss_hot", 0.151), "")
        self.assertEqual(wires_table.judged(found[("lane", "errors")], "ss_hot", 1), "fails")
        self.assertEqual(wires_table.judged(found[("lane", "errors")], "tt", 0), "")
        self.assertEqual(wires_table.judged(found[("pi", "step_max_ps")], "tt", float("nan")), "fails")

    def test_limit_text_gives_each_bound_once(self):
        found = wires_table.limits()
        self.assertEqual(wires_table.limit_text(found[("lane", "errors")]), "0")
        self.assertEqual(wires_table.limit_text(found[("lane", "bits")]), "254 or more")
        self.assertEqual(wires_table.limit_text(found[("model", "timing_margin_ui")]), "0.15 or more")
        self.assertEqual(wires_table.limit_text([]), "none")

    def test_design_target_is_marked_apart(self):
        with tempfile.TemporaryDirectory() as folder:
            spec, runs = self.tree(Path(folder))
            write(runs / "wire_scale_2" / "tt" / "model" / "command.log", "data_edge_error_ps = 4.31\n")
            text = wires_table.table(runs, spec, "c36d5b0", "eef96c8")
        cells = row(text, "model", "data_edge_error_ps")
        self.assertEqual(cells[1], "4 or less (design target)")
        self.assertEqual(cells[3], "4.31 (misses target)")

    def test_markers(self):
        body = "table line"
        text = "Note\n\n.. generated: wires\n\nold\n\n.. end generated\n\nAfter\n"
        self.assertEqual(wires_table.replaced(text, body),
                         "Note\n\n.. generated: wires\n\ntable line\n\n.. end generated\n\nAfter\n")
        for bad in ("Note\n.. generated: wires\nold\n", "Note\nold\n.. end generated\n", "Note\n",
                    ".. end generated\n.. generated: wires\n"):
            with self.subTest(bad=bad), self.assertRaises(wires_table.TableError):
                wires_table.replaced(bad, body)

    def test_missing_baseline_or_commit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(wires_table.TableError):
                wires_table.table(Path(folder), Path(folder) / "none", "c36d5b0", "eef96c8")
            with self.assertRaises(wires_table.TableError):
                wires_table.study_commit(Path(folder))
            write(Path(folder) / "x" / "exit_code", "killed\n")
            with self.assertRaises(wires_table.TableError):
                wires_table.exit_code(Path(folder) / "x" / "command.log")


class SamplerClock(unittest.TestCase):

    def clock(self, low, high, vdd=0.7):
        import numpy as np
        time = np.arange(0, 1e-9, 0.25e-12)
        phase = (time % 125e-12) / 125e-12
        shape = np.clip(np.where(phase < 0.5, phase * 8, (1 - phase) * 8), 0, 1)
        return time, vdd * (low + (high - low) * shape)

    def test_swing_and_edges_of_a_clock_short_of_the_rails(self):
        from benches import model
        time, wave = self.clock(0.08, 0.893)
        low, high = model.clock_swing(time, wave, 0.7)
        self.assertAlmostEqual(low, 0.08, places=3)
        self.assertAlmostEqual(high, 0.893, places=3)
        rise, fall = model.edge_times(time, wave, 0.7)
        self.assertAlmostEqual(rise, fall, delta=0.3e-12)
        # 20% to 80% of vdd is 0.6/0.813 of the ramp, which takes an eighth of the period
        self.assertAlmostEqual(rise, 0.6 / 0.813 * 125e-12 / 8, delta=0.3e-12)
        with self.assertRaises(model.CharacterisationError):
            model.edge_times(time, wave, 0.7, 0.1, 0.9)

    def test_a_garbled_clock_fails(self):
        from benches import model
        import numpy as np
        with self.assertRaises(model.CharacterisationError):
            model.clock_swing(np.array([0.0, 1e-12, 2e-12]), np.array([0.0, np.nan, 0.1]), 0.7)


class Settings(unittest.TestCase):
    def test_a_setting_at_a_corner_keeps_every_bench_there(self):
        runs = wires_run.of_settings(wires_run.queue(), ["wire_scale_2/tt", "wire_scale_pi_2/ss_hot"])
        pairs = {(run[0], run[2]) for run in runs}
        self.assertEqual(pairs, {("wire_scale_2", "tt"), ("wire_scale_pi_2", "ss_hot")})
        self.assertEqual(len(runs), 2 * len(wires_run.BENCHES))

    def test_an_unknown_setting_fails(self):
        with self.assertRaises(wires_run.StudyError):
            wires_run.of_settings(wires_run.queue(), ["wire_scale_3/tt"])
        with self.assertRaises(wires_run.StudyError):
            wires_run.of_settings(wires_run.queue(), ["wire_scale_2/ff_cold"])

