import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

from benches.lib import spice

FAKE_NGSPICE = """#!/bin/sh
if [ "$1" = "-v" ]; then echo "fake ngspice 1"; exit 0; fi
echo run >> "$COUNTER"
nice > niceness.txt
if grep -q "^Vbroken" "$2"; then echo "Error: broken source"; exit 1; fi
grep -c . "$2" > out.txt
mkdir -p sub && echo inner > sub/more.txt
echo "value = 1.5"
"""


class SharedResults(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        bin_dir = self.folder / "bin"
        bin_dir.mkdir()
        script = bin_dir / "ngspice"
        script.write_text(FAKE_NGSPICE)
        script.chmod(0o755)
        self.counter = self.folder / "count"
        patches = [mock.patch.dict(os.environ, {"PATH": f"{bin_dir}:{os.environ['PATH']}",
                                                "COUNTER": str(self.counter)}),
                   mock.patch.object(spice, "CACHE", self.folder / "cache"),
                   mock.patch.object(spice, "_SIMULATOR", [])]
        for patch in patches:
            patch.start()
            self.addCleanup(patch.stop)
        os.environ.pop(spice.CACHE_OFF, None)
        self.cells = self.folder / "cells.sp"
        self.cells.write_text(".subckt a x\nR1 x 0 1k\n.ends a\n")

    def runs(self):
        return len(self.counter.read_text().splitlines()) if self.counter.exists() else 0

    def deck(self, title="* bench one", comment="* the cells", include=None):
        return (f"{title}\n{comment}\n.include \"{include or self.cells}\"\nX1 n a\n.end\n")

    def test_same_deck_in_another_folder_is_not_run_again(self):
        first = spice.run(self.deck(), self.folder / "one", "pulse")
        second = spice.run(self.deck("* bench two", "* other cells"), self.folder / "two", "other")
        self.assertEqual(self.runs(), 1)
        self.assertEqual(first, second)
        self.assertEqual((self.folder / "two" / "out.txt").read_text(),
                         (self.folder / "one" / "out.txt").read_text())
        self.assertEqual((self.folder / "two" / "sub" / "more.txt").read_text(), "inner\n")
        self.assertTrue((self.folder / "two" / "other.log").is_file())

    def test_an_included_copy_with_the_same_text_is_the_same_deck(self):
        copy = self.folder / "copy" / "cells.sp"
        copy.parent.mkdir()
        copy.write_text(self.cells.read_text())
        spice.run(self.deck(), self.folder / "one")
        spice.run(self.deck(include=copy), self.folder / "two")
        self.assertEqual(self.runs(), 1)

    def test_a_changed_line_or_included_file_runs_again(self):
        spice.run(self.deck(), self.folder / "one")
        spice.run(self.deck().replace("X1 n a", "X1 m a"), self.folder / "two")
        self.cells.write_text(".subckt a x\nR1 x 0 2k\n.ends a\n")
        spice.run(self.deck(), self.folder / "three")
        self.assertEqual(self.runs(), 3)

    def test_library_sections_are_told_apart(self):
        first = spice.deck_key(f"* t\n.lib \"{self.cells}\" fast\n", self.folder)
        second = spice.deck_key(f"* t\n.lib \"{self.cells}\" slow\n", self.folder)
        self.assertNotEqual(first, second)

    def test_a_missing_include_is_run_every_time(self):
        missing = self.folder / "nowhere.sp"
        self.assertIsNone(spice.deck_key(self.deck(include=missing), self.folder))
        spice.run(self.deck(include=missing), self.folder / "one")
        spice.run(self.deck(include=missing), self.folder / "two")
        self.assertEqual(self.runs(), 2)

    def test_a_failed_run_is_not_kept(self):
        failing = self.deck().replace("X1 n a", "X1 n a\nVbroken n 0 1")
        for folder in ("one", "two"):
            with self.assertRaises(spice.SimulationError):
                spice.run(failing, self.folder / folder)
        self.assertEqual(self.runs(), 2)

    def test_a_chain_run_takes_no_slot_and_keeps_its_priority(self):
        with mock.patch.object(spice, "SLOTS", self.folder / "slots"), \
                mock.patch.object(spice, "SLOT_COUNT", 1), mock.patch.object(spice, "SLOT_POLL_S", 0.05):
            with spice.slot():
                spice.run(self.deck(), self.folder / "lane", chain=True)
            own = os.nice(0)
            self.assertEqual(int((self.folder / "lane" / "niceness.txt").read_text()), own)
            spice.run(self.deck().replace("X1 n a", "X1 m a"), self.folder / "block")
            self.assertEqual(int((self.folder / "block" / "niceness.txt").read_text()),
                             min(19, own + spice.NICENESS))
        self.assertEqual(self.runs(), 2)

    def test_switched_off(self):
        with mock.patch.dict(os.environ, {spice.CACHE_OFF: "1"}):
            spice.run(self.deck(), self.folder / "one")
            spice.run(self.deck(), self.folder / "two")
        self.assertEqual(self.runs(), 2)


if __name__ == "__main__":
    unittest.main()


class Slots(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        patch = mock.patch.object(spice, "SLOTS", self.folder / "slots")
        patch.start()
        self.addCleanup(patch.stop)

    def test_a_run_waits_for_a_free_slot(self):
        import threading
        events = []
        inside = threading.Event()
        release = threading.Event()

        def first():
            with spice.slot(1):
                events.append("first in")
                inside.set()
                release.wait(5)
                events.append("first out")

        def second():
            inside.wait(5)
            with spice.slot(1):
                events.append("second in")

        threads = [threading.Thread(target=first), threading.Thread(target=second)]
        for thread in threads:
            thread.start()
        inside.wait(5)
        threading.Event().wait(1.2)
        self.assertEqual(events, ["first in"])
        release.set()
        for thread in threads:
            thread.join(10)
        self.assertEqual(events, ["first in", "first out", "second in"])

    def test_two_slots_run_side_by_side(self):
        with spice.slot(2) as first:
            with spice.slot(2) as second:
                self.assertEqual({first, second}, {0, 1})
