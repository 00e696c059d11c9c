import numpy as np

from model.pulse import checked, cursors, main_time


def worst_opening(values, main, shape=None):
    """Inner eye height at one phase, f(h0 - sum |h_k|) - f(-h0 + sum |h_k|) over k != 0,
    where f is the front end's compression (none by default)."""
    values = np.asarray(values, dtype=float)
    interference = np.sum(np.abs(values)) - abs(values[main])
    if shape is None:
        return 2 * (values[main] - interference)
    return float(shape(values[main] - interference) - shape(interference - values[main]))


def peak_distortion_eye(volts, step, ui, shape=None):
    """Height at the best phase and width (UI) of the run of open phases around it.

    Phases run over two UI centred on the pulse response's peak, on the record's own grid.
    Returns (height, width, best phase after the pulse start).
    """
    volts = checked(volts)
    peak = main_time(volts, step)
    count = int(round(ui / step))
    phases = peak + np.arange(-count, count + 1) * step
    phases = phases[(phases >= 0) & (phases <= (volts.size - 1) * step)]
    openings = np.array([worst_opening(*cursors(volts, step, ui, at), shape) for at in phases])
    best = int(np.argmax(openings))
    height = float(openings[best])
    if height <= 0:
        return height, 0.0, float(phases[best])
    left = best
    while left > 0 and openings[left - 1] > 0:
        left -= 1
    right = best
    while right < len(openings) - 1 and openings[right + 1] > 0:
        right += 1
    width = (right - left + 1) * step / ui
    return height, float(width), float(phases[best])
