import copy
import math
import os
import unittest

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from model import margin  # noqa: E402
from model.pulse import ModelError  # noqa: E402

UI = 62.5e-12
STEP = 0.5e-12
# Q at 2e-12: outside the rectangle a decision is a coin toss, so the jittered rate is
# 0.5 Q(d / sigma) at a distance d inside the wall
Q_WALL = 6.9372
HALF_EYE_PS = 31.25 - 0.5 * Q_WALL


def rectangle_parameters():
    per_ui = int(round(UI / STEP))
    index = np.arange(12 * per_ui)
    volts = np.where((index >= 5 * per_ui) & (index < 6 * per_ui), 0.2, 0.0)
    line = list(np.linspace(-1.0, 1.0, 21))
    return {"ui_s": UI,
            "pulse": {"step_s": STEP, "volts": list(volts)},
            # a window narrower than a step leaves the rectangle as it is
            "aperture": {"width_s": 0.8 * STEP},
            "transfer": {"linear_v": line, "output_v": line},
            "noise": {"buffer_rms_v": 0.6e-3, "sampler_rms_v": 0.8e-3},
            "interpolator": {"delays_ps": [code * 125 / 64 for code in range(64)],
                             "period_ps": 125.0},
            "skew": skew_table()}


def skew_table(swapped=False, reversed_seeds=False):
    """Three seeds at codes 7 and 15 whose late and early parts, less the slices' own at
    the same code, are mean +- one sigma: late 2 +- 1 and 1.5 +- 1, early -1 +- 0.5 and
    -3 +- 1 (ps)."""
    nominal = {"7": [0.5, -1.5], "15": [0.2, 0.6]}
    errors = {"amber": {"7": [1.5, -0.8], "15": [0.9, -1.8]},
              "basalt": {"7": [-1.3, 2.5], "15": [-2.8, 1.9]},
              "cedar": {"7": [3.5, -1.8], "15": [2.9, -3.8]}}
    if swapped:
        errors = {seed: {code: pair[::-1] for code, pair in codes.items()}
                  for seed, codes in errors.items()}
        nominal = {code: pair[::-1] for code, pair in nominal.items()}
    seeds = list(errors)[::-1] if reversed_seeds else list(errors)
    return {"seeds": seeds, "codes": [7, 15], "errors_ps": errors, "nominal_ps": nominal}


LOOP = {300: [[-0.010, 0.030], [-0.040, 0.020], [0.000, 0.050]],
        -300: [[-0.060, 0.010], [-0.020, 0.015]]}


class Band(unittest.TestCase):
    def test_bounds_by_hand_in_both_orders(self):
        for swapped in (False, True):
            for reversed_seeds in (False, True):
                band = margin.error_band(skew_table(swapped, reversed_seeds))
                self.assertAlmostEqual(band["late_ps"], 0.6 + 2 + 3 * 1, places=9)
                self.assertAlmostEqual(band["early_ps"], -1.5 - 3 - 3 * 1, places=9)
                self.assertAlmostEqual(band["error_ps"], 7.5, places=9)
                self.assertEqual((band["late_code"], band["early_code"]), (7, 15))
                self.assertAlmostEqual(band["late_mean_ps"], 2.0, places=9)
                self.assertAlmostEqual(band["late_sigma_ps"], 1.0, places=9)
                self.assertAlmostEqual(band["early_mean_ps"], -3.0, places=9)
                self.assertAlmostEqual(band["early_sigma_ps"], 1.0, places=9)
                self.assertAlmostEqual(band["code_high_ps"], 0.6, places=9)
                self.assertAlmostEqual(band["code_low_ps"], -1.5, places=9)

    def test_the_late_side_can_bind(self):
        table = skew_table()
        table["nominal_ps"]["15"] = [0.2, 4.0]
        band = margin.error_band(table)
        self.assertAlmostEqual(band["late_ps"], 9.0, places=9)
        self.assertAlmostEqual(band["early_ps"], -1.5 - 6.0, places=9)
        self.assertAlmostEqual(band["error_ps"], 9.0, places=9)

    def test_sigma_scaled(self):
        band = margin.error_band(skew_table(), 2.0)
        self.assertAlmostEqual(band["late_ps"], 0.6 + 2 + 6, places=9)
        self.assertAlmostEqual(band["early_ps"], -1.5 - 3 - 6, places=9)

    def test_a_missing_seed_or_code_fails(self):
        cases = []
        table = skew_table()
        del table["errors_ps"]["basalt"]["15"]
        cases.append(table)
        table = skew_table()
        del table["errors_ps"]["cedar"]
        cases.append(table)
        table = skew_table()
        del table["nominal_ps"]["15"]
        cases.append(table)
        table = skew_table()
        del table["nominal_ps"]["7"]
        cases.append(table)
        table = skew_table()
        table["seeds"] = ["amber"]
        cases.append(table)
        table = skew_table()
        table["codes"] = []
        cases.append(table)
        table = skew_table()
        table["errors_ps"]["amber"]["7"] = [1.0, math.nan]
        cases.append(table)
        table = skew_table()
        table["errors_ps"]["amber"]["7"] = [1.0]
        cases.append(table)
        for index, table in enumerate(cases):
            with self.subTest(index=index), self.assertRaises(ModelError):
                margin.error_band(table)


class SigmaBound(unittest.TestCase):
    def test_chi_square_points(self):
        self.assertAlmostEqual(margin.chi_square_quantile(0.05, 15), 7.2609, places=3)
        self.assertAlmostEqual(margin.chi_square_quantile(0.95, 10), 18.307, places=2)
        # two degrees of freedom are an exponential law
        self.assertAlmostEqual(margin.chi_square_quantile(0.05, 2), -2 * math.log(0.95), places=6)

    def test_factor_for_sixteen_and_three_seeds(self):
        self.assertAlmostEqual(margin.sigma_bound_factor(16), 1.4373, places=3)
        self.assertAlmostEqual(margin.sigma_bound_factor(3), math.sqrt(-1 / math.log(0.95)),
                               places=5)

    def test_garbled_inputs_fail(self):
        with self.assertRaises(ModelError):
            margin.sigma_bound_factor(1)
        with self.assertRaises(ModelError):
            margin.chi_square_quantile(1.5, 4)
        with self.assertRaises(ModelError):
            margin.chi_square_cdf(-1.0, 4)


class Analyse(unittest.TestCase):
    def margins(self, parameters, loop=LOOP):
        results = margin.analyse(parameters, loop_errors=loop)
        return results, results["left_margin_ui"], results["right_margin_ui"]

    def test_margins_by_hand(self):
        results, left, right = self.margins(rectangle_parameters())
        left_ps = HALF_EYE_PS - 0.060 * 62.5 - 7.5
        right_ps = HALF_EYE_PS - 0.050 * 62.5 - 5.6
        self.assertAlmostEqual(left, left_ps / 62.5, delta=5e-4)
        self.assertAlmostEqual(right, right_ps / 62.5, delta=5e-4)
        self.assertAlmostEqual(results["timing_margin_ui"], 2 * left_ps / 62.5, delta=1e-3)
        self.assertAlmostEqual(results["wander_low_ui"], -0.060, places=9)
        self.assertAlmostEqual(results["wander_high_ui"], 0.050, places=9)
        self.assertAlmostEqual(results["wander_pp_ui"], 0.110, places=9)

    def test_sigma_bound_margin_by_hand(self):
        results, _, _ = self.margins(rectangle_parameters())
        factor = math.sqrt(-1 / math.log(0.95))
        left_ps = HALF_EYE_PS - 0.060 * 62.5 - 1.5 - 3 - 3 * factor
        self.assertAlmostEqual(results["sigma_bound_factor"], factor, places=5)
        self.assertAlmostEqual(results["timing_margin_sigma_bound_ui"], 2 * left_ps / 62.5,
                               delta=1e-3)

    def test_skews_in_both_orders(self):
        for swapped in (False, True):
            parameters = rectangle_parameters()
            parameters["skew"] = skew_table(swapped, not swapped)
            _, left, right = self.margins(parameters)
            self.assertAlmostEqual(left, (HALF_EYE_PS - 3.75 - 7.5) / 62.5, delta=5e-4)
            self.assertAlmostEqual(right, (HALF_EYE_PS - 3.125 - 5.6) / 62.5, delta=5e-4)

    def test_the_right_side_binds_when_the_late_error_grows(self):
        parameters = rectangle_parameters()
        parameters["skew"]["nominal_ps"]["15"] = [0.2, 9.0]
        results, left, right = self.margins(parameters)
        right_ps = HALF_EYE_PS - 3.125 - 14.0
        self.assertAlmostEqual(right, right_ps / 62.5, delta=5e-4)
        self.assertAlmostEqual(left, (HALF_EYE_PS - 3.75 - 7.5) / 62.5, delta=5e-4)
        self.assertAlmostEqual(results["timing_margin_ui"], 2 * right_ps / 62.5, delta=1e-3)

    def test_wander_in_both_orders(self):
        loop = {300: LOOP[-300][::-1], -300: LOOP[300][::-1]}
        _, left, right = self.margins(rectangle_parameters(), loop)
        self.assertAlmostEqual(left, (HALF_EYE_PS - 3.75 - 7.5) / 62.5, delta=5e-4)
        self.assertAlmostEqual(right, (HALF_EYE_PS - 3.125 - 5.6) / 62.5, delta=5e-4)

    def test_missing_or_garbled_inputs_fail(self):
        parameters = rectangle_parameters()
        del parameters["skew"]["errors_ps"]["amber"]["7"]
        with self.assertRaises(ModelError):
            margin.analyse(parameters, loop_errors=LOOP)
        garbled = [{300: LOOP[300]},
                   {300: LOOP[300], -300: [[0.02, -0.02]]},
                   {300: LOOP[300], -300: [0.01, 0.02]},
                   {300: LOOP[300], -300: []}]
        for index, loop in enumerate(garbled):
            with self.subTest(index=index), self.assertRaises(ModelError):
                margin.analyse(rectangle_parameters(), loop_errors=copy.deepcopy(loop))


if __name__ == "__main__":
    unittest.main()
