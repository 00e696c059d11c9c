import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from benches import eye as eye_bench, lane as lane_bench, logic as logic_bench  # noqa: E402
from benches import model as bench  # noqa: E402

HEADER = "* tt\n.param vdd=0.7\n"
VDD = 0.7
PERIOD = bench.PERIOD


def elements(deck):
    """Element lines of a deck as (name, nodes), continuation lines joined."""
    rows = []
    for line in deck.splitlines():
        if line.startswith("+") and rows:
            rows[-1] += " " + line[1:]
        elif line and not line.startswith(("*", ".")):
            rows.append(line)
    found = []
    for row in rows:
        words = row.split()
        name = words[0]
        if name[0] in "VvRrCcBb":
            found.append((name, words[1:3]))
        elif name[0] in "Xx":
            found.append((name, [w for w in words[1:-1] if "=" not in w]))
        elif name[0] in "Nn":
            found.append((name, words[1:5]))
    return found


def touching(deck, node):
    return sorted(name for name, nodes in elements(deck) if node in nodes)


# DECKS

class ApertureDeck(unittest.TestCase):
    def deck(self, scale):
        with mock.patch.dict(bench.spice.WIRE_SCALES, {"wire_scale": scale}):
            deck, vectors = bench.decision_deck("t", HEADER, "", 0.4, bench.aperture_levels(
                [(0.5, 20.0), (0.9, 30.0)]), 1e-9, 1e-12)
        return deck, vectors

    def test_steps_drive_the_sampler_pins_from_a_stiff_source(self):
        deck, vectors = self.deck(1.0)
        self.assertEqual(touching(deck, "in_p"), ["Vlevel_p", "xsampler_d0"])
        self.assertEqual(touching(deck, "in_n"), ["Vlevel_n", "xsampler_d0"])
        for side in ("p", "n"):
            line = next(line for line in deck.splitlines() if line.startswith(f"Vlevel_{side} "))
            self.assertEqual(line.split()[1:3], [f"in_{side}", "0"])
        self.assertFalse(any(line.startswith(("Rin_", "Bnoise")) for line in deck.splitlines()))
        self.assertIn("v(in_p)", vectors)

    def test_a_wire_scale_reaches_the_clock_net_alone(self):
        one, _ = self.deck(1.0)
        two, _ = self.deck(2.0)
        changed = [(a, b) for a, b in zip(one.splitlines(), two.splitlines()) if a != b]
        self.assertEqual(len(changed), 1)
        self.assertTrue(changed[0][0].startswith(".param wire_scale=1"))
        self.assertTrue(changed[0][1].startswith(".param wire_scale=2"))
        routes = [line for line in one.splitlines() if " rx_route " in line]
        self.assertTrue(routes)
        self.assertTrue(all(line.startswith(("xroute_clk_d0", "xdiv_route_d0")) for line in routes))


class SCurveDeck(unittest.TestCase):
    def test_levels_through_the_buffer_and_route_and_noise_at_the_pin(self):
        noise = [(0.0, 0.0), (1e-12, 1e-3), (3e-12, -1e-3), (5e-12, 0.0)]
        deck, _ = bench.decision_deck("t", HEADER, "", 0.4, [(0.0, 0.0), (1e-9, 0.0)], 1e-9,
                                      1e-12, noise)
        self.assertEqual(touching(deck, "in_p"), ["Bnoise", "xsampler_d0"])
        self.assertEqual(touching(deck, "in_n"), ["xroute_n3", "xsampler_d0"])
        self.assertEqual(touching(deck, "route_p"), ["Bnoise", "xroute_p3"])
        self.assertEqual(touching(deck, "src_p"), ["Rin_p", "Vlevel_p"])
        self.assertEqual(touching(deck, "src_n"), ["Rin_n", "Vlevel_n"])
        for side in ("p", "n"):
            self.assertEqual(touching(deck, f"drive_{side}"), [f"Rin_{side}", f"xroute_{side}1"])


class PulseDeck(unittest.TestCase):
    def test_bench_phases_shifted_and_every_clock_loaded_as_in_the_lane(self):
        shift = 37.5e-12
        deck, vectors = bench.front_end_deck(HEADER, "", bench.pulse_symbols(), "t", shift)
        lines = deck.splitlines()
        for index, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
            line = next(line for line in lines if line.startswith(f"V{name} "))
            delay = float(line.split("PULSE(")[1].split()[2])
            self.assertAlmostEqual(delay, shift + index * PERIOD / 4, delta=1e-16)
        for name in bench.NAMES:
            pins = [line for line in lines if line.endswith(" rx_clkpin")
                    and line.split()[1] == f"ck_{name}"]
            self.assertEqual(len(pins), bench.DEMUX_FLOP_PINS)
            self.assertIn(f"xdiv_pin_{name} div_route_{name}_3 vdd 0 rx_clkpin", lines)
        self.assertIn("v(ck_d0)", vectors)

    def test_no_shift_keeps_the_bench_phases(self):
        deck, _ = bench.front_end_deck(HEADER, "", bench.pulse_symbols(), "t")
        line = next(line for line in deck.splitlines() if line.startswith("Vck90 "))
        self.assertAlmostEqual(float(line.split("PULSE(")[1].split()[2]), PERIOD / 4, delta=1e-16)


# APERTURE ANALYSIS

def window_record(plan, instant, width, path, route_tau=0.0, common=0.4, step=0.1e-12):
    """A decision record of the aperture deck for a sampler that weighs its differential
    input uniformly over `width` centred `instant` after its clock pin, the pin `path` after
    each source edge. route_tau puts a first-order RC between the steps and the pins."""
    points = bench.aperture_levels(plan)
    stop = bench.source_edge(len(plan) + 3)
    time = np.arange(0.0, stop, step)
    source = np.interp(time, [t for t, _ in points], [v for _, v in points])
    pins = source.copy()
    if route_tau > 0:
        keep = np.exp(-step / route_tau)
        for k in range(1, pins.size):
            pins[k] = keep * pins[k - 1] + (1 - keep) * source[k]
    first = bench.source_edge(0) + path
    phase = (time - first + 10e-12) % PERIOD - 10e-12
    clock = VDD * np.clip(np.minimum((phase + 5e-12) / 10e-12,
                                     (PERIOD / 2 + 5e-12 - phase) / 10e-12), 0, 1)
    q = np.zeros_like(time)
    for k in range(len(plan)):
        edge = bench.source_edge(k + 2) + path
        inside = np.abs(time - edge - instant) <= width / 2
        bit = float(np.sum(pins[inside]) > 0)
        q[(time > edge + 15e-12) & (time < edge + PERIOD + 5e-12)] = bit * VDD
    table = {"v(ck_d0)": clock, "v(q_d0)": q, "v(in_p)": common + pins / 2,
             "v(in_n)": common - pins / 2}
    return time, table


class ApertureWindow(unittest.TestCase):
    def measure(self, instant, width, path, route_tau=0.0):
        plans = []

        def run(header, netlist, folder, common, plan):
            plans.append(plan)
            return window_record(plan, instant, width, path, route_tau, common)

        with tempfile.TemporaryDirectory() as folder:
            result = bench.aperture(HEADER, "", folder, 0.4, run=run)
        return result, plans

    def test_known_windows_at_the_pins(self):
        for instant, width, path in ((6e-12, 14e-12, 35e-12), (12e-12, 8e-12, 28e-12)):
            result, plans = self.measure(instant, width, path)
            self.assertAlmostEqual(result["instant_s"], instant, delta=0.6e-12)
            # 10 to 90% of a uniform window
            self.assertAlmostEqual(result["width_s"], 0.8 * width, delta=1.1e-12)
            self.assertLess(result["early_s"], result["instant_s"])
            self.assertLess(result["instant_s"], result["late_s"])
            self.assertAlmostEqual(result["clock_pin_s"], path, delta=0.1e-12)
            self.assertLessEqual(len(plans), 3)

    def test_a_route_between_the_steps_and_the_pins_reads_a_wider_window(self):
        stiff, _ = self.measure(6e-12, 14e-12, 35e-12)
        slowed, _ = self.measure(6e-12, 14e-12, 35e-12, route_tau=5e-12)
        self.assertGreater(slowed["width_s"], stiff["width_s"] + 3e-12)

    def test_a_decision_at_mid_rail_fails(self):
        def run(header, netlist, folder, common, plan):
            time, table = window_record(plan, 6e-12, 14e-12, 35e-12)
            table["v(q_d0)"] = np.full_like(time, VDD / 2)
            return time, table

        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.CharacterisationError):
                bench.aperture(HEADER, "", folder, 0.4, run=run)

    def test_a_missing_pin_vector_fails(self):
        def run(header, netlist, folder, common, plan):
            time, table = window_record(plan, 6e-12, 14e-12, 35e-12)
            del table["v(in_n)"]
            return time, table

        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(KeyError):
                bench.aperture(HEADER, "", folder, 0.4, run=run)


# PULSE AT THE LANE'S PHASE

def lock_parameters(delays_ps, clock_pin_s, ck0_edge_s=16.7e-12):
    return {"interpolator": {"delays_ps": list(delays_ps)},
            "aperture": {"clock_pin_s": clock_pin_s},
            "clock": {"ck0_edge_s": ck0_edge_s}}


class PulseClock(unittest.TestCase):
    delays = 70.0 + np.arange(64) * 125.0 / 64

    def test_the_pin_lands_on_the_lane_pin_at_the_code(self):
        for code, path in ((5, 30e-12), (27, 48e-12), (0, 95e-12)):
            clock = bench.pulse_clock(lock_parameters(self.delays, path), code)
            self.assertEqual(clock["code"], code)
            self.assertTrue(0 <= clock["shift_s"] < PERIOD)
            lane = 16.7e-12 + self.delays[code] * 1e-12
            pulse = 16.7e-12 + clock["shift_s"] + path
            self.assertAlmostEqual((pulse - lane + PERIOD / 2) % PERIOD - PERIOD / 2, 0.0, delta=1e-18)
            self.assertAlmostEqual(clock["pin_s"], lane % PERIOD, delta=1e-18)

    def test_codes_in_both_orders_move_the_shift_by_their_delays(self):
        parameters = lock_parameters(self.delays, 40e-12)
        low, high = bench.pulse_clock(parameters, 4), bench.pulse_clock(parameters, 12)
        self.assertAlmostEqual(high["shift_s"] - low["shift_s"], 8 * 125e-12 / 64, delta=1e-18)

    def test_a_bad_code_or_missing_path_fails(self):
        parameters = lock_parameters(self.delays, 40e-12)
        for code in (64, -1, 3.0, True):
            with self.assertRaises(bench.CharacterisationError):
                bench.pulse_clock(parameters, code)
        del parameters["aperture"]["clock_pin_s"]
        with self.assertRaises(KeyError):
            bench.pulse_clock(parameters, 3)


class PinError(unittest.TestCase):
    def clock(self, first, step=0.1e-12, count=8):
        time = np.arange(0.0, count * PERIOD, step)
        phase = (time - first + 10e-12) % PERIOD - 10e-12
        wave = VDD * np.clip(np.minimum((phase + 5e-12) / 10e-12,
                                        (PERIOD / 2 + 5e-12 - phase) / 10e-12), 0, 1)
        return time, wave

    def test_late_and_early_pins(self):
        for offset in (3e-12, -1.5e-12, 60e-12):
            time, wave = self.clock(40e-12 + offset)
            error = bench.pin_error(time, wave, VDD, 40e-12 + 3 * PERIOD)
            self.assertAlmostEqual(error, offset, delta=0.05e-12)

    def test_edges_before_the_start_are_left_out(self):
        time, wave = self.clock(40e-12)
        wave = np.where(time < 2 * PERIOD, np.roll(wave, 30), wave)
        error = bench.pin_error(time, wave, VDD, 40e-12, after=2 * PERIOD)
        self.assertAlmostEqual(error, 0.0, delta=0.05e-12)

    def test_no_edges_or_a_garbled_clock_fails(self):
        time, wave = self.clock(40e-12)
        with self.assertRaises(bench.CharacterisationError):
            bench.pin_error(time, np.zeros_like(wave), VDD, 40e-12)
        wave[100] = np.nan
        with self.assertRaises(bench.CharacterisationError):
            bench.pin_error(time, wave, VDD, 40e-12)


class PulsePlan(unittest.TestCase):
    """characterise() with every block simulation replaced, to show which pulse runs at
    which clock."""

    delays = list(70.0 + np.arange(64) * 125.0 / 64)

    def run_blocks(self, blocks, lane_pulse_fails=False, aperture_fails=False):
        calls = []

        def pulse(header, netlist, workdir, clock=None, name="pulse"):
            calls.append((name, clock))
            if clock is not None and lane_pulse_fails:
                raise bench.CharacterisationError("no pulse")
            return {"step_s": 0.5e-12, "volts": [0.0, 0.1 if clock is None else 0.2, 0.0, 0.0],
                    "asymmetry": 0.0}

        def sampler_block(header, netlist, workdir):
            if aperture_fails:
                raise bench.CharacterisationError("no aperture")
            return {"instant_s": 5e-12, "width_s": 11e-12, "clock_pin_s": 41e-12}, {}

        sweep = {"delays_ps": self.delays, "period_ps": 125.0, "step_max_ps": 2.0,
                 "inl_deg": 1.0, "clock_path_ps": self.delays[0]}
        patches = [mock.patch.object(bench, "pulse_response", pulse),
                   mock.patch.object(bench, "noise_and_sampler", sampler_block),
                   mock.patch.object(bench, "transfer", lambda *a: {"gain": 2.0}),
                   mock.patch.object(bench, "front_end_noise", lambda *a: {"buffer_rms_v": 1e-3}),
                   mock.patch.object(bench, "lock_codes", lambda parameters: [9, 17]),
                   mock.patch.object(bench.pi, "code_curve", lambda *a: sweep),
                   mock.patch.object(bench.timeline, "channel_flight_ui", lambda *a: 19),
                   mock.patch.object(bench.sampler, "trim_points", lambda *a: dict.fromkeys(
                       ("codes", "offset_mv", "mean_step_mv", "range_mv", "fine_range_mv", "line_codes",
                        "line_offset_mv", "line_overlap_mv"), []))]
        with tempfile.TemporaryDirectory() as folder:
            for patch in patches:
                patch.start()
            try:
                try:
                    parameters = bench.characterise(HEADER, "", folder, blocks=blocks)
                    error = None
                except bench.CharacterisationError as failure:
                    parameters, error = failure.parameters, failure
            finally:
                for patch in patches:
                    patch.stop()
        return parameters, calls, error

    def test_lane_and_logic_choices_run_the_pulse_again_at_the_lock_code(self):
        for blocks in (lane_bench.LOGIC_BLOCKS, logic_bench.BLOCKS):
            self.assertTrue(bench.lane_phase(blocks))
            parameters, calls, error = self.run_blocks(blocks)
            self.assertIsNone(error)
            self.assertEqual([name for name, _ in calls], ["pulse_bench", "pulse"])
            self.assertIsNone(calls[0][1])
            clock = calls[1][1]
            self.assertEqual(clock["code"], 9)
            self.assertAlmostEqual(clock["shift_s"], (self.delays[9] * 1e-12 - 41e-12) % PERIOD,
                                   delta=1e-18)
            self.assertEqual(parameters["pulse"]["volts"][1], 0.2)
            self.assertEqual(parameters["pulse_bench"]["volts"][1], 0.1)

    def test_the_eye_bench_keeps_the_bench_phases(self):
        self.assertFalse(bench.lane_phase(eye_bench.BLOCKS))
        parameters, calls, error = self.run_blocks(eye_bench.BLOCKS)
        self.assertIsNone(error)
        self.assertEqual(calls, [("pulse", None)])
        self.assertNotIn("pulse_bench", parameters)

    def test_a_failed_lane_pulse_fails_and_leaves_no_pulse(self):
        parameters, _, error = self.run_blocks(lane_bench.LOGIC_BLOCKS, lane_pulse_fails=True)
        self.assertIsNotNone(error)
        self.assertIn("pulse", parameters["failures"])
        self.assertNotIn("pulse", parameters)
        self.assertIn("pulse_bench", parameters)

    def test_a_failed_aperture_leaves_the_lane_pulse_unrun(self):
        parameters, calls, error = self.run_blocks(lane_bench.LOGIC_BLOCKS, aperture_fails=True)
        self.assertIsNotNone(error)
        self.assertIn("pulse_lane", parameters["failures"])
        self.assertEqual([name for name, _ in calls], ["pulse_bench"])
        self.assertNotIn("pulse", parameters)


if __name__ == "__main__":
    unittest.main()
