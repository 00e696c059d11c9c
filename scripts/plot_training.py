#!/usr/bin/env python3
import json
import os
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.lib import logic_loop as loop  # noqa: E402
import plot_source  # noqa: E402

PPM = 300
FLAGS = (("trim done", loop.STATUS_TRIM), ("CDR lock", loop.STATUS_CDR),
         ("frame lock", loop.STATUS_FRAME), ("fail", loop.STATUS_FAIL))


def word_errors(found, words):
    """Errors of each word against the bits sent, over the frame-locked stretches."""
    errors = np.zeros(words, dtype=int)
    for segment in found["segments"]:
        for index in segment["error_words"]:
            errors[segment["first_word"] + index] += 1
    return errors


def main():
    """Training trace at +300 ppm on the model parameters of a logic bench run:
    plot_training.py [PARAMETERS] (build/logic/blocks/parameters.json by default)."""
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "logic" / "blocks" / "parameters.json"
    command = "python3 benches/logic.py"
    if not path.exists():
        print(f"no logic bench run at {path} ({command}), so no training trace", file=sys.stderr)
        return 1
    parameters = json.loads(path.read_text())
    workdir = Path(os.environ.get("PLOT_DIR", ROOT / "build" / "plot_training"))
    found = loop.bring_up(parameters, workdir, ppm=PPM, name="training")
    run = found["run"]
    codes = np.array(run["columns"]["code"])
    words = np.arange(codes.size)
    statuses = np.array(found["statuses"])
    errors = np.cumsum(word_errors(found, codes.size))

    figure, axes = plt.subplots(3, 1, figsize=(6.0, 4.8), dpi=80, sharex=True,
                                gridspec_kw={"height_ratios": [2, 1, 1]})
    # break the line where the code wraps round the 64 codes
    shown = codes.astype(float)
    shown[1:][np.abs(np.diff(codes)) > 32] = np.nan
    axes[0].plot(words, shown, color="tab:blue", linewidth=0.8)
    axes[0].set_ylabel("interpolator code")
    axes[0].set_ylim(-2, 65)
    for row, (label, mask) in enumerate(FLAGS):
        axes[1].fill_between(words, row + 0.1, row + 0.1 + 0.8 * ((statuses & mask) != 0), step="post",
                             color="tab:green", linewidth=0)
    axes[1].set_yticks(np.arange(len(FLAGS)) + 0.5)
    axes[1].set_yticklabels([label for label, _ in FLAGS], fontsize=7)
    axes[1].set_ylim(0, len(FLAGS))
    axes[2].step(words, errors, where="post", color="tab:red", linewidth=0.8)
    axes[2].set_ylabel("word errors,\ncumulative")
    axes[2].set_xlabel("word (24 UI)")
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Bring-up at +{PPM} ppm on the model, RTL in Icarus: "
                      f"{found['word_bits']} bits checked, {found['word_errors']} errors", fontsize=9)
    figure.tight_layout()
    out = ROOT / "doc" / "plots" / "training_trace.png"
    figure.savefig(out)
    plot_source.note(out, plot_source.describe(path, "logic bench, model at tt", command,
                                               plot_source.run_commit(path)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
