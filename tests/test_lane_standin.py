import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class StandinLane(unittest.TestCase):
    """The lane bench end to end on the behavioural stand-ins in tests/cases/standin,
    which carry the frames without loss, so every payload bit must come back."""

    def test_standin_lane_recovers_every_frame(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {key: value for key, value in os.environ.items()
                           if not key.startswith("SIGNOFF_")}
            environment["SIGNOFF_DIR"] = folder
            result = subprocess.run([sys.executable, str(ROOT / "benches" / "lane.py"),
                                     "--standin", "--code", "24", "--corner", "tt"],
                                    cwd=ROOT, env=environment, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr[-2000:])
        figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
        self.assertEqual(figures["errors"], "0")
        self.assertEqual(figures["bits"], "280")
        self.assertGreater(float(figures["eye_height_mv"]), 100)


if __name__ == "__main__":
    unittest.main()
