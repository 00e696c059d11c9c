import tempfile
import unittest
from pathlib import Path

import numpy as np

from benches import lane
from benches.lib import timeline
from model import framing

VDD = 0.7
BEAT = 500e-12


def record_from(data_bits, edge_bits, payload, frames):
    """Waveforms as the logic's pins would show them: beat m launched at m*BEAT on the
    falling edge of clk_beat at the demux and captured half a beat later."""
    beats = len(data_bits) // 8
    time = np.arange(0, (beats + 1) * BEAT, 1e-12)
    wave = {}
    phase = (time % BEAT) / BEAT
    wave["v(xlane.demux_clk_beat)"] = np.where(phase < 0.5, 0.0, VDD)
    wave["v(clk_beat)"] = np.interp(time - 10e-12, time, wave["v(xlane.demux_clk_beat)"])
    beat_index = np.clip(((time - 20e-12) // BEAT).astype(int), 0, beats - 1)
    for kind, bits in (("data", data_bits), ("edge", edge_bits)):
        bits = np.asarray(bits).reshape(beats, 8)
        for index in range(8):
            wave[f"v({kind}{index})"] = bits[beat_index, index] * VDD
    return {"time": time, "wave": wave, "payload": payload, "frames": frames}


def stream(frames=27, lead=13, errors=(), edge_late=False):
    serial, payload = framing.frames(frames + 3)
    rng = np.random.default_rng(3)
    data = list(rng.integers(0, 2, lead)) + serial
    data += [0] * (-len(data) % 8)
    for position in errors:
        data[lead + position] ^= 1
    edge = []
    for index, bit in enumerate(data):
        following = data[index + 1] if index + 1 < len(data) else bit
        edge.append(bit if bit == following else int(rng.integers(0, 2)))
    if edge_late:
        edge = [edge[0]] + edge[:-1]
    return data, edge, payload


class LaneCompare(unittest.TestCase):
    def test_clean_stream(self):
        data, edge, payload = stream()
        errors, bits, edge_errors, *_ = lane.compare(record_from(data, edge, payload, 27))
        self.assertEqual((errors, bits, edge_errors), (0, 270, 0))

    def test_each_error_counted_once(self):
        data, edge, payload = stream(errors=(12 * 3 + 4, 12 * 17 + 9))
        edge = list(edge)
        errors, bits, edge_errors, *_ = lane.compare(record_from(data, edge, payload, 27))
        self.assertEqual((errors, bits), (2, 270))

    def test_edge_a_bit_late_is_caught(self):
        data, edge, payload = stream(edge_late=True)
        _, _, edge_errors, *_ = lane.compare(record_from(data, edge, payload, 27))
        self.assertGreater(edge_errors, 20)

    def test_missing_vector_fails(self):
        data, edge, payload = stream()
        record = record_from(data, edge, payload, 27)
        del record["wave"]["v(data3)"]
        with self.assertRaises(KeyError):
            lane.compare(record)

    def test_mid_rail_bit_is_an_error(self):
        data, edge, payload = stream()
        record = record_from(data, edge, payload, 27)
        wave = record["wave"]["v(data5)"]
        wave[(record["time"] > 8 * BEAT) & (record["time"] < 9 * BEAT)] = VDD / 2
        errors, *_ = lane.compare(record)
        self.assertGreaterEqual(errors, 1)



class LaneLatencyAndSkew(unittest.TestCase):
    def latency_record(self, late_index):
        """Pad record of a known delay and launches with one bit later than the rest."""
        ui = framing.UI
        symbols = [0] * 8 + [1 if b else -1 for b in framing.frames(6)[0]]
        time = np.arange(0, (len(symbols) + 30) * ui, 0.5e-12)
        wave = np.interp(time - 700e-12, np.arange(len(symbols)) * ui,
                         np.asarray(symbols, dtype=float))
        launch = np.array([(8 + k + 0.5) * ui + 700e-12 + 1e-9 for k in range(48)])
        launch[late_index] += 200e-12
        record = {"time": time, "wave": {"v(pad_p)": wave / 2, "v(pad_n)": -wave / 2},
                  "symbols": symbols, "idle_ui": 8, "frames": 4}
        return record, launch

    def test_latency_picks_the_worst_bit_in_either_order(self):
        for late in (3, 40):
            record, launch = self.latency_record(late)
            worst = lane.latency(record, np.zeros(48), launch, 0, 0)
            self.assertAlmostEqual(worst, 1.2e-9 + framing.UI / 2, delta=3e-12)

    def test_skew_sign_and_size(self):
        time = np.arange(0, 3e-9, 0.25e-12)
        period = 125e-12
        for offset in (3e-12, -4e-12):
            d0 = np.where((time % period) < period / 2, 0.7, 0.0)
            d180 = np.where(((time - period / 2 - offset) % period) < period / 2, 0.7, 0.0)
            record = {"time": time, "idle_ui": 0,
                      "wave": {"v(xlane.ck_d0)": d0, "v(xlane.ck_d180)": d180}}
            self.assertAlmostEqual(lane.skew(record), offset, delta=0.5e-12)

    def test_skew_leaves_out_the_clock_start_up(self):
        time = np.arange(0, 4e-9, 0.25e-12)
        period = 125e-12
        d0 = np.where((time % period) < period / 2, 0.7, 0.0)
        # 8 ps late over the first 20 UI, then 2 ps early
        offset = np.where(time < 20 * framing.UI, 8e-12, -2e-12)
        d180 = np.where(((time - period / 2 - offset) % period) < period / 2, 0.7, 0.0)
        record = {"time": time, "idle_ui": 1,
                  "wave": {"v(xlane.ck_d0)": d0, "v(xlane.ck_d180)": d180}}
        self.assertAlmostEqual(lane.skew(record), -2e-12, delta=0.5e-12)


class LaneParts(unittest.TestCase):
    def test_second_part_carries_on_the_sequence(self):
        _, serial, payload, _ = timeline.symbols_for(40, 14, 32, 23, first_frame=0)
        _, later_serial, later_payload, total = timeline.symbols_for(40, 14, 32, 23, first_frame=14)
        whole_serial, whole_payload = framing.frames(40)
        self.assertEqual(later_payload[:140], whole_payload[140:280])
        self.assertEqual(later_serial[:168], whole_serial[168:336])
        self.assertEqual(payload[:140], whole_payload[:140])
        self.assertEqual(total, 40 + 14 * 12 + 32 + 23)

    def test_flight_ends_at_the_peak_of_the_response(self):
        ui = framing.UI
        time = np.arange(-100e-12, 4e-9, 1e-12)
        for peak_at, expected in ((1.19e-9, 20), (0.6e-9, 10)):
            # a peak of 1 with a tail falling by e every 400 ps after it
            response = np.where(time < peak_at, np.exp((time - peak_at) / 20e-12),
                                np.exp(-(time - peak_at) / 400e-12))
            self.assertEqual(timeline.flight_from_response(time, response), expected)
            self.assertEqual(expected, int(np.ceil(peak_at / ui)))

    def test_flight_refuses_garbled_or_unsettled_records(self):
        time = np.arange(0, 1e-9, 1e-12)
        with self.assertRaises(ValueError):
            timeline.flight_from_response(time, np.full(time.size, np.nan))
        with self.assertRaises(ValueError):
            timeline.flight_from_response(time, time / time[-1])
        with self.assertRaises(ValueError):
            timeline.flight_from_response(time[:5], np.ones(4))

    def eye_record(self, amplitude, delay):
        ui = framing.UI
        symbols = [0] * 8 + [1 if b else -1 for b in framing.frames(12)[0]]
        time = np.arange(0, (len(symbols) + 4) * ui, 0.5e-12)
        wave = amplitude * np.interp(time - delay, np.arange(len(symbols)) * ui + ui / 2,
                                     np.asarray(symbols, dtype=float))
        return {"time": time, "symbols": symbols, "serial": framing.frames(12)[0],
                "idle_ui": 8, "frames": 10,
                "wave": {"v(xlane.samp_p)": wave / 2, "v(xlane.samp_n)": -wave / 2}}

    def test_joined_eye_is_the_smaller_in_either_order(self):
        wide = self.eye_record(0.3, 200e-12)
        narrow = self.eye_record(0.1, 200e-12)
        alone, _, _ = lane.sampler_eye(narrow)
        for records in ([wide, narrow], [narrow, wide]):
            height, width, _ = lane.sampler_eye(records)
            self.assertAlmostEqual(height, alone, delta=2e-3)
            self.assertAlmostEqual(height, 0.2, delta=0.02)


class SamplingPoints(unittest.TestCase):
    """A record whose bits cross zero at the slot edges 200 ps after the driver, so the eye
    centre lies half a UI into each delayed slot, with D0 and D180 clocks set against it."""

    PERIOD = 125e-12

    def record(self, d0_ps, d180_ps, delay=200e-12, e90_ps=0.0, e270_ps=0.0):
        ui = framing.UI
        serial = framing.frames(12)[0]
        symbols = [0] * 8 + [1 if b else -1 for b in serial]
        time = np.arange(0, (len(symbols) + 4) * ui, 0.5e-12)
        wave = 0.2 * np.interp(time - delay, np.arange(len(symbols)) * ui + ui / 2,
                               np.asarray(symbols, dtype=float))
        centre = delay + ui / 2
        table = {"v(xlane.samp_p)": wave / 2, "v(xlane.samp_n)": -wave / 2}
        for name, offset, quarter in (("d0", d0_ps, 0), ("e90", e90_ps, 1), ("d180", d180_ps, 2),
                                      ("e270", e270_ps, 3)):
            first = centre + offset * 1e-12 + quarter * self.PERIOD / 4
            table[f"v(xlane.ck_{name})"] = np.where(((time - first) % self.PERIOD)
                                                    < self.PERIOD / 2, VDD, 0.0)
        return {"time": time, "symbols": symbols, "serial": serial, "idle_ui": 8,
                "frames": 10, "wave": table}

    def test_pin_and_decision_against_the_centre_for_either_sampler(self):
        ui = framing.UI
        for d0, d180 in ((3.0, -5.0), (-5.0, 3.0)):
            points = lane.sampling_points(self.record(d0, d180), 6e-12)
            self.assertAlmostEqual(points["d0_pin"], d0 * 1e-12 / ui, delta=0.006)
            self.assertAlmostEqual(points["d180_pin"], d180 * 1e-12 / ui, delta=0.006)
            self.assertAlmostEqual(points["d0"], (d0 + 6) * 1e-12 / ui, delta=0.006)
            self.assertAlmostEqual(points["d180"], (d180 + 6) * 1e-12 / ui, delta=0.006)

    def test_runs_joined_give_the_same_points(self):
        points = lane.sampling_points([self.record(3.0, -5.0), self.record(3.0, -5.0)], 0.0)
        self.assertAlmostEqual(points["d0"], 3e-12 / framing.UI, delta=0.006)

    def test_decision_wraps_within_half_a_ui(self):
        points = lane.sampling_points(self.record(28.0, 0.0), 6e-12)
        self.assertAlmostEqual(points["d0"], (28 + 6 - 62.5) * 1e-12 / framing.UI, delta=0.006)

    def test_data_to_edge_skew_of_each_sampler(self):
        for e90, e270 in ((2.0, -4.0), (-4.0, 6.0)):
            skew = lane.data_to_edge_skew(self.record(3.0, -5.0, e90_ps=e90, e270_ps=e270))
            self.assertAlmostEqual(skew["d0"], (3.0 - (e90 + e270) / 2) * 1e-12, delta=0.3e-12)
            self.assertAlmostEqual(skew["d180"], (-5.0 - (e90 + e270) / 2) * 1e-12, delta=0.3e-12)
        record = self.record(3.0, -5.0)
        del record["wave"]["v(xlane.ck_e270)"]
        with self.assertRaises(KeyError):
            lane.data_to_edge_skew(record)

    def test_worse_keeps_the_sign_in_either_order(self):
        self.assertEqual(lane.worse(0.01, -0.03), -0.03)
        self.assertEqual(lane.worse(-0.03, 0.01), -0.03)
        self.assertEqual(lane.worse(0.02, -0.005), 0.02)

    def test_missing_net_or_instant_fails(self):
        record = self.record(3.0, -5.0)
        del record["wave"]["v(xlane.ck_d180)"]
        with self.assertRaises(KeyError):
            lane.sampling_points(record, 6e-12)
        record = self.record(3.0, -5.0)
        del record["wave"]["v(xlane.samp_n)"]
        with self.assertRaises(KeyError):
            lane.sampling_points(record, 6e-12)
        with self.assertRaises(ValueError):
            lane.sampling_points(self.record(3.0, -5.0), float("nan"))

    def test_model_lock_and_difference_at_one_code(self):
        # the model's pulse is one UI wide 10 UI after its slot starts, so its eye centre
        # is half a UI into each slot delayed by 10 UI
        ui = framing.UI
        volts = np.zeros(16 * 125)
        volts[10 * 125:11 * 125] = 0.1
        parameters = {"ui_s": ui, "pulse": {"step_s": 0.5e-12, "volts": list(volts)},
                      "clock": {"ck0_edge_s": 0.0}, "aperture": {"instant_s": 6e-12}}
        record = self.record(3.0, -5.0)
        model_centre = lane.model_lane.eye_centre(parameters, [record])
        self.assertAlmostEqual(model_centre % ui, ui / 2, delta=0.5e-12)
        code = 9
        # the model's D0 decision 2 ps before its eye centre at the code
        delays = [(model_centre - 6e-12 - 2e-12 + (c - code) * 125e-12 / 64) * 1e12
                  for c in range(64)]
        parameters["interpolator"] = {"delays_ps": delays}
        figures = lane.centring(record, parameters, code)
        self.assertAlmostEqual(figures["model_lock_d0_ui"], -2e-12 / ui, delta=0.002)
        self.assertAlmostEqual(figures["model_lock_d180_ui"], -2e-12 / ui, delta=0.002)
        self.assertAlmostEqual(figures["centring_difference_d0_ui"], 11e-12 / ui, delta=0.006)
        self.assertAlmostEqual(figures["centring_difference_d180_ui"], 3e-12 / ui, delta=0.006)
        self.assertEqual(figures["centring_difference_ui"], figures["centring_difference_d0_ui"])
        # both eyes are symmetric; the model's crossings lie 0.2 UI before the lane's
        self.assertAlmostEqual(figures["crossing_lock_ui"], 0.0, delta=0.006)
        self.assertAlmostEqual(figures["model_crossing_lock_ui"], 0.0, delta=0.006)
        self.assertAlmostEqual(figures["model_crossing_error_ui"], -0.2, delta=0.006)
        self.assertAlmostEqual(figures["skew_d0_edges_ps"], 3.0, delta=0.3)
        self.assertAlmostEqual(figures["skew_d180_edges_ps"], -5.0, delta=0.3)
        del parameters["aperture"]
        with self.assertRaises(ValueError):
            lane.centring(record, parameters, code)


class RunFolder(unittest.TestCase):
    def test_logged_integer_is_read_once_and_refused_otherwise(self):
        log = "flight_ui = 20\npi_code = 7\nmodel_code = 3\n"
        self.assertEqual(lane.logged_integer(log, "pi_code"), 7)
        self.assertEqual(lane.logged_integer(log, "flight_ui"), 20)
        with self.assertRaises(ValueError):
            lane.logged_integer(log, "code")
        with self.assertRaises(ValueError):
            lane.logged_integer(log + "pi_code = 8\n", "pi_code")
        with self.assertRaises(ValueError):
            lane.logged_integer("pi_code = seven\n", "pi_code")

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                lane.run_records(folder, 20)
            with self.assertRaises(FileNotFoundError):
                lane.from_run(folder)


class ModelAgreement(unittest.TestCase):
    def test_error_is_relative_to_the_transistors(self):
        self.assertAlmostEqual(lane.error_pct(0.24, 0.20), 20.0)
        self.assertAlmostEqual(lane.error_pct(0.20, 0.24), 16.6667, places=3)
        self.assertAlmostEqual(lane.error_pct(0.10, 0.20), 50.0)

    def test_closed_or_missing_transistor_eye_fails(self):
        for value in (0.0, -0.01, float("nan")):
            with self.assertRaises(ValueError):
                lane.error_pct(0.2, value)


class RetimingWindows(unittest.TestCase):
    """Every demux transfer on one 2 GHz clock whose data changes 60 ps ahead of each
    rising edge, but for one transfer changing 20 ps ahead and another 30 ps behind."""

    EDGE = 100e-12
    PERIOD = 500e-12

    def record(self, early, late):
        time = np.arange(0, 3e-9, 1e-12)
        clock = np.where(((time - self.EDGE) % self.PERIOD) < self.PERIOD / 2, VDD, 0.0)

        def data(offset):
            return np.where(np.floor((time - self.EDGE - offset) / self.PERIOD) % 2, VDD, 0.0)

        wave = {}
        for (_, role), vector in lane.retiming_vectors().items():
            if role == "clock":
                wave[vector] = clock
            elif vector not in wave:
                wave[vector] = data(-60e-12)
        wave[early] = data(-20e-12)
        wave[late] = data(30e-12)
        return {"time": time, "wave": wave}

    def data_vectors(self):
        names = lane.retiming_vectors()
        flops = lane.retiming.transfers()
        return names[(flops[0]["name"], "data")], names[(flops[-1]["name"], "data")]

    def test_worst_windows_in_either_order(self):
        first, last = self.data_vectors()
        with tempfile.TemporaryDirectory() as folder:
            for early, late in ((first, last), (last, first)):
                table = Path(folder) / "retiming.csv"
                before, after = lane.retiming_windows(self.record(early, late), VDD, table)
                self.assertAlmostEqual(before, 20e-12, delta=2e-12)
                self.assertAlmostEqual(after, 30e-12, delta=2e-12)
                rows = table.read_text().splitlines()
                self.assertEqual(rows[0], "flop,launch,capture,data_to_edge_ps,edge_to_data_ps")
                self.assertEqual(len(rows) - 1, len(lane.retiming.transfers()))

    def test_missing_or_garbled_wave_fails(self):
        first, last = self.data_vectors()
        with tempfile.TemporaryDirectory() as folder:
            table = Path(folder) / "retiming.csv"
            record = self.record(first, last)
            del record["wave"][first]
            with self.assertRaises(KeyError):
                lane.retiming_windows(record, VDD, table)
            record = self.record(first, last)
            record["wave"][last] = np.full(record["time"].size, np.nan)
            with self.assertRaises(ValueError):
                lane.retiming_windows(record, VDD, table)


class LaneDeck(unittest.TestCase):
    def test_dividers_and_latches_held_for_the_operating_point_only(self):
        symbols = [0] * 4 + [1, -1] * 10
        deck = lane.build_deck("* header", "* netlist", 24, {name: 32 for name in lane.NAMES},
                               symbols, 24 * framing.UI, ["v(pad_p)"],
                               startup=lane.startup_lines(".param vdd=0.665\n")).splitlines()
        held = [index for index, line in enumerate(deck) if line.startswith(".ic ")]
        run = [index for index, line in enumerate(deck) if line.startswith(".tran ")]
        self.assertEqual(len(held), 1)
        self.assertEqual(len(run), 1)
        self.assertLess(held[0], run[0])
        self.assertNotIn("uic", deck[run[0]])
        self.assertIn("v(xlane.xdemux.xdiv_half.s)=", deck[held[0]])
        self.assertIn("v(xlane.xdemux.xshift_d0_1.s)=0 ", deck[held[0]])
        for name in lane.NAMES:
            self.assertIn(f"v(xlane.xsampler_{name}.qb)=0.665", deck[held[0]])

    def test_no_hold_without_start_up_lines(self):
        deck = lane.build_deck("* header", "* netlist", 24, {name: 32 for name in lane.NAMES},
                               [0] * 4 + [1, -1] * 10, 24 * framing.UI, ["v(pad_p)"])
        self.assertFalse(any(line.startswith(".ic ") for line in deck.splitlines()))


if __name__ == "__main__":
    unittest.main()
