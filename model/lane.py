import numpy as np

from benches.lib import framing
from benches.lib.eye import eye, flight_delay
from model.pulse import ModelError, compressed, linearised, transfer_of, waveform

FRAME_BITS = framing.FRAME_BITS

# Lane timeline, as the lane bench sends it
LANE_IDLE_UI = 40
LANE_FRAMES = 27
LANE_FLUSH_UI = 32
LANE_FLIGHT_UI = 19


def lane_symbols(idle_ui=LANE_IDLE_UI, frame_count=LANE_FRAMES, flush_ui=LANE_FLUSH_UI):
    """Idle, then framed PRBS7 from LANE_SEED running on through the flush and flight."""
    total_ui = idle_ui + frame_count * FRAME_BITS + flush_ui + LANE_FLIGHT_UI
    sent_frames = -(-(total_ui - idle_ui) // FRAME_BITS)
    serial, _ = framing.frames(sent_frames)
    symbols = [0] * idle_ui + [1 if bit else -1 for bit in serial]
    return symbols[:total_ui]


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


def eye_centre(parameters, symbols, idle_ui, frame_count):
    """Time of the eye's best phase after the start of the first compared slot's symbol,
    as the lane measures it (flight delay plus best phase)."""
    time, wave, bits, slots = pattern_record(parameters, symbols, idle_ui, frame_count)
    _, _, phase = eye(time, wave, bits, slots, parameters["ui_s"])
    return slots[0] - idle_ui * parameters["ui_s"] + phase


def code_offsets(parameters):
    """Eye centre less the D0 clock edge at the sampler pin, in UI wrapped to +-0.5, for
    each of the 64 codes, through the measured code to delay curve.

    D0 and D180 sample alternate bits, so the distance is taken modulo one UI.
    """
    ui = parameters["ui_s"]
    centre = eye_centre(parameters, lane_symbols(), LANE_IDLE_UI, LANE_FRAMES)
    delays = np.asarray(parameters["interpolator"]["delays_ps"], dtype=float) * 1e-12
    if delays.size != 64 or not np.all(np.isfinite(delays)):
        raise ModelError("the interpolator curve needs 64 finite delays")
    edges = parameters["clock"]["ck0_edge_s"] + delays
    return ((centre - edges) / ui + 0.5) % 1.0 - 0.5


def centre_code(parameters):
    """Interpolator code (0 to 31) that puts the D0 clock edge nearest the eye centre;
    codes c and c + 32 are the same."""
    return int(np.argmin(np.abs(code_offsets(parameters)))) % 32
