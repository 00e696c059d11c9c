import math
import random
import tempfile
import unittest
from pathlib import Path

from benches import retiming as bench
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
            data, edges, _, _ = retiming.expected_word(groups, first + 8 * beat)
            _, slipped, _, _ = retiming.expected_word(groups, first + 8 * beat + edge_slip)
            if swap:
                data[swap[0]], data[swap[1]] = data[swap[1]], data[swap[0]]
            time = 62.5e-12 * (first + 8 * beat) + 1250e-12
            words.append((time, data, slipped if edge_slip else edges))
        return words

    def test_expected_word_order(self):
        groups = [{phase: (index % 2, 125e-12 * index + retiming.CLOCK_OFFSET_PS[phase] * 1e-12)
                   for phase in retiming.PHASES} for index in range(8)]
        groups[2]["d180"] = (1, groups[2]["d180"][1])
        data, edges, data_times, edge_times = retiming.expected_word(groups, 3)
        # data samples 3 to 10: D180 of group 1, D0 and D180 of groups 2 to 4, D0 of group 5
        self.assertEqual(data, [1, 0, 1, 1, 1, 0, 0, 1])
        self.assertEqual(edges, [1, 0, 0, 1, 1, 0, 0, 1])
        self.assertAlmostEqual(data_times[0], 187.5e-12)
        self.assertAlmostEqual(edge_times[0] - data_times[0], 31.25e-12)
        self.assertAlmostEqual(data_times[7], 625e-12)
        with self.assertRaises(retiming.WaveformError):
            retiming.expected_word(groups, 9)

    def test_contract_order_passes(self):
        groups = self.groups()
        for first in (10, 11):
            errors, beats, found, latency = retiming.bit_order(groups, self.words(groups, first))
            self.assertEqual(errors, 0)
            self.assertEqual(found, first)
            self.assertEqual(beats, 5)
            # data0 is decided 1250 ps before its beat edge, edge7 seven and a half UI later
            self.assertAlmostEqual(latency["data0"], 1250e-12)
            self.assertAlmostEqual(latency["edge7"], 1250e-12 - (7 * 62.5e-12 + 31.25e-12))

    def test_output_phases(self):
        self.assertEqual(retiming.output_phases(10)["data0"], "d0")
        self.assertEqual(retiming.output_phases(10)["edge7"], "e270")
        self.assertEqual(retiming.output_phases(11)["data0"], "d180")
        self.assertEqual(retiming.output_phases(11)["edge1"], "e90")

    def test_swapped_bits_fail(self):
        groups = self.groups()
        for first in (10, 11):
            errors, _, _, _ = retiming.bit_order(groups, self.words(groups, first, swap=(0, 1)))
            self.assertGreater(errors, 0)
            errors, _, _, _ = retiming.bit_order(groups, self.words(groups, first, swap=(7, 6)))
            self.assertGreater(errors, 0)

    def test_edge_slip_fails(self):
        groups = self.groups()
        for slip in (1, -1):
            errors, _, _, _ = retiming.bit_order(groups, self.words(groups, 11, edge_slip=slip))
            self.assertGreater(errors, 0)

    def test_repeating_pattern_raises(self):
        groups = [{phase: ((index // 2) % 2, 125e-12 * index + retiming.CLOCK_OFFSET_PS[phase] * 1e-12)
                   for phase in retiming.PHASES} for index in range(40)]
        with self.assertRaises(retiming.WaveformError):
            retiming.bit_order(groups, self.words(groups, 10))

    def test_short_run_raises(self):
        groups = self.groups(4)
        with self.assertRaises(retiming.WaveformError):
            retiming.bit_order(groups, self.words(self.groups(), 0, count=2))


class TransferTest(unittest.TestCase):

    def test_every_hop_is_safe(self):
        for flop in retiming.transfers():
            if flop["capture"] == "e90/4":
                continue
            hop = (retiming.CLOCK_OFFSET_PS[flop["capture"]]
                   - retiming.CLOCK_OFFSET_PS[flop["launch"]]) % retiming.PERIOD_PS
            first = flop["data"].startswith("q_")
            self.assertIn(hop, (93.75,) if first else (0.0, 93.75), flop["name"])

    def test_taps_on_d0_and_e270(self):
        launches = {flop["output"]: flop["capture"] for flop in retiming.transfers()}
        for name, tap in retiming.capture_taps().items():
            self.assertIn(launches[tap], ("d0", "e270"), name)

    def test_taps_hold_consecutive_decisions(self):
        # periods of delay from decision to the tap at the capture instant, per stream
        delay = {}
        for phase, (syncs, _, count) in retiming.STREAMS.items():
            for index in range(1, count + 1):
                delay[f"{phase}_{index}"] = index + len(syncs)
        order = []
        for position in range(8):
            for kind in ("data", "edge"):
                tap = retiming.capture_taps()[f"{kind}{position}"]
                phase = tap.split("_")[0]
                # decision time in quarter periods, newest at zero
                order.append(-4 * delay[tap] + retiming.PHASES.index(phase))
        self.assertEqual(order, sorted(order))
        self.assertEqual([b - a for a, b in zip(order, order[1:])], [1] * 15)

    def test_clock_inputs_carry_equal_pins(self):
        text = (Path(__file__).resolve().parents[1] / "circuits" / "rx_demux.sp").read_text()
        clock_pins, routes = [], {}
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].lower().startswith("x"):
                if fields[-1] == "rx_dff":
                    clock_pins.append(fields[2])
                elif fields[-1] == "rx_div2":
                    clock_pins.append(fields[1])
                elif fields[3] == "rx_route":
                    routes[fields[1]] = fields[2]
        for phase in retiming.PHASES:
            net, sections = f"ck_{phase}", 0
            while net in routes:
                net, sections = routes[net], sections + 1
            self.assertEqual(sections, 3, phase)
            self.assertEqual(clock_pins.count(net), 1, phase)
        counts = {phase: clock_pins.count(f"ck_{phase}") for phase in retiming.PHASES}
        self.assertEqual(set(counts.values()), {10}, counts)

    def test_taps_feed_capture_flops(self):
        outputs = {flop["output"] for flop in retiming.transfers()}
        for name, tap in retiming.capture_taps().items():
            self.assertIn(tap, outputs)
        self.assertEqual(len(retiming.capture_taps()), 16)

    def test_startup_lines(self):
        lines = retiming.startup_lines("xlane.xdemux")
        self.assertTrue(all(line.startswith(".nodeset ") for line in lines))
        self.assertIn("v(xlane.xdemux.xdiv_half.s)", lines[0])


class MovingBenchTest(unittest.TestCase):

    def test_schedule_steps_by_one(self):
        start, events = bench.code_schedule(changes=8, first=500e-12, spacing=260e-12,
                                            cycle=(15, 16, 15, 14))
        codes = [start] + [code for _, code in events]
        self.assertEqual(codes, [15, 16, 15, 14, 15, 16, 15, 14, 15])
        self.assertAlmostEqual(events[3][0], 500e-12 + 3 * 260e-12)
        self.assertGreater(bench.CHANGE_SPACING % bench.PERIOD, 0)

    def test_wire_pwl_follows_the_code(self):
        start, events = bench.code_schedule(changes=4, first=500e-12, spacing=260e-12,
                                            cycle=(15, 16, 15, 14))
        points = bench.wire_pwl(start, events, edge=10e-12)
        # the boundary step moves t15 and sel_e, the step inside the quadrant t14 alone
        moved = sorted(name for name, wire in points.items() if len(wire) > 1)
        self.assertEqual(moved, ["sel_e", "t14", "t15"])
        self.assertEqual(points["sel_e"][1:3], [(500e-12, 0), (510e-12, 1)])
        self.assertEqual(points["t14"][1:3], [(1020e-12, 1), (1030e-12, 0)])
        for name, wire in points.items():
            self.assertEqual(wire[-1][1], bench.code_wires(events[-1][1])[name], name)

    def test_stream_pattern(self):
        bits = bench.stream_pattern("d0", 40)
        self.assertEqual(bits, bench.stream_pattern("d0", 40))
        self.assertEqual(bits[0], 1)
        changes = [b for a, b in zip(bits, bits[1:]) if a != b]
        self.assertGreater(len(changes), 0.6 * 39)
        self.assertIn(0, changes)
        self.assertIn(1, changes)
        self.assertEqual(len({tuple(bench.stream_pattern(phase, 40)) for phase in retiming.PHASES}), 4)
        for shift in range(1, 20):
            self.assertNotEqual(bits[shift:], bits[:-shift], shift)

    def test_input_changes_half_a_period_ahead(self):
        points = bench.input_pwl([1, 0, 0, 1], 30e-12, edge=10e-12, period=125e-12)
        self.assertEqual(points[0], (0.0, 1))
        self.assertAlmostEqual(points[1][0], 30e-12 + 62.5e-12)
        self.assertEqual((points[1][1], points[2][1]), (1, -1))
        self.assertAlmostEqual(points[3][0], 30e-12 + 2.5 * 125e-12)
        self.assertEqual(points[-1][1], 1)
        with self.assertRaises(ValueError):
            bench.input_pwl([1, 0, 1], -80e-12, edge=10e-12, period=125e-12)

    def test_clock_phases_and_periods(self):
        time, fast = square([20e-12, 80e-12, 145e-12, 205e-12, 265e-12, 330e-12], 400e-12)
        _, slow = square([50e-12, 110e-12, 180e-12, 240e-12, 305e-12, 365e-12], 400e-12)
        phases = bench.clock_phases(time, {"a": fast, "b": slow}, 0.7)
        self.assertAlmostEqual(phases["a"] * 1e12, 265 - 250, delta=0.2)
        self.assertAlmostEqual(phases["b"] * 1e12, 305 - 250, delta=0.2)
        for clocks in ({"a": fast, "b": slow}, {"b": slow, "a": fast}):
            shortest, longest = bench.period_extremes(time, clocks, 0.7)
            self.assertAlmostEqual(shortest * 1e12, 120, delta=0.2)
            self.assertAlmostEqual(longest * 1e12, 130, delta=0.2)
        with self.assertRaises(retiming.WaveformError):
            bench.clock_phases(time, {"a": [0.0] * len(time)}, 0.7)

    def test_decision_errors(self):
        # clock rises at 25 ps and every 125 ps after; q follows 40 ps later
        clock_edges = [edge for k in range(5) for edge in (25e-12 + 125e-12 * k, 87.5e-12 + 125e-12 * k)]
        bits = [1, 0, 0, 1, 0]
        q_edges = []
        level = 0
        for k, bit in enumerate(bits):
            if bit != level:
                q_edges.append(65e-12 + 125e-12 * k)
                level = bit
        time, clock = square(clock_edges, 700e-12)
        _, q = square(q_edges, 700e-12)
        errors, count = bench.decision_errors(time, clock, q, bits, 25e-12, 0.7)
        self.assertEqual((errors, count), (0, 5))
        errors, _ = bench.decision_errors(time, clock, q, [0, 1, 1, 0, 1], 25e-12, 0.7)
        self.assertEqual(errors, 5)
        with self.assertRaises(retiming.WaveformError):
            bench.decision_errors(time, clock, q, bits, 25e-12 + 62.5e-12, 0.7)
        with self.assertRaises(retiming.WaveformError):
            bench.decision_errors(time, [0.0] * len(time), q, bits, 25e-12, 0.7)


if __name__ == "__main__":
    unittest.main()
