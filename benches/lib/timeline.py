"""The lane's timeline, shared by the transistor lane and the model of it.

Both send the same symbols: electrical idle, then framed PRBS7 running on through the
channel's flight and the flush, in the runs that the lane makes side by side.
"""

import math
from pathlib import Path

import numpy as np

from benches.lib import spice
from model import framing
from benches.lib.sources import COUPLING, DRIVER_EDGE, DRIVER_OHMS, DRIVER_OPEN_SWING

UI = framing.UI
CHANNEL = spice.ROOT / "benches" / "parts" / "channel_rlgc.sp"

# Timeline in UI
# The idle only puts the driver's first edge after the operating point, so that the
# coupling capacitors start with no differential charge. The receiver settles while the
# first bit is in flight: with the dividers and latches held at the start, the clocks had
# full swing by 6 UI and clk_beat its steady period from its first edge at 9 UI (ss_hot),
# and the first bit reaches the pads at 20 UI.
IDLE_UI = 1
# The last compared bit reached the logic's pins in its beat at most 37 UI after it left
# the driver (ss_hot, the wait for the beat included). The flight of 20 UI and this flush
# leave 3 UI of margin.
FLUSH_UI = 20
# The lane runs as two runs side by side, each with its own idle and flush, and the
# second carries on the PRBS7 where the first stops: (first frame, frame count).
LANE_PARTS = ((0, 14), (14, 14))
LANE_FRAMES = sum(count for _, count in LANE_PARTS)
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


def channel_flight_ui(header, netlist, workdir):
    """UI from a pulse launched at the driver to its peak at the pads.

    A one-UI pulse after idle goes through the driver, the coupling capacitors, the
    channel and rx_term. The PRBS7 runs on behind the last compared bit, so the run
    needs that bit's main cursor at the pads and no settled tail.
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
    return flight_from_response(table[:, 0] - start, table[:, 1])


def flight_from_response(time, response):
    """Whole UI from the launch to the peak of a pulse response."""
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size != response.size or time.size < 2 or not np.all(np.isfinite(response)):
        raise ValueError("the pulse response is empty or garbled")
    response = response - np.interp(0.0, time, response)
    peak = response.max()
    if peak <= 0 or np.argmax(response) == response.size - 1:
        raise ValueError("the pulse response has no peak inside the record")
    return math.ceil(time[np.argmax(response)] / UI)
