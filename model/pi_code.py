import re
import sys
from pathlib import Path

CODES = 64
UNITS = 16
PERIOD_PS = 125.0


def wires(code):
    """Wire levels (0 or 1) of rx_pi for a code in 0..63."""
    if isinstance(code, bool) or not isinstance(code, int):
        raise TypeError(f"code must be an integer, not {code!r}")
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} is outside 0..{CODES - 1}")
    quadrant, weight = divmod(code, UNITS)
    odd_units = weight if quadrant % 2 == 0 else UNITS - weight
    levels = {"sel_e": int(quadrant in (1, 2)), "sel_o": int(quadrant >= 2)}
    for unit in range(UNITS):
        levels[f"t{unit}"] = int(unit < odd_units)
    return levels


def equivalent_code(levels):
    """Code with the same phase as any wire state, thermometer or not.

    The even and odd sides always hold adjacent quadrature phases, so a state
    that is no code (such as all units odd with the even side still on ph_a)
    still has the phase of one.
    """
    even = 32 * levels["sel_e"]
    odd = 16 + 32 * levels["sel_o"]
    toward_odd = 1 if (odd - even) % CODES == UNITS else -1
    odd_units = sum(levels[f"t{unit}"] for unit in range(UNITS))
    return (even + toward_odd * odd_units) % CODES


def changed(code_from, code_to):
    """Names of the wires that differ between two codes."""
    before, after = wires(code_from), wires(code_to)
    return sorted(name for name in before if before[name] != after[name])


# PHASE FIGURES

def residuals(delays, period=PERIOD_PS):
    """Delay of each code less its ideal share of the period, unwrapped around code 0.

    The measured delay of a rising edge is only known modulo the period, so each
    residual is brought to within half a period of the first one.
    """
    if len(delays) != CODES:
        raise ValueError(f"expected {CODES} delays, got {len(delays)}")
    if period <= 0:
        raise ValueError("period must be positive")
    values = []
    for code, delay in enumerate(delays):
        if delay is None or delay != delay:
            raise ValueError(f"code {code} has no delay")
        values.append(delay - code * period / CODES)
    first = values[0]
    return [first + (value - first + period / 2) % period - period / 2 for value in values]


def steps(delays, period=PERIOD_PS):
    """Delay change of every code step, 63 to 0 included."""
    spread = residuals(delays, period)
    ideal = period / CODES
    return [ideal + spread[(code + 1) % CODES] - spread[code] for code in range(CODES)]


def step_max_ps(delays, period=PERIOD_PS):
    return max(abs(step) for step in steps(delays, period))


def inl_deg(delays, period=PERIOD_PS):
    """Largest distance from the least-squares line of slope 360/64 degrees a code.

    Only the offset of the line is fitted, because the slope of a full turn is fixed.
    """
    spread = residuals(delays, period)
    offset = sum(spread) / len(spread)
    return max(abs(value - offset) for value in spread) * 360.0 / period


def delays_from_log(text, prefix="delay_"):
    """Per-code delays in ps from lines such as 'delay_17 = 3.2e-11'."""
    found = {}
    for line in text.splitlines():
        match = re.match(rf"^\s*{prefix}(\d+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[int(match.group(1))] = float(match.group(2)) * 1e12
    missing = [code for code in range(CODES) if code not in found]
    if missing:
        raise ValueError(f"no delay for codes {missing[:8]}")
    return [found[code] for code in range(CODES)]


def main(argv):
    """Recompute the sweep figures from an ngspice log: pi_code LOG."""
    delays = delays_from_log(Path(argv[1]).read_text())
    print(f"step_max_ps = {step_max_ps(delays):.4g}")
    print(f"inl_deg = {inl_deg(delays):.4g}")


if __name__ == "__main__":
    main(sys.argv)
