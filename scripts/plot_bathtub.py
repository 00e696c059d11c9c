#!/usr/bin/env python3

import json
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402
import numpy as np  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import model  # noqa: E402
import plot_source  # noqa: E402
from model import margin  # noqa: E402


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_hot"
    folder = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "model" / corner
    source = folder / "parameters.json"
    command = f"python3 benches/model.py --corner {corner}"
    if not source.exists():
        print(f"no model bench run at {corner} in {folder} ({command}), so no bathtub plot",
              file=sys.stderr)
        return 1
    loop = folder / "loop_errors.json"
    if not loop.exists():
        print(f"no RTL loop errors in {folder} ({command} writes them), so no bathtub plot",
              file=sys.stderr)
        return 1
    parameters = json.loads(source.read_text())
    loop_errors = {int(ppm): values for ppm, values in json.loads(loop.read_text()).items()}
    results = model.analyse(parameters, loop_errors=loop_errors)
    ui = parameters["ui_s"]
    tub = results["bathtub"]
    centre = tub["lock_s"]
    phases = (np.asarray(tub["phases_s"]) - centre) / ui
    rates = np.maximum(np.asarray(tub["rates"]), 1e-30)

    figure, axes = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    axes.semilogy(phases, rates, color="tab:blue", label="model estimate")
    axes.axhline(margin.TARGET_RATE, color="grey", linewidth=0.8, linestyle=":")
    for key, style in (("left_s", "--"), ("right_s", "--")):
        axes.axvline((tub[key] - centre) / ui, color="tab:red", linewidth=0.8, linestyle=style)
    axes.axvspan((tub["earliest_s"] - centre) / ui, (tub["latest_s"] - centre) / ui,
                 color="tab:green", alpha=0.25, label="recovered data phase")
    axes.set_xlim(-0.75, 0.75)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("Sampling phase from the recovered centre (UI)")
    axes.set_ylabel("Bit error rate")
    noise = results["noise_rms_mv"]
    axes.set_title(f"{corner}: margin {results['timing_margin_ui']:.3f} UI at 1e-12 "
                   f"(0.5 ps rms jitter, {noise:.1f} mV rms noise, 12 mV offset)", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(True, which="major", alpha=0.3)
    figure.tight_layout()
    target = ROOT / "doc" / "plots" / f"bathtub_{corner}.png"
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target)
    plot_source.note(target, plot_source.describe(source, f"model bench at {corner}", command,
                                                  plot_source.run_commit(source)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
