import math
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import channel_response, spice  # noqa: E402
import plot_source  # noqa: E402

UI = 62.5e-12
EDGE = 15e-12
LAUNCH = 0.225
START = 100e-12
NYQUIST = 8e9
PLOT = ROOT / "doc" / "plots" / "channel_loss.png"

# length (m), dielectric constant and loss tangent at 8 GHz, DC and 8 GHz resistance (ohm/m)
SEGMENTS = [(0.023, 3.4, 0.006, 57.3, 500.0),
            (0.150, 4.0, 0.020, 9.83, 190.0)]
ODD_IMPEDANCE = 50.0

DECK = f"""channel loss and pulse response for the plot
.include {ROOT / "benches" / "parts" / "channel_rlgc.sp"}
Vsource_p source_p 0 dc 0 ac 1 pulse(0 {LAUNCH} {START} {EDGE} {EDGE} {UI - EDGE} 1)
Vsource_n source_n 0 dc 0 ac -1 pulse(0 {-LAUNCH} {START} {EDGE} {EDGE} {UI - EDGE} 1)
Rsource_p source_p in_p 50
Rsource_n source_n in_n 50
Xchannel in_p in_n out_p out_n rx_channel
Rload_p out_p 0 50
Rload_n out_n 0 50
.control
ac lin 2000 50e6 100e9
let sdd21 = 2*(v(out_p)-v(out_n))/(v(source_p)-v(source_n))
wrdata sdd21.txt sdd21
tran 0.5p 3n 0 0.5p
let vout = v(out_p)-v(out_n)
wrdata vout.txt vout
.endc
.end
"""


def distributed_line(frequency):
    """Sdd21 of the package route and board trace as continuous lines, from the same RLGC."""
    low, high = 1e3, 1e12
    spread = math.log(high / low)
    total = np.array([[1, 0], [0, 1]], complex)[:, :, None] * np.ones(len(frequency))
    for length, permittivity, tangent, resistance_dc, resistance_8g in SEGMENTS:
        # skin effect as Rdc*sqrt(1 + j*f/fd), fd set by the 8 GHz resistance
        ratio = resistance_8g / resistance_dc
        corner = NYQUIST / math.sqrt((2 * ratio ** 2 - 1) ** 2 - 1)
        series_internal = resistance_dc * np.sqrt(1 + 1j * frequency / corner)

        # wideband Debye dielectric with the stated loss tangent
        step = tangent * permittivity * spread * 2 / math.pi
        shape = lambda f: np.log((high + 1j * f) / (low + 1j * f)) / spread  # noqa: E731
        optical = permittivity - step * shape(NYQUIST).real
        relative = (optical + step * shape(frequency)) / permittivity

        delay = math.sqrt(permittivity) / 299792458.0
        omega = 2 * math.pi * frequency
        series = 1j * omega * ODD_IMPEDANCE * delay + series_internal
        shunt = 1j * omega * delay / ODD_IMPEDANCE * relative
        gamma = np.sqrt(series * shunt) * length
        impedance = np.sqrt(series / shunt)
        section = np.array([[np.cosh(gamma), impedance * np.sinh(gamma)],
                            [np.sinh(gamma) / impedance, np.cosh(gamma)]])
        total = np.einsum("ijn,jkn->ikn", total, section)
    a, b, c, d = total[0, 0], total[0, 1], total[1, 0], total[1, 1]
    return 2 / (a + b / ODD_IMPEDANCE + c * ODD_IMPEDANCE + d)


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else ROOT / "build" / "plots" / "channel"
    spice.run(DECK, folder, "channel_plot")
    frequency, transfer = channel_response.read_ac(folder / "sdd21.txt")
    tran_time, tran_voltage = channel_response.read_tran(folder / "vout.txt")
    time, voltage = channel_response.pulse_response(frequency, transfer, LAUNCH, UI, EDGE, START)

    band = frequency <= 20e9
    loss = -20 * np.log10(np.abs(transfer[band]))
    reference = -20 * np.log10(np.abs(distributed_line(frequency[band])))
    loss_nyquist = -20 * math.log10(abs(np.interp(NYQUIST, frequency, transfer)))
    found = channel_response.cursors(time[time < 3e-9], voltage[time < 3e-9], UI)

    figure, (left, right) = plt.subplots(1, 2, figsize=(8.5, 3.2), dpi=100)
    left.plot(frequency[band] / 1e9, loss, label="ladder and T lines")
    left.plot(frequency[band] / 1e9, reference, "--", label="continuous line")
    left.plot([NYQUIST / 1e9], [loss_nyquist], "o", color="black")
    left.annotate(f"{loss_nyquist:.2f} dB at 8 GHz", (NYQUIST / 1e9, loss_nyquist),
                  xytext=(9.5, loss_nyquist - 2.5))
    left.set_xlim(0, 20)
    left.set_ylim(0, None)
    left.invert_yaxis()
    left.set_xlabel("frequency (GHz)")
    left.set_ylabel("differential insertion loss (dB)")
    left.grid(True, alpha=0.3)
    left.legend(loc="lower left", fontsize=8)

    shown = (time > found["time"] - 0.25e-9) & (time < found["time"] + 0.75e-9)
    right.plot((time[shown] - found["time"]) / UI, voltage[shown] * 1e3, label="FFT of Sdd21")
    shown = (tran_time > found["time"] - 0.25e-9) & (tran_time < found["time"] + 0.75e-9)
    right.plot((tran_time[shown] - found["time"]) / UI, tran_voltage[shown] * 1e3, ":",
               label="transient")
    right.set_xlabel("time from the main cursor (UI)")
    right.set_ylabel("differential output (mV)")
    right.set_title(f"one UI, {LAUNCH * 1e3:.0f} mV launched", fontsize=9)
    right.grid(True, alpha=0.3)
    right.legend(fontsize=8)

    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    run = "the plot's own channel run, which no corner bears on"
    plot_source.note(PLOT, plot_source.describe(folder / "sdd21.txt", run, "python3 scripts/plot_channel.py",
                                                f"commit {plot_source.head_commit()}"))
    print(f"loss_db = {loss_nyquist:.4f}")
    print(f"main_mv = {found['main'] * 1e3:.2f}")
    print(f"post_mv = {found['post'] * 1e3:.2f}")
    print(f"reference_error_db = {np.abs(loss - reference).max():.3f}")


if __name__ == "__main__":
    main(sys.argv)
