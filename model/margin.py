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
LOOP_WORDS = 20000
SETTLE_WORDS = 1500            # behavioural loop, which starts a quarter UI off
LOOP_SEED = "loop-heath"
PATTERN_FRAMES = 254           # two turns of PRBS7 payload

# Data to edge error
SIGMA_SPAN = 3
SIGMA_CONFIDENCE = 0.95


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
    """Wander of a loop run elsewhere (the RTL on the model), from the lowest and highest
    error (UI) over the periods of each word after frame lock."""
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != 2 or errors.shape[0] == 0:
        raise ModelError(f"the loop's errors at {ppm:+d} ppm need a low and a high for each word")
    if not np.all(np.isfinite(errors)) or np.any(errors[:, 0] > errors[:, 1]):
        raise ModelError(f"the loop's errors at {ppm:+d} ppm hold a garbled word")
    return {"low": float(errors[:, 0].min()), "high": float(errors[:, 1].max()),
            "errors": errors, "ppm": ppm}


# DATA TO EDGE ERROR

def chi_square_cdf(x, dof):
    """P(X <= x) for a chi-square law of dof degrees of freedom, by the series of the
    lower incomplete gamma function."""
    if dof < 1 or x < 0:
        raise ModelError("a chi-square law needs one degree of freedom or more and x >= 0")
    if x == 0:
        return 0.0
    shape, half = dof / 2, x / 2
    term = total = 1 / shape
    k = 0
    while term > total * 1e-15:
        k += 1
        term *= half / (shape + k)
        total += term
    return total * math.exp(-half + shape * math.log(half) - math.lgamma(shape))


def chi_square_quantile(probability, dof):
    if not 0 < probability < 1:
        raise ModelError("a quantile needs a probability between 0 and 1")
    low, high = 0.0, dof + 40 * math.sqrt(dof) + 40
    for _ in range(200):
        middle = (low + high) / 2
        if chi_square_cdf(middle, dof) < probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def sigma_bound_factor(count, confidence=SIGMA_CONFIDENCE):
    """Upper confidence bound of a normal law's sigma over its estimate from count draws."""
    if count < 2:
        raise ModelError("a sigma bound needs two draws or more")
    return math.sqrt((count - 1) / chi_square_quantile(1 - confidence, count - 1))


def pair_of(table, key, what):
    if key not in table:
        raise ModelError(f"no data to edge error for {what}")
    values = np.asarray(table[key], dtype=float)
    if values.shape != (2,) or not np.all(np.isfinite(values)):
        raise ModelError(f"the data to edge error for {what} needs finite D0 and D180 values")
    return values


def error_band(skew, sigma_factor=1.0):
    """Late and early bounds (ps) of a die's data to edge error.

    A die's late side is the later of e_D0 and e_D180 and its early side the earlier. The
    mismatch part at each seeded code is the seeds' error less the slices' without
    mismatch at that code, taken at mean + 3 sigma late and mean - 3 sigma early, with
    sigma scaled by sigma_factor; the code-dependent part is the slices' own extreme
    over the seeded codes. Each bound adds the two at the worst seeded code.
    """
    seeds, codes = list(skew.get("seeds", ())), list(skew.get("codes", ()))
    errors, nominal = skew.get("errors_ps", {}), skew.get("nominal_ps", {})
    if len(seeds) < 2 or len(set(seeds)) != len(seeds) or not codes:
        raise ModelError("the data to edge error needs two distinct seeds or more and a code")
    slices = {code: pair_of(nominal, str(code), f"code {code} without mismatch")
              for code in codes}
    late, early = {}, {}
    for code in codes:
        values = np.array([pair_of(errors.get(seed, {}), str(code), f"seed {seed} at code {code}")
                           for seed in seeds])
        high = values.max(axis=1) - slices[code].max()
        low = values.min(axis=1) - slices[code].min()
        late[code] = (float(high.mean()), float(high.std(ddof=1)))
        early[code] = (float(low.mean()), float(low.std(ddof=1)))
    spread = SIGMA_SPAN * sigma_factor
    late_code = max(codes, key=lambda code: late[code][0] + spread * late[code][1])
    early_code = min(codes, key=lambda code: early[code][0] - spread * early[code][1])
    code_high = max(float(pair.max()) for pair in slices.values())
    code_low = min(float(pair.min()) for pair in slices.values())
    late_bound = code_high + late[late_code][0] + spread * late[late_code][1]
    early_bound = code_low + early[early_code][0] - spread * early[early_code][1]
    return {"late_ps": late_bound, "early_ps": early_bound,
            "error_ps": max(late_bound, -early_bound),
            "late_mean_ps": late[late_code][0], "late_sigma_ps": late[late_code][1],
            "early_mean_ps": early[early_code][0], "early_sigma_ps": early[early_code][1],
            "late_code": late_code, "early_code": early_code,
            "code_high_ps": code_high, "code_low_ps": code_low, "seeds": len(seeds)}


def analyse(parameters, rate=TARGET_RATE, loop_errors=None):
    """Every figure of the model at one corner; times in UI unless named otherwise.

    loop_errors maps +-FREQUENCY_PPM to the edge clock's lowest and highest phase error
    (UI) over the periods of every word of a loop run elsewhere, the RTL on the model;
    without it the behavioural loop of model/cdr.py stands in.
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

    # data clock against the edge clocks' mean, at 3 sigma and at sigma's upper bound
    band = error_band(parameters["skew"])
    factor = sigma_bound_factor(band["seeds"])
    bound = error_band(parameters["skew"], factor)
    earliest = lock + wander_low + band["early_ps"] * 1e-12
    latest = lock + wander_high + band["late_ps"] * 1e-12
    margin = timing_margin(left, right, earliest, latest) / ui
    margin_bound = timing_margin(left, right, lock + wander_low + bound["early_ps"] * 1e-12,
                                 lock + wander_high + bound["late_ps"] * 1e-12) / ui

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
        "data_edge": band,
        "timing_margin_sigma_bound_ui": margin_bound,
        "sigma_bound_factor": factor,
        "data_edge_error_sigma_bound_ps": bound["error_ps"],
        "left_margin_ui": (earliest - left) / ui,
        "right_margin_ui": (right - latest) / ui,
        "bathtub": {"phases_s": phases, "rates": rates, "left_s": left, "right_s": right,
                    "earliest_s": earliest, "latest_s": latest, "lock_s": lock},
        "loop": runs,
    }
