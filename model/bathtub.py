import math

import numpy as np

from model.pulse import ModelError, checked, cursors, main_time



def complementary_error(x):
    """erfc(x) by the Chebyshev fit of Numerical Recipes (relative error under 1.2e-7)."""
    x = np.asarray(x, dtype=float)
    z = np.abs(x)
    t = 1.0 / (1.0 + 0.5 * z)
    poly = (-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
            + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
            + t * (-0.82215223 + t * 0.17087277)))))))))
    value = t * np.exp(poly)
    return np.where(x >= 0, value, 2.0 - value)


def tail(x):
    """Q(x), the probability that a unit normal exceeds x."""
    return 0.5 * complementary_error(np.asarray(x, dtype=float) / math.sqrt(2))


def tail_inverse(probability):
    """x with Q(x) = probability, by bisection."""
    if not 0 < probability < 0.5:
        raise ModelError("a tail probability must lie between 0 and 0.5")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if float(tail(middle)) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def interference_density(values, resolution):
    """Levels and probabilities of sum b_k h_k over independent, equally likely b_k = +-1.

    Each cursor is spread over the two nearest levels of the grid, which keeps the mean
    and puts at most half a resolution step of error on any level.
    """
    values = np.asarray(values, dtype=float)
    reach = float(np.sum(np.abs(values)))
    half = int(math.ceil(reach / resolution)) + 2
    levels = np.arange(-half, half + 1) * resolution
    density = np.zeros(levels.size)
    density[half] = 1.0
    for value in values:
        shift = abs(value) / resolution
        whole = int(math.floor(shift))
        part = shift - whole
        spread = np.zeros_like(density)
        for sign in (1, -1):
            for offset, weight in ((whole, 1 - part), (whole + 1, part)):
                if weight == 0:
                    continue
                moved = np.roll(density, sign * offset)
                spread += 0.5 * weight * moved
        density = spread
    keep = density > 1e-30
    return levels[keep], density[keep]


def error_rate(values, main, noise, threshold, resolution=0.1e-3, shape=None):
    """Bit error rate at one phase for random data, Gaussian noise and a threshold offset.

    A one errs when f(h0 + I) + n < threshold and a zero when f(-h0 + I) + n > threshold,
    where f is the front end's compression (none by default). For an odd f both signs of
    the offset give the same rate, because the interference I is symmetric.
    """
    values = np.asarray(values, dtype=float)
    others = np.delete(values, main)
    levels, density = interference_density(others, resolution)
    shape = shape or (lambda level: level)
    one_level = shape(values[main] + levels)
    zero_level = shape(-values[main] + levels)
    if noise <= 0:
        one = (one_level < threshold).astype(float)
        zero = (zero_level > threshold).astype(float)
    else:
        one = tail((one_level - threshold) / noise)
        zero = tail((threshold - zero_level) / noise)
    return float(np.sum(density * 0.5 * (one + zero)))


def inner_level(values, main, noise, rate, resolution=0.1e-3, shape=None):
    """Lowest level that a one reaches at the given rate (threshold at zero)."""
    values = np.asarray(values, dtype=float)
    others = np.delete(values, main)
    levels, density = interference_density(others, resolution)
    shape = shape or (lambda level: level)
    signal = shape(values[main] + levels)

    def below(level):
        if noise <= 0:
            return float(np.sum(density[signal < level]))
        return float(np.sum(density * tail((signal - level) / noise)))

    low, high = float(signal.min()) - 10 * noise - 1e-3, float(signal.max())
    for _ in range(60):
        middle = (low + high) / 2
        if below(middle) > rate:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def jittered(rates, step, jitter):
    """Rates smeared in phase by Gaussian timing jitter of the given rms.

    Each rate holds over its own cell of one step, and the weight of a cell is the
    Gaussian's exact mass over it, which keeps the tails right when the jitter is no
    wider than a step.
    """
    rates = np.asarray(rates, dtype=float)
    if jitter <= 0:
        return rates
    reach = int(math.ceil(9 * jitter / step)) + 1
    offsets = np.arange(-reach, reach + 1) * step
    kernel = tail((offsets - step / 2) / jitter) - tail((offsets + step / 2) / jitter)
    padded = np.concatenate([np.full(reach, rates[0]), rates, np.full(reach, rates[-1])])
    return np.convolve(padded, kernel, mode="valid")


def bathtub(volts, step, ui, noise, threshold, jitter, phase_step=None, resolution=0.1e-3,
            shape=None):
    """Error rate against sampling phase over two UI centred on the pulse response's peak.

    Returns phases (s after the pulse start) and rates, with the jitter applied.
    """
    volts = checked(volts)
    phase_step = phase_step or step
    peak = main_time(volts, step)
    reach = int(round(ui / phase_step))
    phases = peak + np.arange(-reach, reach + 1) * phase_step
    phases = phases[(phases >= 0) & (phases <= (volts.size - 1) * step)]
    rates = np.array([error_rate(*cursors(volts, step, ui, at), noise, threshold, resolution,
                                 shape) for at in phases])
    return phases, jittered(rates, phase_step, jitter)


def walls(phases, rates, rate, centre=None):
    """Phases where the rate rises through the target on each side of the centre.

    The centre is the phase of the lowest rate unless given. Returns (left, right) by
    linear interpolation of the log rate. A bathtub that never reaches the target is
    closed, and both walls stand at its lowest point.
    """
    phases = np.asarray(phases, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if phases.size != rates.size or phases.size < 3:
        raise ModelError("phases and rates must be equal arrays of three or more")
    index = int(np.argmin(rates)) if centre is None else int(np.argmin(np.abs(phases - centre)))
    if not np.all(np.isfinite(rates)) or np.any(rates < 0):
        raise ModelError("error rates must be finite and not negative")
    if rates[index] >= rate:
        return phases[index], phases[index]
    logs = np.log10(np.maximum(rates, 1e-300))
    target = math.log10(rate)

    def crossing(direction):
        k = index
        while 0 <= k + direction < rates.size and rates[k + direction] < rate:
            k += direction
        if not 0 <= k + direction < rates.size:
            raise ModelError("the bathtub runs past the phases computed")
        a, b = logs[k], logs[k + direction]
        fraction = (target - a) / (b - a)
        return phases[k] + direction * fraction * (phases[1] - phases[0])

    return crossing(-1), crossing(1)
