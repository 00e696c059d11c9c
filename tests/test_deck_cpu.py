import os
import tempfile
import unittest
from pathlib import Path

from benches.lib import deck_cpu

TICK = 1 / os.sysconf("SC_CLK_TCK")


def stat_line(pid, name, parent, user, system):
    return (f"{pid} ({name}) S {parent} {pid} {pid} 0 -1 4194304 80 0 0 0 "
            f"{user} {system} 0 0 20 0 1 0 129519 3366912 444\n")


class DeckCpu(unittest.TestCase):

    def test_stat_fields(self):
        name, parent, seconds = deck_cpu.parse_stat(stat_line(42, "ng (x) spice", 7, 250, 30))
        self.assertEqual((name, parent), ("ng (x) spice", 7))
        self.assertAlmostEqual(seconds, 280 * TICK, places=9)
        _, _, swapped = deck_cpu.parse_stat(stat_line(42, "a", 7, 30, 250))
        self.assertAlmostEqual(swapped, seconds, places=9)

    def test_garbled_stat_refused(self):
        for text in ("", "42 ngspice S 7 1 2", "42 (ngspice) S 7 1 2 3", "42 (ngspice) S x 1 2 3 4 5 6 7 8 9 10 11"):
            with self.assertRaises(ValueError, msg=text):
                deck_cpu.parse_stat(text)

    def test_nearest_ngspice_above(self):
        with tempfile.TemporaryDirectory() as folder:
            proc = Path(folder)
            tree = [(30, "python3", 20, 5, 1), (20, "sh", 10, 0, 0), (10, "ngspice", 5, 900, 100),
                    (5, "ngspice", 1, 7, 7)]
            for pid, name, parent, user, system in tree:
                (proc / str(pid)).mkdir()
                (proc / str(pid) / "stat").write_text(stat_line(pid, name, parent, user, system))
            self.assertAlmostEqual(deck_cpu.ancestor_cpu_s(pid=30, proc=proc), 1000 * TICK, places=9)
            with self.assertRaises(LookupError):
                deck_cpu.ancestor_cpu_s(name="absent", pid=30, proc=proc)
            with self.assertRaises(OSError):
                deck_cpu.ancestor_cpu_s(pid=31, proc=proc)


if __name__ == "__main__":
    unittest.main()
