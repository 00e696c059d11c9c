#!/usr/bin/env python3
"""Eye at the sampler input from a lane run, folded over two UI."""

import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import lane  # noqa: E402
from benches.lib import timeline, waves  # noqa: E402
from model import framing  # noqa: E402
import plot_source  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "lane" / corner
    command = f"python3 benches/lane.py --corner {corner}"
    needed = [folder / "flight" / "flight.dat"] + [folder / f"lane{index}" / "lane.dat"
                                                 for index in range(len(lane.LANE_PARTS))]
    if not all(path.exists() for path in needed):
        print(f"no lane run at {corner} in {folder} ({command}), so no eye plot", file=sys.stderr)
        return 1
    flight = np.loadtxt(folder / "flight" / "flight.dat")
    flight_ui = timeline.flight_from_response(flight[:, 0] - timeline.FLIGHT_LAUNCH_UI * framing.UI,
                                              flight[:, 1])
    vectors = lane.saved_vectors([])
    os.environ.setdefault("SIGNOFF_VDD", "0.7")
    records = []
    for index, (first, count) in enumerate(lane.LANE_PARTS):
        time, table = waves.read_table(folder / f"lane{index}" / "lane.dat", vectors)
        symbols, serial, payload, _ = lane.symbols_for(lane.IDLE_UI, count, lane.FLUSH_UI,
                                                       flight_ui, first)
        records.append({"time": time, "wave": table, "symbols": symbols, "serial": serial,
                        "payload": payload, "idle_ui": lane.IDLE_UI, "frames": count})
    height, width, centre = lane.sampler_eye(records)
    ui = framing.UI

    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=80)
    for record in records:
        time, table = record["time"], record["wave"]
        diff = table["v(xlane.samp_p)"] - table["v(xlane.samp_n)"]
        start = lane.IDLE_UI * ui + centre - ui
        stop = (lane.IDLE_UI + record["frames"] * framing.FRAME_BITS) * ui + centre
        inside = (time >= start) & (time < stop)
        phase = ((time[inside] - start) % (2 * ui)) / ui - 1.0
        breaks = np.nonzero(np.diff(phase) < 0)[0] + 1
        for piece_t, piece_v in zip(np.split(phase, breaks), np.split(diff[inside] * 1e3, breaks)):
            axis.plot(piece_t, piece_v, color="tab:blue", linewidth=0.4, alpha=0.5)
    axis.axvline(0.0, color="gray", linewidth=0.8, linestyle=":")
    axis.set_xlabel("time from the eye centre (UI)")
    axis.set_ylabel("sampler input (mV differential)")
    axis.set_title(f"{corner}: {height * 1e3:.0f} mVppd, {width:.2f} UI, framed PRBS7",
                   fontsize=9)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / f"eye_{corner}.png"
    figure.savefig(out)
    plot_source.note(out, plot_source.describe(needed[1], f"lane bench at {corner}", command,
                                               plot_source.run_commit(folder / "parameters.json")))
    return 0


if __name__ == "__main__":
    sys.exit(main())
