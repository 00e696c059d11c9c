import numpy as np

from model import framing
from model.eye import crossing_midpoint, eye, flight_delay, opening_centre
from model.pulse import ModelError, compressed, linearised, transfer_of, waveform

FRAME_BITS = framing.FRAME_BITS


def pattern_record(parameters, symbols, idle_ui, frame_count):
    """Model waveform at the sampler input with the lane's slots and bits."""
    ui = parameters["ui_s"]
    pulse = parameters["pulse"]
    symbols = list(symbols)
    count = frame_count * FRAME_BITS
    if idle_ui < 0 or count <= 0 or idle_ui + count > len(symbols):
        raise ModelError("the compared frames run outside the symbols")
    compared = symbols[idle_ui:idle_ui + count]
    if any(symbol not in (-1, 1) for symbol in compared):
        raise ModelError("the compared frames hold idle or garbled symbols")
    transfer = transfer_of(parameters)
    time, wave = waveform(linearised(pulse["volts"], transfer), pulse["step_s"], symbols, ui)
    wave = compressed(wave, transfer)
    delay = flight_delay(time, wave, symbols, ui, longest=40 * ui)
    bits = [1 if symbol > 0 else 0 for symbol in compared]
    slots = (idle_ui + np.arange(count)) * ui + delay
    return time, wave, bits, slots


def pattern_eye(parameters, symbols, idle_ui, frame_count):
    """(height in V, width in UI) of the model's eye over the lane's compared frames,
    measured with the lane's own eye()."""
    time, wave, bits, slots = pattern_record(parameters, symbols, idle_ui, frame_count)
    height, width, _ = eye(time, wave, bits, slots, parameters["ui_s"])
    return height, width


def joined_eye(parameters, runs):
    """(height in V, width in UI, centre in s) of the model's eye over the compared frames
    of several runs, each a dict of symbols, idle_ui and frames.

    The runs are laid end to end with a gap, as the lane joins its transistor runs, and
    the centre is the flight delay plus the best phase from the start of a slot at the
    driver.
    """
    if not runs:
        raise ModelError("no runs to take the eye of")
    ui = parameters["ui_s"]
    times, waves_, slots, bits, delays = [], [], [], [], []
    offset = 0.0
    for run in runs:
        time, wave, sent, slot = pattern_record(parameters, run["symbols"], run["idle_ui"],
                                                run["frames"])
        times.append(np.asarray(time) + offset)
        waves_.append(np.asarray(wave))
        slots.append(np.asarray(slot) + offset)
        bits += list(sent)
        delays.append(slot[0] - run["idle_ui"] * ui)
        offset += time[-1] + 10 * ui
    height, width, phase = eye(np.concatenate(times), np.concatenate(waves_), bits,
                               np.concatenate(slots), ui)
    return height, width, float(np.mean(delays)) + phase


def pattern_pieces(parameters, runs):
    """The model's records of the lane's runs, each (time, wave, bits, slots), every run
    on the first run's flight delay, with that delay.

    The delay's correlation grid can place the runs a step apart, which would misalign
    their bits in time.
    """
    if not runs:
        raise ModelError("no runs to take the eye of")
    ui = parameters["ui_s"]
    pieces, delay = [], None
    for run in runs:
        time, wave, bits, slots = pattern_record(parameters, run["symbols"], run["idle_ui"],
                                                 run["frames"])
        if delay is None:
            delay = slots[0] - run["idle_ui"] * ui
        pieces.append((time, wave, bits, (run["idle_ui"] + np.arange(len(bits))) * ui + delay))
    return pieces, delay


def eye_centre(parameters, runs):
    """Centre of the model's eye for the lane's runs (s from the start of a run), the
    midpoint of its opening at zero threshold as the lane takes its transistor eye centre."""
    pieces, delay = pattern_pieces(parameters, runs)
    try:
        return delay + opening_centre(pieces, parameters["ui_s"])
    except ValueError as error:
        raise ModelError(str(error)) from None


def crossing_centre(parameters, runs):
    """Median zero crossing of the model's waveform for the lane's runs, half a UI on (s from
    the start of a run), where a loop with no skew puts the data decisions."""
    pieces, delay = pattern_pieces(parameters, runs)
    ui = parameters["ui_s"]
    try:
        return delay + crossing_midpoint(pieces, ui, opening_centre(pieces, ui))
    except ValueError as error:
        raise ModelError(str(error)) from None


def sampling_instant(parameters):
    """Time from a sampler's clock pin crossing mid-rail to its decision (s)."""
    aperture = parameters.get("aperture")
    if not isinstance(aperture, dict) or "instant_s" not in aperture:
        raise ModelError("the parameters hold no aperture/instant_s")
    instant = float(aperture["instant_s"])
    if not np.isfinite(instant):
        raise ModelError(f"the sampling instant is not finite: {instant!r}")
    return instant


def decisions(parameters):
    """Decision of the D0 sampler of the first period for each of the 64 codes (s): the ck0
    source's mid-rail time, the interpolator sweep's delay to the D0 pin and the sampling
    instant."""
    delays = np.asarray(parameters["interpolator"]["delays_ps"], dtype=float) * 1e-12
    if delays.size != 64 or not np.all(np.isfinite(delays)):
        raise ModelError("the interpolator curve needs 64 finite delays")
    return parameters["clock"]["ck0_edge_s"] + delays + sampling_instant(parameters)


def code_offsets(parameters, runs):
    """Eye centre less the D0 decision, in UI wrapped to +-0.5, for each of the 64 codes,
    through the measured code to delay curve.

    D0 and D180 sample alternate bits, so the distance is taken modulo one UI.
    """
    ui = parameters["ui_s"]
    instants = decisions(parameters)
    centre = eye_centre(parameters, runs)
    return ((centre - instants) / ui + 0.5) % 1.0 - 0.5


def centre_code(parameters, runs):
    """Interpolator code (0 to 31) that puts the D0 decision nearest the eye centre of the
    lane's runs; codes c and c + 32 are the same."""
    return int(np.argmin(np.abs(code_offsets(parameters, runs)))) % 32


def lock_points(parameters, runs, code):
    """The model's D0 and D180 decisions at an interpolator code against the centre of its
    eye for the lane's runs, in UI wrapped to +-0.5, positive late.

    The slices share the code and take the bench phases rotated, so D180 decides half a
    clock period, one UI, after D0 and the two lie at the same point of their bits.
    """
    if isinstance(code, bool) or not isinstance(code, int):
        raise ModelError(f"an interpolator code is an integer, not {code!r}")
    ui = parameters["ui_s"]
    d0 = decisions(parameters)[code % 64]
    centre = eye_centre(parameters, runs)
    return {name: float(((instant - centre) / ui + 0.5) % 1.0 - 0.5)
            for name, instant in (("d0", d0), ("d180", d0 + ui))}
