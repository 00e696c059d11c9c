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


def capture_columns(tight, stop=400e-12):
    """Every clock rising at 100 and 225 ps, every data vector changing at 162.5 ps, and the
    vectors in tight (name to change time) later or earlier."""
    clock_edges = [100e-12, 162.5e-12, 225e-12, 287.5e-12]
    time, clock = square(clock_edges, stop)
    columns = {"time": time}
    for flop in retiming.transfers():
        columns[retiming.vector_name(flop["clock"])] = clock
        name = retiming.vector_name(flop["data"])
        columns[name] = square([tight.get(name, 162.5e-12)], stop)[1]
    return columns


class TransferSlackTest(unittest.TestCase):

    def test_tight_transfer_in_both_orders(self):
        # q_e90 feeds only xshift_e90_1 and q_d180 only xsync_d180_a
        for first, second in ((215e-12, 205e-12), (205e-12, 215e-12)):
            columns = capture_columns({"q_e90": first, "q_d180": second, "xdemux.e90_1": 108e-12})
            figures, rows = retiming.transfer_slacks(columns, 0.7, 5e-12, 3e-12)
            by_name = {row["name"]: row for row in rows}
            self.assertAlmostEqual(figures["setup_slack_min_ps"], 10 - 5, delta=0.2)
            self.assertAlmostEqual(by_name["xshift_e90_1"]["setup_slack"] * 1e12, 225 - first * 1e12 - 5,
                                   delta=0.2)
            self.assertAlmostEqual(by_name["xsync_d180_a"]["setup_slack"] * 1e12, 225 - second * 1e12 - 5,
                                   delta=0.2)
            self.assertAlmostEqual(by_name["xshift_d0_1"]["setup_slack"] * 1e12, 62.5 - 5, delta=0.2)
            # e90_1 changes 8 ps after the edge at 100 ps
            self.assertAlmostEqual(figures["hold_slack_min_ps"], 8 - 3, delta=0.2)
            self.assertAlmostEqual(by_name["xshift_e90_2"]["hold_slack"] * 1e12, 8 - 3, delta=0.2)
            self.assertEqual(len(rows), len(retiming.transfers()))

    def test_missing_or_garbled_column_raises(self):
        columns = capture_columns({})
        missing = dict(columns)
        del missing["xdemux.quarter"]
        with self.assertRaises(retiming.WaveformError):
            retiming.transfer_slacks(missing, 0.7, 5e-12, 3e-12)
        with self.assertRaises(retiming.WaveformError):
            retiming.analyse(missing, 0.7, 5e-12, 3e-12)
        garbled = dict(columns)
        garbled["q_e90"] = columns["q_e90"][:-3]
        with self.assertRaises(retiming.WaveformError):
            retiming.transfer_slacks(garbled, 0.7, 5e-12, 3e-12)
        garbled["q_e90"] = [math.nan] * len(columns["time"])
        with self.assertRaises(retiming.WaveformError):
            retiming.transfer_slacks(garbled, 0.7, 5e-12, 3e-12)
        flat = dict(columns)
        flat["q_e90"] = [0.0] * len(columns["time"])
        with self.assertRaises(retiming.WaveformError):
            retiming.transfer_slacks(flat, 0.7, 5e-12, 3e-12)


class FakeFlop:
    """Flop with known setup and hold at the pins, giving the characterisation deck's columns.

    The clock rises at 150 and 400 ps. Each case's d changes once, at 400 ps plus the delay
    asked for, and q takes the new value 20 ps after the test edge when the change keeps
    clear of the window, or keeps the old value when it does not.
    """

    CASES = {"setup_rise": 1, "setup_fall": 0, "hold_rise": 0, "hold_fall": 1}

    def __init__(self, setup_rise, setup_fall, hold_rise, hold_fall, vdd=0.7):
        self.limits = {"setup_rise": setup_rise, "setup_fall": setup_fall,
                       "hold_rise": hold_rise, "hold_fall": hold_fall}
        self.vdd = vdd
        self.calls = 0

    def __call__(self, setup_delays, hold_delays, step):
        self.calls += 1
        stop, edge, tcq = 700e-12, 400e-12, 20e-12
        time, clock = square([150e-12, 275e-12, 400e-12, 525e-12], stop, step=0.5e-12, vdd=self.vdd)
        columns = {"time": time, "ck": clock}
        delays = dict(zip(("setup_rise", "setup_fall"), setup_delays))
        delays.update(zip(("hold_rise", "hold_fall"), hold_delays))
        for name, capture in self.CASES.items():
            change = edge + delays[name]
            if name.startswith("setup"):
                start_high = capture == 0
                captured = edge - change >= self.limits[name]
            else:
                start_high = capture == 1
                captured = change - edge >= self.limits[name]
            d_edges = ([20e-12] if start_high else []) + [change]
            q_edges = ([20e-12] if capture == 0 else []) + ([edge + tcq] if captured else [])
            columns[f"{name}_d"] = square(d_edges, stop, step=0.5e-12, vdd=self.vdd)[1]
            columns[f"{name}_q"] = square(q_edges, stop, step=0.5e-12, vdd=self.vdd)[1]
        return columns


class CharacteriseTest(unittest.TestCase):

    HEADER = "* tt\n.param vdd=0.7\n"

    def test_header_without_vdd_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(retiming.WaveformError):
                retiming.characterise("* tt\n.temp 25\n", folder)
        self.assertEqual(retiming.corner_vdd("* tt\n.param vdd=0.665\n"), 0.665)

    def test_worst_of_rise_and_fall_in_both_orders(self):
        for rise, fall in ((12e-12, 7e-12), (7e-12, 12e-12)):
            for hold_rise, hold_fall in ((4e-12, 9e-12), (9e-12, 4e-12)):
                flop = FakeFlop(rise, fall, hold_rise, hold_fall)
                with tempfile.TemporaryDirectory() as folder:
                    result = retiming.characterise(self.HEADER, folder, simulate=flop)
                self.assertAlmostEqual(result["setup"] * 1e12, 12, delta=0.4)
                self.assertAlmostEqual(result["setup_rise"] * 1e12, rise * 1e12, delta=0.4)
                self.assertAlmostEqual(result["setup_fall"] * 1e12, fall * 1e12, delta=0.4)
                self.assertAlmostEqual(result["hold"] * 1e12, 9, delta=0.4)
                self.assertAlmostEqual(result["hold_rise"] * 1e12, hold_rise * 1e12, delta=0.4)
                self.assertAlmostEqual(result["tcq_setup_rise"] * 1e12, 20, delta=0.2)
                self.assertEqual(flop.calls, 12)

    def test_missing_or_garbled_columns_raise(self):
        flop = FakeFlop(10e-12, 10e-12, 5e-12, 5e-12)

        def missing(*args):
            columns = flop(*args)
            del columns["hold_fall_q"]
            return columns

        def garbled(*args):
            columns = flop(*args)
            columns["setup_rise_d"] = columns["setup_rise_d"][:-1]
            return columns

        for fake in (missing, garbled):
            with tempfile.TemporaryDirectory() as folder:
                with self.assertRaises(retiming.WaveformError):
                    retiming.characterise(self.HEADER, folder, simulate=fake)

    def test_a_flop_that_never_captures_raises(self):
        flop = FakeFlop(1.0, 1.0, 1.0, 1.0)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(retiming.WaveformError):
                retiming.characterise(self.HEADER, folder, simulate=flop)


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
                elif fields[-1] == "rx_clkpin":
                    clock_pins.append(fields[1])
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

    def test_clock_pin_replica_matches_the_flop(self):
        circuits = Path(__file__).resolve().parents[1] / "circuits"

        def devices(name):
            found = {}
            for line in (circuits / f"{name}.sp").read_text().splitlines():
                fields = line.split("$")[0].split()
                if fields and fields[0][0] in "NC":
                    found[fields[0]] = fields
            return found

        flop, pin = devices("rx_dff"), devices("rx_clkpin")
        self.assertEqual(sorted(name for name in pin if name.startswith("N")),
                         ["Nclkb_n", "Nclkb_p", "Nm_nc", "Nm_pc", "Ns_nc", "Ns_pc"])
        for name, fields in pin.items():
            # gate, body, model and size as in the flop
            if name.startswith("N"):
                self.assertEqual(fields[2], flop[name][2], name)
                self.assertEqual(fields[4:], flop[name][4:], name)
            else:
                self.assertEqual(fields[1:], flop[name][1:], name)

    def test_taps_feed_capture_flops(self):
        outputs = {flop["output"] for flop in retiming.transfers()}
        for name, tap in retiming.capture_taps().items():
            self.assertIn(tap, outputs)
        self.assertEqual(len(retiming.capture_taps()), 16)

    @staticmethod
    def levels(line):
        return {field.split("=")[0]: float(field.split("=")[1]) for field in line.split()[1:]}

    def test_startup_lines(self):
        samplers = [f"xlane.xsampler_{phase}" for phase in retiming.PHASES]
        lines = retiming.startup_lines("xlane.xdemux", samplers, 0.665)
        self.assertEqual(lines[0], ".option noopiter")
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[1].startswith(".ic "))
        self.assertNotIn("uic", " ".join(lines))
        self.assertNotIn("{", lines[1])
        levels = self.levels(lines[1])
        self.assertEqual(levels["v(xlane.xdemux.xdiv_half.s)"], 0.0)
        self.assertEqual(levels["v(xlane.xdemux.xdiv_quarter.m)"], 0.0)
        self.assertEqual(levels["v(xlane.xdemux.xshift_d0_1.s)"], 0.0)
        self.assertEqual(levels["v(xlane.xdemux.xcapture_edge7.s)"], 0.0)
        self.assertEqual(levels["v(xlane.xdemux.xdummy_div_e270.s)"], 0.665)
        for sampler in samplers:
            self.assertEqual(levels[f"v({sampler}.qb)"], 0.665)
        self.assertEqual(len(levels), 2 + 38 + 21 + 4)
        with self.assertRaises(ValueError):
            retiming.startup_lines("xdemux", [], 0.7)
        with self.assertRaises(ValueError):
            retiming.startup_lines("xdemux", ["xsampler_d0"], 0.0)

    def test_every_latch_of_the_demux_is_held(self):
        text = (Path(__file__).resolve().parents[1] / "circuits" / "rx_demux.sp").read_text()
        cells = {}
        for line in text.splitlines():
            fields = line.split()
            if fields and fields[0].lower().startswith("x"):
                cells.setdefault(fields[-1], []).append(fields[0].lower())
        levels = self.levels(retiming.startup_lines("xdemux", ["xsampler_d0"], 0.7)[1])
        for name in cells["rx_dff"] + cells["rx_clkpin"]:
            self.assertIn(f"v(xdemux.{name}.s)", levels)
        self.assertEqual(sorted(cells["rx_clkpin"]), sorted(retiming.DUMMY_PINS))
        self.assertEqual(sorted(cells["rx_div2"]), ["xdiv_half", "xdiv_quarter"])

    def test_every_divider_phase_is_a_different_start(self):
        starts = set()
        for phase in range(retiming.DIVIDER_PHASES):
            levels = self.levels(retiming.startup_lines("xdemux", ["xsampler_d0"], 0.7, phase)[1])
            levels = {node: level for node, level in levels.items() if ".xdiv_" in node}
            half = levels["v(xdemux.xdiv_half.s)"]
            # a high half-rate slave node leaves the half-rate output low at DC, and the
            # quarter-rate divider then stores in its slave
            store = "s" if half else "m"
            self.assertEqual(len(levels), 2)
            starts.add((half, levels[f"v(xdemux.xdiv_quarter.{store})"]))
        self.assertEqual(starts, {(0.0, 0.0), (0.7, 0.0), (0.0, 0.7), (0.7, 0.7)})
        for phase in (-1, 4):
            with self.assertRaises(ValueError):
                retiming.startup_lines("xdemux", ["xsampler_d0"], 0.7, phase)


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

    def test_clock_edges_and_skews(self):
        time = [index * 0.25e-12 for index in range(1201)]
        # rises over 20 ps from 50 ps and falls over 10 ps from 150 ps, so 20-80% takes 60%
        wave = [0.7 * min(1.0, max(0.0, (t - 50e-12) / 20e-12)) - 0.7 * min(1.0, max(0.0, (t - 150e-12) / 10e-12))
                for t in time]
        edges = bench.clock_edges(time, wave, 0.7)
        self.assertAlmostEqual(edges["rise"] * 1e12, 12, delta=0.1)
        self.assertAlmostEqual(edges["fall"] * 1e12, 6, delta=0.1)
        with self.assertRaises(retiming.WaveformError):
            bench.clock_edges(time, [0.0] * len(time), 0.7)
        skews = bench.phase_skews({"d0": 120e-12, "e90": 27e-12, "d180": 58e-12, "e270": 90e-12})
        self.assertAlmostEqual(skews["d0_d180"] * 1e12, 58 + 125 - 120 - 62.5, delta=1e-6)
        self.assertAlmostEqual(skews["e90_d0"] * 1e12, 27 + 125 - 120 - 31.25, delta=1e-6)
        skews = bench.phase_skews({"d0": 10e-12, "e90": 40e-12, "d180": 73e-12, "e270": 100e-12})
        self.assertAlmostEqual(skews["d0_d180"] * 1e12, 0.5, delta=1e-6)
        self.assertAlmostEqual(skews["e90_d0"] * 1e12, -1.25, delta=1e-6)

    def test_clock_swing_of_a_clock_short_of_the_rails(self):
        time = [index * 0.25e-12 for index in range(2001)]
        wave = [0.7 * (0.14 + 0.64 * (0.5 + 0.5 * math.sin(2 * math.pi * t / 125e-12))) for t in time]
        low, high = bench.clock_swing(time, wave, 0.7)
        self.assertAlmostEqual(low, 0.14, places=3)
        self.assertAlmostEqual(high, 0.78, places=3)
        with self.assertRaises(retiming.WaveformError):
            bench.clock_edges(time, wave, 0.7)
        with self.assertRaises(retiming.WaveformError):
            bench.clock_swing(time, [0.0] * 1000 + [math.nan] * 1001, 0.7)

    def test_divider_runs_hold_only_low_half_rate_starts(self):
        runs = bench.DIVIDER_RUNS
        self.assertEqual(sorted(runs), list(range(retiming.DIVIDER_PHASES)))
        self.assertEqual(len(set(runs.values())), retiming.DIVIDER_PHASES)
        for state, periods in runs.values():
            self.assertEqual(state & 1, 0)
            self.assertIn(periods, (0, 1))
        # a one-period delay moves the capture edge by one E90 edge against the code
        starts = {(state >> 1) * 2 - periods for state, periods in runs.values()}
        self.assertEqual({start % 4 for start in starts}, {0, 1, 2, 3})

    def test_capture_alignment(self):
        e90 = [31e-12 + 125e-12 * k for k in range(12)]
        clock = [edge for rise in e90 for edge in (rise, rise + 62.5e-12)]
        time, e90_wave = square(clock, 1600e-12)
        for offset, expected in ((1, 2), (3, 0)):
            # capture clock rises 60 ps after E90 edge offset, offset + 4 and so on
            rises = [e90[k] + 60e-12 for k in range(offset, 12, 4)]
            _, quarter = square([edge for rise in rises for edge in (rise, rise + 250e-12)], 1600e-12)
            self.assertEqual(bench.capture_alignment(time, e90_wave, quarter, 0.7), expected)
        rises = [e90[1] + 60e-12, e90[4] + 60e-12, e90[9] + 60e-12]
        _, slipping = square([edge for rise in rises for edge in (rise, rise + 150e-12)], 1600e-12)
        with self.assertRaises(retiming.WaveformError):
            bench.capture_alignment(time, e90_wave, slipping, 0.7)
        with self.assertRaises(retiming.WaveformError):
            bench.capture_alignment(time, e90_wave, [0.0] * len(time), 0.7)

    def test_worst_over_phases_in_both_orders(self):
        def rows(setup, hold):
            return [{"name": "a", "setup_slack": 30e-12, "hold_slack": 30e-12},
                    {"name": "b", "setup_slack": setup, "hold_slack": hold}]

        for first, second in ((12e-12, 18e-12), (18e-12, 12e-12)):
            results = {0: ({}, rows(first, 25e-12)), 1: ({}, rows(second, 9e-12))}
            worst = bench.worst_over_phases(results)
            self.assertAlmostEqual(worst["setup_slack"][0], 12e-12)
            self.assertEqual(worst["setup_slack"][1], 0 if first < second else 1)
            self.assertAlmostEqual(worst["hold_slack"][0], 9e-12)
            self.assertEqual(worst["hold_slack"][1], 1)
        with self.assertRaises(retiming.WaveformError):
            bench.worst_over_phases({0: ({}, rows(1e-12, 1e-12)), 1: ({}, [])})
        with self.assertRaises(retiming.WaveformError):
            bench.worst_over_phases({})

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
