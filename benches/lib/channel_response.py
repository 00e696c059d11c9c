import math
from pathlib import Path

import numpy as np

MIN_ROWS = 8


class ResponseError(ValueError):
    pass


def read_columns(path, count):
    """Rows of a wrdata file as an array with exactly count columns."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise ResponseError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != count:
            raise ResponseError(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise ResponseError(f"{path}: {len(rows)} rows, expected {MIN_ROWS} or more")
    data = np.array(rows)
    if not np.isfinite(data).all():
        raise ResponseError(f"{path}: values that are not finite")
    if (np.diff(data[:, 0]) <= 0).any():
        raise ResponseError(f"{path}: first column does not rise")
    return data


def read_ac(path):
    """Frequency and complex response from `wrdata` of one complex vector of a linear .ac sweep."""
    data = read_columns(path, 3)
    frequency = data[:, 0]
    step = frequency[-1] - frequency[-2]
    offset = frequency[0] / step
    if not (abs(offset) < 1e-6 or abs(offset - 1) < 1e-6):
        raise ResponseError(f"{path}: sweep must start at 0 or at one step")
    if (abs(np.diff(frequency) - step) > 1e-6 * step).any():
        raise ResponseError(f"{path}: sweep is not linear")
    return frequency, data[:, 1] + 1j * data[:, 2]


def read_tran(path):
    """Time and value from `wrdata` of one real transient vector."""
    data = read_columns(path, 2)
    return data[:, 0], data[:, 1]


def pulse_spectrum(frequency, amplitude, width, edge, start=0.0):
    """Spectrum of a trapezoid pulse: linear edges of the given 0-100% time, width between 50% points."""
    centre = start + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * math.pi * frequency * centre))


def pulse_response(frequency, transfer, amplitude, width, edge, start=0.0, step=0.25e-12):
    """Output for a trapezoid pulse launched with the given amplitude, by inverse FFT.

    transfer is S21 between matched ports, so the launched pulse is half the source's
    open-circuit pulse. Returns time and voltage over one period of the sweep step.
    """
    frequency = np.asarray(frequency, float)
    transfer = np.asarray(transfer, complex)
    spacing = frequency[1] - frequency[0]

    # DC bin
    if frequency[0] > 0.5 * spacing:
        slope = (abs(transfer[1]) - abs(transfer[0])) / spacing
        dc = abs(transfer[0]) - slope * frequency[0]
        frequency = np.concatenate([[0.0], frequency])
        transfer = np.concatenate([[dc], transfer])

    # Zero padding sets the time step
    bins = max(len(frequency), int(math.ceil(1 / (2 * step * spacing))) + 1)
    spectrum = np.zeros(bins, complex)
    spectrum[:len(frequency)] = transfer * pulse_spectrum(frequency, amplitude, width, edge, start)
    spectrum[0] = spectrum[0].real

    points = 2 * (bins - 1)
    voltage = np.fft.irfft(spectrum * points * spacing, points)
    time = np.arange(points) / (points * spacing)
    return time, voltage


def cursors(time, voltage, ui):
    """Main cursor at the largest sample, and the cursors one UI before and after it."""
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    if len(time) != len(voltage) or len(time) < 3:
        raise ResponseError("time and voltage must be equal arrays of three points or more")
    index = int(np.argmax(voltage))
    peak_time = time[index]
    if peak_time - ui < time[0] or peak_time + ui > time[-1]:
        raise ResponseError("the waveform does not reach one UI either side of its peak")
    return {"main": float(voltage[index]),
            "time": float(peak_time),
            "pre": float(np.interp(peak_time - ui, time, voltage)),
            "post": float(np.interp(peak_time + ui, time, voltage))}


def compare(measured, reference):
    """Differences of two cursor sets, the voltages relative to the reference main cursor."""
    scale = reference["main"]
    if scale <= 0:
        raise ResponseError("reference main cursor must be positive")
    return {"main": (measured["main"] - scale) / scale,
            "time": measured["time"] - reference["time"],
            "pre": (measured["pre"] - reference["pre"]) / scale,
            "post": (measured["post"] - reference["post"]) / scale}
