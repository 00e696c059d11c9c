import importlib.util
import json
import tempfile
import unittest
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "plot_source.py"
spec = importlib.util.spec_from_file_location("plot_source", SCRIPT)
plot_source = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_source)


class PlotSource(unittest.TestCase):

    def test_commit_only_when_recorded(self):
        with tempfile.TemporaryDirectory() as folder:
            recorded = Path(folder) / "recorded.json"
            recorded.write_text(json.dumps({"commit": "4668815"}))
            bare = Path(folder) / "bare.json"
            bare.write_text(json.dumps({"ui_s": 62.5e-12}))
            self.assertEqual(plot_source.run_commit(recorded), "commit 4668815")
            self.assertEqual(plot_source.run_commit(bare), "commit not recorded")
            self.assertEqual(plot_source.run_commit(Path(folder) / "absent.json"), "commit not recorded")
            bare.write_text("{garbled")
            with self.assertRaises(ValueError):
                plot_source.run_commit(bare)

    def test_line_names_bench_corner_command_and_file(self):
        with tempfile.TemporaryDirectory() as folder:
            source = Path(folder) / "parameters.json"
            source.write_text("{}")
            line = plot_source.describe(source, "model bench at ss_hot",
                                        "python3 benches/model.py --corner ss_hot", "commit not recorded")
            for part in ("model bench at ss_hot", "commit not recorded",
                         "`python3 benches/model.py --corner ss_hot`", str(source), "UTC"):
                self.assertIn(part, line)
            self.assertNotIn("\n", line)
            with self.assertRaises(FileNotFoundError):
                plot_source.describe(Path(folder) / "absent.json", "model bench at tt", "x", "y")


if __name__ == "__main__":
    unittest.main()
