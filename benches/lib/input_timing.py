"""Input delays of the logic's beat inputs, from waveforms at the logic's pins."""

from benches.lib.retiming import WaveformError, crossings

BEAT = 500e-12


def changes(time, wave, vdd):
    """Every crossing of vdd/2 as (time, +1 rising or -1 falling)."""
    found = [(instant, +1) for instant in crossings(time, wave, vdd / 2, +1)]
    found += [(instant, -1) for instant in crossings(time, wave, vdd / 2, -1)]
    return sorted(found)


def transition(time, wave, vdd, instant, direction, low=0.1, high=0.9):
    """10-90% time of the edge of one direction that crosses vdd/2 at instant."""
    starts = [t for t in crossings(time, wave, (low if direction > 0 else high) * vdd, direction)
              if t <= instant]
    ends = [t for t in crossings(time, wave, (high if direction > 0 else low) * vdd, direction)
            if t >= instant]
    if not starts or not ends:
        raise WaveformError(f"the edge at {instant:.4e} s does not reach both thresholds")
    return ends[0] - starts[-1]


def input_delays(time, clock, bits, vdd, after=0.0, beat=BEAT):
    """Earliest and latest change of any bit against the nearest falling edge of the clock.

    Every wave is at the logic's pins, so the clock's own route is taken off. Changes before
    `after` are left out. Returns a dict with 'min' and 'max', each (seconds, bit, direction),
    'slew' (the slowest 10-90% edge of a bit), 'clock_slew' and 'changes' (how many were
    read). Every bit must change both ways, and every change must lie within a quarter beat
    of a falling clock edge, so a missing, stuck or garbled record raises.
    """
    if not bits:
        raise WaveformError("no bit waveform given")
    falls = [edge for edge in crossings(time, clock, vdd / 2, -1) if edge >= after - beat / 2]
    if len(falls) < 2:
        raise WaveformError("the clock has fewer than two falling edges in the window")

    earliest = latest = None
    slowest = 0.0
    count = 0
    for name, wave in sorted(bits.items()):
        directions = set()
        for instant, direction in changes(time, wave, vdd):
            if instant < after:
                continue
            nearest = min(falls, key=lambda edge: abs(instant - edge))
            delay = instant - nearest
            if abs(delay) > beat / 4:
                raise WaveformError(f"{name} changes at {instant:.4e} s, {delay * 1e12:.1f} ps "
                                    "from the nearest falling clock edge")
            entry = (delay, name, "rise" if direction > 0 else "fall")
            if earliest is None or delay < earliest[0]:
                earliest = entry
            if latest is None or delay > latest[0]:
                latest = entry
            slowest = max(slowest, transition(time, wave, vdd, instant, direction))
            directions.add(direction)
            count += 1
        if directions != {+1, -1}:
            raise WaveformError(f"{name} does not change both ways after {after:.4e} s")

    clock_slews = [transition(time, clock, vdd, edge, -1) for edge in falls if edge >= after]
    if not clock_slews:
        raise WaveformError("the clock does not fall after the start of the window")
    return {"min": earliest, "max": latest, "slew": slowest, "clock_slew": max(clock_slews),
            "changes": count}


def combine(slow, fast):
    """Input delays for the flow: the latest of the slow corners and the earliest of the fast."""
    if not slow or not fast:
        raise WaveformError("a slow and a fast corner are both needed")
    latest = max((result["max"] + (corner,) for corner, result in slow.items()),
                 key=lambda item: item[0])
    earliest = min((result["min"] + (corner,) for corner, result in fast.items()),
                   key=lambda item: item[0])
    everything = list(slow.values()) + list(fast.values())
    return {"max": latest, "min": earliest,
            "slew": max(result["slew"] for result in everything),
            "clock_slew": max(result["clock_slew"] for result in everything)}
