#!/usr/bin/env python3
import argparse
import concurrent.futures
import os
import sys
import threading
import traceback
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model as model_bench  # noqa: E402
from benches.lib import logic_loop as loop, spice  # noqa: E402
from benches.lib.logic_loop import (ADDRESS, COMMAND_CLEAR, COMMAND_RESTART,  # noqa: E402
                                    COMMAND_SNAPSHOT, CONTROL_CODE_OVERRIDE, CONTROL_TRIM_OVERRIDE,
                                    FLAG_LOCKED, FLAG_LOST, FLAG_RUNNING, FLAG_ZERO_RUN, STATUS_CDR,
                                    STATUS_FAIL, STATUS_FRAME)
from model import slice as slice_model  # noqa: E402
from model.trim import line_of  # noqa: E402

ROOT = spice.ROOT
BLOCKS = ("pulse", "sweep", "transfer", "flight", "trim", "sampler")
CASE_JOBS = 4                  # Icarus runs side by side

CHECK_WORDS = 1000
FREQUENCY_PPM = 300
BEYOND_RANGE_V = 15e-3         # past the measured end of the trim
LINK_TIMEOUT_WORDS = 4000      # reset value of the link_timeout register
WINDOW_WORDS = 64              # the lock detector's window
DROP_WINDOWS = 3               # failing windows running that drop a held lock

# Stressed lock: the slow corner, a fast far end and half the default proportional gain,
# where the detector without hysteresis dropped lock 15 times in 20,000 words
STRESS_CORNER = "ss_hot"
STRESS_WORDS = 20000
STRESS_GAIN = 11 << 4 | 5

LOSS_AFTER_WORDS = 200
LOSS_IDLE_WORDS = 600

# Flickering lock: idle stretches long enough to drop a held lock, at this spacing
FLICKER_IDLE_WORDS = 300
FLICKER_SPACING_WORDS = 800
FLICKER_STRETCHES = 4

# Random offsets: the smallest mean trim step any corner's block simulations gave, and the
# noise budget
TRIM_STEP_V = 0.76e-3
TRIM_NOISE_V = 1.8e-3
CHECK_DISTANCE = 6             # reset value of the cal_distance register
OFFSET_DRAWS = 64
OFFSET_SEED = "offsets-basalt"

# Frequency step: the far end moves from -300 to +300 ppm this long after frame lock
STEP_AFTER_WORDS = 2000
STEP_WORDS = loop.BRING_UP_WORDS + 8000
LOSS_WINDOW_WORDS = 4          # bad words that the aligner takes to lose frame lock

# Slipping link: 2 UI slips at this spacing after frame lock, closer than the frame lock
# that running needs before it clears the link timer
SLIP_SPACING_WORDS = 300
SLIPS = 16

# Trim override written during the entry check at index 63 and released before the trim ends
OVERRIDE_WRITE_WORD = 40
OVERRIDE_RELEASE_WORD = 60
OVERRIDE_TRIM = 32             # reset value of the trim override registers
OVERRIDE_IDLE_WORDS = 400      # idle added for the second trim

FLIPS = 10
FLIP_SPACING_WORDS = 40
SNAPSHOT = [ADDRESS["command"], COMMAND_SNAPSHOT]

# A frame left out: 12 UI, six clock periods, dropped from the beat stream after frame lock
DROP_AFTER_WORDS = 200
DROP_PERIODS = 6
DROP_SETTLE_WORDS = 4
BURST_ERRORS_MAX = 48          # up to 8 in the window before the burst, then two words of 20
OVERRIDE_TARGET = 10
CDR_LOCK_BIT = 1               # events count words from the first word with one of these status bits
FRAME_LOCK_BIT = 2


WIRES_LOCK = threading.Lock()
WIRE_RUNS = {}


def run(parameters, workdir, name, **case):
    """One bring-up on the model, its most wires moved in a word kept for the summary."""
    found = loop.bring_up(parameters, workdir, name=name, **case)
    columns = found["run"]["columns"]
    with WIRES_LOCK:
        WIRE_RUNS[name] = (max(w + s for w, s in zip(columns["weight_changes"], columns["select_changes"])),
                           len(found["step_violations"]))
    return found


def one_wire(found):
    return not found["step_violations"]


def clean_lock(found, words=CHECK_WORDS):
    """Frame lock held from the first lock to the end, over `words` words or more, with
    every word right against the bits sent, no error counted by the RTL and one
    interpolator wire moved a word at most."""
    lock = found["frame_lock_word"]
    if lock is None:
        return False
    held = all(status & STATUS_FRAME for status in found["statuses"][lock:])
    return (held and found["word_bits"] >= words * loop.WORD_BITS and found["word_errors"] == 0
            and found["line_errors"] == 0 and found["frame_aligned"] and found["prbs_errors"] == 0
            and found["prbs_flags"] & 1 == 1 and found["prbs_flags"] & 2 == 0
            and found["stage"] == loop.STAGES["running"] and one_wire(found))


def failed_in(found, stage):
    return (found["stage"] == loop.STAGES["failed"] and found["failed_stage"] == stage
            and found["final_status"] & STATUS_FAIL != 0 and found["frame_lock_word"] is None
            and one_wire(found))


def falls(statuses, mask):
    """Times a status bit falls."""
    return sum(1 for a, b in zip(statuses, statuses[1:]) if a & mask and not b & mask)


def rises(statuses, mask):
    return sum(1 for a, b in zip([0] + list(statuses), statuses) if b & mask and not a & mask)


def first_without(statuses, mask, start):
    return next((word for word in range(start, len(statuses)) if not statuses[word] & mask), None)


# CASES

def bring_up_case(parameters, workdir, ppm):
    tag = f"{'p' if ppm > 0 else 'm' if ppm < 0 else ''}{abs(ppm)}ppm"
    found = run(parameters, workdir, f"bring_up_{tag}", ppm=ppm, check_words=CHECK_WORDS)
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


def stressed_lock_case(parameters, workdir):
    # The word domain leaves reset two words after the first, so the gain is written later
    events = [{"when": {"word": 8}, "write": [(ADDRESS["loop_gain"], STRESS_GAIN)],
               "read": [ADDRESS["loop_gain"]]}]
    found = run(parameters, workdir, "stressed_lock", ppm=FREQUENCY_PPM, events=events,
                check_words=STRESS_WORDS, words=loop.BRING_UP_WORDS + STRESS_WORDS)
    gain = [value for _, address, value in found["reads"] if address == ADDRESS["loop_gain"]]
    lock = found["frame_lock_word"]
    after = found["statuses"][lock:] if lock is not None else []
    held = bool(after) and all(status & STATUS_CDR and status & STATUS_FRAME for status in after)
    return gain == [STRESS_GAIN] and held and clean_lock(found, STRESS_WORDS), {
        "stressed_lock_word": lock, "stressed_words_after_lock": len(after),
        "stressed_cdr_drops": falls(after, STATUS_CDR), "stressed_frame_drops": falls(after, STATUS_FRAME),
        "stressed_word_errors": found["word_errors"]}


def beyond_range_case(parameters, workdir):
    offset = parameters["trim"]["range_mv"] * 1e-3 + BEYOND_RANGE_V
    found = run(parameters, workdir, "beyond_range", slice={"offsets_v": {"d180": offset}},
                stop={"status_any": STATUS_FAIL | STATUS_FRAME}, words=2 * loop.idle_words())
    passed = failed_in(found, loop.STAGES["trim"]) and found["convergence"] == 1 and found["not_idle"] == 0
    return passed, {"beyond_range_offset_mv": offset * 1e3, "beyond_range_convergence": found["convergence"],
                    "beyond_range_not_idle": found["not_idle"]}


def coarse_line_case(parameters, workdir):
    """Offsets past the fine DAC's reach on two samplers, one of each sign, halfway to the
    end of the trim with the coarse lines: each takes the line on its side, the other two
    none, and the slice comes up clean."""
    trim = parameters["trim"]
    offset = (trim["fine_range_mv"] + trim["range_mv"]) / 2 * 1e-3
    found = run(parameters, workdir, "coarse_line", slice={"offsets_v": {"d180": offset, "e90": -offset}},
                check_words=CHECK_WORDS)
    lines = {name: line_of(int(code)) for name, code in found["trims"].items()}
    registers = {name: line_of(int(code)) for name, code in found["trim_registers"].items()}
    expected = {"d0": 0, "e90": 1, "d180": 2, "e270": 0}
    passed = lines == expected and registers == expected and clean_lock(found)
    return passed, {"coarse_line_offset_mv": offset * 1e3,
                    **{f"coarse_line_{name}": line for name, line in lines.items()},
                    **{f"coarse_line_trim_{name}": int(code) for name, code in found["trims"].items()}}


def not_idle_case(parameters, workdir):
    found = run(parameters, workdir, "not_idle", far_end={"start_slot": 0},
                stop={"status_any": STATUS_FAIL | STATUS_FRAME}, words=2 * loop.idle_words())
    passed = failed_in(found, loop.STAGES["trim"]) and found["not_idle"] == 1 and found["convergence"] == 0
    return passed, {"not_idle_flag": found["not_idle"], "not_idle_convergence": found["convergence"]}


def no_data_case(parameters, workdir):
    found = run(parameters, workdir, "no_data", far_end={"source": "idle"},
                stop={"status_any": STATUS_FAIL | STATUS_FRAME},
                words=loop.idle_words() + LINK_TIMEOUT_WORDS + 200)
    passed = failed_in(found, loop.STAGES["cdr"]) and found["trim_word"] is not None
    timeout = found["fail_word"] - found["trim_word"] if found["fail_word"] is not None else -1
    return passed, {"no_data_fail_words": timeout}


def lock_loss_case(parameters, workdir):
    """Data stops after lock: CDR lock drops within a few windows and comes back with the data."""
    events = [{"when": {"status": FRAME_LOCK_BIT, "after": LOSS_AFTER_WORDS}, "idle_words": LOSS_IDLE_WORDS}]
    found = run(parameters, workdir, "lock_loss", events=events, check_words=CHECK_WORDS)
    statuses = found["statuses"]
    stopped = found["events"][0]["fired"]
    dropped = first_without(statuses, STATUS_CDR, stopped) if stopped is not None else None
    last = found["segments"][-1] if found["segments"] else None
    back = stopped + LOSS_IDLE_WORDS if stopped is not None else None
    recovered = (last is not None and back is not None and last["first_word"] > back and last["errors"] == 0
                 and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    drop_words = dropped - stopped if dropped is not None else None
    passed = (drop_words is not None and drop_words <= (DROP_WINDOWS + 1) * WINDOW_WORDS and recovered
              and found["stage"] == loop.STAGES["running"] and one_wire(found))
    return passed, {"lock_loss_drop_words": drop_words,
                    "lock_loss_relock_words": last["first_word"] - back if recovered else None}


def flickering_lock_case(parameters, workdir):
    """Frames that never meet the aligner's rule, with idle stretches that drop CDR lock: the
    link time-out must still end the bring-up, however often lock comes back."""
    events = [{"when": {"status": CDR_LOCK_BIT, "after": 300 + FLICKER_SPACING_WORDS * index},
               "idle_words": FLICKER_IDLE_WORDS} for index in range(FLICKER_STRETCHES)]
    found = run(parameters, workdir, "flickering_lock", far_end={"source": "repeat", "payload": "0000011111"},
                events=events, stop={"status_any": STATUS_FAIL | STATUS_FRAME},
                words=loop.idle_words() + LINK_TIMEOUT_WORDS + 500)
    locks = rises(found["statuses"], STATUS_CDR)
    link_words = (found["fail_word"] - found["trim_word"]
                  if found["fail_word"] is not None and found["trim_word"] is not None else None)
    passed = ((failed_in(found, loop.STAGES["cdr"]) or failed_in(found, loop.STAGES["align"]))
              and locks >= 2 and link_words is not None and link_words <= LINK_TIMEOUT_WORDS + 2)
    return passed, {"flicker_cdr_locks": locks, "flicker_fail_words": link_words,
                    "flicker_failed_stage": found["failed_stage"]}


def slip_case(parameters, workdir):
    found = run(parameters, workdir, "slip", check_words=CHECK_WORDS,
                events=[{"when": {"status": FRAME_LOCK_BIT, "after": 200}, "slip_periods": 1}])
    slipped = found["events"][0]["fired"]
    statuses = found["statuses"]
    lost = slipped is not None and any(not status & STATUS_FRAME for status in statuses[slipped:])
    last = found["segments"][-1] if found["segments"] else None
    regained = (last is not None and last["first_word"] > slipped and last["errors"] == 0
                and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    relock = last["first_word"] - slipped if last is not None else -1
    passed = lost and regained and found["stage"] == loop.STAGES["running"] and one_wire(found)
    return passed, {"slip_relock_words": relock}


def payload_errors_case(parameters, workdir):
    events = [{"when": {"status": FRAME_LOCK_BIT, "after": 100 + FLIP_SPACING_WORDS * index}, "flip_after_slots": 240}
              for index in range(FLIPS)]
    found = run(parameters, workdir, "payload_errors", events=events, check_words=100,
                reads=[ADDRESS["status"], SNAPSHOT, ADDRESS["prbs_errors"]])
    run_record = found["run"]
    counts = [value for address, value in zip(run_record["columns"]["register_address"],
                                              run_record["columns"]["register_value"])
              if address == ADDRESS["prbs_errors"]]
    single_steps = all(0 <= b - a <= 1 for a, b in zip(counts, counts[1:]))
    lock = found["frame_lock_word"]
    held = lock is not None and all(status & STATUS_FRAME for status in found["statuses"][lock:])
    passed = (held and single_steps and found["prbs_errors"] == FLIPS and found["word_errors"] == FLIPS
              and found["line_errors"] == 0 and len(found["flips"]) == FLIPS and one_wire(found))
    return passed, {"payload_flips": len(found["flips"]), "payload_errors_counted": found["prbs_errors"],
                    "payload_errors_in_words": found["word_errors"]}


def zero_payload_case(parameters, workdir):
    found = run(parameters, workdir, "zero_payload", far_end={"source": "zeros"}, check_words=200,
                words=loop.idle_words() + LINK_TIMEOUT_WORDS)
    return found["prbs_flags"] & 2 != 0 and one_wire(found), {
        "zero_payload_flags": found["prbs_flags"],
        "zero_payload_lock_word": found["frame_lock_word"] if found["frame_lock_word"] is not None else -1}


def repeated_payload_case(parameters, workdir):
    # The false edge of 0000011111 sits six bits after the start bit, so the two far-end
    # starts put it once after and once before the true marker within the word.
    outcomes, stages, wires = [], [], True
    for shift in (0, 6):
        found = run(parameters, workdir, f"repeated_payload_{shift}",
                    far_end={"source": "repeat", "payload": "0000011111",
                             "start_slot": loop.idle_words() * loop.WORD_BITS + shift},
                    check_words=200, stop={"frame_lock_words": 200, "status_any": STATUS_FAIL},
                    words=loop.idle_words() + LINK_TIMEOUT_WORDS + 200)
        # Outcome 0: no frame lock; 1: lock on the true offset; 2: lock on a wrong offset
        if found["frame_lock_word"] is None:
            outcomes.append(0)
        else:
            outcomes.append(1 if found["frame_aligned"] and found["line_errors"] == 0 else 2)
        stages.append(found["failed_stage"])
        wires &= one_wire(found)
    return 2 not in outcomes and wires, {"repeated_payload_outcome": max(outcomes),
                                         "repeated_payload_failed_stage": max(stages)}


def edge_late_case(parameters, workdir):
    """An edge byte one sample late pairs each transition with the edge of the bit before,
    which carries no phase. The votes balance, the edge agrees with the runs in 0.62 to
    0.81 of them against 15 of 16, no window is good, and the link time-out ends the
    bring-up in CDR lock."""
    found = run(parameters, workdir, "edge_late", check_words=CHECK_WORDS,
                events=[{"when": {"word": 0}, "edge_late": True}],
                stop={"frame_lock_words": CHECK_WORDS, "status_any": STATUS_FAIL},
                words=loop.idle_words() + LINK_TIMEOUT_WORDS + CHECK_WORDS)
    # Outcome 0: caught by a time-out or a failed check, never frame lock; 1: frame lock but
    # the errors counted by the checker; 2: frame lock with errors the logic did not see;
    # 3: frame lock and clean words
    if found["frame_lock_word"] is None:
        outcome = 0 if found["final_status"] & STATUS_FAIL else 2
    elif found["line_errors"] == 0 and found["frame_aligned"]:
        outcome = 3
    else:
        outcome = 1 if found["prbs_errors"] > 0 else 2
    passed = (outcome == 0 and failed_in(found, loop.STAGES["cdr"]) and found["cdr_lock_word"] is None
              and found["trim_word"] is not None)
    return passed, {"edge_late_outcome": outcome, "edge_late_failed_stage": found["failed_stage"],
                    "edge_late_cdr_lock_word": found["cdr_lock_word"]}


def registers_case(parameters, workdir):
    """Read-back of the writable registers, a code override walked one step a word, a
    restart with the trims taken from the registers, then the counters cleared under code
    and trim overrides, which must both hold."""
    settings = [(ADDRESS["loop_gain"], 0x93), (ADDRESS["cal_distance"], 5), (ADDRESS["cal_decisions"], 100),
                (ADDRESS["trim_timeout"], 4321), (ADDRESS["link_timeout"], 4001)]
    trims = [(ADDRESS["trim_d0"], 33), (ADDRESS["trim_e90"], 34), (ADDRESS["trim_d180"], 1),
             (ADDRESS["trim_e270"], 35)]
    both = CONTROL_CODE_OVERRIDE | CONTROL_TRIM_OVERRIDE
    expected = dict(settings)
    expected[ADDRESS["cal_decisions"]] = 256
    restored = [(ADDRESS["loop_gain"], 0x94), (ADDRESS["cal_decisions"], 256)]
    after_lock = lambda words: {"status": FRAME_LOCK_BIT, "after": words}  # noqa: E731
    events = [
        {"when": after_lock(50), "write": settings, "read": [address for address, _ in settings]},
        {"when": after_lock(70), "write": restored + trims},
        {"when": after_lock(90),
         "write": [(ADDRESS["code_target"], OVERRIDE_TARGET), (ADDRESS["control"], CONTROL_CODE_OVERRIDE)]},
        {"when": after_lock(140),
         "read": [ADDRESS["code"], ADDRESS["control"], ADDRESS["code_target"]]},
        {"when": after_lock(150),
         "write": [(ADDRESS["control"], CONTROL_TRIM_OVERRIDE), (ADDRESS["command"], COMMAND_RESTART)],
         "read": [ADDRESS["control"], ADDRESS["command"]]},
        {"when": after_lock(400), "read": [address for address, _ in trims] + [ADDRESS["control"]]},
        # The restart brings the link up again about 1,100 words after it (run of 1155591),
        # well before these
        {"when": after_lock(1800), "flip_after_slots": 240},
        {"when": after_lock(1850), "hold_code": both},
        {"when": after_lock(1890), "write": [tuple(SNAPSHOT)], "read": [ADDRESS["prbs_errors"]]},
        {"when": after_lock(1900), "write": [(ADDRESS["command"], COMMAND_CLEAR)]},
        {"when": after_lock(1910), "write": [tuple(SNAPSHOT)],
         "read": [ADDRESS["control"], ADDRESS["prbs_errors"], ADDRESS["prbs_bits_low"],
                  ADDRESS["prbs_bits_middle"], ADDRESS["prbs_bits_high"], ADDRESS["prbs_flags"]]},
    ]
    found = run(parameters, workdir, "registers", events=events, check_words=300, words=8000)
    record = found["run"]
    columns = record["columns"]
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
    restart_read = read(ADDRESS["control"], 1) == CONTROL_TRIM_OVERRIDE and read(ADDRESS["command"], 0) == 0
    trims_read = (all(read(address, -1) == value for address, value in trims)
                  and read(ADDRESS["control"], 2) == CONTROL_TRIM_OVERRIDE)

    # The override must walk the code to its target and hold it there until released
    fired = [event["fired"] for event in record["events"]]
    start, release = fired[2], fired[4]
    walk = columns["code"][start:release] if start is not None and release is not None else []
    reached = OVERRIDE_TARGET in walk
    held = reached and all(code == OVERRIDE_TARGET for code in walk[walk.index(OVERRIDE_TARGET):])
    restarted = release is not None and any(not status & STATUS_FRAME for status in found["statuses"][release:])

    # Counters cleared under both overrides: codes and trims unchanged from the clear to the end
    clear = fired[9]
    trims_driven = [value for _, value in trims]
    codes_after = columns["code"][clear:] if clear is not None else []
    trims_after = columns["trims"][clear:] if clear is not None else []
    overrides_hold = (bool(codes_after) and len(set(codes_after)) == 1
                      and all(value == trims_driven for value in trims_after)
                      and read(ADDRESS["control"], -1) == both)
    errors_before = read(ADDRESS["prbs_errors"], 0)
    cleared = (errors_before is not None and errors_before >= 1 and read(ADDRESS["prbs_errors"], -1) == 0
               and read(ADDRESS["prbs_bits_high"], -1) == 0 and read(ADDRESS["prbs_bits_middle"], -1) == 0
               and read(ADDRESS["prbs_bits_low"], -1) is not None
               and read(ADDRESS["prbs_bits_low"], -1) <= 20 * 20)
    last = found["segments"][-1] if found["segments"] else None
    clean = (last is not None and release is not None and last["first_word"] > release
             and last["errors"] == 1 and last["frame_aligned"] and len(found["flips"]) == 1)
    passed = (read_back and override_read and restart_read and trims_read and held and restarted
              and overrides_hold and cleared and clean and one_wire(found)
              and found["stage"] == loop.STAGES["running"])
    return passed, {"register_read_back": int(read_back and override_read and restart_read and trims_read),
                    "override_walk_words": walk.index(OVERRIDE_TARGET) if reached else -1,
                    "clear_overrides_held": int(overrides_hold),
                    "clear_errors_before": errors_before, "clear_errors_after": read(ADDRESS["prbs_errors"], -1),
                    "clear_bits_after": read(ADDRESS["prbs_bits_low"], -1)}


def frame_drop_case(parameters, workdir):
    """A whole frame dropped after frame lock keeps the markers in place and moves the payload
    ten bits. Frame lock must hold, and the checker must lose its lock, seed again and lock,
    with the burst counted once and no error after it."""
    drop = {"status": FRAME_LOCK_BIT, "after": DROP_AFTER_WORDS}
    settled = {"status": FRAME_LOCK_BIT, "after": DROP_AFTER_WORDS + 100}
    events = [{"when": drop, "slip_periods": DROP_PERIODS},
              {"when": settled, "write": [tuple(SNAPSHOT)], "read": [ADDRESS["prbs_errors"]]}]
    found = run(parameters, workdir, "frame_drop", events=events, check_words=CHECK_WORDS,
                reads=[ADDRESS["status"], ADDRESS["prbs_flags"]])
    record = found["run"]
    columns = record["columns"]
    dropped = found["events"][0]["fired"]
    lock = found["frame_lock_word"]
    held = lock is not None and all(status & STATUS_FRAME for status in found["statuses"][lock:])

    flags = [(word, value) for word, (address, value) in
             enumerate(zip(columns["register_address"], columns["register_value"]))
             if address == ADDRESS["prbs_flags"]]
    before = [value for word, value in flags if dropped is not None and dropped - 100 < word <= dropped]
    unlocked = next((word for word, value in flags if dropped is not None and word > dropped
                     and not value & FLAG_LOCKED), None)
    relocked = next((word for word, value in flags if unlocked is not None and word > unlocked
                     and value & FLAG_LOCKED), None)
    steady = bool(before) and all(value & FLAG_LOCKED and not value & FLAG_LOST for value in before)

    # Words on each side of the drop against the bits sent, each side aligned on its own. The
    # words that hold the seam are left out.
    sides = []
    if held and dropped is not None:
        far_end = loop.far_end_after(loop.bring_up_spec(0), record)
        for first, stop in ((lock, dropped), (dropped + DROP_SETTLE_WORDS, len(columns["word"]))):
            sides.append(loop.check_words(columns["word"][first:stop], far_end.reference_bits,
                                          loop.slot_estimate(record, first), frame_start=far_end.start_slot))
    clean_sides = len(sides) == 2 and all(side["errors"] == 0 and side["frame_aligned"] for side in sides)
    moved = (sides[1]["first_slot"] - sides[0]["first_slot"] - loop.WORD_BITS * (dropped + DROP_SETTLE_WORDS - lock)
             if clean_sides else None)

    settled_errors = next((value for _, address, value in found["reads"] if address == ADDRESS["prbs_errors"]), None)
    counted = found["prbs_errors"]
    final = found["prbs_flags"]
    passed = (held and steady and unlocked is not None and relocked is not None and clean_sides
              and moved == 12 and settled_errors == counted and 8 < counted <= BURST_ERRORS_MAX
              and final & (FLAG_RUNNING | FLAG_LOCKED | FLAG_LOST) == FLAG_RUNNING | FLAG_LOCKED | FLAG_LOST
              and not final & FLAG_ZERO_RUN and found["stage"] == loop.STAGES["running"] and one_wire(found))
    return passed, {"frame_drop_errors_counted": counted,
                    "frame_drop_unlock_words": unlocked - dropped if unlocked is not None else None,
                    "frame_drop_relock_words": relocked - dropped if relocked is not None else None,
                    "frame_drop_bits_skipped": moved,
                    "frame_drop_flags": final}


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
    sets = [{name: list(curve + offsets[4 * draw + index]) for index, name in enumerate(slice_model.SAMPLERS)}
            for draw in range(OFFSET_DRAWS // 4)]
    outcomes = loop.offset_cal(sets, TRIM_NOISE_V, Path(workdir), seed=OFFSET_SEED)
    failures = sum(not outcome["passed"] for outcome in outcomes)
    wires = sum(len(outcome["step_violations"]) for outcome in outcomes)
    residuals = [0.0]
    for run_index, outcome in enumerate(outcomes):
        if not outcome["passed"]:
            continue
        for index, name in enumerate(slice_model.SAMPLERS):
            trimmed = curve[slice_model.index_of(outcome["codes"][name])] + offsets[4 * run_index + index]
            residuals.append(abs(trimmed))
    return failures == 0 and wires == 0, {"offset_range_mv": limit * 1e3, "offset_runs_failed": failures,
                           "offset_residual_max_mv": max(residuals) * 1e3}


def reset_case(parameters, workdir):
    """Reset in CDR lock: the wires jump to code 0 at once, which must be every wire that
    the code held, and the slice comes back up."""
    events = [{"when": {"stage": 2, "after": 100}, "reset": 8, "idle_words": loop.idle_words()}]
    found = run(parameters, workdir, "reset_mid_cdr", events=events, check_words=CHECK_WORDS,
                words=loop.BRING_UP_WORDS)
    event = found["events"][0]
    during_cdr = event["stage"] == loop.STAGES["cdr"]
    last = found["segments"][-1] if found["segments"] else None
    clean = (last is not None and last["first_word"] > event["fired"] and last["errors"] == 0
             and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    resets = found["resets"]
    moved = (len(resets) == 1 and resets[0]["after"] == 0
             and resets[0]["wires"] == bin(resets[0]["before"]).count("1"))
    code = found["run"]["columns"]["code"][event["fired"]] if event["fired"] is not None else None
    passed = during_cdr and clean and moved and found["stage"] == loop.STAGES["running"] and one_wire(found)
    return passed, {"reset_stage": event["stage"] if event["stage"] is not None else -1,
                    "reset_code": code, "reset_wires": resets[0]["wires"] if resets else None}


def frame_losses_at(statuses, start=0):
    """Words at which frame lock falls, the first word without it, from start on."""
    return [word for word in range(max(start, 1), len(statuses))
            if statuses[word - 1] & STATUS_FRAME and not statuses[word] & STATUS_FRAME]


def frame_rises_at(statuses):
    return [word for word in range(len(statuses))
            if statuses[word] & STATUS_FRAME and (word == 0 or not statuses[word - 1] & STATUS_FRAME)]


def step_verdicts(statuses, errors):
    """Checks of a run in which frame lock falls: every loss clears CDR lock by the next
    word, frame lock rises only under CDR lock, and errors under both lock bits lie only in
    the bad words that lose frame lock."""
    both = STATUS_CDR | STATUS_FRAME
    losses = frame_losses_at(statuses)
    cleared = all(not statuses[word] & STATUS_CDR or (word + 1 < len(statuses) and not statuses[word + 1] & STATUS_CDR)
                  for word in losses)
    rises_under_cdr = all(statuses[word] & STATUS_CDR for word in frame_rises_at(statuses))
    errored = [word for word in errors if statuses[word] & both == both]
    outside = [word for word in errored if not any(0 < loss - word <= LOSS_WINDOW_WORDS for loss in losses)]
    return {"cleared": cleared, "rises_under_cdr": rises_under_cdr, "errored": errored, "outside": outside}


def ppm_step_case(parameters, workdir, corner):
    """The far end steps from -300 to +300 ppm 2000 words after frame lock. The loop slips
    cycles until its integral path has moved 600 ppm, and frame lock falls at each slip."""
    events = [{"when": {"status": FRAME_LOCK_BIT, "after": STEP_AFTER_WORDS}, "ppm": FREQUENCY_PPM}]
    found = run(parameters, workdir, f"ppm_step_{corner}", ppm=-FREQUENCY_PPM, events=events,
                check_words=CHECK_WORDS, words=STEP_WORDS)
    statuses = found["statuses"]
    stepped = found["events"][0]["fired"]
    errors = loop.locked_word_errors(found["run"], found["far_end"])
    verdicts = step_verdicts(statuses, errors)
    after = stepped if stepped is not None else len(statuses)
    losses = frame_losses_at(statuses, after)
    first_loss = losses[0] if losses else None
    cdr_fall = first_without(statuses, STATUS_CDR, first_loss) if first_loss is not None else None
    held = None if first_loss is None else (cdr_fall if cdr_fall is not None else len(statuses)) - first_loss
    last = found["segments"][-1] if found["segments"] else None
    recovered = (stepped is not None and last is not None and last["first_word"] > stepped and last["errors"] == 0
                 and last["frame_aligned"] and last["bits"] >= CHECK_WORDS * loop.WORD_BITS)
    passed = (stepped is not None and bool(losses) and verdicts["cleared"] and verdicts["rises_under_cdr"]
              and not verdicts["outside"] and recovered and found["stage"] == loop.STAGES["running"]
              and one_wire(found))
    tag = "" if corner == "tt" else f"_{corner}"
    return passed, {f"step_frame_losses{tag}": len(losses),
                    f"step_cdr_held_words{tag}": held,
                    f"step_cdr_drops{tag}": falls(statuses[after:], STATUS_CDR),
                    f"step_errored_locked_words{tag}": len(verdicts["errored"]),
                    f"step_errored_words_outside_loss{tag}": len(verdicts["outside"]),
                    f"step_bit_errors{tag}": sum(count for word, count in errors.items() if word >= after),
                    f"step_recovery_words{tag}": last["first_word"] - stepped if recovered else None}


def slipping_link_case(parameters, workdir):
    """2 UI slips every 300 words after frame lock: frame lock never holds long enough to
    clear the link timer, so the link time-out ends the bring-up."""
    events = [{"when": {"status": FRAME_LOCK_BIT, "after": SLIP_SPACING_WORDS * (index + 1)}, "slip_periods": 1}
              for index in range(SLIPS)]
    found = run(parameters, workdir, "slipping_link", events=events,
                stop={"status_any": STATUS_FAIL}, words=loop.BRING_UP_WORDS)
    statuses = found["statuses"]
    losses = frame_losses_at(statuses)
    link_words = (found["fail_word"] - found["trim_word"]
                  if found["fail_word"] is not None and found["trim_word"] is not None else None)
    failed = (found["stage"] == loop.STAGES["failed"] and found["failed_stage"] in (loop.STAGES["cdr"], loop.STAGES["align"])
              and found["final_status"] & STATUS_FAIL != 0)
    # Running holds the timer at the limit, so the time-out is taken at the first loss of
    # frame lock from the limit on
    on_time = False
    if link_words is not None:
        limit = found["trim_word"] + LINK_TIMEOUT_WORDS
        later = [word for word in losses if word >= limit]
        deadline = limit if limit < len(statuses) and not statuses[limit] & STATUS_FRAME else (later or [limit])[0]
        on_time = LINK_TIMEOUT_WORDS - 2 <= link_words and found["fail_word"] <= deadline + 2
    passed = failed and len(losses) >= 2 and on_time and one_wire(found)
    return passed, {"slipping_frame_losses": len(losses), "slipping_fail_words": link_words,
                    "slipping_failed_stage": found["failed_stage"]}


def trim_override_release_case(parameters, workdir):
    """A trim override written during the trim and released before it ends: the trim runs
    again, and no word drives a code other than the final or the override codes with the
    trim-done status bit set."""
    events = [{"when": {"word": OVERRIDE_WRITE_WORD}, "write": [(ADDRESS["control"], CONTROL_TRIM_OVERRIDE)]},
              {"when": {"word": OVERRIDE_RELEASE_WORD}, "write": [(ADDRESS["control"], 0)]}]
    found = run(parameters, workdir, "trim_override_release", events=events, check_words=CHECK_WORDS,
                far_end={"start_slot": (loop.idle_words() + OVERRIDE_IDLE_WORDS) * loop.WORD_BITS})
    columns = found["run"]["columns"]
    statuses = found["statuses"]
    # A finished trim ends its last stretch with cal_en high by driving its result
    calibrating = [word for word, level in enumerate(columns["cal_en"]) if level]
    end = calibrating[-1] + 1 if calibrating else None
    final = columns["trims"][end] if end is not None and end < len(statuses) else None
    override = [OVERRIDE_TRIM] * 4
    stray = [word for word, (status, trims) in enumerate(zip(statuses, columns["trims"]))
             if status & loop.STATUS_TRIM and trims not in (final, override)]
    released = found["events"][1]["fired"]
    restarted = (released is not None
                 and any(columns["cal_en"][word] for word in range(released, len(statuses)))
                 and first_without(statuses, loop.STATUS_TRIM, released) is not None)
    done_again = (restarted and found["trim_word"] is not None
                  and any(statuses[word] & loop.STATUS_TRIM for word in range(first_without(statuses, loop.STATUS_TRIM, released), len(statuses))))
    passed = (not stray and restarted and done_again and final == columns["trims"][-1]
              and clean_lock(found))
    return passed, {"override_release_stray_words": len(stray),
                    "override_release_stray_trim_d0": columns["trims"][stray[0]][0] if stray else None,
                    "override_release_restarted": int(restarted)}


CASES = {
    "bring_up_0ppm": lambda p, w: bring_up_case(p, w, 0),
    "bring_up_p300ppm": lambda p, w: bring_up_case(p, w, FREQUENCY_PPM),
    "bring_up_m300ppm": lambda p, w: bring_up_case(p, w, -FREQUENCY_PPM),
    "stressed_lock": stressed_lock_case,
    "offset_beyond_range": beyond_range_case,
    "offset_coarse_line": coarse_line_case,
    "far_end_not_idle": not_idle_case,
    "no_data": no_data_case,
    "lock_loss": lock_loss_case,
    "flickering_lock": flickering_lock_case,
    "slip_2ui": slip_case,
    "payload_errors": payload_errors_case,
    "frame_drop": frame_drop_case,
    "zero_payload": zero_payload_case,
    "repeated_payload": repeated_payload_case,
    "edge_byte_late": edge_late_case,
    "registers": registers_case,
    "random_offsets": random_offsets_case,
    "reset_mid_cdr": reset_case,
    "ppm_step": lambda p, w: ppm_step_case(p, w, "tt"),
    "ppm_step_ss_hot": lambda p, w: ppm_step_case(p, w, STRESS_CORNER),
    "slipping_link": slipping_link_case,
    "trim_override_release": trim_override_release_case,
}
CASE_CORNERS = {"stressed_lock": STRESS_CORNER, "ppm_step_ss_hot": STRESS_CORNER}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2,
                        help="ngspice processes side by side at each of the two corners, 2 at most")
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))

    headers = {"tt": spice.header_text(None if "SIGNOFF_HEADER" in os.environ else "tt"),
               STRESS_CORNER: spice.header_text(STRESS_CORNER)}
    folders = {"tt": workdir / "blocks", STRESS_CORNER: workdir / f"blocks_{STRESS_CORNER}"}
    sets = {}
    jobs = min(2, max(1, args.jobs))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(headers)) as pool:
        futures = {corner: pool.submit(model_bench.characterise, header, spice.netlist_text(),
                                       folders[corner], jobs=jobs, blocks=BLOCKS)
                   for corner, header in headers.items()}
        for corner, future in futures.items():
            try:
                sets[corner] = future.result()
            except Exception as error:
                print(f"logic bench: block simulations at {corner} failed: {type(error).__name__}: {error}",
                      file=sys.stderr)
    if len(sets) != len(headers):
        return 1
    parameters = sets["tt"]
    try:
        loop.build(workdir)
        latency = loop.latency(parameters, workdir)
    except Exception as error:
        print(f"logic bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    results, crashed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=CASE_JOBS) as pool:
        futures = {name: pool.submit(case, sets[CASE_CORNERS.get(name, "tt")], workdir)
                   for name, case in CASES.items()}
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
    print(f"wire_changes_max = {max((most for most, _ in WIRE_RUNS.values()), default=-1)}")
    print(f"wire_violations = {sum(count for _, count in WIRE_RUNS.values())}")
    print(f"latency_logic_ns = {latency['latency_ns']:.3f}")
    print(f"latency_slips = {len(latency['slips'])}")
    print(f"failures = {failures}")
    print(f"cases = {len(CASES)}")
    print(f"cpu_s = {spice.children_cpu_s():.0f}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())
