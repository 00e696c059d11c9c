#!/usr/bin/env python3
"""CDR loop gains against wander and margin: the RTL's loop on one corner's model at +300 and
-300 ppm for 20,000 words after frame lock, with the loop gain register written before the
trim ends, for each pair of shifts asked for. A study, not a row: it reads the parameters
that a model bench run left (parameters.json) and runs no block simulation.

    python3 benches/loop_gains.py build/model/tt/parameters.json --gains 4:11,5:12 --jobs 4
"""
import argparse
import concurrent.futures
import json
import os
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model.margin  # noqa: E402
from benches import model as model_bench  # noqa: E402
from benches.lib import logic_loop as loop  # noqa: E402

# The word domain leaves reset two words after the first, so the gain is written later
WRITE_WORD = 8


def parse_gains(text):
    """'P:I,P:I' as (proportional shift, integral shift) pairs, each 0 to 15."""
    pairs = []
    for item in text.split(","):
        parts = item.strip().split(":")
        if len(parts) != 2 or not all(part.strip().isdigit() for part in parts):
            raise ValueError(f"a gain is PROPORTIONAL:INTEGRAL shifts, not {item!r}")
        pair = tuple(int(part) for part in parts)
        if not all(0 <= shift <= 15 for shift in pair):
            raise ValueError(f"shifts run from 0 to 15, not {item!r}")
        pairs.append(pair)
    if not pairs:
        raise ValueError("no gains asked for")
    return pairs


def register_value(proportional, integral):
    """The loop gain register: integral shift in bits 7:4, proportional in 3:0."""
    return (integral << 4) | proportional


def one_gain(parameters, folder, proportional, integral):
    events = [{"when": {"word": WRITE_WORD},
               "write": [(loop.ADDRESS["loop_gain"], register_value(proportional, integral))]}]
    errors, drops = {}, {}
    for sign in (1, -1):
        ppm = sign * model.margin.FREQUENCY_PPM
        run = loop.track(parameters, folder, ppm, model.margin.LOOP_WORDS, require_lock=False,
                         events=events, name=f"track_{ppm:+d}ppm")
        errors[ppm], drops[ppm] = run["errors"], run["lock_drops"]
    _, lines = model_bench.figures(parameters, errors)
    found = {name: value for name, value, _ in lines}
    return {"wander_pp_ui": found["wander_pp_ui"], "wander_low_ui": found["wander_low_ui"],
            "wander_high_ui": found["wander_high_ui"], "timing_margin_ui": found["timing_margin_ui"],
            "lock_drops": sum(drops.values())}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", type=Path, help="a model bench run's parameters.json")
    parser.add_argument("--gains", required=True, help="PROPORTIONAL:INTEGRAL shifts, comma separated")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--run-folder", type=Path, default=Path("build/loop_gains"))
    args = parser.parse_args()
    gains = parse_gains(args.gains)
    parameters = json.loads(args.parameters.read_text())
    folder = args.run_folder.resolve()
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        jobs = {pair: pool.submit(one_gain, parameters, folder / f"p{pair[0]}_i{pair[1]}", *pair)
                for pair in gains}
        failed = 0
        for (proportional, integral), job in jobs.items():
            try:
                found = job.result()
            except Exception as error:  # each failed run is printed and fails the study
                print(f"gain {proportional}:{integral} failed: {type(error).__name__}: {error}")
                failed += 1
                continue
            print(f"gain {proportional}:{integral}: " + " ".join(
                f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
                for name, value in found.items()))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
