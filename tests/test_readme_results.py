import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import readme_results  # noqa: E402


def spec_tree(root):
    (root / "channel" / "tt").mkdir(parents=True)
    (root / "channel" / "tt" / "run.log").write_text("loss_db = 8.0063\n")
    (root / "lane" / "tt").mkdir(parents=True)
    (root / "lane" / "tt" / "command.log").write_text("lane0 run at tt: started\nerrors = 0\nbits = 280\n"
                                                       "eye_height_mv = 261.11\n")
    (root / "lane" / "ss_hot").mkdir(parents=True)
    (root / "lane" / "ss_hot" / "command.log").write_text("Traceback: stopped early\n")


class Tables(unittest.TestCase):

    def test_cells_read_not_run_and_stopped(self):
        with tempfile.TemporaryDirectory() as folder:
            spec_tree(Path(folder))
            generated = readme_results.tables(folder)
        row = next(line for line in generated["lane"].splitlines() if line.startswith("| Eye height"))
        self.assertEqual(row.split(" | ")[2:6], ["261", "stopped", "not run", "not run"])
        self.assertIn("| Payload bits compared | 254 or more | 280 | stopped |", generated["lane"])
        self.assertIn("| 7.9 to 8.1 | 8.006 | channel deck |", generated["channel"])

    def test_logic_table_reads_the_typical_corner_only(self):
        with tempfile.TemporaryDirectory() as folder:
            spec_tree(Path(folder))
            (Path(folder) / "logic" / "tt").mkdir(parents=True)
            (Path(folder) / "logic" / "tt" / "command.log").write_text("failures = 2\ncases = 14\n")
            generated = readme_results.tables(folder)
        self.assertIn("| Logic bench cases failed | 0 | 2 |", generated["logic"])
        self.assertIn("| Logic bench cases run | 8 or more | 14 |", generated["logic"])
        self.assertIn("| Output bits unknown after reset | 0 | not run |", generated["logic"])

    def test_time_table_gives_cpu_minutes_from_cpu_s(self):
        with tempfile.TemporaryDirectory() as folder:
            spec_tree(Path(folder))
            (Path(folder) / "model" / "tt").mkdir(parents=True)
            (Path(folder) / "model" / "tt" / "command.log").write_text("cpu_s = 450\n")
            (Path(folder) / "model" / "ss_hot").mkdir(parents=True)
            (Path(folder) / "model" / "ss_hot" / "command.log").write_text("cpu_s = 90\n")
            generated = readme_results.tables(folder)
        row = next(line for line in generated["time"].splitlines() if line.startswith("| model |"))
        self.assertEqual(row.split(" | ")[1:5], ["7.5", "1.5", "not run", "not run"])
        lane = next(line for line in generated["time"].splitlines() if line.startswith("| lane |"))
        self.assertEqual(lane.split(" | ")[1:3], ["no cpu_s", "no cpu_s"])

    def test_model_rows_read_the_data_to_edge_error_and_the_lock(self):
        with tempfile.TemporaryDirectory() as folder:
            spec_tree(Path(folder))
            (Path(folder) / "model" / "ss_hot").mkdir(parents=True)
            (Path(folder) / "model" / "ss_hot" / "command.log").write_text(
                "data_edge_error_ps = 7.512\nlock_drops = 1\nlock_words = 20000\n"
                "skew_sigma_ps = 2.295\n")
            generated = readme_results.tables(folder)
        rows = {line.split(" | ")[0].lstrip("| "): line.split(" | ")[1:6]
                for line in generated["blocks"].splitlines() if line.startswith("| ")}
        error = next(cells for label, cells in rows.items() if label.startswith("Data to edge error with"))
        self.assertEqual(error, ["4 (design target)", "not run", "7.51", "not run", "not run"])
        drops = next(cells for label, cells in rows.items() if label.startswith("CDR lock drops"))
        self.assertEqual(drops, ["0", "not run", "1", "not run", "not run"])
        words = next(cells for label, cells in rows.items() if label.startswith("Words run after"))
        self.assertEqual(words[2], "20000")
        self.assertNotIn("2.29", generated["blocks"])

    def test_no_row_reads_a_retired_skew_figure(self):
        names = [row[3] for row in readme_results.BLOCKS if row[2] == "model"]
        self.assertFalse([name for name in names if name.startswith("skew_")])

    def test_a_run_without_the_channel_or_a_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(readme_results.ResultsError):
                readme_results.tables(folder)
            with self.assertRaises(readme_results.ResultsError):
                readme_results.tables(str(Path(folder) / "nokit"))

    def test_markers_are_filled_and_a_missing_one_fails(self):
        text = ("intro\n<!-- generated: lane -->\nold\n<!-- end generated -->\nmiddle\n"
                "<!-- generated: time -->\n<!-- end generated -->\nend\n")
        out = readme_results.replaced(text, {"lane": "LANE", "time": "TIME"})
        self.assertEqual(out, "intro\n<!-- generated: lane -->\nLANE\n<!-- end generated -->\nmiddle\n"
                              "<!-- generated: time -->\nTIME\n<!-- end generated -->\nend\n")
        with self.assertRaises(readme_results.ResultsError):
            readme_results.replaced(text, {"lane": "LANE"})
        with self.assertRaises(readme_results.ResultsError):
            readme_results.replaced(text.replace("<!-- end generated -->\nend", "end"),
                                    {"lane": "LANE", "time": "TIME"})


if __name__ == "__main__":
    unittest.main()
