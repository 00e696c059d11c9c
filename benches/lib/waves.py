"""Waveform helpers: crossings, sampling, and ngspice wrdata tables."""

from pathlib import Path

import numpy as np


def crossings(time, wave, level, rising=True):
    """Times where the wave crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.ndim != 1 or time.size < 2:
        raise ValueError("time and wave must be equal 1-D arrays of two points or more")
    if not np.all(np.isfinite(wave)):
        raise ValueError("wave holds values that are not finite")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, at):
    """Wave values at the given times (linear interpolation, inside the record only)."""
    time = np.asarray(time, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise ValueError("sample time outside the record")
    return np.interp(at, time, np.asarray(wave, dtype=float))


def logic_levels(values, vdd, margin=0.2):
    """1 above vdd/2, 0 below, and -1 where the level is within margin*vdd of mid-rail."""
    values = np.asarray(values, dtype=float)
    bits = (values > vdd / 2).astype(int)
    bits[np.abs(values - vdd / 2) < (0.5 - margin) * vdd] = -1
    return bits


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns time and a dict of the named columns; every name must be present.
    """
    path = Path(path)
    if not path.exists():
        raise FileNotFoundError(f"{path} was not written")
    with open(path) as handle:
        header = handle.readline().split()
    if not header or header[0].lower() != "time":
        raise ValueError(f"{path}: no column header starting with time")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or data.shape[0] < 2:
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(header)} names")
    lower = [column.lower() for column in header]
    table = {}
    for name in names:
        key = name.lower()
        if key not in lower:
            raise KeyError(f"{path}: no column {name}")
        table[name] = data[:, lower.index(key)]
    return data[:, 0], table
