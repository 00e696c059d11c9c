"""Receive energy per bit from the slice's own supply current."""

import numpy as np


def energy_per_bit(time, source_current, vdd, start, stop, bit_rate):
    """Mean power drawn from a supply over [start, stop] divided by the bit rate.

    ngspice gives a source's current flowing into its positive terminal, so a
    supply that delivers power reads negative. A record whose mean is not
    negative is refused, because it means the wrong source or a swapped sign.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(source_current, dtype=float)
    if time.size != current.size or time.size < 2 or not np.all(np.isfinite(current)):
        raise ValueError("the supply record is empty or garbled")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window lies outside the record")
    if vdd <= 0 or bit_rate <= 0:
        raise ValueError("vdd and bit rate must be positive")
    inside = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    mean = np.trapezoid(values, grid) / (stop - start)
    if mean >= 0:
        raise ValueError("the supply delivers no power in this window")
    return -mean * vdd / bit_rate
