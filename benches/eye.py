#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model as model_bench  # noqa: E402
from benches.lib import spice  # noqa: E402
from model import margin  # noqa: E402
from model.pulse import linearised, transfer_of  # noqa: E402

ROOT = spice.ROOT
# The pulse response at both signs, the front end's compression and its noise at the
# sampler input; the sampler's own noise, aperture and the clock recovery stay in the
# model bench
BLOCKS = ("pulse", "transfer", "front_noise")


def figures(parameters):
    """The model's eye at the sampler input at the target rate, with the front end's noise
    and the assumed random jitter, and the assumptions it rests on."""
    ui = parameters["ui_s"]
    pulse = parameters["pulse"]
    transfer = transfer_of(parameters)
    volts = linearised(pulse["volts"], transfer)
    noise = parameters["front_noise"]["buffer_rms_v"]
    eye = margin.statistical_eye(volts, pulse["step_s"], ui, noise, margin.TARGET_RATE,
                                 transfer)
    return [
        ("eye_height_mv", eye["height_v"] * 1e3, 2),
        ("eye_width_ui", (eye["right_s"] - eye["left_s"]) / ui, 4),
        ("eye_width_zero_threshold_ui", (eye["clean_right_s"] - eye["clean_left_s"]) / ui, 4),
        ("target_rate_log10", math.log10(margin.TARGET_RATE), 1),
        ("noise_rms_mv", noise * 1e3, 3),
        ("random_jitter_ps", margin.RANDOM_JITTER * 1e12, 2),
        ("threshold_offset_mv", margin.THRESHOLD_OFFSET * 1e3, 1),
        ("pulse_main_mv", max(pulse["volts"]) * 1e3, 2),
        ("pulse_asymmetry", pulse["asymmetry"], 4),
        ("front_end_gain", parameters["transfer"]["gain"], 3),
        ("block_cpu_s", parameters["block_cpu_s"], 1),
    ]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes side by side, 2 at most")
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    args = parser.parse_args()
    spice.set_wire_scales(args)

    # absolute, because the logic harness runs from a folder of its own
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "eye" / args.corner)))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    try:
        parameters = model_bench.characterise(header, spice.netlist_text(), workdir, args.jobs,
                                              blocks=BLOCKS)
        lines = figures(parameters)
    except Exception as error:  # a failed block simulation or figure fails the bench
        print(f"eye bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    print("* the model's eye at the sampler input at 1e-12, from the pulse response at both "
          "signs through the front end's transfer; noise_rms_mv is the front end's .noise at "
          "the sampler input over the whole band with no sampler noise or decision window, "
          "random_jitter_ps is assumed on the bench phases, and eye_width_ui takes the "
          "threshold offset either side")
    lines.append(("cpu_s", spice.children_cpu_s(), 1))
    for name, value, places in lines:
        print(f"{name} = {value:.{places}f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
