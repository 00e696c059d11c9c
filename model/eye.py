"""Eye opening at zero threshold from a transient record and the bits that were sent."""

import numpy as np


def nrz(time, symbols, ui, start=0.0):
    """Ideal NRZ of +1/-1/0 symbols, for aligning a record with what was sent."""
    index = np.floor((np.asarray(time) - start) / ui).astype(int)
    valid = (index >= 0) & (index < len(symbols))
    wave = np.zeros(len(index))
    wave[valid] = np.asarray(symbols, dtype=float)[index[valid]]
    return wave


def flight_delay(time, wave, symbols, ui, start=0.0, longest=None, step=None):
    """Delay of a record behind the sent symbols, from the peak of their cross-correlation.

    Only lags in [0, longest) are searched, on a grid of step (default ui/50).
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 2:
        raise ValueError("time and wave must have equal lengths")
    step = step or ui / 50
    longest = longest if longest is not None else 20 * ui
    grid = np.arange(time[0], time[-1], step)
    received = np.interp(grid, time, wave)
    received = received - received.mean()
    best_lag, best_score = None, -np.inf
    for lag in np.arange(0.0, longest, step):
        score = float(np.dot(received, nrz(grid - lag, symbols, ui, start)))
        if score > best_score:
            best_lag, best_score = lag, score
    if best_score <= 0:
        raise ValueError("the record does not correlate with the symbols sent")
    return best_lag


def inner_levels(time, wave, bits, slots, phases):
    """Lowest one and highest zero at each phase after the slot starts."""
    ones = np.asarray(slots)[np.asarray(bits) == 1]
    zeros = np.asarray(slots)[np.asarray(bits) == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("the eye needs both ones and zeros")
    high = np.array([np.interp(ones + phase, time, wave).min() for phase in phases])
    low = np.array([np.interp(zeros + phase, time, wave).max() for phase in phases])
    return high, low


def checked_record(time, wave, bits, slots, ui):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    slots = np.asarray(slots, dtype=float)
    if time.size != wave.size or time.size < 2 or not np.all(np.isfinite(wave)):
        raise ValueError("the record is empty or garbled")
    if len(bits) != len(slots) or len(slots) == 0:
        raise ValueError("one slot time is needed for each bit")
    if slots.min() - ui < time[0] or slots.max() + 2 * ui > time[-1]:
        raise ValueError("the slots run outside the record")
    return time, wave, slots


def eye(time, wave, bits, slots, ui, resolution=None):
    """Eye height (inner opening at the best phase) and width (in UI, the run of
    phases around the best one where every one is above zero and every zero below)
    over bits whose slots start at the given times.

    A closed eye gives a height of zero or less and a width of zero.
    """
    time, wave, slots = checked_record(time, wave, bits, slots, ui)
    resolution = resolution or ui / 200
    phases = np.arange(-ui, 2 * ui, resolution)
    high, low = inner_levels(time, wave, bits, slots, phases)
    open_at = high - low
    centre = (phases >= 0) & (phases < ui)
    best = np.nonzero(centre)[0][np.argmax(open_at[centre])]
    height = float(open_at[best])
    clear = (high > 0) & (low < 0)
    if height <= 0 or not clear[best]:
        return height, 0.0, float(phases[best])
    left = best
    while left > 0 and clear[left - 1]:
        left -= 1
    right = best
    while right < len(phases) - 1 and clear[right + 1]:
        right += 1
    width = (phases[right] - phases[left] + resolution) / ui
    return height, float(width), float(phases[best])


def opening_centre(pieces, ui, resolution=None):
    """Midpoint, after the slot starts, of the eye's opening at zero threshold over one or
    more records laid over each other, each a tuple (time, wave, bits, slots).

    The opening is the run of phases around the best one where every one is above zero and
    every zero below, the run that eye() takes as its width. Its midpoint matches the centre
    between the bathtub's walls. The best phase itself wanders by several picoseconds over a
    flat eye top, so it is not used as the centre.
    """
    if not pieces:
        raise ValueError("no records to take the eye centre of")
    resolution = resolution or ui / 200
    phases = np.arange(-ui, 2 * ui, resolution)
    high = np.full(phases.size, np.inf)
    low = np.full(phases.size, -np.inf)
    for time, wave, bits, slots in pieces:
        time, wave, slots = checked_record(time, wave, bits, slots, ui)
        piece_high, piece_low = inner_levels(time, wave, bits, slots, phases)
        high = np.minimum(high, piece_high)
        low = np.maximum(low, piece_low)
    inside = (phases >= 0) & (phases < ui)
    best = np.nonzero(inside)[0][np.argmax((high - low)[inside])]
    clear = (high > 0) & (low < 0)
    if not clear[best]:
        raise ValueError("the eye is closed, so it has no centre")
    left = best
    while left > 0 and clear[left - 1]:
        left -= 1
    right = best
    while right < phases.size - 1 and clear[right + 1]:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise ValueError("the opening runs past the phases searched")
    return float((phases[left] + phases[right]) / 2)


def crossing_midpoint(pieces, ui, centre):
    """Median zero crossing of every transition, half a UI on, in s after the slot starts,
    over records laid over each other, each a tuple (time, wave, bits, slots).

    A loop that balances early and late edge votes puts its data decisions here. Each
    transition's crossing is sought between the eye centres of its two bits (centre is in s
    after the slot start), and the last crossing towards the new bit is taken.
    """
    offsets = []
    for time, wave, bits, slots in pieces:
        time, wave, slots = checked_record(time, wave, bits, slots, ui)
        bits = np.asarray(bits)
        for k in np.nonzero(bits[1:] != bits[:-1])[0] + 1:
            start = slots[k] + centre - ui
            window = (time >= start) & (time <= start + ui)
            t = time[window]
            v = wave[window] * (1 if bits[k] else -1)
            rising = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
            if rising.size == 0:
                raise ValueError(f"transition {k} does not cross zero between its bits' centres")
            j = rising[-1]
            crossing = t[j] - v[j] * (t[j + 1] - t[j]) / (v[j + 1] - v[j])
            offsets.append(crossing - slots[k])
    if not offsets:
        raise ValueError("no transitions to take the crossings of")
    return float(np.median(offsets)) + ui / 2
