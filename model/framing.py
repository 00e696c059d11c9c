"""PRBS7 payload in 12-bit frames, the bench driver's PWL, and frame recovery."""

import numpy as np

UI = 62.5e-12
FRAME_BITS = 12
PAYLOAD_BITS = 10

# Named PRBS7 start states
LANE_SEED = 0b1011011
MODEL_SEED = 0b0000001


def prbs7(count, seed=LANE_SEED):
    """x^7 + x^6 + 1 Fibonacci register, oldest bit first."""
    state = seed & 0x7F
    if state == 0:
        raise ValueError("PRBS7 seed must be non-zero")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def frames(count, seed=LANE_SEED):
    """Serial bits of count frames (start 1, ten payload bits, stop 0) and their payload."""
    payload = prbs7(count * PAYLOAD_BITS, seed)
    serial = []
    for index in range(count):
        serial += [1] + payload[index * PAYLOAD_BITS:(index + 1) * PAYLOAD_BITS] + [0]
    return serial, payload


def driver_pwl(symbols, edge_20_80=15e-12, ui=UI, start=0.0):
    """PWL points of a unit NRZ waveform: symbols are +1, -1 or 0 (electrical idle).

    Edges are linear ramps, so the 0-100% time is the 20-80% time over 0.6.
    """
    ramp = edge_20_80 / 0.6
    points = [(0.0, float(symbols[0]) if symbols else 0.0)]
    level = points[0][1]
    for index, symbol in enumerate(symbols):
        edge = start + index * ui
        if symbol != level:
            points.append((edge, level))
            points.append((edge + ramp, float(symbol)))
            level = symbol
    points.append((start + len(symbols) * ui, level))
    return points


def pwl_text(points, scale):
    return " ".join(f"{t:.6e} {v * scale:.6g}" for t, v in points)


def find_frame_offset(bits, min_frames=8):
    """Offset of the start bit in a serial stream: the phase mod 12 whose marker
    (stop 0 followed by start 1) holds over the longest run of frames.

    A bit read at mid-rail is -1 and is never part of a marker. Raises ValueError
    when no phase holds the marker for min_frames frames running, when two phases
    tie for the longest run, or on a stream that holds anything else.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < FRAME_BITS * (min_frames + 1):
        raise ValueError("stream too short to find frames")
    if not np.all(np.isin(bits, [-1, 0, 1])):
        raise ValueError("stream holds values other than 0, 1 and -1")
    bits = bits.astype(int)
    runs = []
    for offset in range(FRAME_BITS):
        best = current = 0
        best_start = start_index = None
        position = offset + FRAME_BITS
        while position < bits.size:
            if bits[position] == 1 and bits[position - 1] == 0:
                if current == 0:
                    start_index = position
                current += 1
                if current > best:
                    best, best_start = current, start_index
            else:
                current = 0
            position += FRAME_BITS
        runs.append((best, best_start))
    lengths = sorted((run[0] for run in runs), reverse=True)
    if lengths[0] < min_frames:
        raise ValueError(f"no frame marker held for {min_frames} frames")
    if lengths[0] == lengths[1]:
        raise ValueError("two frame offsets hold the marker equally long")
    best = max(runs, key=lambda run: run[0])
    return best[1] % FRAME_BITS


def split_frames(bits, offset):
    """Whole frames from the stream at this start-bit offset: (start, payload, stop) each."""
    bits = list(bits)
    found = []
    for position in range(offset, len(bits) - FRAME_BITS + 1, FRAME_BITS):
        frame = bits[position:position + FRAME_BITS]
        found.append((frame[0], frame[1:1 + PAYLOAD_BITS], frame[-1]))
    return found


def compare_payload(received_frames, sent_payload, sent_frames):
    """Align received frames with the sent ones and count payload bit errors.

    The alignment is the frame shift with the most matching payload bits; only
    frames that were sent are compared. Returns (errors, bits, shift).
    """
    sent = [sent_payload[k * PAYLOAD_BITS:(k + 1) * PAYLOAD_BITS] for k in range(sent_frames)]
    if not received_frames:
        raise ValueError("no frames received")
    best = None
    for shift in range(-len(received_frames) + 1, sent_frames):
        errors = bits = 0
        for index, (_, payload, _) in enumerate(received_frames):
            sent_index = index + shift
            if 0 <= sent_index < sent_frames:
                errors += sum(int(a != b) for a, b in zip(payload, sent[sent_index]))
                bits += PAYLOAD_BITS
        if bits == 0:
            continue
        matches = bits - errors
        if best is None or matches > best[0]:
            best = (matches, errors, bits, shift)
    return best[1], best[2], best[3]
