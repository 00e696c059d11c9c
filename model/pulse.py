import numpy as np


class ModelError(ValueError):
    pass


def samples_per_ui(step, ui):
    count = int(round(ui / step))
    if count < 2 or abs(count * step - ui) > 1e-6 * ui:
        raise ModelError(f"the UI of {ui:.4e} s is not a whole number of {step:.4e} s steps")
    return count


def checked(volts):
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 4:
        raise ModelError("a pulse response needs four samples or more")
    if not np.all(np.isfinite(volts)):
        raise ModelError("the pulse response holds values that are not finite")
    if volts.max() <= 0:
        raise ModelError("the pulse response has no positive peak")
    return volts


def waveform(volts, step, symbols, ui):
    """v(t) = sum over k of s_k p(t - k UI), with t = 0 at the start of the first symbol."""
    volts = checked(volts)
    symbols = np.asarray(symbols, dtype=float)
    if symbols.ndim != 1 or symbols.size == 0 or not np.all(np.isin(symbols, [-1, 0, 1])):
        raise ModelError("symbols must be a list of -1, 0 and +1")
    per_ui = samples_per_ui(step, ui)
    taps = -(-volts.size // per_ui)
    padded = np.zeros(taps * per_ui)
    padded[:volts.size] = volts
    by_phase = padded.reshape(taps, per_ui)

    # one convolution per sample phase inside the UI
    slots = symbols.size + taps - 1
    wave = np.empty((slots, per_ui))
    for phase in range(per_ui):
        wave[:, phase] = np.convolve(symbols, by_phase[:, phase])
    wave = wave.reshape(-1)
    return np.arange(wave.size) * step, wave


def main_time(volts, step):
    """Time of the pulse response's peak after the pulse start."""
    return float(np.argmax(checked(volts))) * step


def cursors(volts, step, ui, at):
    """p(at + k UI) for every k that falls inside the record, and the index of k = 0."""
    volts = checked(volts)
    end = (volts.size - 1) * step
    if not 0 <= at <= end:
        raise ModelError("the main cursor lies outside the pulse response")
    first = -int(np.floor(at / ui))
    last = int(np.floor((end - at) / ui))
    times = at + np.arange(first, last + 1) * ui
    values = np.interp(times, np.arange(volts.size) * step, volts)
    return values, -first


class Transfer:
    """Static compression of the front end, from a linear level of unit slope at the origin
    to the level at the sampler input. Levels past the curve's ends stay at its ends."""

    def __init__(self, linear, output):
        linear = np.asarray(linear, dtype=float)
        output = np.asarray(output, dtype=float)
        if linear.ndim != 1 or linear.size < 8 or linear.size != output.size:
            raise ModelError("a transfer curve needs eight points or more of each level")
        if not (np.all(np.isfinite(linear)) and np.all(np.isfinite(output))):
            raise ModelError("the transfer curve holds values that are not finite")
        if np.any(np.diff(linear) <= 0) or np.any(np.diff(output) <= 0):
            raise ModelError("the transfer curve must rise everywhere")
        if not linear[0] < 0 < linear[-1]:
            raise ModelError("the transfer curve must span both signs")
        self.linear = linear
        self.output = output

    def __call__(self, level):
        return np.interp(level, self.linear, self.output)

    def inverse(self, level):
        level = np.asarray(level, dtype=float)
        if np.any(level <= self.output[0]) or np.any(level >= self.output[-1]):
            raise ModelError("a level lies beyond the front end's swing")
        return np.interp(level, self.output, self.linear)


def transfer_of(parameters):
    """The front end's compression, or None where the parameters hold a linear system."""
    curve = parameters.get("transfer")
    if curve is None:
        return None
    return Transfer(curve["linear_v"], curve["output_v"])


def linearised(volts, transfer):
    """Pulse response before the compression, so that superposition holds."""
    volts = checked(volts)
    return volts if transfer is None else transfer.inverse(volts)


def compressed(wave, transfer):
    return wave if transfer is None else transfer(wave)
