#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import traceback
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model as model_bench  # noqa: E402
from benches.lib import logic_loop as loop, spice  # noqa: E402
from benches.lib.logic_loop import (ADDRESS, CONTROL_CODE_OVERRIDE, CONTROL_RESTART,  # noqa: E402
                                    CONTROL_TRIM_OVERRIDE, STATUS_FAIL, STATUS_FRAME)
from model import slice as slice_model  # noqa: E402

ROOT = spice.ROOT
BLOCKS = ("pulse", "sweep", "transfer", "flight", "trim", "sampler")
CASE_JOBS = 3                  # Icarus runs side by side

CHECK_WORDS = 1000
FREQUENCY_PPM = 300
BEYOND_RANGE_V = 15e-3         # past the measured end of the trim
CDR_TIMEOUT_WORDS = 4000
ALIGN_TIMEOUT_WORDS = 1000

# Random offsets: the smallest mean trim step any corner's block simulations gave, and the
# noise budget
TRIM_STEP_V = 0.9e-3
TRIM_NOISE_V = 1.8e-3
CHECK_DISTANCE = 5             # reset value of the cal_distance register
OFFSET_DRAWS = 64
OFFSET_SEED = "offsets-basalt"

FLIPS = 10
FLIP_SPACING_WORDS = 40
OVERRIDE_TARGET = 10
FRAME_LOCK_BIT = 2             # events count words from the first word with this status bit


def clean_lock(found, words=CHECK_WORDS):
    """Frame lock held from the first lock to the end, over `words` words or more, with
    every word right against the bits sent and no error counted by the RTL."""
    lock = found["frame_lock_word"]
    if lock is None:
        return False
    held = all(status & STATUS_FRAME for status in found["statuses"][lock:])
    return (held and found["word_bits"] >= words * loop.WORD_BITS and found["word_errors"] == 0
            and found["line_errors"] == 0 and found["frame_aligned"] and found["prbs_errors"] == 0
            and found["prbs_flags"] & 1 == 1 and found["prbs_flags"] & 2 == 0
            and found["stage"] == loop.STAGES["running"] and not found["step_violations"])


def failed_in(found, stage):
    return (found["stage"] == loop.STAGES["failed"] and found["failed_stage"] == stage
            and found["final_status"] & STATUS_FAIL != 0 and found["frame_lock_word"] is None)


# CASES

def bring_up_case(parameters, workdir, ppm):
    found = loop.bring_up(parameters, workdir, ppm=ppm, check_words=CHECK_WORDS)
    tag = f"{'p' if ppm > 0 else 'm' if ppm < 0 else ''}{abs(ppm)}ppm"
    figures = {f"lock_word_{tag}": found["frame_lock_word"],
               f"cdr_lock_word_{tag}": found["cdr_lock_word"],
               f"trim_word_{tag}": found["trim_word"],
               f"code_{tag}": found["code"],
               f"words_checked_{tag}": found["word_bits"] // loop.WORD_BITS,
               f"word_errors_{tag}": found["word_errors"],
               f"prbs_errors_{tag}": found["prbs_errors"],
               f"prbs_bits_{tag}": found["prbs_bits"]}
    if ppm == 0:
        figures.update({f"trim_{name}": code for name, code in found["trims"].items()})
    return clean_lock(found), figures


def beyond_range_case(parameters, workdir):
    offset = parameters["trim"]["range_mv"] * 1e-3 + BEYOND_RANGE_V
    found = loop.bring_up(parameters, workdir, name="beyond_range", slice={"offsets_v": {"d180": offset}},
                          stop={"status_any": STATUS_FAIL | STATUS_FRAME}, words=2 * loop.idle_words())
    return failed_in(found, loop.STAGES["trim"]), {"beyond_range_offset_mv": offset * 1e3,
                                                    "beyond_range_convergence": found["convergence"]}


def not_idle_case(parameters, workdir):
    found = loop.bring_up(parameters, workdir, name="not_idle", far_end={"start_slot": 0},
                          stop={"status_any": STATUS_FAIL | STATUS_FRAME}, words=2 * loop.idle_words())
    return failed_in(found, loop.STAGES["trim"]), {"not_idle_flag": found["not_idle"]}


def no_data_case(parameters, workdir):
    found = loop.bring_up(parameters, workdir, name="no_data", far_end={"source": "idle"},
                          stop={"status_any": STATUS_FAIL | STATUS_FRAME},
                          words=loop.idle_words() + CDR_TIMEOUT_WORDS + 200)
    passed = failed_in(found, loop.STAGES["cdr"]) and found["trim_word"] is not None
    timeout = found["fail_word"] - found["trim_word"] if found["fail_word"] is not None else -1
    return passed, {"no_data_fail_words": timeout}


def slip_case(parameters, workdir):
    found = loop.bring_up(parameters, workdir, name="slip", check_words=CHECK_WORDS,
                          events=[{"when": {"status": FRAME_LOCK_BIT, "after": 200}, "slip_periods": 1}])
    slipped = found["events"][0]["fired"]
    statuses = found["statuses"]
    lost = slipped is not None and any(not status & STATUS_FRAME for status in statuses[slipped:])
    last = found["segments"][-1] if found["segments"] else None
    regained = (last is not None and last["first_word"] > slipped and last["errors"] == 0
                and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    relock = last["first_word"] - slipped if last is not None else -1
    return lost and regained and found["stage"] == loop.STAGES["running"], {"slip_relock_words": relock}


def payload_errors_case(parameters, workdir):
    events = [{"when": {"status": FRAME_LOCK_BIT, "after": 100 + FLIP_SPACING_WORDS * index}, "flip_after_slots": 240}
              for index in range(FLIPS)]
    found = loop.bring_up(parameters, workdir, name="payload_errors", events=events, check_words=100,
                          reads=[0x01, 0x10])
    run = found["run"]
    counts = [value for address, value in zip(run["columns"]["register_address"], run["columns"]["register_value"])
              if address == ADDRESS["prbs_errors"]]
    single_steps = all(0 <= b - a <= 1 for a, b in zip(counts, counts[1:]))
    lock = found["frame_lock_word"]
    held = lock is not None and all(status & STATUS_FRAME for status in found["statuses"][lock:])
    passed = (held and single_steps and found["prbs_errors"] == FLIPS and found["word_errors"] == FLIPS
              and found["line_errors"] == 0 and len(found["flips"]) == FLIPS)
    return passed, {"payload_flips": len(found["flips"]), "payload_errors_counted": found["prbs_errors"],
                    "payload_errors_in_words": found["word_errors"]}


def zero_payload_case(parameters, workdir):
    found = loop.bring_up(parameters, workdir, name="zero_payload", far_end={"source": "zeros"}, check_words=200,
                          words=loop.idle_words() + CDR_TIMEOUT_WORDS + ALIGN_TIMEOUT_WORDS)
    return found["prbs_flags"] & 2 != 0, {"zero_payload_flags": found["prbs_flags"],
                                          "zero_payload_lock_word": found["frame_lock_word"]
                                          if found["frame_lock_word"] is not None else -1}


def repeated_payload_case(parameters, workdir):
    # The false edge of 0000011111 sits six bits after the start bit, so the two far-end
    # starts put it once after and once before the true marker within the word.
    outcomes, stages = [], []
    for shift in (0, 6):
        found = loop.bring_up(parameters, workdir, name=f"repeated_payload_{shift}",
                              far_end={"source": "repeat", "payload": "0000011111",
                                       "start_slot": loop.idle_words() * loop.WORD_BITS + shift},
                              check_words=200, stop={"frame_lock_words": 200, "status_any": STATUS_FAIL},
                              words=loop.idle_words() + CDR_TIMEOUT_WORDS + ALIGN_TIMEOUT_WORDS)
        # Outcome 0: no frame lock; 1: lock on the true offset; 2: lock on a wrong offset
        if found["frame_lock_word"] is None:
            outcomes.append(0)
        else:
            outcomes.append(1 if found["frame_aligned"] and found["line_errors"] == 0 else 2)
        stages.append(found["failed_stage"])
    return 2 not in outcomes, {"repeated_payload_outcome": max(outcomes),
                               "repeated_payload_failed_stage": max(stages)}


def edge_late_case(parameters, workdir):
    found = loop.bring_up(parameters, workdir, name="edge_late", check_words=CHECK_WORDS,
                          events=[{"when": {"word": 0}, "edge_late": True}],
                          stop={"frame_lock_words": CHECK_WORDS, "status_any": STATUS_FAIL},
                          words=loop.idle_words() + CDR_TIMEOUT_WORDS + ALIGN_TIMEOUT_WORDS + CHECK_WORDS)
    # Outcome 0: caught by a time-out or a failed check, never frame lock; 1: frame lock but
    # the errors counted by the checker; 2: frame lock with errors the logic did not see;
    # 3: frame lock and clean words
    if found["frame_lock_word"] is None:
        outcome = 0 if found["final_status"] & STATUS_FAIL else 2
    elif found["line_errors"] == 0 and found["frame_aligned"]:
        outcome = 3
    else:
        outcome = 1 if found["prbs_errors"] > 0 else 2
    return outcome in (0, 1, 3), {"edge_late_outcome": outcome, "edge_late_failed_stage": found["failed_stage"]}


def registers_case(parameters, workdir):
    """Read-back of the writable registers, a code override walked one step a word, then
    a restart with the trims taken from the registers, with wire changes counted at every
    beat."""
    settings = [(ADDRESS["loop_gain"], 0x93), (ADDRESS["cal_distance"], 5), (ADDRESS["cal_decisions"], 100),
                (ADDRESS["trim_timeout"], 4321), (ADDRESS["cdr_timeout"], 4001), (ADDRESS["align_timeout"], 999)]
    trims = [(ADDRESS["trim_d0"], 33), (ADDRESS["trim_e90"], 34), (ADDRESS["trim_d180"], 1),
             (ADDRESS["trim_e270"], 35)]
    expected = dict(settings)
    expected[ADDRESS["cal_decisions"]] = 256
    restored = [(ADDRESS["loop_gain"], 0x94), (ADDRESS["cal_decisions"], 256)]
    events = [
        {"when": {"status": FRAME_LOCK_BIT, "after": 50}, "write": settings, "read": [address for address, _ in settings]},
        {"when": {"status": FRAME_LOCK_BIT, "after": 70}, "write": restored + trims},
        {"when": {"status": FRAME_LOCK_BIT, "after": 90},
         "write": [(ADDRESS["code_target"], OVERRIDE_TARGET), (ADDRESS["control"], CONTROL_CODE_OVERRIDE)]},
        {"when": {"status": FRAME_LOCK_BIT, "after": 140},
         "read": [ADDRESS["code"], ADDRESS["control"], ADDRESS["code_target"]]},
        {"when": {"status": FRAME_LOCK_BIT, "after": 150},
         "write": [(ADDRESS["control"], CONTROL_TRIM_OVERRIDE),
                   (ADDRESS["control"], CONTROL_TRIM_OVERRIDE | CONTROL_RESTART)]},
        {"when": {"status": FRAME_LOCK_BIT, "after": 400}, "read": [address for address, _ in trims] + [ADDRESS["control"]]},
    ]
    found = loop.bring_up(parameters, workdir, name="registers", events=events, check_words=300, words=6000)
    run = found["run"]
    reads = {}
    for word, address, value in found["reads"]:
        reads.setdefault(address, []).append(value)

    def read(address, index):
        values = reads.get(address, [])
        return values[index] if -len(values) <= index < len(values) else None

    read_back = all(read(address, 0) == value for address, value in expected.items())
    override_read = (read(ADDRESS["code"], 0) is not None
                     and read(ADDRESS["code"], 0) & 0x3F == OVERRIDE_TARGET
                     and read(ADDRESS["control"], 0) == CONTROL_CODE_OVERRIDE
                     and read(ADDRESS["code_target"], 0) == OVERRIDE_TARGET)
    trims_read = (all(read(address, -1) == value for address, value in trims)
                  and read(ADDRESS["control"], -1) == CONTROL_TRIM_OVERRIDE)

    # The override must walk the code to its target and hold it there until released
    start = run["events"][2]["fired"]
    release = run["events"][4]["fired"]
    walk = run["columns"]["code"][start:release] if start is not None and release is not None else []
    reached = OVERRIDE_TARGET in walk
    held = reached and all(code == OVERRIDE_TARGET for code in walk[walk.index(OVERRIDE_TARGET):])
    trims_driven = run["columns"]["trims"][-1] == [value for _, value in trims]
    restarted = release is not None and any(not status & STATUS_FRAME for status in found["statuses"][release:])
    last = found["segments"][-1] if found["segments"] else None
    clean = (last is not None and release is not None and last["first_word"] > release
             and last["errors"] == 0 and last["frame_aligned"])
    passed = (read_back and override_read and trims_read and held and trims_driven and restarted and clean
              and not found["step_violations"] and found["stage"] == loop.STAGES["running"])
    return passed, {"register_read_back": int(read_back and override_read and trims_read),
                    "override_walk_words": walk.index(OVERRIDE_TARGET) if reached else -1,
                    "weight_changes_max": found["weight_changes_max"],
                    "select_changes_max": found["select_changes_max"],
                    "step_violations": len(found["step_violations"])}


def offset_range_v(step=TRIM_STEP_V, distance=CHECK_DISTANCE):
    """Largest offset whose ideal trim index stays a step inside the check codes' reach.

    The uniform curve is (index - 31.5) * step, so an offset o is trimmed at index
    31.5 - o / step, and both check codes stay in 0..63 while that index lies in
    distance..63 - distance.
    """
    return (31.5 - distance - 1) * step


def random_offsets_case(parameters, workdir):
    limit = offset_range_v()
    rng = np.random.default_rng(slice_model.seed_number(OFFSET_SEED))
    offsets = rng.uniform(-limit, limit, OFFSET_DRAWS)
    curve = (np.arange(64) - 31.5) * TRIM_STEP_V
    sets = [{name: list(curve + offsets[4 * run + index]) for index, name in enumerate(slice_model.SAMPLERS)}
            for run in range(OFFSET_DRAWS // 4)]
    outcomes = loop.offset_cal(sets, TRIM_NOISE_V, Path(workdir), seed=OFFSET_SEED)
    failures = sum(not outcome["passed"] for outcome in outcomes)
    residuals = [0.0]
    for run, outcome in enumerate(outcomes):
        if not outcome["passed"]:
            continue
        for index, name in enumerate(slice_model.SAMPLERS):
            trimmed = curve[slice_model.index_of(outcome["codes"][name])] + offsets[4 * run + index]
            residuals.append(abs(trimmed))
    return failures == 0, {"offset_range_mv": limit * 1e3, "offset_runs_failed": failures,
                           "offset_residual_max_mv": max(residuals) * 1e3}


def reset_case(parameters, workdir):
    events = [{"when": {"stage": 2, "after": 100}, "reset": 8, "idle_words": loop.idle_words()}]
    found = loop.bring_up(parameters, workdir, name="reset_mid_cdr", events=events, check_words=CHECK_WORDS,
                          words=loop.BRING_UP_WORDS)
    event = found["events"][0]
    during_cdr = event["stage"] == loop.STAGES["cdr"]
    last = found["segments"][-1] if found["segments"] else None
    clean = (last is not None and last["first_word"] > event["fired"] and last["errors"] == 0
             and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    return during_cdr and clean and found["stage"] == loop.STAGES["running"], {
        "reset_stage": event["stage"] if event["stage"] is not None else -1}


CASES = {
    "bring_up_0ppm": lambda p, w: bring_up_case(p, w, 0),
    "bring_up_p300ppm": lambda p, w: bring_up_case(p, w, FREQUENCY_PPM),
    "bring_up_m300ppm": lambda p, w: bring_up_case(p, w, -FREQUENCY_PPM),
    "offset_beyond_range": beyond_range_case,
    "far_end_not_idle": not_idle_case,
    "no_data": no_data_case,
    "slip_2ui": slip_case,
    "payload_errors": payload_errors_case,
    "zero_payload": zero_payload_case,
    "repeated_payload": repeated_payload_case,
    "edge_byte_late": edge_late_case,
    "registers": registers_case,
    "random_offsets": random_offsets_case,
    "reset_mid_cdr": reset_case,
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes side by side, 2 at most")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else "tt")
    try:
        parameters = model_bench.characterise(header, spice.netlist_text(), workdir / "blocks",
                                              jobs=min(2, max(1, args.jobs)), blocks=BLOCKS)
    except Exception as error:
        print(f"logic bench: block simulations failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    try:
        loop.build(workdir)
        latency = loop.latency(parameters, workdir)
    except Exception as error:
        print(f"logic bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    results, crashed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=CASE_JOBS) as pool:
        futures = {name: pool.submit(case, parameters, workdir) for name, case in CASES.items()}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except Exception as error:  # a case that could not run fails the bench below
                crashed.append(name)
                print(f"logic bench: case {name} could not run: {type(error).__name__}: {error}", file=sys.stderr)
                traceback.print_exc(file=sys.stderr)

    failures = 0
    for name in CASES:
        passed = name in results and results[name][0]
        failures += not passed
        print(f"case_{name} = {int(passed)}")
    for name in CASES:
        for key, value in (results[name][1].items() if name in results else ()):
            number = -1 if value is None else value
            print(f"{key} = {number:.3f}" if isinstance(number, float) else f"{key} = {number}")
    print(f"latency_logic_ns = {latency['latency_ns']:.3f}")
    print(f"latency_slips = {len(latency['slips'])}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_s = {spice.children_cpu_s():.0f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
