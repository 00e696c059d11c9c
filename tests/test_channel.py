import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import channel_response, spice  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
LAUNCH = 0.225
START = 100e-12
CHANNEL = spice.ROOT / "benches" / "parts" / "channel_rlgc.sp"

# The source pulse is twice the launch, because S21 refers to the matched launch.
CHANNEL_DECK = f"""channel pulse response against the FFT of its S21
.include {CHANNEL}
Vsource_p source_p 0 dc 0 ac 1 pulse(0 {LAUNCH} {START} {EDGE} {EDGE} {UI - EDGE} 1)
Vsource_n source_n 0 dc 0 ac -1 pulse(0 {-LAUNCH} {START} {EDGE} {EDGE} {UI - EDGE} 1)
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50
Xchannel in_p in_n out_p out_n rx_channel
Rload_p out_p 0 50
Rload_n out_n 0 50
.control
ac lin 2000 50e6 100e9
let sdd21 = 2*(v(out_p)-v(out_n))/(v(source_p)-v(source_n))
wrdata sdd21.txt sdd21
tran 0.5p 3n 0 0.5p
let vout = v(out_p)-v(out_n)
wrdata vout.txt vout
.endc
.end
"""


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.12e}" for value in row) + "\n" for row in rows))


def ramp_response(time, edge, tau):
    """RC output for a unit ramp of the given rise time starting at 0."""
    time = np.asarray(time, float)
    rising = (time - tau * (1 - np.exp(-np.clip(time, 0, None) / tau))) / edge
    settled = 1 - (tau / edge) * (math.exp(edge / tau) - 1) * np.exp(-time / tau)
    return np.where(time < 0, 0.0, np.where(time <= edge, rising, settled))


class LowPassPulse(unittest.TestCase):
    tau = 20e-12

    def sweep(self, folder, first):
        frequency = np.arange(first, 4001) * 50e6
        transfer = 1 / (1 + 2j * math.pi * frequency * self.tau)
        path = Path(folder) / "sdd21.txt"
        write_rows(path, np.c_[frequency, transfer.real, transfer.imag])
        return path

    def exact(self):
        time = np.arange(0, 2e-9, 0.05e-12)
        voltage = LAUNCH * (ramp_response(time - START, EDGE, self.tau)
                            - ramp_response(time - START - UI, EDGE, self.tau))
        return channel_response.cursors(time, voltage, UI)

    def check(self, first):
        with tempfile.TemporaryDirectory() as folder:
            frequency, transfer = channel_response.read_ac(self.sweep(folder, first))
        time, voltage = channel_response.pulse_response(frequency, transfer, LAUNCH, UI, EDGE, START)
        keep = time < 2e-9
        found = channel_response.cursors(time[keep], voltage[keep], UI)
        expected = self.exact()
        self.assertAlmostEqual(found["main"], expected["main"], delta=1e-3 * expected["main"])
        self.assertAlmostEqual(found["time"], expected["time"], delta=0.5e-12)
        self.assertAlmostEqual(found["post"], expected["post"], delta=1e-3 * expected["main"])
        self.assertAlmostEqual(found["pre"], expected["pre"], delta=1e-3 * expected["main"])
        self.assertGreater(expected["post"], 0.05 * expected["main"])

    def test_sweep_from_one_step(self):
        self.check(1)

    def test_sweep_from_dc(self):
        self.check(0)


class Cursors(unittest.TestCase):
    def bumps(self, first, second):
        time = np.arange(0, 4e-9, 0.25e-12)
        voltage = (first * np.exp(-((time - 1e-9) / 30e-12) ** 2)
                   + second * np.exp(-((time - 2.5e-9) / 30e-12) ** 2))
        return channel_response.cursors(time, voltage, UI)

    def test_larger_bump_second(self):
        found = self.bumps(0.6, 1.0)
        self.assertAlmostEqual(found["main"], 1.0, places=6)
        self.assertAlmostEqual(found["time"], 2.5e-9, delta=0.01e-12)
        self.assertAlmostEqual(found["post"], math.exp(-(UI / 30e-12) ** 2), places=4)

    def test_larger_bump_first(self):
        found = self.bumps(1.0, 0.6)
        self.assertAlmostEqual(found["main"], 1.0, places=6)
        self.assertAlmostEqual(found["time"], 1e-9, delta=0.01e-12)

    def test_compare_signs(self):
        reference = {"main": 0.2, "time": 1e-9, "pre": 0.01, "post": 0.05}
        measured = {"main": 0.1, "time": 1.002e-9, "pre": 0.01, "post": -0.05}
        difference = channel_response.compare(measured, reference)
        self.assertAlmostEqual(difference["main"], -0.5)
        self.assertAlmostEqual(difference["time"], 2e-12)
        self.assertAlmostEqual(difference["post"], -0.5)

    def test_peak_at_the_end_fails(self):
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(channel_response.ResponseError):
            channel_response.cursors(time, time, UI)


class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "sdd21.txt"

    def tearDown(self):
        self.folder.cleanup()

    def good_rows(self):
        frequency = np.arange(1, 21) * 1e9
        return np.c_[frequency, np.ones(20), np.zeros(20)]

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            channel_response.read_ac(self.path)

    def test_words(self):
        self.path.write_text("Index frequency sdd21\n" + "1 2 3\n" * 10)
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_wrong_columns(self):
        write_rows(self.path, self.good_rows()[:, :2])
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_too_short(self):
        write_rows(self.path, self.good_rows()[:3])
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_empty(self):
        self.path.write_text("")
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_not_finite(self):
        rows = self.good_rows()
        rows[5, 1] = float("nan")
        write_rows(self.path, rows)
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_logarithmic_sweep(self):
        rows = self.good_rows()
        rows[:, 0] = np.logspace(6, 11, 20)
        write_rows(self.path, rows)
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_sweep_with_offset(self):
        rows = self.good_rows()
        rows[:, 0] += 0.5e9
        write_rows(self.path, rows)
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_ac(self.path)

    def test_truncated_transient(self):
        self.path.write_text("1e-12 0.1\n2e-12 0.2\n3e-12\n")
        with self.assertRaises(channel_response.ResponseError):
            channel_response.read_tran(self.path)


class ChannelPulse(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        spice.run(CHANNEL_DECK, cls.folder.name, "channel_pulse")
        folder = Path(cls.folder.name)
        cls.frequency, cls.transfer = channel_response.read_ac(folder / "sdd21.txt")
        time, voltage = channel_response.read_tran(folder / "vout.txt")
        cls.transient = channel_response.cursors(time, voltage, UI)
        time, voltage = channel_response.pulse_response(
            cls.frequency, cls.transfer, LAUNCH, UI, EDGE, START)
        keep = time < 3e-9
        cls.fourier = channel_response.cursors(time[keep], voltage[keep], UI)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_main_cursor(self):
        difference = channel_response.compare(self.fourier, self.transient)
        self.assertLess(abs(difference["main"]), 0.005)
        self.assertGreater(self.transient["main"], 0.4 * LAUNCH)
        self.assertLess(self.transient["main"], LAUNCH)

    def test_peak_time(self):
        self.assertLess(abs(self.fourier["time"] - self.transient["time"]), 1e-12)
        self.assertGreater(self.transient["time"], START + 1e-9)

    def test_post_cursor(self):
        difference = channel_response.compare(self.fourier, self.transient)
        self.assertLess(abs(difference["post"]), 0.005)
        self.assertLess(abs(difference["pre"]), 0.005)
        self.assertGreater(self.transient["post"], 0.1 * self.transient["main"])

    def test_loss_at_8_ghz(self):
        loss = -20 * math.log10(abs(np.interp(8e9, self.frequency, self.transfer)))
        self.assertGreater(loss, 7.9)
        self.assertLess(loss, 8.1)


if __name__ == "__main__":
    unittest.main()
