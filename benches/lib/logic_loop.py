import json
import math
import os
import shutil
import sys
import threading
from pathlib import Path

import numpy as np

from model import framing
from model import slice as slice_model

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "rx_logic"
CASE_ENV = "LOGIC_CASE"
TEST_MODULE = "benches.lib.logic_cocotb"
BEAT_PS = 500                  # simulation beat; the beat is 500 ps at 2 GHz too
WORD_BITS = 24

ADDRESS = {"control": 0x00, "status": 0x01, "code": 0x02, "code_target": 0x03,
           "loop_gain": 0x04, "trim_d0": 0x05, "trim_e90": 0x06, "trim_d180": 0x07,
           "trim_e270": 0x08, "cal_distance": 0x09, "cal_decisions": 0x0A,
           "trim_timeout": 0x0B, "link_timeout": 0x0C, "command": 0x0D, "slip": 0x0E,
           "prbs_errors": 0x10, "prbs_bits_low": 0x11, "prbs_bits_middle": 0x12,
           "prbs_bits_high": 0x13, "prbs_flags": 0x14}
STAGES = {"reset": 0, "trim": 1, "cdr": 2, "align": 3, "running": 4, "failed": 7}
STATUS_TRIM, STATUS_CDR, STATUS_FRAME, STATUS_FAIL = 1, 2, 4, 8
CONTROL_CODE_OVERRIDE, CONTROL_TRIM_OVERRIDE = 2, 4
COMMAND_RESTART, COMMAND_CLEAR, COMMAND_SNAPSHOT = 1, 2, 4
FLAG_RUNNING, FLAG_ZERO_RUN, FLAG_LOCKED, FLAG_LOST = 1, 2, 4, 8

# Stage every other word, the rest in turn. An entry [address, data] is a write.
READ_SCHEDULE = [0x01, 0x02, 0x01, 0x0E, 0x01, 0x10, 0x01, 0x14]
# Read after a snapshot of the counters
FINAL_READS = [0x00, 0x01, 0x02, 0x03, 0x04, 0x05, 0x06, 0x07, 0x08, 0x09, 0x0A, 0x0B,
               0x0C, 0x0D, 0x0E, 0x10, 0x11, 0x12, 0x13, 0x14]
WORD_COLUMNS = ("word", "time_ps", "code", "unwrapped_code", "trims", "cal_en", "status",
                "register_address", "register_value", "stage", "weight_changes", "select_changes", "beats",
                "phase_error")

# Bring-up timeline
CAL_DECISIONS = 256
DECISIONS_A_WORD = 12          # a sampler's decisions in a word of three beats
TRIM_TRIALS = 16               # entry check at two codes, six search steps and six more with a coarse
                               # line, two check codes
IDLE_MARGIN_WORDS = 60
CHECK_WORDS = 1000
BRING_UP_WORDS = 9000
DEFAULT_SEED = "seed-granite"

BUILD_LOCK = threading.Lock()


class HarnessError(RuntimeError):
    pass


# MODEL FROM A CASE

def far_end_of(spec):
    far = spec.get("far_end", {})
    return slice_model.FarEnd(source=far.get("source", "frames"), seed=far.get("seed", DEFAULT_SEED),
                              start_slot=int(far.get("start_slot", 0)), payload=far.get("payload"),
                              flips=far.get("flips", ()), ppm=float(far.get("ppm", 0.0)))


def slice_of(parameters, spec, far_end):
    model = spec.get("slice", {})
    return slice_model.Slice(parameters, far_end, offsets_v=model.get("offsets_v"),
                             thresholds_v=model.get("thresholds_v"),
                             noise_rms_v=model.get("noise_rms_v"),
                             seed=model.get("seed", "slice-" + DEFAULT_SEED))


def idle_words(decisions=CAL_DECISIONS):
    """Words of far-end idle that cover the whole trim stage, with a margin."""
    trial = math.ceil(decisions / DECISIONS_A_WORD) + 2
    return TRIM_TRIALS * trial + IDLE_MARGIN_WORDS


# BUILD AND RUN

def sources():
    found = sorted(RTL.glob("*.sv"))
    if not any(path.stem == TOP for path in found):
        raise HarnessError(f"no {TOP}.sv in {RTL}")
    return found


def runner(workdir):
    import logging
    from cocotb_tools.runner import get_runner
    simulator = get_runner("icarus")
    # a build that is up to date is reported as a warning on every run
    logging.getLogger(type(simulator).__qualname__).setLevel(logging.ERROR)
    simulator.build_dir = Path(workdir) / "sim_build"
    return simulator


def build(workdir):
    """Compile the RTL in Icarus once per work folder, again only when a source changed."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise HarnessError("Icarus (iverilog, vvp) is not on PATH")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    simulator = runner(workdir)
    log = workdir / "build.log"
    # Runs side by side share the build, so only one of them may compile
    with BUILD_LOCK:
        try:
            simulator.build(sources=sources(), hdl_toplevel=TOP, build_dir=workdir / "sim_build",
                            timescale=("1ps", "1ps"), log_file=log)
        except (SystemExit, Exception) as error:
            tail = log.read_text()[-2000:] if log.exists() else ""
            raise HarnessError(f"the RTL did not build: {error}\n{tail}") from None
    if not (workdir / "sim_build" / "sim.vvp").exists():
        raise HarnessError("the build left no sim.vvp")
    return simulator


def run_case(case, workdir, name):
    """Run one case (a dict of parameters and runs) and return its parsed result."""
    workdir = Path(workdir)
    folder = workdir / "runs" / name
    folder.mkdir(parents=True, exist_ok=True)
    result_path = folder / "result.json"
    result_path.unlink(missing_ok=True)
    case_path = folder / "case.json"
    case_path.write_text(json.dumps(dict(case, result_path=str(result_path))))
    simulator = build(workdir)
    log = folder / "sim.log"
    root = str(ROOT)
    if root not in sys.path:
        sys.path.insert(0, root)
    environment = {CASE_ENV: str(case_path), "OMP_NUM_THREADS": "1", "COCOTB_LOG_LEVEL": "WARNING"}
    try:
        results = simulator.test(test_module=TEST_MODULE, hdl_toplevel=TOP,
                                 build_dir=workdir / "sim_build", test_dir=folder,
                                 extra_env=environment, log_file=log,
                                 results_xml=str(folder / "results.xml"))
    except (SystemExit, Exception) as error:
        raise HarnessError(f"case {name}: the simulation failed ({error}); see {log}") from None
    failures = test_failures(Path(results))
    if failures:
        tail = log.read_text()[-3000:] if log.exists() else ""
        raise HarnessError(f"case {name}: the cocotb test failed: {failures}\n{tail}")
    if not result_path.exists():
        raise HarnessError(f"case {name}: the simulation wrote no result")
    return parse_result(result_path.read_text(), len(case["runs"]))


def test_failures(path):
    """Failure messages of a cocotb results file; a missing or empty file raises."""
    import xml.etree.ElementTree as ElementTree
    if not path.exists():
        raise HarnessError(f"no cocotb results at {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise HarnessError(f"garbled cocotb results: {error}") from None
    cases = list(tree.iter("testcase"))
    if not cases:
        raise HarnessError("the cocotb results hold no test")
    found = []
    for case in cases:
        for tag in ("failure", "error"):
            for item in case.iter(tag):
                found.append(item.get("message") or tag)
    return found


def parse_result(text, runs_expected):
    """The result of a case, checked for every column and run."""
    try:
        result = json.loads(text)
    except json.JSONDecodeError as error:
        raise HarnessError(f"garbled result: {error}") from None
    if not isinstance(result, dict) or result.get("complete") is not True:
        raise HarnessError("the result is incomplete")
    runs = result.get("runs")
    if not isinstance(runs, list) or len(runs) != runs_expected:
        raise HarnessError(f"the result holds {len(runs) if isinstance(runs, list) else 'no'} runs "
                           f"where {runs_expected} were run")
    for index, run in enumerate(runs):
        columns = run.get("columns") if isinstance(run, dict) else None
        if not isinstance(columns, dict):
            raise HarnessError(f"run {index} holds no columns")
        lengths = {name: len(columns.get(name, ())) for name in WORD_COLUMNS if name != "phase_error"}
        if len(set(lengths.values())) != 1 or lengths["word"] == 0:
            raise HarnessError(f"run {index} holds columns of unequal length or no words: {lengths}")
        for name in ("word", "status", "code"):
            if not all(isinstance(item, int) for item in columns[name]):
                raise HarnessError(f"run {index} column {name} holds values that are not integers")
        if not isinstance(run.get("final"), list):
            raise HarnessError(f"run {index} holds no final register reads")
        if not isinstance(run.get("resets"), list):
            raise HarnessError(f"run {index} holds no record of its resets")
    return runs


# WORDS AGAINST THE BITS SENT

def word_bits(words):
    """Serial bits of a list of 24-bit words, word[0] of each first."""
    words = np.asarray(words, dtype=np.int64)
    return ((words[:, None] >> np.arange(WORD_BITS)[None, :]) & 1).reshape(-1)


def split_changes(difference):
    """Weight wires and select wires set in an 18-bit difference of pi_t, pi_sel_e, pi_sel_o."""
    return bin(difference & 0xFFFF).count("1"), bin(difference >> 16 & 3).count("1")


def wire_changes(wire_states, word_starts):
    """(weight wires, select wires) changed within each word, from the 18-bit wire state
    read at every beat."""
    states = [int(state) for state in wire_states]
    changes = [(0, 0)] + [split_changes(a ^ b) for a, b in zip(states, states[1:])]
    starts = list(word_starts) + [len(states)]
    if any(b < a for a, b in zip(starts, starts[1:])) or starts[0] < 0:
        raise HarnessError("word boundaries out of order")
    return [tuple(map(sum, zip(*changes[a:b]))) if b > a else (0, 0) for a, b in zip(starts, starts[1:])]


def step_violations(columns, resets=()):
    """Words in which more than one interpolator wire moved, weight or select, or the code
    moved more than one step. The code step into the first word after a reset is left to
    the reset's own count."""
    codes = columns["unwrapped_code"]
    after_reset = {int(reset["word"]) for reset in resets}
    found = []
    for word, (weights, selects) in enumerate(zip(columns["weight_changes"], columns["select_changes"])):
        step = abs(codes[word] - codes[word - 1]) if word and word not in after_reset else 0
        if weights + selects > 1 or step > 1:
            found.append(word)
    return found


def align_words(received, reference, first, last):
    """Slot of the first bit that lines the received bits up with the reference best,
    searched from first to last: (slot, mismatches, bits compared)."""
    received = np.asarray(received, dtype=int)
    reference = np.asarray(reference, dtype=int)
    best = None
    for slot in range(max(0, first), last + 1):
        window = reference[slot:slot + received.size]
        if window.size < received.size:
            break
        mismatches = int(np.sum(window != received))
        if best is None or mismatches < best[1]:
            best = (slot, mismatches)
    if best is None:
        raise HarnessError("the reference holds no bits where the words lie")
    return best[0], best[1], int(received.size)


def check_words(words, reference_of, estimate, search=96, frame_start=0):
    """Errors of a run of words against the far end's bits.

    reference_of(slots) gives the bits at those slots; estimate is a slot no earlier than
    the first word's first bit. The alignment is found on the first 40 words, then every
    bit of every word is compared. Returns a dict of errors, bits, the first slot, and
    whether that slot starts a frame.
    """
    if len(words) == 0:
        raise HarnessError("no words to check")
    bits = word_bits(words)
    head = bits[:WORD_BITS * 40]
    first = estimate - search
    span = np.arange(first, estimate + head.size + 1)
    reference = np.asarray(reference_of(span), dtype=int)
    slot, _, _ = align_words(head, reference, 0, search)
    slot += first
    sent = np.asarray(reference_of(slot + np.arange(bits.size)), dtype=int)
    errors = int(np.sum(sent != bits))
    return {"errors": errors, "bits": int(bits.size), "first_slot": int(slot),
            "frame_aligned": (slot - frame_start) % framing.FRAME_BITS == 0,
            "error_words": [int(k) for k in np.nonzero((sent != bits).reshape(-1, WORD_BITS).any(axis=1))[0]]}


def locked_segments(statuses, minimum=8):
    """(first, last + 1) of every run of words with frame lock, minimum words or more."""
    segments, start = [], None
    for index, status in enumerate(list(statuses) + [0]):
        if status & STATUS_FRAME:
            start = index if start is None else start
        elif start is not None:
            if index - start >= minimum:
                segments.append((start, index))
            start = None
    return segments


def slot_estimate(run, word):
    """A slot no earlier than the first bit of a word: the first slot of the last beat
    delivered before the word was presented."""
    beat = run["columns"]["beats"][word] - 1
    slots = run["beats"]["first_slot"]
    while beat >= 0 and slots[beat] is None:
        beat -= 1
    if beat < 0:
        raise HarnessError("no beat was delivered before the word")
    return slots[beat] + slice_model.BEAT_BITS


def word_check(run, far_end, reference=True):
    """Every frame-locked stretch of words, from the word that shows frame lock, against
    the bits the far end meant to send (reference) or put on the line."""
    columns = run["columns"]
    total = {"errors": 0, "bits": 0, "aligned": True, "segments": []}
    bits_of = far_end.reference_bits if reference else far_end.line_bits
    for start, stop in locked_segments(columns["status"]):
        found = check_words(columns["word"][start:stop], bits_of, slot_estimate(run, start),
                            frame_start=far_end.start_slot)
        total["errors"] += found["errors"]
        total["bits"] += found["bits"]
        total["aligned"] &= found["frame_aligned"]
        total["segments"].append(dict(found, first_word=start, last_word=stop))
    return total


def locked_word_errors(run, far_end):
    """Bit errors of every word with frame lock against the bits the far end meant to
    send, by word, however short its frame-locked stretch."""
    columns = run["columns"]
    errors = {}
    for start, stop in locked_segments(columns["status"], minimum=1):
        words = columns["word"][start:stop]
        found = check_words(words, far_end.reference_bits, slot_estimate(run, start),
                            frame_start=far_end.start_slot)
        sent = np.asarray(far_end.reference_bits(found["first_slot"] + np.arange(len(words) * WORD_BITS)))
        wrong = (sent != word_bits(words)).reshape(-1, WORD_BITS).sum(axis=1)
        for index in np.nonzero(wrong)[0]:
            errors[start + int(index)] = int(wrong[index])
    return errors


def final_registers(run):
    """Register values of the final reads, with the 48-bit count from its three snapshot words."""
    values = {}
    for address, value in run["final"]:
        if address in values:
            raise HarnessError(f"the final reads hold address {address:#04x} twice")
        values[address] = value
    parts = [ADDRESS["prbs_bits_low"], ADDRESS["prbs_bits_middle"], ADDRESS["prbs_bits_high"]]
    if any(address not in values for address in parts):
        raise HarnessError("the final reads hold no whole bit count")
    values["prbs_bits"] = sum(values[address] << 16 * index for index, address in enumerate(parts))
    return values


def stage_fields(value):
    return {"stage": (value >> 4) & 7, "failed_stage": (value >> 8) & 3,
            "not_idle": (value >> 10) & 1, "convergence": (value >> 11) & 1}


def first_word(statuses, mask):
    for index, status in enumerate(statuses):
        if status & mask:
            return index
    return None


def summary(run, far_end):
    columns = run["columns"]
    registers = final_registers(run)
    fields = stage_fields(registers[ADDRESS["status"]])
    statuses = columns["status"]
    check = word_check(run, far_end)
    line = word_check(run, far_end, reference=False)
    return {
        "code": columns["code"][-1],
        "code_register": registers[ADDRESS["code"]] & 0x3F,
        "trims": dict(zip(slice_model.SAMPLERS, columns["trims"][-1])),
        "trim_registers": {name: registers[ADDRESS[f"trim_{name}"]] & 0xFF for name in slice_model.SAMPLERS},
        "statuses": statuses,
        "stages": columns["stage"],
        "final_status": registers[ADDRESS["status"]],
        **fields,
        "trim_word": first_word(statuses, STATUS_TRIM),
        "cdr_lock_word": first_word(statuses, STATUS_CDR),
        "frame_lock_word": first_word(statuses, STATUS_FRAME),
        "fail_word": first_word(statuses, STATUS_FAIL),
        "word_errors": check["errors"],
        "word_bits": check["bits"],
        "frame_aligned": check["aligned"],
        "line_errors": line["errors"],
        "segments": check["segments"],
        "prbs_errors": registers[ADDRESS["prbs_errors"]],
        "prbs_bits": registers["prbs_bits"],
        "prbs_flags": registers[ADDRESS["prbs_flags"]],
        "slip": registers[ADDRESS["slip"]] & 0xF,
        "weight_changes_max": max(columns["weight_changes"]),
        "select_changes_max": max(columns["select_changes"]),
        "step_violations": step_violations(columns, run["resets"]),
        "resets": run["resets"],
        "words": len(statuses),
        "stopped": run["stopped"],
        "flips": run["flips"],
        "events": run["events"],
        "reads": run["reads"],
    }


# CASES

def bring_up_spec(ppm=0, seed=DEFAULT_SEED, **case):
    """A run from reset: idle through the trim, then framed PRBS7 until frame lock has held
    for check_words words after the last event, or the word limit."""
    far = {"source": "frames", "seed": seed, "ppm": ppm, "start_slot": idle_words() * WORD_BITS}
    far.update(case.pop("far_end", {}))
    spec = {"far_end": far,
            "slice": {"seed": "slice-" + seed, **case.pop("slice", {})},
            "words": case.pop("words", BRING_UP_WORDS),
            "stop": case.pop("stop", {"frame_lock_words": case.pop("check_words", CHECK_WORDS)}),
            "events": case.pop("events", []),
            "beat_start": case.pop("beat_start", 0)}
    if "reads" in case:
        spec["reads"] = case.pop("reads")
    if "phase_error" in case:
        spec["phase_error"] = case.pop("phase_error")
    if case:
        raise HarnessError(f"unknown case settings: {sorted(case)}")
    return spec


def bring_up(parameters, workdir, ppm=0, seed=DEFAULT_SEED, name=None, **case):
    """Reset, trim, CDR lock and frame alignment on the model, then words checked against
    the bits sent. Returns the codes found, status and stage at every word, the words at
    which each stage was reached, the word check and the RTL's own counters."""
    spec = bring_up_spec(ppm, seed, **case)
    name = name or f"bring_up_{ppm:+g}ppm_{seed}"
    runs = run_case({"parameters": parameters, "runs": [spec]}, workdir, name)
    far_end = far_end_after(spec, runs[0])
    found = summary(runs[0], far_end)
    found["run"] = runs[0]
    found["far_end"] = far_end
    return found


def far_end_after(spec, run):
    """The far end of a run as it ended, with the flips and idle stretches added on the way."""
    far_end = far_end_of(spec)
    for slot in run["flips"]:
        far_end.flip_slots.add(int(slot))
    for first, stop in run.get("idle_windows", []):
        far_end.add_idle(first, stop)
    return far_end


def stand_in_parameters(thresholds_by_sampler, noise_rms_v):
    """Model parameters for a trim on an idle line: the pulse and clocks never matter there."""
    volts = [0.0] * 8 + [0.1] * 125 + [0.0] * 8
    return {"ui_s": framing.UI,
            "pulse": {"step_s": 0.5e-12, "volts": volts},
            "transfer": {"linear_v": list(np.linspace(-1, 1, 9)), "output_v": list(np.linspace(-1, 1, 9))},
            "interpolator": {"delays_ps": [code * 125 / 64 for code in range(64)], "period_ps": 125.0},
            "clock": {"ck0_edge_s": 0.0},
            "aperture": {"instant_s": 0.0},
            "noise": {"buffer_rms_v": float(noise_rms_v), "sampler_rms_v": 0.0}}


def offset_cal_spec(thresholds, noise_rms_v, seed):
    checked = {}
    for name in slice_model.SAMPLERS:
        if name not in thresholds:
            raise HarnessError(f"no thresholds for sampler {name}")
        values = np.asarray(thresholds[name], dtype=float)
        if values.shape not in ((64,), (192,)) or not np.all(np.isfinite(values)):
            raise HarnessError(f"sampler {name} needs 64 finite thresholds, or 192 with the coarse lines")
        checked[name] = [float(v) for v in values]
    return {"far_end": {"source": "idle"},
            "slice": {"thresholds_v": checked, "noise_rms_v": float(noise_rms_v), "seed": "trim-" + seed},
            "words": 4 * idle_words(),
            "stop": {"status_any": STATUS_TRIM | STATUS_FAIL}}


def trim_outcome(run):
    registers = final_registers(run)
    fields = stage_fields(registers[ADDRESS["status"]])
    statuses = run["columns"]["status"]
    done = first_word(statuses, STATUS_TRIM)
    failed = first_word(statuses, STATUS_FAIL)
    passed = done is not None and (failed is None or failed > done)
    if done is None and failed is None:
        raise HarnessError("the trim neither finished nor failed inside the word limit")
    return {"passed": passed,
            "codes": dict(zip(slice_model.SAMPLERS, run["columns"]["trims"][-1])),
            "words": done if passed else failed,
            "step_violations": step_violations(run["columns"], run["resets"]), **fields}


def offset_cal(thresholds_by_sampler, noise_rms_v, workdir, seed=DEFAULT_SEED, names=None):
    """Trim codes that rx_offset_cal finds, with pass or fail, for the four samplers'
    thresholds against trim index (64 values each, V, or 192 with the coarse lines as
    model.trim.position_of places them) on an idle line.

    thresholds_by_sampler may also be a list of such dicts, each trimmed after its own reset
    in one simulation; a list of outcomes is then returned. names, one for each dict, seed
    each trim's noise on its own instead of by its place in the list.
    """
    many = isinstance(thresholds_by_sampler, (list, tuple))
    sets = list(thresholds_by_sampler) if many else [thresholds_by_sampler]
    if not sets:
        raise HarnessError("no thresholds to trim")
    if names is None:
        names = [f"{seed}-{index}" for index in range(len(sets))]
    if len(names) != len(sets) or len(set(names)) != len(names):
        raise HarnessError(f"{len(names)} distinct noise names needed for {len(sets)} trims")
    specs = [offset_cal_spec(thresholds, noise_rms_v, name) for name, thresholds in zip(names, sets)]
    parameters = stand_in_parameters(sets[0], noise_rms_v)
    runs = run_case({"parameters": parameters, "runs": specs}, workdir, f"offset_cal_{seed}")
    outcomes = [trim_outcome(run) for run in runs]
    return outcomes if many else outcomes[0]


def lock_drops(statuses, start):
    """Falls of the CDR lock bit in the words from start on."""
    locked = [bool(status & STATUS_CDR) for status in statuses[start:]]
    return sum(1 for before, now in zip(locked, locked[1:]) if before and not now)


def track(parameters, workdir, ppm, words, seed=DEFAULT_SEED, require_lock=True, events=(),
          name=None):
    """Lowest and highest phase error (UI, edge clock less the median crossing, positive
    late) over the periods of every word from frame lock to the end of a run that holds
    frame lock for `words` words, with the code of each word, the CDR lock drops after
    frame lock and the words run after it.

    The far end runs fast for a positive ppm, so at a fixed code the error grows by
    24 * ppm * 1e-6 UI a word. Without require_lock a run that never reaches frame lock
    gives its errors from the end of the trim, where the loop starts, so that a closed eye
    still yields the loop's wander. events are register writes and reads of the harness,
    such as loop gains written before the trim ends.
    """
    if words < 1:
        raise HarnessError("track needs one word or more")
    found = bring_up(parameters, workdir, ppm=ppm, seed=seed,
                     name=name or f"track_{ppm:+g}ppm_{seed}", events=list(events),
                     check_words=words, phase_error=True, words=BRING_UP_WORDS + words)
    run = found["run"]
    frame_lock = found["frame_lock_word"]
    lock = frame_lock
    if lock is None and not require_lock:
        lock = found["trim_word"]
    if lock is None:
        raise HarnessError(f"no frame lock at {ppm:+g} ppm, so no tracking")
    # Each error is taken from the nearest crossing, wrapped to half a UI. It is not
    # unwrapped, because after a cycle slip the loop samples the next bit, whose margin
    # is the wrapped error's.
    errors = np.asarray(run["columns"]["phase_error"], dtype=float)[lock:]
    if errors.ndim != 2 or errors.shape[1] != 2 or errors.shape[0] < words:
        raise HarnessError(f"{errors.shape[0] if errors.ndim else 0} words of low and high "
                           f"errors tracked at {ppm:+g} ppm, {words} asked for")
    statuses = found["statuses"]
    return {"errors": errors, "codes": np.asarray(run["columns"]["unwrapped_code"])[lock:],
            "frame_lock_word": frame_lock, "start_word": lock,
            "lock_drops": 0 if frame_lock is None else lock_drops(statuses, frame_lock),
            "lock_words": 0 if frame_lock is None else len(statuses) - frame_lock,
            "word_errors": found["word_errors"], "word_bits": found["word_bits"]}


def latency(parameters, workdir, seed=DEFAULT_SEED):
    """The logic's part of the latency (ns): from the clk_beat falling edge on which a
    word's first bit leaves rx_demux to the clk_word edge that presents the word, at
    every slip the far end's frame offset brings, and the worst of them."""
    specs = []
    for offset in range(framing.FRAME_BITS):
        spec = bring_up_spec(0, seed, check_words=60)
        spec["far_end"]["start_slot"] += offset
        spec["slice"]["seed"] = f"latency-{seed}-{offset}"
        specs.append(spec)
    runs = run_case({"parameters": parameters, "runs": specs}, workdir, f"latency_{seed}")
    by_slip = {}
    for spec, run in zip(specs, runs):
        far_end = far_end_after(spec, run)
        registers = final_registers(run)
        slip = registers[ADDRESS["slip"]] & 0xF
        check = word_check(run, far_end, reference=False)
        if not check["segments"] or check["errors"] or not check["aligned"]:
            raise HarnessError(f"frame offset {spec['far_end']['start_slot']}: no clean frame-locked words")
        segment = check["segments"][-1]
        times = word_latencies(run, segment)
        by_slip[slip] = max(by_slip.get(slip, 0.0), max(times))
    return {"latency_ns": max(by_slip.values()), "by_slip_ns": by_slip,
            "slips": sorted(by_slip)}


def word_latencies(run, segment):
    """ns from the falling edge that delivered each word's first bit to its clk_word edge."""
    columns = run["columns"]
    slots = run["beats"]["first_slot"]
    times = run["beats"]["time_ps"]
    found = []
    for index in range(segment["first_word"], segment["last_word"]):
        first_bit = segment["first_slot"] + WORD_BITS * (index - segment["first_word"])
        presented = columns["time_ps"][index]
        beat = next((b for b in range(len(slots)) if slots[b] is not None
                     and slots[b] <= first_bit < slots[b] + slice_model.BEAT_BITS), None)
        if beat is None or presented is None:
            raise HarnessError(f"word {index}: its first bit was never delivered")
        found.append((presented - times[beat]) / 1000.0)
    return found


def main(argv):
    """Bring-up on a parameters file: python3 -m benches.lib.logic_loop PARAMETERS WORKDIR [PPM]."""
    parameters = json.loads(Path(argv[1]).read_text())
    ppm = float(argv[3]) if len(argv) > 3 else 0.0
    found = bring_up(parameters, argv[2], ppm=ppm)
    found.pop("run")
    for key in ("code", "trim_word", "cdr_lock_word", "frame_lock_word", "word_errors", "word_bits",
                "prbs_errors", "prbs_bits", "stage", "failed_stage"):
        print(f"{key} = {-1 if found[key] is None else found[key]}")
    for name, code in found["trims"].items():
        print(f"trim_{name} = {code}")
    return 0


if __name__ == "__main__":
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    sys.exit(main(sys.argv))
