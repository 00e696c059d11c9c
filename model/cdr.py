import math

import numpy as np

from model.pulse import ModelError

WORD_UI = 24
CODES = 64


def code_phase(delays_ps, period_ps, ui):
    """Phase in UI of any integer code, through the measured code to delay curve.

    Codes run on past 63 and below 0, each turn of 64 codes adding one clock period.
    """
    delays = np.asarray(delays_ps, dtype=float)
    if delays.size != CODES or not np.all(np.isfinite(delays)):
        raise ModelError(f"the interpolator curve needs {CODES} finite delays")
    if period_ps <= 0:
        raise ModelError("the clock period must be positive")

    def phase(code):
        turn, index = divmod(int(code), CODES)
        return (delays[index] - delays[0] + turn * period_ps) * 1e-12 / ui

    return phase


def track(phase, crossings_ui, transitions, ppm, words, rng, proportional=1 / 16,
          integral=1 / 512, latency=3, jitter_ui=0.0, start_error_ui=0.25):
    """Run the loop against data whose phase drifts by ppm, one word at a time.

    crossings_ui: offset of each transition's zero crossing from the crossings' median,
    in the order the transitions arrive. transitions: transitions in each word, taken in
    turn. The edge sample of a transition reads the new bit when the clock is late, which
    is a late vote; the word's votes are summed and the sign of the sum moves the code
    down when late. Each decision reaches the code `latency` words later, through a
    proportional path and an integral path, with at most one code step a word.

    Returns the phase error (UI, edge clock less the median crossing) of every word, the
    code of every word and the final integral (codes a word).
    """
    crossings_ui = np.asarray(crossings_ui, dtype=float)
    transitions = np.asarray(transitions, dtype=int)
    if crossings_ui.size == 0 or transitions.size == 0 or transitions.min() < 0:
        raise ModelError("the loop needs crossings and a transition count for each word")
    drift = ppm * 1e-6 * WORD_UI
    code = 0
    accumulator = 0.5
    frequency = 0.0
    decisions = [0] * latency
    errors, codes = np.empty(words), np.empty(words, dtype=int)
    position = 0
    start = phase(0)
    for word in range(words):
        error = phase(code) - start + start_error_ui - drift * word
        errors[word], codes[word] = error, code

        # early/late votes of this word
        count = int(transitions[word % transitions.size])
        index = (position + np.arange(count)) % crossings_ui.size
        position += count
        edges = crossings_ui[index]
        if jitter_ui > 0:
            edges = edges + rng.normal(0.0, jitter_ui, count)
        votes = int(np.sum(np.sign(error - edges)))
        decisions.append(int(np.sign(votes)))

        # loop filter on the decision made latency words ago
        late = decisions.pop(0)
        frequency -= integral * late
        accumulator += frequency - proportional * late
        wanted = math.floor(accumulator)
        step = max(-1, min(1, wanted - code))
        code += step
        if wanted != code:
            accumulator = min(max(accumulator, code), code + 1 - 1e-9)
    return errors, codes, frequency


def wander(errors, settle):
    """Smallest and largest phase error after the first settle words."""
    errors = np.asarray(errors, dtype=float)
    if settle >= errors.size:
        raise ModelError("the loop ran no words after settling")
    tail = errors[settle:]
    return float(tail.min()), float(tail.max())
