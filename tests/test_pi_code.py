import math
import re
import unittest
from pathlib import Path

from model import pi_code

SWEEP_DECK = Path(__file__).resolve().parents[1] / "benches" / "blocks" / "rx_pi_sweep.sp"


def ideal_delays(offset=10.0):
    return [(offset + code * 125.0 / 64) % 125.0 for code in range(64)]


class WiresTest(unittest.TestCase):

    def test_hand_values(self):
        code_0 = pi_code.wires(0)
        self.assertEqual((code_0["sel_e"], code_0["sel_o"]), (0, 0))
        self.assertEqual(sum(code_0[f"t{unit}"] for unit in range(16)), 0)

        code_5 = pi_code.wires(5)
        self.assertEqual([code_5[f"t{unit}"] for unit in range(7)], [1, 1, 1, 1, 1, 0, 0])

        code_20 = pi_code.wires(20)
        self.assertEqual((code_20["sel_e"], code_20["sel_o"]), (1, 0))
        self.assertEqual(sum(code_20[f"t{unit}"] for unit in range(16)), 12)
        self.assertEqual(code_20["t11"], 1)
        self.assertEqual(code_20["t12"], 0)

        code_35 = pi_code.wires(35)
        self.assertEqual((code_35["sel_e"], code_35["sel_o"]), (1, 1))
        self.assertEqual(sum(code_35[f"t{unit}"] for unit in range(16)), 3)

        code_63 = pi_code.wires(63)
        self.assertEqual((code_63["sel_e"], code_63["sel_o"]), (0, 1))
        self.assertEqual(sum(code_63[f"t{unit}"] for unit in range(16)), 1)

    def test_neighbours_differ_by_one_t_and_one_sel(self):
        for code in range(64):
            names = pi_code.changed(code, (code + 1) % 64)
            t_names = [name for name in names if name.startswith("t")]
            sel_names = [name for name in names if name.startswith("sel")]
            self.assertEqual(len(t_names), 1, code)
            self.assertLessEqual(len(sel_names), 1, code)
            self.assertEqual(len(sel_names), int((code + 1) % 16 == 0), code)

    def test_either_order_passes_neighbours(self):
        for code in range(15, 64, 16):
            after = (code + 1) % 64
            names = pi_code.changed(code, after)
            for first in names:
                halfway = dict(pi_code.wires(code))
                halfway[first] = pi_code.wires(after)[first]
                self.assertIn(pi_code.equivalent_code(halfway), (code, after, (after + 1) % 64),
                              (code, first))

    def test_two_code_jump_skewed(self):
        for code in (14, 30, 46, 62, 63):
            after = (code + 2) % 64
            names = pi_code.changed(code, after)
            for first in names:
                halfway = dict(pi_code.wires(code))
                halfway[first] = pi_code.wires(after)[first]
                passing = pi_code.equivalent_code(halfway)
                distance = min(min((passing - end) % 64, (end - passing) % 64)
                               for end in (code, after))
                self.assertLessEqual(distance, 2, (code, first, passing))

    def test_equivalent_code_of_codes(self):
        for code in range(64):
            self.assertEqual(pi_code.equivalent_code(pi_code.wires(code)), code)

    def test_out_of_range_raises(self):
        for code in (-1, 64, 100):
            with self.assertRaises(ValueError):
                pi_code.wires(code)
        for code in (3.0, "7", None, True):
            with self.assertRaises(TypeError):
                pi_code.wires(code)


class SweepDeckTest(unittest.TestCase):

    def test_deck_mapping_matches(self):
        scope = {"floor": math.floor, "abs": abs, "min": min, "max": max, "vdd": 1}
        for line in SWEEP_DECK.read_text().splitlines():
            match = re.match(r"^\.func\s+(\w+)\(([^)]*)\)\s*\{(.*)\}\s*$", line)
            if match:
                name, arguments, body = match.groups()
                scope[name] = eval(f"lambda {arguments}: {body}", scope)
        for code in range(64):
            expected = pi_code.wires(code)
            self.assertEqual(scope["sel_e_level"](code), expected["sel_e"], code)
            self.assertEqual(scope["sel_o_level"](code), expected["sel_o"], code)
            for unit in range(16):
                self.assertEqual(scope["unit_level"](code, unit), expected[f"t{unit}"], (code, unit))


class FiguresTest(unittest.TestCase):

    def test_ideal_sweep(self):
        delays = ideal_delays()
        self.assertAlmostEqual(pi_code.step_max_ps(delays), 125.0 / 64, places=9)
        self.assertAlmostEqual(pi_code.inl_deg(delays), 0.0, places=9)

    def test_one_late_code(self):
        delays = ideal_delays()
        delays[40] += 2.0
        # Offset moves by 2/64, so the late code sits 2*63/64 ps from the line
        self.assertAlmostEqual(pi_code.inl_deg(delays), 2.0 * 63 / 64 * 360 / 125, places=9)
        self.assertAlmostEqual(pi_code.step_max_ps(delays), 125.0 / 64 + 2.0, places=9)

    def test_step_sign_and_order(self):
        early = ideal_delays()
        early[10] -= 3.0
        late = ideal_delays()
        late[10] += 1.0
        self.assertAlmostEqual(pi_code.step_max_ps(early), 125.0 / 64 + 3.0, places=9)
        self.assertAlmostEqual(pi_code.step_max_ps(late), 125.0 / 64 + 1.0, places=9)
        both = ideal_delays()
        both[10] += 1.0
        both[50] -= 3.0
        reverse = ideal_delays()
        reverse[10] -= 3.0
        reverse[50] += 1.0
        self.assertAlmostEqual(pi_code.step_max_ps(both), pi_code.step_max_ps(reverse), places=9)

    def test_quadrant_sawtooth(self):
        # Each quadrant's 16 codes span 8 ps more than their share, so every step inside a
        # quadrant is 125/64 + 0.5 = 2.453125 ps and the step into the next quadrant gives
        # the 15 x 0.5 = 7.5 ps back: 1.953125 - 7.5 = -5.546875 ps, the largest step.
        delays = [10.0 + code * 125.0 / 64 + 0.5 * (code % 16) for code in range(64)]
        steps = pi_code.steps(delays)
        self.assertAlmostEqual(max(steps), 2.453125, places=9)
        self.assertAlmostEqual(pi_code.step_max_ps(delays), 5.546875, places=9)

    def test_backward_step_larger_than_forward_in_either_order(self):
        # A drop of 7 ps at one code and a jump of 2 ps at another, the 5 ps between spread
        # evenly over the turn: the other steps are 125/64 + 5/64 = 2.03125 ps, the jump
        # 4.03125 ps and the drop 2.03125 - 7 = -4.96875 ps.
        for drop, jump in ((12, 40), (40, 12)):
            delays = [10.0 + code * (125.0 + 5.0) / 64 - 7.0 * (code >= drop) + 2.0 * (code >= jump)
                      for code in range(64)]
            steps = pi_code.steps(delays)
            self.assertAlmostEqual(steps[drop - 1], -4.96875, places=9)
            self.assertAlmostEqual(steps[jump - 1], 4.03125, places=9)
            self.assertAlmostEqual(pi_code.step_max_ps(delays), 4.96875, places=9, msg=(drop, jump))

    def test_wrap_step(self):
        delays = ideal_delays(offset=0.5)
        delays[63] -= 2.5
        steps = pi_code.steps(delays)
        self.assertAlmostEqual(steps[63], 125.0 / 64 + 2.5, places=9)
        self.assertAlmostEqual(steps[62], 125.0 / 64 - 2.5, places=9)

    def test_period_scales_degrees(self):
        delays = [value * 2 for value in ideal_delays()]
        delays[7] += 4.0
        self.assertAlmostEqual(pi_code.inl_deg(delays, period=250.0),
                               4.0 * 63 / 64 * 360 / 250, places=9)

    def test_bad_input_raises(self):
        with self.assertRaises(ValueError):
            pi_code.inl_deg(ideal_delays()[:63])
        delays = ideal_delays()
        delays[5] = float("nan")
        with self.assertRaises(ValueError):
            pi_code.step_max_ps(delays)
        delays[5] = None
        with self.assertRaises(ValueError):
            pi_code.inl_deg(delays)

    def test_log_parsing(self):
        lines = [f"delay_{code} = {(20 + code * 125 / 64) * 1e-12:.6e}" for code in range(64)]
        delays = pi_code.delays_from_log("\n".join(["noise line"] + lines))
        self.assertAlmostEqual(delays[32], 20 + 62.5, places=3)
        with self.assertRaises(ValueError):
            pi_code.delays_from_log("\n".join(lines[:-1]))
        with self.assertRaises(ValueError):
            pi_code.delays_from_log("delay_3 = garbled")


if __name__ == "__main__":
    unittest.main()
