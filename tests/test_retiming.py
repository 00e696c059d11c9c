import math
import random
import tempfile
import unittest
from pathlib import Path

from benches.lib import retiming


def square(edges, stop, step=1e-12, vdd=0.7, rise=10e-12):
    """Waveform that toggles at each edge time, starting low, with linear ramps."""
    time, wave = [], []
    t = 0.0
    while t <= stop:
        level = 0.0
        for index, edge in enumerate(edges):
            if t >= edge + rise / 2:
                level = vdd * ((index + 1) % 2)
            elif t > edge - rise / 2:
                start = vdd * (index % 2)
                end = vdd * ((index + 1) % 2)
                level = start + (end - start) * (t - edge + rise / 2) / rise
                break
            else:
                break
        time.append(t)
        wave.append(level)
        t += step
    return time, wave


class CrossingsTest(unittest.TestCase):

    def test_ramp_crossing(self):
        time = [0.0, 1e-12, 2e-12, 3e-12]
        wave = [0.0, 0.0, 0.7, 0.7]
        self.assertAlmostEqual(retiming.crossings(time, wave, 0.35)[0], 1.5e-12)
        self.assertEqual(retiming.crossings(time, wave, 0.35, -1), [])

    def test_direction(self):
        time, wave = square([100e-12, 160e-12], 300e-12)
        self.assertAlmostEqual(retiming.crossings(time, wave, 0.35, +1)[0], 100e-12, delta=0.1e-12)
        self.assertAlmostEqual(retiming.crossings(time, wave, 0.35, -1)[0], 160e-12, delta=0.1e-12)


class SlacksTest(unittest.TestCase):

    def run_case(self, data_edges, clock_edges):
        time, clock = square(clock_edges, 600e-12)
        _, data = square(data_edges, 600e-12)
        return retiming.slacks(time, data, clock, 0.7, 5e-12, 3e-12)

    def test_known_answer(self):
        # clock rises at 100 and 350 ps (falls at 200 and 450), data toggles at 60, 170, 300, 420
        setup, hold = self.run_case([60e-12, 170e-12, 300e-12, 420e-12],
                                    [100e-12, 200e-12, 350e-12, 450e-12])
        self.assertAlmostEqual(setup * 1e12, min(40, 50) - 5, delta=0.2)
        self.assertAlmostEqual(hold * 1e12, min(70, 70) - 3, delta=0.2)

    def test_worst_in_both_orders(self):
        # tight setup at the first rising edge
        setup, hold = self.run_case([90e-12, 250e-12, 300e-12, 480e-12],
                                    [100e-12, 200e-12, 350e-12, 450e-12])
        self.assertAlmostEqual(setup * 1e12, 10 - 5, delta=0.2)
        self.assertAlmostEqual(hold * 1e12, 130 - 3, delta=0.2)
        # tight setup and hold at the second rising edge
        setup, hold = self.run_case([30e-12, 150e-12, 340e-12, 370e-12],
                                    [100e-12, 200e-12, 350e-12, 450e-12])
        self.assertAlmostEqual(setup * 1e12, 10 - 5, delta=0.2)
        self.assertAlmostEqual(hold * 1e12, 20 - 3, delta=0.2)

    def test_falling_clock_is_not_an_edge(self):
        # data changes 5 ps after each falling clock edge only
        setup, hold = self.run_case([60e-12, 205e-12, 455e-12],
                                    [100e-12, 200e-12, 350e-12, 450e-12])
        self.assertAlmostEqual(setup * 1e12, 40 - 5, delta=0.2)
        self.assertAlmostEqual(hold * 1e12, 105 - 3, delta=0.2)

    def test_bad_input_raises(self):
        time, clock = square([100e-12, 200e-12], 400e-12)
        _, data = square([60e-12, 170e-12], 400e-12)
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(time, data[:-3], clock, 0.7, 0, 0)
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(time, data, None, 0.7, 0, 0)
        garbled = list(data)
        garbled[50] = math.nan
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(time, garbled, clock, 0.7, 0, 0)
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(time, [0.0] * len(time), clock, 0.7, 0, 0)
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(time, data, [0.0] * len(time), 0.7, 0, 0)
        with self.assertRaises(retiming.WaveformError):
            retiming.slacks(list(reversed(time)), data, clock, 0.7, 0, 0)


class TableTest(unittest.TestCase):

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "waves.txt"
            with self.assertRaises(retiming.WaveformError):
                retiming.read_table(path, ["a"])
            path.write_text(" 0 1 0 2\n 1e-12 1.5 1e-12 2.5\n")
            columns = retiming.read_table(path, ["a", "b"])
            self.assertEqual(columns["b"], [2.0, 2.5])
            path.write_text(" 0 1 0 2\n 1e-12 1.5\n")
            with self.assertRaises(retiming.WaveformError):
                retiming.read_table(path, ["a", "b"])
            path.write_text(" 0 1 0 2\n 1e-12 x 1e-12 2\n")
            with self.assertRaises(ValueError):
                retiming.read_table(path, ["a", "b"])


class CharacteriseTest(unittest.TestCase):

    def test_header_without_vdd_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(retiming.WaveformError):
                retiming.characterise("* tt\n.temp 25\n", folder)
        self.assertEqual(retiming.corner_vdd("* tt\n.param vdd=0.665\n"), 0.665)


class BitOrderTest(unittest.TestCase):

    def groups(self, count=40):
        rng = random.Random(3)
        return [{phase: (rng.randint(0, 1), 125e-12 * index + retiming.CLOCK_OFFSET_PS[phase] * 1e-12)
                 for phase in retiming.PHASES} for index in range(count)]

    def words(self, groups, first, count=8, swap=None, edge_slip=0):
        words = []
        for beat in range(count):
            data, edges, _ = retiming.expected_word(groups, first + 4 * beat)
            _, slipped, _ = retiming.expected_word(groups, first + 4 * beat + edge_slip)
            if swap:
                data[swap[0]], data[swap[1]] = data[swap[1]], data[swap[0]]
            time = 125e-12 * (first + 4 * beat + 10)
            words.append((time, data, slipped if edge_slip else edges))
        return words

    def test_contract_order_passes(self):
        groups = self.groups()
        errors, beats, first, latency = retiming.bit_order(groups, self.words(groups, 5))
        self.assertEqual(errors, 0)
        self.assertEqual(first, 5)
        self.assertEqual(beats, 5)
        # data0 is decided ten periods before its beat edge, edge7 three quarters later
        self.assertAlmostEqual(latency["data0"], 10 * 125e-12)
        self.assertAlmostEqual(latency["edge7"], 10 * 125e-12 - (3 * 125e-12 + 93.75e-12))

    def test_swapped_bits_fail(self):
        groups = self.groups()
        errors, _, _, _ = retiming.bit_order(groups, self.words(groups, 5, swap=(0, 1)))
        self.assertGreater(errors, 0)

    def test_edge_slip_fails(self):
        groups = self.groups()
        errors, _, _, _ = retiming.bit_order(groups, self.words(groups, 5, edge_slip=1))
        self.assertGreater(errors, 0)

    def test_short_run_raises(self):
        groups = self.groups(4)
        with self.assertRaises(retiming.WaveformError):
            retiming.bit_order(groups, self.words(self.groups(), 0, count=2))


class TransferTest(unittest.TestCase):

    def test_every_hop_is_safe(self):
        for flop in retiming.transfers():
            if flop["capture"] == "d0/4":
                continue
            hop = (retiming.CLOCK_OFFSET_PS[flop["capture"]]
                   - retiming.CLOCK_OFFSET_PS[flop["launch"]]) % retiming.PERIOD_PS
            first = flop["data"].startswith("q_")
            self.assertIn(hop, (93.75,) if first else (0.0, 62.5, 93.75), flop["name"])

    def test_taps_feed_capture_flops(self):
        outputs = {flop["output"] for flop in retiming.transfers()}
        for name, tap in retiming.capture_taps().items():
            self.assertIn(tap, outputs)
        self.assertEqual(len(retiming.capture_taps()), 16)

    def test_startup_lines(self):
        lines = retiming.startup_lines("xlane.xdemux")
        self.assertTrue(all(line.startswith(".nodeset ") for line in lines))
        self.assertIn("v(xlane.xdemux.xdiv_half.s)", lines[0])


if __name__ == "__main__":
    unittest.main()
