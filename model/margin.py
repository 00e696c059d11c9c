import math
import zlib

import numpy as np

from model import framing
from model import bathtub, cdr, peak
from model.pulse import ModelError, cursors, linearised, main_time, transfer_of, waveform

# Assumptions of every estimate
TARGET_RATE = 1e-12
RANDOM_JITTER = 0.5e-12        # rms, on the bench phases
THRESHOLD_OFFSET = 12e-3       # residual offset row's limit, either sign
FREQUENCY_PPM = 300

# Loop at the RTL's reset gains
PROPORTIONAL = 1 / 16          # code a word
INTEGRAL = 1 / 2048            # code a word, each word
LATENCY_WORDS = 3
LOOP_WORDS = 3000
SETTLE_WORDS = 1500
LOOP_SEED = "loop-heath"
PATTERN_FRAMES = 254           # two turns of PRBS7 payload


def seed_number(name):
    return zlib.crc32(name.encode())


def framed_symbols(frame_count=PATTERN_FRAMES, seed=framing.MODEL_SEED):
    serial, _ = framing.frames(frame_count, seed)
    return [1 if bit else -1 for bit in serial]


def crossing_offsets(volts, step, ui, symbols):
    """Zero crossing of every transition, less the time of its new bit's main cursor.

    The second half of the pattern is used, so every transition has its whole history.
    A transition whose waveform does not cross zero within a UI and a half before its new
    bit's main cursor gives the edge sampler nothing to vote on, and is left out. Returns
    offsets (s, about -UI/2) in arrival order and the transitions of each word.
    """
    time, wave = waveform(volts, step, symbols, ui)
    peak_time = main_time(volts, step)
    symbols = np.asarray(symbols)
    first = symbols.size // 2
    offsets = []
    for slot in range(first, symbols.size):
        if symbols[slot] == symbols[slot - 1]:
            continue
        centre = slot * ui + peak_time
        window = (time >= centre - 1.5 * ui) & (time <= centre)
        t, v = time[window], wave[window] * symbols[slot]
        rising = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
        if rising.size == 0:
            continue
        k = rising[-1]
        crossing = t[k] + (0 - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
        offsets.append(crossing - centre)
    if not offsets:
        raise ModelError("no transition of the pattern crosses zero")
    changes = (symbols[first:] != symbols[first - 1:-1]).astype(int)
    words = changes[:changes.size // cdr.WORD_UI * cdr.WORD_UI].reshape(-1, cdr.WORD_UI).sum(axis=1)
    return np.array(offsets), words


def loop_wander(parameters, offsets, words, ppm):
    ui = parameters["ui_s"]
    interpolator = parameters["interpolator"]
    phase = cdr.code_phase(interpolator["delays_ps"], interpolator["period_ps"], ui)
    rng = np.random.default_rng(seed_number(f"{LOOP_SEED}{ppm:+d}"))
    crossings = (offsets - np.median(offsets)) / ui
    errors, codes, frequency = cdr.track(phase, crossings, words, ppm, LOOP_WORDS, rng,
                                         PROPORTIONAL, INTEGRAL, LATENCY_WORDS,
                                         RANDOM_JITTER / ui)
    low, high = cdr.wander(errors, SETTLE_WORDS)
    return {"low": low, "high": high, "errors": errors, "codes": codes, "frequency": frequency}


def timing_margin(left, right, earliest, latest):
    """Twice the smaller distance from the extremes of the sampling phase to the bathtub walls."""
    if not (left <= right and earliest <= latest):
        raise ModelError("the walls or the phase extremes are out of order")
    return 2 * min(earliest - left, right - latest)


def through_window(volts, step, width):
    """Pulse response as the sampler weighs it: the mean over a uniform window centred on
    each instant."""
    count = max(1, int(round(width / step)))
    if count % 2 == 0:
        count += 1
    box = np.ones(count) / count
    return np.convolve(np.asarray(volts, dtype=float), box, mode="same")


def best_height(volts, step, ui, noise, rate, phases, shape=None):
    """Largest vertical opening at the rate over the given phases (threshold at zero)."""
    return max(2 * bathtub.inner_level(*cursors(volts, step, ui, at), noise, rate, shape=shape)
               for at in phases)


def statistical_eye(volts, step, ui, noise, rate=TARGET_RATE, transfer=None,
                    offset=THRESHOLD_OFFSET, jitter=RANDOM_JITTER):
    """Eye of a linearised pulse response at the rate: the bathtub's walls with the
    threshold offset, the walls with none, and the height at the best phase between the
    offset walls."""
    phases, rates = bathtub.bathtub(volts, step, ui, noise, offset, jitter, shape=transfer)
    left, right = bathtub.walls(phases, rates, rate)
    phases_clean, rates_clean = bathtub.bathtub(volts, step, ui, noise, 0.0, jitter,
                                                shape=transfer)
    clean_left, clean_right = bathtub.walls(phases_clean, rates_clean, rate)
    height = best_height(volts, step, ui, noise, rate, np.linspace(left, right, 9)[1:-1],
                         transfer)
    return {"left_s": left, "right_s": right, "clean_left_s": clean_left,
            "clean_right_s": clean_right, "height_v": height, "phases_s": phases,
            "rates": rates}


def logic_wander(errors, ppm):
    """Wander of a loop run elsewhere (the RTL on the model), from its per-word errors."""
    errors = np.asarray(errors, dtype=float)
    low, high = cdr.wander(errors, SETTLE_WORDS)
    return {"low": low, "high": high, "errors": errors, "ppm": ppm}


def analyse(parameters, rate=TARGET_RATE, loop_errors=None):
    """Every figure of the model at one corner; times in UI unless named otherwise.

    loop_errors maps +-FREQUENCY_PPM to the edge clock's phase error (UI) at every word of
    a loop run elsewhere, the RTL on the model; without it the behavioural loop of
    model/cdr.py stands in.
    """
    ui = parameters["ui_s"]
    pulse = parameters["pulse"]
    step = pulse["step_s"]
    aperture = parameters["aperture"]["width_s"]
    transfer = transfer_of(parameters)
    linear = linearised(pulse["volts"], transfer)
    # A uniform window with the measured 10% and 90% points is 1.25 times as wide; it is
    # applied ahead of the compression, which the flat eye centre hardly notices
    volts = through_window(linear, step, aperture / 0.8)
    noise = math.hypot(parameters["noise"]["buffer_rms_v"], parameters["noise"]["sampler_rms_v"])

    # peak distortion at the sampler input
    pd_height, pd_width, _ = peak.peak_distortion_eye(linear, step, ui, transfer)

    # statistical eye as the sampler weighs it
    eye = statistical_eye(volts, step, ui, noise, rate, transfer)
    left, right = eye["left_s"], eye["right_s"]
    phases, rates = eye["phases_s"], eye["rates"]
    clean_left, clean_right = eye["clean_left_s"], eye["clean_right_s"]
    centre = (left + right) / 2
    height = eye["height_v"]

    # recovered sampling phase
    offsets, words = crossing_offsets(volts, step, ui, framed_symbols())
    lock = main_time(volts, step) + float(np.median(offsets)) + ui / 2
    behavioural = {ppm: loop_wander(parameters, offsets, words, ppm)
                   for ppm in (FREQUENCY_PPM, -FREQUENCY_PPM)}
    if loop_errors is None:
        runs = behavioural
    else:
        if sorted(loop_errors) != sorted((FREQUENCY_PPM, -FREQUENCY_PPM)):
            raise ModelError(f"the loop's errors must be given at +-{FREQUENCY_PPM} ppm")
        runs = {ppm: logic_wander(errors, ppm) for ppm, errors in loop_errors.items()}
    wander_low = min(run["low"] for run in runs.values()) * ui
    wander_high = max(run["high"] for run in runs.values()) * ui

    # A late edge clock puts the data clock early by the same amount
    skew = np.asarray(parameters["skew"]["values_ps"], dtype=float) * 1e-12
    earliest = lock + wander_low - skew.max()
    latest = lock + wander_high - skew.min()
    margin = timing_margin(left, right, earliest, latest) / ui

    return {
        "timing_margin_ui": margin,
        "eye_width_ui": (right - left) / ui,
        "eye_width_zero_threshold_ui": (clean_right - clean_left) / ui,
        "eye_height_mv": height * 1e3,
        "pd_height_mv": pd_height * 1e3,
        "pd_width_ui": pd_width,
        "wander_pp_ui": (wander_high - wander_low) / ui,
        "behavioural_wander_pp_ui": (max(run["high"] for run in behavioural.values())
                                     - min(run["low"] for run in behavioural.values())),
        "wander_low_ui": wander_low / ui,
        "wander_high_ui": wander_high / ui,
        "lock_from_centre_ui": (lock - centre) / ui,
        "noise_rms_mv": noise * 1e3,
        "aperture_ui": aperture / ui,
        "skew_sigma_ps": parameters["skew"]["sigma_ps"],
        "skew_worst_ps": float(np.max(np.abs(skew))) * 1e12,
        "left_margin_ui": (earliest - left) / ui,
        "right_margin_ui": (right - latest) / ui,
        "bathtub": {"phases_s": phases, "rates": rates, "left_s": left, "right_s": right,
                    "earliest_s": earliest, "latest_s": latest, "lock_s": lock},
        "loop": runs,
    }
