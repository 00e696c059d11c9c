import unittest

import numpy as np

from model.eye import crossing_midpoint, eye, flight_delay, opening_centre

UI = 62.5e-12


def waveform(bits, high, low, ramp, jitter=0.0, delay=0.0, step=0.25e-12):
    """Linear-ramp NRZ; every other transition moves early and late by jitter."""
    time = np.arange(-2 * UI, (len(bits) + 3) * UI, step)
    points_t, points_v = [time[0]], [high if bits[0] else low]
    level = points_v[0]
    count = 0
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            shift = jitter if count % 2 == 0 else -jitter
            start = k * UI + delay + shift
            points_t += [start, start + ramp]
            points_v += [level, target]
            level = target
            count += 1
    points_t.append(time[-1])
    points_v.append(level)
    return time, np.interp(time, points_t, points_v)


class Eye(unittest.TestCase):
    bits = list(np.random.default_rng(7).integers(0, 2, 200))

    def test_open_eye_height_and_width(self):
        time, wave = waveform(self.bits, 0.1, -0.1, ramp=20e-12, jitter=5e-12)
        slots = np.arange(len(self.bits)) * UI
        height, width, _ = eye(time, wave, self.bits, slots, UI)
        self.assertAlmostEqual(height, 0.2, places=3)
        self.assertAlmostEqual(width, (UI - 10e-12) / UI, delta=0.01)

    def test_unequal_levels_both_ways(self):
        slots = np.arange(len(self.bits)) * UI
        time, wave = waveform(self.bits, 0.15, -0.05, ramp=20e-12)
        first = eye(time, wave, self.bits, slots, UI)[0]
        time, wave = waveform(self.bits, 0.05, -0.15, ramp=20e-12)
        second = eye(time, wave, self.bits, slots, UI)[0]
        self.assertAlmostEqual(first, 0.2, places=3)
        self.assertAlmostEqual(second, 0.2, places=3)

    def test_swapped_sign_closes_the_eye(self):
        time, wave = waveform(self.bits, 0.1, -0.1, ramp=20e-12)
        slots = np.arange(len(self.bits)) * UI
        height, width, _ = eye(time, -wave, self.bits, slots, UI)
        self.assertLess(height, 0)
        self.assertEqual(width, 0.0)

    def test_delay_found(self):
        symbols = [1 if b else -1 for b in self.bits]
        time, wave = waveform(self.bits, 0.1, -0.1, ramp=20e-12, delay=131e-12)
        delay = flight_delay(time, wave, symbols, UI, longest=10 * UI, step=0.5e-12)
        self.assertAlmostEqual(delay, 131e-12 + 10e-12, delta=1.5e-12)

    def test_garbled_input_refused(self):
        time, wave = waveform(self.bits, 0.1, -0.1, ramp=20e-12)
        slots = np.arange(len(self.bits)) * UI
        bad = wave.copy()
        bad[100] = np.nan
        with self.assertRaises(ValueError):
            eye(time, bad, self.bits, slots, UI)
        with self.assertRaises(ValueError):
            eye(time, wave, self.bits[:-1], slots, UI)
        with self.assertRaises(ValueError):
            eye(time[:10], wave[:10], self.bits, slots, UI)


def shifted_rises(bits, ramp, shift, step=0.25e-12):
    """Linear-ramp NRZ of +-0.1 whose rising edges all move by shift."""
    time = np.arange(-2 * UI, (len(bits) + 3) * UI, step)
    points_t, points_v = [time[0]], [0.1 if bits[0] else -0.1]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = k * UI + (shift if bits[k] else 0.0)
            points_t += [start, start + ramp]
            points_v += [points_v[-1], 0.1 if bits[k] else -0.1]
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return time, np.interp(time, points_t, points_v)


class Centre(unittest.TestCase):
    bits = list(np.random.default_rng(11).integers(0, 2, 200))
    slots = np.arange(200) * UI

    def test_late_rising_edges_move_the_centre_by_half(self):
        # zero crossings half a ramp into each edge, the rising ones shift later
        for shift in (0.0, 8e-12, -6e-12):
            time, wave = shifted_rises(self.bits, 20e-12, shift)
            centre = opening_centre([(time, wave, self.bits, self.slots)], UI)
            self.assertAlmostEqual(centre, 10e-12 + UI / 2 + shift / 2, delta=0.4e-12)

    def test_laid_over_records_close_from_both_sides_in_either_order(self):
        late = (*shifted_rises(self.bits, 20e-12, 8e-12), self.bits, self.slots)
        early = (*shifted_rises(self.bits, 20e-12, -8e-12), self.bits, self.slots)
        for pieces in ([late, early], [early, late]):
            self.assertAlmostEqual(opening_centre(pieces, UI), 10e-12 + UI / 2, delta=0.4e-12)

    def test_closed_missing_or_garbled_records_raise(self):
        time, wave = shifted_rises(self.bits, 20e-12, 0.0)
        with self.assertRaises(ValueError):
            opening_centre([(time, -wave, self.bits, self.slots)], UI)
        with self.assertRaises(ValueError):
            opening_centre([], UI)
        bad = wave.copy()
        bad[500] = np.nan
        with self.assertRaises(ValueError):
            opening_centre([(time, bad, self.bits, self.slots)], UI)
        with self.assertRaises(ValueError):
            opening_centre([(time, wave, self.bits[:-1], self.slots)], UI)


def every_third_late(bits, ramp, late, step=0.25e-12):
    """Linear-ramp NRZ of +-0.1 in which every third transition comes late."""
    time = np.arange(-2 * UI, (len(bits) + 3) * UI, step)
    points_t, points_v = [time[0]], [0.1 if bits[0] else -0.1]
    count = 0
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            start = k * UI + (late if count % 3 == 2 else 0.0)
            points_t += [start, start + ramp]
            points_v += [points_v[-1], 0.1 if bits[k] else -0.1]
            count += 1
    points_t.append(time[-1])
    points_v.append(points_v[-1])
    return time, np.interp(time, points_t, points_v)


class Crossings(unittest.TestCase):
    bits = list(np.random.default_rng(5).integers(0, 2, 300))
    slots = np.arange(300) * UI

    def test_median_crossing_against_the_opening_centre(self):
        # two thirds of the crossings at 10 ps, the rest late, which narrows the opening
        # from the left only
        for late in (9e-12, -9e-12):
            time, wave = every_third_late(self.bits, 20e-12, late)
            pieces = [(time, wave, self.bits, self.slots)]
            centre = opening_centre(pieces, UI)
            self.assertAlmostEqual(centre, 10e-12 + UI / 2 + late / 2, delta=0.4e-12)
            self.assertAlmostEqual(crossing_midpoint(pieces, UI, centre), 10e-12 + UI / 2,
                                   delta=0.1e-12)

    def test_all_edges_moved_move_the_crossings_alike(self):
        time, wave = shifted_rises(self.bits, 20e-12, 0.0)
        later = np.interp(time - 7e-12, time, wave)
        for record, expected in ((wave, 10e-12), (later, 17e-12)):
            pieces = [(time, record, self.bits, self.slots)]
            centre = opening_centre(pieces, UI)
            self.assertAlmostEqual(crossing_midpoint(pieces, UI, centre), expected + UI / 2,
                                   delta=0.1e-12)

    def test_no_crossing_or_no_transition_raises(self):
        time, wave = shifted_rises(self.bits, 20e-12, 0.0)
        with self.assertRaises(ValueError):
            crossing_midpoint([(time, -wave, self.bits, self.slots)], UI, 10e-12 + UI / 2)
        flat = [1] * 300
        with self.assertRaises(ValueError):
            crossing_midpoint([(time, np.full(time.size, 0.1), flat, self.slots)], UI, UI / 2)


if __name__ == "__main__":
    unittest.main()
