import math
import re
import unittest

import numpy as np

from benches import pi

PERIOD = pi.PERIOD
VDD = 0.7
STEP = 0.25e-12


def clock_wave(time, rise_at, period=PERIOD, high=PERIOD / 2, ramp=30e-12):
    """Trapezoid clock with linear 0-100% ramps whose mid-rail crossings are at rise_at + k*period
    (rising) and rise_at + high + k*period (falling)."""
    phase = (time - rise_at + ramp / 2) % period
    wave = np.clip(phase / ramp, 0, 1)
    falling = np.clip((phase - high) / ramp, 0, 1)
    return VDD * (wave - falling)


DEMUX = """.subckt rx_demux q_d0 ck_d0 ck_e90 vdd vss
Xshift_1 q_d0 ck_e90 s1 vdd vss rx_dff
Xshift_2 s1 ck_e90 s2 vdd vss rx_dff
Xshift_3 s2 ck_d0 s3 vdd vss rx_dff
Xdummy_d0 ck_d0 vdd vss rx_clkpin
Xroute_d0_1 ck_d0 r1 rx_route scale={wire_scale}
Xroute_d0_2 r1 r2 rx_route scale={wire_scale}
Xdiv_half r2 half half_b vdd vss rx_div2
Xroute_e90_1 ck_e90 e1 rx_route scale={wire_scale}
Xdummy_e90 e1 vdd vss rx_clkpin
.ends rx_demux
"""


class DemuxLoadTest(unittest.TestCase):

    def test_pins_and_route_of_each_clock(self):
        self.assertEqual(pi.demux_load(DEMUX, "ck_d0"), (("rx_dff", "rx_clkpin"), 2, "rx_clkpin"))
        self.assertEqual(pi.demux_load(DEMUX, "ck_e90"), (("rx_dff", "rx_dff"), 1, "rx_clkpin"))
        idle = DEMUX.replace("Xdummy_e90 e1 vdd vss rx_clkpin", "Xdummy_e90 vss e1 dummy vdd vss rx_dff")
        self.assertEqual(pi.demux_load(idle, "ck_e90"), (("rx_dff", "rx_dff"), 1, "rx_dff"))

    def test_the_project_demux_is_read(self):
        self.assertEqual(pi.demux_load(pi.DEMUX.read_text()), (("rx_dff",) * 10, 3, "rx_clkpin"))

    def test_a_clock_with_no_load_fails(self):
        with self.assertRaises(pi.BenchError):
            pi.demux_load(DEMUX, "ck_d180")
        with self.assertRaises(pi.BenchError):
            pi.demux_load(DEMUX.replace("Xdiv_half r2 half half_b vdd vss rx_div2\n", ""), "ck_d0")

    def test_slice_carries_the_cells_that_were_read(self):
        lines = pi.slice_lines("d0", 0, "rx_pi", "rx_clkbuf", demux=pi.demux_load(DEMUX, "ck_d0"))
        pins = [line for line in lines if line.startswith(("xpin_", "xdiv_"))]
        self.assertEqual(pins, ["xpin_d0_1 0 ck_d0 pin_q_d0_1 vdd_load 0 rx_dff",
                                "xpin_d0_2 ck_d0 vdd_load 0 rx_clkpin",
                                "xdiv_d0 div_d0_2 vdd_load 0 rx_clkpin"])
        idle = DEMUX.replace("Xdummy_e90 e1 vdd vss rx_clkpin", "Xdummy_e90 vss e1 dummy vdd vss rx_dff")
        lines = pi.slice_lines("e90", 1, "rx_pi", "rx_clkbuf", demux=pi.demux_load(idle, "ck_e90"))
        self.assertIn("xdiv_e90 0 div_e90_1 div_q_e90 vdd_load 0 rx_dff", lines)
        self.assertEqual(sum(line.endswith("rx_clkpin") for line in lines), 0)


class HeaderTest(unittest.TestCase):

    def test_vdd_is_read(self):
        self.assertEqual(pi.header_vdd("* tt\n.temp 25\n.param vdd=0.665\n"), 0.665)

    def test_missing_vdd_fails(self):
        with self.assertRaises(pi.BenchError):
            pi.header_vdd("* tt\n.temp 25\n")


class CodeWireTest(unittest.TestCase):

    def test_one_step_moves_one_wire(self):
        schedule = [(0.0, 3), (100e-12, 4)]
        self.assertEqual(pi.code_pwl(schedule, "t3"), "0 {0*vdd} 1.00000e-10 {0*vdd} 1.15000e-10 {1*vdd}")
        self.assertEqual(pi.code_pwl(schedule, "t2"), "0 {1*vdd}")

    def test_boundary_moves_select(self):
        schedule = [(0.0, 15), (50e-12, 16), (90e-12, 15)]
        self.assertEqual(pi.code_pwl(schedule, "sel_e"),
                         "0 {0*vdd} 5.00000e-11 {0*vdd} 6.50000e-11 {1*vdd} "
                         "9.00000e-11 {1*vdd} 1.05000e-10 {0*vdd}")

    def test_schedule_must_start_at_zero(self):
        with self.assertRaises(pi.BenchError):
            pi.code_pwl([(10e-12, 0)], "t0")

    def test_changes_closer_than_a_ramp_fail(self):
        with self.assertRaises(pi.BenchError):
            pi.code_pwl([(0.0, 0), (100e-12, 1), (105e-12, 2)], "t0")


class ScheduleTest(unittest.TestCase):

    def test_changes_lead_each_edge(self):
        path = 90e-12
        schedule, expected, ends, stop = pi.sweep_schedule([0, 1, 2, 8, 9], path)
        self.assertEqual([code for _, code in schedule], [0, 1, 2, 8, 9])
        self.assertEqual(schedule[0][0], 0.0)
        for (change, code), edge in zip(schedule[1:], expected[1:]):
            self.assertAlmostEqual(edge - change, path + PERIOD + pi.LEAD_GAP, delta=1e-15)
        self.assertAlmostEqual(expected[0], pi.ck0_time(pi.LEAD_PERIODS) + path, delta=1e-15)
        # codes 0, 1, 8 and 9 get a third period for the settling check
        self.assertAlmostEqual(expected[1] - expected[0], 3 * PERIOD + PERIOD / 64, delta=1e-15)
        self.assertAlmostEqual(expected[2] - expected[1], 3 * PERIOD + PERIOD / 64, delta=1e-15)
        self.assertAlmostEqual(expected[3] - expected[2], 2 * PERIOD + 6 * PERIOD / 64, delta=1e-15)
        self.assertEqual(stop, ends[-1])

    def test_each_high_pulse_ends_before_the_next_code_arrives(self):
        for path in (60e-12, 90e-12, 120e-12):
            schedule, expected, ends, _ = pi.sweep_schedule(list(range(64)), path)
            for edge, end in zip(expected, ends):
                self.assertGreater(end - (edge - PERIOD), PERIOD / 2 + 10e-12)
            for (change, _), end in zip(schedule[1:], ends):
                self.assertAlmostEqual(end - change, path, delta=1e-15)


class EdgeTest(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 8 * PERIOD, STEP)

    def test_rising_and_falling_edges(self):
        wave = clock_wave(self.time, 40e-12)
        edge = pi.rising_near(self.time, wave, VDD / 2, 3 * PERIOD + 38e-12, 10e-12)
        self.assertAlmostEqual(edge, 3 * PERIOD + 40e-12, delta=0.01e-12)
        fall = pi.falling_after(self.time, wave, VDD / 2, edge, edge + PERIOD)
        self.assertAlmostEqual(fall - edge, PERIOD / 2, delta=0.01e-12)

    def test_edge_out_of_reach_fails(self):
        wave = clock_wave(self.time, 40e-12)
        with self.assertRaises(pi.BenchError):
            pi.rising_near(self.time, wave, VDD / 2, 3 * PERIOD + 80e-12, 10e-12)
        with self.assertRaises(pi.BenchError):
            pi.falling_after(self.time, wave, VDD / 2, 3 * PERIOD + 40e-12, 3 * PERIOD + 60e-12)

    def test_flat_wave_fails(self):
        with self.assertRaises(pi.BenchError):
            pi.rising_near(self.time, np.zeros_like(self.time), VDD / 2, PERIOD, PERIOD)

    def test_clock_reference_is_the_last_before(self):
        clock = clock_wave(self.time, 16e-12)
        reference = pi.clock_reference(self.time, clock, VDD / 2, 2 * PERIOD + 100e-12)
        self.assertAlmostEqual(reference, 2 * PERIOD + 16e-12, delta=0.01e-12)
        with self.assertRaises(pi.BenchError):
            pi.clock_reference(self.time, clock, VDD / 2, 10e-12)

    def test_path_read_from_a_run(self):
        ck0 = pi.ck0_time(0)
        clock = clock_wave(self.time, ck0)
        for code, path in ((63, 86e-12), (8, 115e-12), (0, 140e-12), (40, 40e-12)):
            pin = clock_wave(self.time, ck0 + path + code * PERIOD / 64)
            table = {"v(ck0)": clock, "v(ck_d0)": pin}
            self.assertAlmostEqual(pi.run_path(self.time, table, VDD / 2, code), path,
                                   delta=0.01e-12, msg=(code, path))
        table = {"v(ck0)": clock, "v(ck_d0)": np.zeros_like(self.time)}
        with self.assertRaises(pi.BenchError):
            pi.run_path(self.time, table, VDD / 2, 0)

    def test_path_below_the_floor_is_a_period_longer(self):
        self.assertAlmostEqual(pi.path_of(86e-12), 86e-12, delta=1e-18)
        self.assertAlmostEqual(pi.path_of(86e-12 - 2 * PERIOD), 86e-12, delta=1e-18)
        self.assertAlmostEqual(pi.path_of(20e-12), 20e-12 + PERIOD, delta=1e-18)
        self.assertAlmostEqual(pi.path_of(PERIOD + 31e-12), 31e-12, delta=1e-18)

    def test_edge_times_tell_rise_from_fall(self):
        # 30 ps rising ramp and 15 ps falling ramp, 0-100%, so 18 ps and 9 ps at 20-80%
        rising = clock_wave(self.time, 40e-12, ramp=30e-12)
        falling = clock_wave(self.time, 40e-12, ramp=15e-12)
        half = np.where((self.time + 30e-12 - 40e-12) % PERIOD < PERIOD / 2, rising, falling)
        rise, fall = pi.edge_times(self.time, half, VDD, 3 * PERIOD + 40e-12)
        self.assertAlmostEqual(rise, 18e-12, delta=0.05e-12)
        self.assertAlmostEqual(fall, 9e-12, delta=0.05e-12)


class DelayTest(unittest.TestCase):

    def test_unwrap_keeps_a_whole_turn(self):
        raw = [(100.0 + code * 125.0 / 64) % 125.0 for code in range(64)]
        delays = pi.unwrap_delays(raw)
        self.assertAlmostEqual(delays[0], 100.0)
        self.assertAlmostEqual(delays[63], 100.0 + 63 * 125.0 / 64)
        self.assertTrue(all(b > a for a, b in zip(delays, delays[1:])))

    def test_summary_of_a_known_sweep(self):
        # ideal line with one late code: the step into it and out of it differ by 2 x 1.5 ps
        figures = {}
        for code in range(64):
            delay = (130.0 + code * 125.0 / 64 + (1.5 if code == 40 else 0.0)) % 125.0
            figures[code] = {"delay": delay * 1e-12, "high": (60.0 + code % 5) * 1e-12,
                             "late": None,
                             "rise": 20e-12, "fall": 15e-12 + code * 1e-14}
        result = pi.summarise(figures, list(range(64)), 128e-12, [(32, 400e-6, 150e-6),
                                                                   (32, 420e-6, 160e-6)])
        self.assertAlmostEqual(result["clock_path_ps"], 130.0)
        self.assertAlmostEqual(result["delays_ps"][63], 130.0 + 63 * 125.0 / 64)
        self.assertAlmostEqual(result["step_max_ps"], 125.0 / 64 + 1.5)
        self.assertAlmostEqual(result["inl_deg"], (1.5 - 1.5 / 64) * 360 / 125.0, places=6)
        self.assertAlmostEqual(result["duty_min"], 60.0 / 125.0)
        self.assertAlmostEqual(result["duty_max"], 64.0 / 125.0)
        self.assertTrue(math.isnan(result["settle_step_ps"]))
        self.assertAlmostEqual(result["edge_fall_ps"], 15.63)
        self.assertAlmostEqual(result["slice_power_uw"], 410.0)
        self.assertAlmostEqual(result["clkbuf_power_uw"], 155.0)

    def test_summary_of_a_clock_short_of_the_rails(self):
        figures = {code: {"delay": (100.0 + code * 125.0 / 64) % 125.0 * 1e-12, "high": 6e-11,
                          "late": None, "rise": 2e-11, "fall": 2e-11,
                          "swing": (0.10 + code * 1e-3, 0.85 - code * 1e-3)} for code in range(64)}
        figures[9]["rise"] = figures[9]["fall"] = None
        result = pi.summarise(figures, list(range(64)), 100e-12)
        self.assertIsNone(result["edge_rise_ps"])
        self.assertIsNone(result["edge_fall_ps"])
        self.assertAlmostEqual(result["clock_low_share"], 0.163)
        self.assertAlmostEqual(result["clock_high_share"], 0.787)
        self.assertAlmostEqual(result["clock_path_ps"], 100.0)

    def test_summary_needs_every_code(self):
        figures = {code: {"delay": 1e-12, "high": 6e-11, "late": None, "rise": 2e-11,
                          "fall": 2e-11} for code in range(63)}
        with self.assertRaises(pi.BenchError):
            pi.summarise(figures, list(range(64)), 100e-12)

    def test_garbled_delay_fails(self):
        figures = {code: {"delay": 1e-12, "high": 6e-11, "late": None, "rise": 2e-11,
                          "fall": 2e-11} for code in range(64)}
        figures[7]["delay"] = math.nan
        with self.assertRaises(ValueError):
            pi.summarise(figures, list(range(64)), 100e-12)

    def test_power_from_a_known_current(self):
        time = np.linspace(0, 1e-9, 101)
        current = np.full_like(time, -2e-3)
        self.assertAlmostEqual(pi.average_power(time, current, VDD, 0, 1e-9), 1.4e-3)
        with self.assertRaises(pi.BenchError):
            pi.average_power(time, current, VDD, 2e-9, 3e-9)


class SettlingTest(unittest.TestCase):

    def figures(self, late_shift):
        figures = {}
        for code in range(64):
            delay = (100.0 + code * 2.0) * 1e-12
            figures[code] = {"delay": delay, "late": None}
        for code, shift in late_shift.items():
            figures[code]["late"] = figures[code]["delay"] + shift
        return figures

    def test_delay_and_step_changes(self):
        # code 8 moves 0.4 ps and code 9 0.1 ps one edge later, so their step moves 0.3 ps
        figures = self.figures({8: -0.4e-12, 9: -0.1e-12, 16: 0.05e-12, 17: 0.05e-12})
        delay, step = pi.settling(figures, list(range(64)))
        self.assertAlmostEqual(delay, 0.4e-12, delta=1e-16)
        self.assertAlmostEqual(step, 0.3e-12, delta=1e-16)
        figures = self.figures({8: -0.1e-12, 9: -0.4e-12})
        self.assertAlmostEqual(pi.settling(figures, list(range(64)))[1], 0.3e-12, delta=1e-16)

    def test_a_late_edge_across_the_wrap(self):
        figures = self.figures({56: 0.0, 57: 0.0})
        figures[57]["late"] = figures[57]["delay"] - PERIOD + 0.2e-12
        self.assertAlmostEqual(pi.settling(figures, list(range(64)))[1], 0.2e-12, delta=1e-16)

    def test_no_pair_is_undecided(self):
        delay, step = pi.settling(self.figures({}), list(range(64)))
        self.assertTrue(math.isnan(delay) and math.isnan(step))


def edge_wave(time, rises, high=PERIOD / 2, ramp=30e-12):
    """Clock with linear ramps whose rising mid-rail crossings are the given times, each
    high for `high`."""
    wave = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise + ramp / 2) / ramp, 0, 1)
        down = np.clip((time - rise - high + ramp / 2) / ramp, 0, 1)
        wave += up - down
    return VDD * wave


class SkewTest(unittest.TestCase):

    def setUp(self):
        self.time = np.arange(0, 8 * PERIOD, STEP)

    def table(self, e90_late, d180_late, e270_late, d0_moves=()):
        """Four clocks from 50 ps on, each late against its quarter by the given amount;
        d0_moves shifts D0's edges in turn."""
        def rises(offset, late):
            return [50e-12 + offset + late + k * PERIOD for k in range(-1, 8)]
        d0 = rises(0.0, 0.0)
        for index, move in enumerate(d0_moves):
            d0[index] += move
        return {"v(ck_d0)": edge_wave(self.time, d0),
                "v(ck_e90)": edge_wave(self.time, rises(PERIOD / 4, e90_late)),
                "v(ck_d180)": edge_wave(self.time, rises(PERIOD / 2, d180_late)),
                "v(ck_e270)": edge_wave(self.time, rises(3 * PERIOD / 4, e270_late))}

    def test_known_errors_and_their_signs(self):
        anchor = 4 * PERIOD + 50e-12
        e_d0, e_d180, edges = pi.die_figures(self.time, self.table(2e-12, -1e-12, 0.4e-12),
                                             VDD / 2, anchor)
        self.assertAlmostEqual(e_d0 * 1e12, -1.2, delta=0.005)
        self.assertAlmostEqual(e_d180 * 1e12, -2.2, delta=0.005)
        self.assertAlmostEqual((edges[0] - anchor) * 1e12, -31.25 + 0.4, delta=0.005)
        self.assertAlmostEqual((edges[4] - anchor) * 1e12, 93.75 + 0.4, delta=0.005)
        e_d0, e_d180, _ = pi.die_figures(self.time, self.table(-0.6e-12, 3e-12, -3e-12),
                                         VDD / 2, anchor)
        self.assertAlmostEqual(e_d0 * 1e12, 1.8, delta=0.005)
        self.assertAlmostEqual(e_d180 * 1e12, 4.8, delta=0.005)

    def test_a_late_data_clock_is_positive(self):
        table = self.table(0.0, 2.5e-12, 0.0)
        e_d0, e_d180, _ = pi.die_figures(self.time, table, VDD / 2, 4 * PERIOD + 50e-12)
        self.assertAlmostEqual(e_d0 * 1e12, 0.0, delta=0.005)
        self.assertAlmostEqual(e_d180 * 1e12, 2.5, delta=0.005)

    def test_missing_partner_fails(self):
        table = self.table(0.0, 0.0, 0.0)
        table["v(ck_e270)"] = np.zeros_like(self.time)
        with self.assertRaises(pi.BenchError):
            pi.die_figures(self.time, table, VDD / 2, 4 * PERIOD + 50e-12)

    def test_an_edge_still_moving_fails(self):
        anchor = 4 * PERIOD + 50e-12
        moves = [0.0] * 5 + [0.01e-12]
        e_d0, e_d180, moved = pi.settled_errors(self.time, self.table(1e-12, 0.0, 1e-12, moves),
                                                VDD / 2, anchor, limit=20e-15)
        self.assertAlmostEqual(moved * 1e15, 10, delta=1)
        self.assertAlmostEqual(e_d0 * 1e12, -0.99, delta=0.005)
        moves = [0.0] * 5 + [0.05e-12]
        with self.assertRaises(pi.BenchError):
            pi.settled_errors(self.time, self.table(1e-12, 0.0, 1e-12, moves), VDD / 2, anchor,
                              limit=20e-15)
        moves = [0.0] * 4 + [0.05e-12]
        with self.assertRaises(pi.BenchError):
            pi.settled_errors(self.time, self.table(1e-12, 0.0, 1e-12, moves), VDD / 2, anchor,
                              limit=20e-15)

    def test_held_schedule(self):
        path = 114e-12
        hold = pi.SKEW_HOLD_PERIODS
        schedule, anchors, stop = pi.held_schedule([7, 15, 3], path)
        self.assertEqual([code for _, code in schedule], [7, 15, 3])
        self.assertEqual(schedule[0][0], 0.0)
        self.assertGreaterEqual(anchors[0] - PERIOD / 4 - path, (hold + 2) * PERIOD)
        for (change, code), anchor in zip(schedule[1:], anchors[1:]):
            ahead = anchor - PERIOD / 4 - path - change
            self.assertGreaterEqual(ahead, hold * PERIOD)
            self.assertLess(ahead, (hold + 1) * PERIOD + pi.LEAD_GAP)
        for (change, _), anchor in zip(schedule[1:], anchors):
            self.assertGreater(change, anchor + 0.75 * PERIOD)
        self.assertGreaterEqual(stop, anchors[-1] + 7 * PERIOD / 8)
        with self.assertRaises(pi.BenchError):
            pi.held_schedule([], path)


def fake_pi():
    """An rx_pi of the project's shape: select inverters, 16 multiplexer devices, units."""
    lines = [".subckt rx_pi ph_a ph_b ph_c ph_d sel_e sel_o "
             + " ".join(f"t{unit}" for unit in range(16)) + " clk_out vdd vss",
             "Nsel_e_n sel_e_b sel_e vss vss nmos_lvt l=21n nfin=1 $ static select"]
    for phase in "acbd":
        for part in ("pi", "pe", "ne", "ni"):
            lines.append(f"Nmux_{phase}_{part} x y z w nmos_lvt l=21n nfin=3 $ mux")
    lines += ["Cl_mux_a_ps mux_a_ps vss {0.15f*cap_spread}",
              "Cl_even_b even_b vss {0.15f*cap_spread}",
              "Nu0e_pi u0e_ps even_b vdd vdd pmos_lvt l=21n nfin=1 $ unit",
              "Cmix mix vss {12f*cap_spread}", ".ends rx_pi"]
    return "\n".join(lines) + "\n"


class DeckTest(unittest.TestCase):

    HEADER = "* tt\n.param vdd=0.7\n"

    def test_a_sweep_builds_its_measured_slice_whole_and_the_others_inputs(self):
        deck, vectors = pi.build_deck(self.HEADER, fake_pi(), [(0.0, 0)], 1e-9, "t.dat",
                                      loaded=["d0"], slices=["d0"])
        self.assertIn("xpi_d0 ck0 ck90 ck180 ck270 ", deck)
        self.assertIn("xsampler_d0 ", deck)
        self.assertIn("xpi_e90 ck90 ck180 ck270 ck0 ", deck)
        for slot in ("e90", "d180", "e270"):
            self.assertRegex(deck, rf"xpi_{slot} .* vdd_load 0 rx_pi_phase_load\n")
            self.assertNotIn(f"xclkbuf_{slot} ", deck)
            self.assertNotIn(f"v(ck_{slot})", vectors)
        load = pi.phase_load_cell(fake_pi())
        self.assertEqual(load.count("\nNmux_"), 16)
        self.assertIn("Nsel_e_n", load)
        self.assertIn("Cl_even_b", load)
        self.assertNotIn("Nu0e_pi", load)
        self.assertNotIn("Cmix", load)
        whole, _ = pi.build_deck(self.HEADER, fake_pi(), [(0.0, 0)], 1e-9, "t.dat", loaded=["d0"])
        self.assertEqual(len(re.findall(r"^xpi_\w+ .* rx_pi$", whole, re.MULTILINE)), 4)
        self.assertNotIn("rx_pi_phase_load", whole)
        self.assertEqual(whole.count(" rx_sampler\n"), 1)

    def test_an_input_stage_short_of_devices_fails(self):
        short = fake_pi().replace("Nmux_d_ni x y z w nmos_lvt l=21n nfin=3 $ mux\n", "")
        with self.assertRaises(pi.BenchError):
            pi.phase_load_cell(short)

    def test_a_loaded_slice_that_is_not_built_fails(self):
        with self.assertRaises(pi.BenchError):
            pi.build_deck(self.HEADER, fake_pi(), [(0.0, 0)], 1e-9, "t.dat", loaded=["e90"],
                          slices=["d0"])
        with self.assertRaises(pi.BenchError):
            pi.build_deck(self.HEADER, fake_pi(), [(0.0, 0)], 1e-9, "t.dat", slices=[])


class MismatchTest(unittest.TestCase):

    def test_every_slice_gets_its_own_cells(self):
        text = pi.spice.netlist_text(["rx_pi", "rx_clkbuf"])
        cells, variants = pi.mismatch_variants(text, "amber")
        self.assertEqual(cells["e90"], ("rx_pi_e90_amber", "rx_clkbuf_e90_amber"))
        self.assertEqual(variants.count(".subckt rx_pi_"), 4)
        self.assertEqual(variants.count(".subckt rx_clkbuf_"), 4)
        again, _ = pi.mismatch_variants(text, "amber")
        self.assertEqual(again, cells)
        other = pi.mismatch_variants(text, "basalt")[1]
        self.assertNotEqual(other.replace("basalt", "amber"), variants)

    def test_includes_are_read_and_a_missing_file_fails(self):
        text = pi.expanded('* cells\n.include "' + str(pi.spice.CIRCUITS / "rx_clkbuf.sp") + '"\n')
        self.assertIn(".subckt rx_clkbuf", text)
        with self.assertRaises(FileNotFoundError):
            pi.expanded('.include "/nonexistent/rx_nokit.sp"\n')


if __name__ == "__main__":
    unittest.main()


class FilledCurve(unittest.TestCase):
    def test_straight_line_with_a_wrap_comes_back_whole(self):
        period = 125.0
        true = [90.0 + code * period / 64 + 2.0 * np.sin(2 * np.pi * code / 16) for code in range(64)]
        codes = list(range(0, 64, 4))
        raw = [true[code] % period for code in codes]
        filled = pi.fill_curve(codes, raw, 90.0, period)
        self.assertEqual(len(filled), 64)
        for code in codes:
            self.assertAlmostEqual(filled[code], true[code], places=9)
        self.assertAlmostEqual(filled[2], (true[0] + true[4]) / 2, places=9)

    def test_turn_is_placed_by_the_clock_path(self):
        codes = list(range(0, 64, 8))
        raw = [10.0 + code * 125.0 / 64 for code in codes]
        self.assertAlmostEqual(pi.fill_curve(codes, raw, 130.0)[0], 135.0)
        self.assertAlmostEqual(pi.fill_curve(codes, raw, 20.0)[0], 10.0)

    def test_garbled_codes_or_delays_fail(self):
        with self.assertRaises(pi.BenchError):
            pi.fill_curve([0, 4, 8], [1.0, 2.0, 3.0], 0.0)
        with self.assertRaises(pi.BenchError):
            pi.fill_curve([0, 8, 4, 12], [1.0, 2.0, 3.0, 4.0], 0.0)
        with self.assertRaises(pi.BenchError):
            pi.fill_curve([0, 4, 8, 12], [1.0, float("nan"), 3.0, 4.0], 0.0)
