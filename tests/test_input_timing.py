import unittest

from benches.lib import input_timing
from benches.lib.retiming import WaveformError

VDD = 0.7


def wave(edges, stop, start_high=False, rise=20e-12, step=1e-12):
    """Linear-ramp waveform toggling at each edge (its vdd/2 instant), from low or high."""
    time, values = [], []
    index = 0
    while index * step <= stop:
        t = index * step
        level = VDD if start_high else 0.0
        for edge in edges:
            target = 0.0 if level > 0 else VDD
            if t >= edge + rise / 2:
                level = target
            elif t > edge - rise / 2:
                level = level + (target - level) * (t - edge + rise / 2) / rise
                break
            else:
                break
        time.append(t)
        values.append(level)
        index += 1
    return time, values


BEAT = 500e-12
STOP = 3000e-12
# clk_beat starts low and rises at 0, 500, ...; it falls at 250, 750, ...
CLOCK_EDGES = [k * BEAT / 2 for k in range(1, 12)]
FALLS = [250e-12 + k * BEAT for k in range(6)]


class InputDelaysTest(unittest.TestCase):

    def test_known_delays(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        # bit a rises 30 ps after the second fall and falls 45 ps after the fourth;
        # bit b falls 12 ps after the first (from high) and rises 60 ps after the third
        _, a = wave([FALLS[1] + 30e-12, FALLS[3] + 45e-12], STOP)
        _, b = wave([FALLS[0] + 12e-12, FALLS[2] + 60e-12], STOP, start_high=True)
        found = input_timing.input_delays(time, clk, {"a": a, "b": b}, VDD)
        self.assertAlmostEqual(found["min"][0] * 1e12, 12, delta=0.3)
        self.assertEqual(found["min"][1:], ("b", "fall"))
        self.assertAlmostEqual(found["max"][0] * 1e12, 60, delta=0.3)
        self.assertEqual(found["max"][1:], ("b", "rise"))
        self.assertEqual(found["changes"], 4)
        # 10-90% of a 20 ps 0-100% ramp
        self.assertAlmostEqual(found["slew"] * 1e12, 16, delta=0.3)
        self.assertAlmostEqual(found["clock_slew"] * 1e12, 16, delta=0.3)

    def test_worst_in_either_bit(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, early = wave([FALLS[1] + 10e-12, FALLS[2] + 20e-12], STOP)
        _, late = wave([FALLS[1] + 35e-12, FALLS[3] + 70e-12], STOP)
        for first, second in ((early, late), (late, early)):
            found = input_timing.input_delays(time, clk, {"a": first, "b": second}, VDD)
            self.assertAlmostEqual(found["min"][0] * 1e12, 10, delta=0.3)
            self.assertAlmostEqual(found["max"][0] * 1e12, 70, delta=0.3)
            self.assertEqual(found["min"][1], "a" if first is early else "b")
            self.assertEqual(found["max"][1], "b" if first is early else "a")

    def test_data_before_clock_is_negative(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, a = wave([FALLS[1] - 20e-12, FALLS[2] + 10e-12], STOP)
        found = input_timing.input_delays(time, clk, {"a": a}, VDD)
        self.assertAlmostEqual(found["min"][0] * 1e12, -20, delta=0.3)
        self.assertAlmostEqual(found["max"][0] * 1e12, 10, delta=0.3)

    def test_changes_before_the_window_are_left_out(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, a = wave([FALLS[0] + 90e-12, FALLS[2] + 30e-12, FALLS[3] + 40e-12], STOP)
        found = input_timing.input_delays(time, clk, {"a": a}, VDD, after=600e-12)
        self.assertAlmostEqual(found["max"][0] * 1e12, 40, delta=0.3)
        self.assertEqual(found["changes"], 2)

    def test_one_direction_only_raises(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, a = wave([FALLS[1] + 30e-12], STOP)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {"a": a}, VDD)

    def test_stuck_bit_raises(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {"a": [0.0] * len(time)}, VDD)

    def test_change_off_the_falling_edge_raises(self):
        # a change on the rising edge belongs to no launch on the falling edge
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, a = wave([FALLS[1] + 250e-12, FALLS[3] + 30e-12], STOP)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {"a": a}, VDD)

    def test_missing_or_garbled_record_raises(self):
        time, clk = wave([1e-12] + CLOCK_EDGES, STOP)
        _, a = wave([FALLS[1] + 30e-12, FALLS[3] + 45e-12], STOP)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {}, VDD)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {"a": a[:-5]}, VDD)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, clk, {"a": a[:10] + [float("nan")] + a[11:]}, VDD)
        with self.assertRaises(WaveformError):
            input_timing.input_delays(time, [0.0] * len(time), {"a": a}, VDD)


class CombineTest(unittest.TestCase):

    def result(self, low, high):
        return {"min": (low, "data0", "rise"), "max": (high, "edge3", "fall"),
                "slew": 10e-12, "clock_slew": 12e-12, "changes": 10}

    def test_latest_slow_and_earliest_fast_in_both_orders(self):
        for slow in ({"ss_hot": self.result(20e-12, 70e-12), "ss_cold": self.result(25e-12, 55e-12)},
                     {"ss_hot": self.result(25e-12, 55e-12), "ss_cold": self.result(20e-12, 70e-12)}):
            found = input_timing.combine(slow, {"ff_cold": self.result(8e-12, 30e-12)})
            self.assertAlmostEqual(found["max"][0], 70e-12)
            self.assertEqual(found["max"][1], "edge3")
            self.assertAlmostEqual(found["min"][0], 8e-12)
            self.assertEqual(found["min"][3], "ff_cold")
        fast = {"a": self.result(9e-12, 30e-12), "b": self.result(4e-12, 30e-12)}
        self.assertEqual(input_timing.combine(slow, fast)["min"][3], "b")
        fast = {"b": self.result(4e-12, 30e-12), "a": self.result(9e-12, 30e-12)}
        self.assertEqual(input_timing.combine(slow, fast)["min"][3], "b")

    def test_a_missing_side_raises(self):
        with self.assertRaises(WaveformError):
            input_timing.combine({}, {"ff_cold": self.result(8e-12, 30e-12)})
        with self.assertRaises(WaveformError):
            input_timing.combine({"ss_hot": self.result(8e-12, 30e-12)}, {})


if __name__ == "__main__":
    unittest.main()
