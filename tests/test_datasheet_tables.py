import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import datasheet_tables  # noqa: E402

# One corner's model figures whose sides add up: half width 0.25, centre -0.01
MODEL = {"eye_width_ui": 0.5, "lock_from_centre_ui": -0.01, "wander_low_ui": -0.07,
         "wander_high_ui": 0.06, "data_edge_early_ps": -2.5, "data_edge_late_ps": 1.25,
         "left_margin_ui": 0.13, "right_margin_ui": 0.18, "timing_margin_ui": 0.26}


def write_log(spec, bench, corner, values):
    folder = Path(spec) / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


class Budget(unittest.TestCase):

    def test_sides_add_to_the_bench_margins(self):
        parts = datasheet_tables.budget_parts(MODEL)
        # left: 0.25 - 0.01 - 0.07 - 0.04; right: 0.25 + 0.01 - 0.06 - 0.02
        self.assertAlmostEqual(parts["left"], 0.13, places=6)
        self.assertAlmostEqual(parts["right"], 0.18, places=6)
        self.assertAlmostEqual(parts["early"], -0.04, places=6)

    def test_late_side_binding_is_named(self):
        late = dict(MODEL, wander_low_ui=0.0, wander_high_ui=0.13, left_margin_ui=0.20,
                    right_margin_ui=0.11, timing_margin_ui=0.22)
        with tempfile.TemporaryDirectory() as folder:
            for corner in datasheet_tables.CORNERS:
                write_log(folder, "model", corner, dict(MODEL, timing_margin_ui=0.3) if corner != "ss_cold"
                          else late)
            # the least margin picks ss_cold, so the other corners are never added up
            text = datasheet_tables.budget_table(folder)
        self.assertIn("The late side binds at ss_cold", text)
        self.assertIn("0.2200 UI", text)

    def test_sides_that_do_not_add_up_fail(self):
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.budget_parts(dict(MODEL, left_margin_ui=0.15))
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.budget_parts(dict(MODEL, timing_margin_ui=0.13))

    def test_doubled_routes_stand_beside_scale_one(self):
        wide = dict(MODEL, eye_width_ui=0.42, left_margin_ui=0.09, right_margin_ui=0.14, timing_margin_ui=0.18)
        with tempfile.TemporaryDirectory() as folder:
            for corner in datasheet_tables.CORNERS:
                write_log(folder, "model", corner, dict(MODEL, timing_margin_ui=0.3) if corner != "ss_hot" else MODEL)
            text = datasheet_tables.budget_table(folder, ("ss_hot", wide, "run W"))
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.budget_table(folder, ("tt", wide, "run W"))
        # scale 1: early side 0.13, late 0.18; doubled: 0.09 and 0.14, early binds, 0.18 UI
        self.assertIn("Early, every route doubled", text)
        self.assertIn("Side's margin\n     - 0.1300\n     - 0.1800\n     - 0.0900\n     - 0.1400", text)
        self.assertIn("With every route doubled (run W) the early side binds and the margin is 0.1800 UI", text)

    def test_a_log_of_another_wire_setting_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder) / "model.log"
            figures = "".join(f"{key} = {value}\n" for key, value in MODEL.items())
            log.write_text("wire_scale = 2\nwire_scale_pi = 1\nwire_scale_clk = 1\n" + figures)
            self.assertEqual(datasheet_tables.doubled_figures(log)["left_margin_ui"], 0.13)
            log.write_text("wire_scale = 1\nwire_scale_pi = 2\nwire_scale_clk = 1\n" + figures)
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.doubled_figures(log)
            log.write_text("wire_scale = 2\nwire_scale_pi = 1\nwire_scale_clk = 1\n")
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.doubled_figures(log)

    def test_missing_corner_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            write_log(folder, "model", "tt", MODEL)
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.budget_table(folder)


class Power(unittest.TestCase):

    def spec(self, folder, slice_uw=500.0, lane_pj=0.25):
        for corner in datasheet_tables.CORNERS:
            write_log(folder, "pi", corner, {"slice_power_uw": slice_uw, "clkbuf_power_uw": 75.0})
            write_log(folder, "lane", corner, {"energy_pj_per_bit": lane_pj})

    def test_rest_is_the_lane_less_the_clock_path(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder)
            text = datasheet_tables.power_table(folder)
        # 0.25 pJ/bit at 16 Gb/s is 4.00 mW; 2.00 and 0.30 mW of it are the clock path
        rows = text.split("   * - ")
        self.assertIn("Four interpolator slices\n     - 2.00", text)
        self.assertTrue(any(row.startswith("Termination, buffer, samplers and demux\n     - 1.70")
                            for row in rows))
        self.assertIn("Lane\n     - 4.00", text)

    def test_clock_path_above_the_lane_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder, slice_uw=1000.0)
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.power_table(folder)

    def test_missing_figure_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.spec(folder)
            write_log(folder, "pi", "ss_hot", {"slice_power_uw": 400.0})
            with self.assertRaises(datasheet_tables.DatasheetError):
                datasheet_tables.power_table(folder)


class Rows(unittest.TestCase):

    def test_limits_read_both_bounds_and_stretch(self):
        self.assertEqual(datasheet_tables.limit_text({"name": "a", "min": 7.9, "max": 8.1, "unit": "dB"}),
                         "at least 7.9 dB, at most 8.1 dB")
        self.assertEqual(datasheet_tables.limit_text({"name": "b", "max": 0.6, "unit": "pJ/bit",
                                                      "stretch": True}), "at most 0.6 pJ/bit (stretch)")
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.limit_text({"name": "c", "unit": "ps"})

    def test_verdicts_take_stretch_rows_from_the_notes(self):
        report = {"checks": {"spec": {"items": [{"name": "energy", "status": "pass", "text": "0.23"},
                                                {"name": "flow_setup", "status": "fail", "text": "none"}],
                                      "notes": ["stretch row energy_stretch, met: 0.234 pJ/bit"]}}}
        judged = datasheet_tables.verdicts(report)
        self.assertEqual(judged["energy_stretch"][0], "pass")
        self.assertEqual(judged["flow_setup"][0], "fail")
        self.assertEqual(datasheet_tables.verdict_text("fail", "flow_setup", {"rx:spec:flow_setup"}, False),
                         "not met, on the pending list")
        self.assertEqual(datasheet_tables.verdict_text("fail", "energy", set(), False), "not met")

    def test_report_without_spec_check_fails(self):
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.verdicts(json.loads('{"checks": {}}'))


class Markers(unittest.TestCase):

    def test_only_this_scripts_blocks_are_replaced(self):
        text = (".. generated: power\nold\n.. end generated\n\n"
                ".. generated: wires\nkept\n.. end generated\n")
        out = datasheet_tables.replaced(text, {"power": "new"})
        self.assertIn(".. generated: power\n\nnew\n\n.. end generated", out)
        self.assertIn("kept", out)
        self.assertNotIn("old", out)

    def test_marker_without_table_fails(self):
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.replaced(".. generated: power\n.. end generated\n", {})
        with self.assertRaises(datasheet_tables.DatasheetError):
            datasheet_tables.replaced(".. generated: power\nno end\n", {"power": "new"})


if __name__ == "__main__":
    unittest.main()
