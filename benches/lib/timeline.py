"""The lane's timeline, shared by the transistor lane and the model of it.

Both send the same symbols: electrical idle, then framed PRBS7 running on through the
flush and the channel's flight, in the runs that the lane makes side by side.
"""

import math
from pathlib import Path

import numpy as np

from benches.lib import framing, spice
from benches.lib.sources import COUPLING, DRIVER_EDGE, DRIVER_OHMS, DRIVER_OPEN_SWING

UI = framing.UI
CHANNEL = spice.ROOT / "benches" / "parts" / "channel_rlgc.sp"

# Timeline in UI
IDLE_UI = 40
FLUSH_UI = 32
# The lane runs as two runs side by side, each with its own idle and flush, and the
# second carries on the PRBS7 where the first stops: (first frame, frame count).
LANE_PARTS = ((0, 14), (14, 14))
LANE_FRAMES = sum(count for _, count in LANE_PARTS)
# The flush counts from the last frame's arrival: the channel's pulse response at the
# pads must have fallen under this share of its peak.
FLIGHT_SETTLED = 0.05
# The flight deck launches its pulse after this much idle
FLIGHT_LAUNCH_UI = 20


def symbols_for(idle_ui, frame_count, flush_ui, flight_ui, first_frame=0):
    """Driver symbols: idle, then frames running on through the flight and the flush.

    The frames are those from first_frame on of the one PRBS7 sequence, so runs of
    successive parts compare different payload bits.
    """
    total_ui = idle_ui + frame_count * framing.FRAME_BITS + flush_ui + flight_ui
    sent_frames = -(-(total_ui - idle_ui) // framing.FRAME_BITS)
    serial, payload = framing.frames(first_frame + sent_frames)
    serial = serial[first_frame * framing.FRAME_BITS:]
    payload = payload[first_frame * framing.PAYLOAD_BITS:]
    symbols = [0] * idle_ui + [1 if bit else -1 for bit in serial]
    return symbols[:total_ui], serial, payload, total_ui


def lane_parts(flight_ui, parts=LANE_PARTS, idle_ui=IDLE_UI, flush_ui=FLUSH_UI):
    """The symbols of each of the lane's runs, with the idle and the frames compared."""
    runs = []
    for first, count in parts:
        symbols, _, _, _ = symbols_for(idle_ui, count, flush_ui, flight_ui, first)
        runs.append({"symbols": symbols, "idle_ui": idle_ui, "frames": count})
    return runs


def channel_flight_ui(header, netlist, workdir, settled=FLIGHT_SETTLED):
    """UI from a pulse launched at the driver until the pads have settled after it.

    A one-UI pulse after idle goes through the driver, the coupling capacitors, the
    channel and rx_term; the flight ends where the differential at the pads last
    exceeds settled times its peak.
    """
    start = FLIGHT_LAUNCH_UI * UI
    rise = DRIVER_EDGE / 0.6
    half = DRIVER_OPEN_SWING / 4
    pulse = (f"0 0 {start:.4e} 0 {start + rise:.4e} {{sign}} {start + UI:.4e} {{sign}} "
             f"{start + UI + rise:.4e} 0")
    lines = ["* channel flight", header.rstrip(), netlist.rstrip(), f'.include "{CHANNEL}"',
             "Vsupply vdd 0 {vdd}",
             f"Vdrv_p drv_p 0 PWL({pulse.format(sign=half)})",
             f"Vdrv_n drv_n 0 PWL({pulse.format(sign=-half)})",
             f"Rdrv_p drv_p tx_p {DRIVER_OHMS}", f"Rdrv_n drv_n tx_n {DRIVER_OHMS}",
             f"Ccouple_p tx_p line_p {COUPLING}", f"Ccouple_n tx_n line_n {COUPLING}",
             "xchannel line_p line_n pad_p pad_n rx_channel",
             "xterm pad_p pad_n vcm vdd 0 rx_term",
             f".tran 1p {start + 120 * UI:.4e} 0 2p",
             ".control", "run", "wrdata flight.dat v(pad_p)-v(pad_n)", ".endc", ".end"]
    folder = Path(workdir) / "flight"
    spice.run("\n".join(lines) + "\n", folder, "flight")
    table = np.loadtxt(folder / "flight.dat")
    return flight_from_response(table[:, 0] - start, table[:, 1], settled)


def flight_from_response(time, response, settled=FLIGHT_SETTLED):
    """Whole UI until a pulse response last exceeds settled times its peak."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size != response.size or time.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the pulse response is empty or garbled")
    response = response - np.interp(0.0, time, response)
    peak = response.max()
    if peak <= 0 or np.argmax(response) == response.size - 1:
        raise ValueError("the pulse response has no peak inside the record")
    above = np.nonzero(np.abs(response) > settled * peak)[0]
    if above[-1] == response.size - 1:
        raise ValueError("the pulse response has not settled inside the record")
    return math.ceil(time[above[-1]] / UI)
