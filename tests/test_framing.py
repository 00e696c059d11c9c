import unittest

import numpy as np

from model import framing


class Prbs7(unittest.TestCase):
    def test_period_and_balance(self):
        bits = framing.prbs7(254)
        self.assertEqual(bits[:127], bits[127:])
        self.assertEqual(sum(bits[:127]), 64)

    def test_longest_run_of_zeros_is_six(self):
        text = "".join(map(str, framing.prbs7(254)))
        self.assertIn("0" * 6, text)
        self.assertNotIn("0" * 7, text)
        self.assertIn("1" * 7, text)

    def test_recurrence(self):
        bits = framing.prbs7(200, seed=0b1110001)
        for k in range(7, 200):
            self.assertEqual(bits[k], bits[k - 6] ^ bits[k - 7])

    def test_zero_seed_refused(self):
        with self.assertRaises(ValueError):
            framing.prbs7(10, seed=0)


class Frames(unittest.TestCase):
    def test_layout(self):
        serial, payload = framing.frames(3)
        self.assertEqual(len(serial), 36)
        for k in range(3):
            frame = serial[12 * k:12 * k + 12]
            self.assertEqual(frame[0], 1)
            self.assertEqual(frame[-1], 0)
            self.assertEqual(frame[1:11], payload[10 * k:10 * k + 10])

    def test_offset_found_at_any_phase(self):
        serial, _ = framing.frames(20)
        for lead in (0, 5, 11):
            stream = [1, 0, 1] * 5 + [0] * lead + serial
            expected = (15 + lead) % 12
            self.assertEqual(framing.find_frame_offset(stream), expected)

    def test_offset_refuses_garbled_and_short_streams(self):
        serial, _ = framing.frames(20)
        with self.assertRaises(ValueError):
            framing.find_frame_offset(serial[:40])
        with self.assertRaises(ValueError):
            framing.find_frame_offset(serial[:-1] + [2])
        with self.assertRaises(ValueError):
            framing.find_frame_offset([0, 1] * 100)

    def test_offset_refuses_three_frames(self):
        # mid-rail around three frames: their markers hold at one phase three times running
        serial, _ = framing.frames(3)
        stream = [-1] * 29 + [0] + serial + [-1] * 60
        self.assertEqual(framing.find_frame_offset(stream, min_frames=3), 30 % 12)
        with self.assertRaises(ValueError):
            framing.find_frame_offset(stream)
        with self.assertRaises(ValueError):
            framing.find_frame_offset(stream, min_frames=4)

    def test_compare_counts_each_error_once(self):
        serial, payload = framing.frames(27)
        stream = list(serial)
        stream[12 * 4 + 3] ^= 1
        stream[12 * 20 + 10] ^= 1
        stream = [0] * 7 + stream
        offset = framing.find_frame_offset(stream)
        self.assertEqual(offset, 7)
        received = framing.split_frames(stream, offset)
        errors, bits, shift = framing.compare_payload(received, payload, 27)
        self.assertEqual((errors, bits, shift), (2, 270, 0))

    def test_compare_aligns_late_frames(self):
        serial, payload = framing.frames(30)
        stream = serial[24:]
        received = framing.split_frames(stream, 0)
        errors, bits, shift = framing.compare_payload(received, payload, 27)
        self.assertEqual((errors, bits, shift), (0, 250, 2))

    def test_compare_needs_frames(self):
        with self.assertRaises(ValueError):
            framing.compare_payload([], [0] * 270, 27)


class DriverPwl(unittest.TestCase):
    def test_edges_and_levels(self):
        points = framing.driver_pwl([0, 1, 1, -1], edge_20_80=15e-12, ui=62.5e-12)
        times = np.array([p[0] for p in points])
        values = np.array([p[1] for p in points])
        self.assertTrue(np.all(np.diff(times) >= 0))
        self.assertEqual(values[0], 0.0)
        # rising edge at one UI, falling at three
        self.assertAlmostEqual(np.interp(62.5e-12 + 12.5e-12, times, values), 0.5)
        self.assertAlmostEqual(np.interp(187.5e-12 + 12.5e-12, times, values), 0.0)
        self.assertAlmostEqual(np.interp(150e-12, times, values), 1.0)
        self.assertEqual(values[-1], -1.0)
        ramp = [b[0] - a[0] for a, b in zip(points, points[1:]) if a[1] != b[1]]
        self.assertAlmostEqual(ramp[0], 25e-12)


if __name__ == "__main__":
    unittest.main()
