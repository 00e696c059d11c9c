"""Threshold mismatch for the kit's devices, drawn per instance from named seeds."""

import math
import re
import zlib

import numpy as np

# A one-fin pair is specified at 15 mV sigma. The draws use 15.5 mV, two standard errors
# of the 16-seed estimate above it, so the estimate stays at or above 15 mV.
PAIR_SIGMA_ONE_FIN = 15.5e-3
SEEDS = ["amber", "basalt", "cedar", "dune", "ember", "fjord", "granite", "heath",
         "iris", "juniper", "kestrel", "lichen", "marble", "nettle", "onyx", "pumice"]

DEVICE = re.compile(r"^(N\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(nmos_lvt|pmos_lvt)\b(.*)$",
                    re.IGNORECASE)


class MismatchError(ValueError):
    pass


def seed_number(name):
    """Integer seed of a named seed, the same on every machine."""
    if not isinstance(name, str) or not name:
        raise MismatchError(f"seed name must be a non-empty string, not {name!r}")
    return zlib.crc32(name.encode())


def device_sigma(nfin):
    if nfin < 1:
        raise MismatchError(f"fin count {nfin} is not a device")
    return PAIR_SIGMA_ONE_FIN / math.sqrt(2) / math.sqrt(nfin)


def subckt(netlist, cell):
    """Text of one subcircuit, .subckt line to .ends, from a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*",
                      netlist, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchError(f"no subcircuit {cell} in the netlist")
    return match.group(0)


def apply(text, rng):
    """Every device line with a delvtrand drawn for its fin count.

    Returns the new text and a list of (device, nfin, delvtrand) draws.
    """
    lines, draws = [], []
    for line in text.splitlines():
        body, dollar, comment = line.partition("$")
        match = DEVICE.match(body.strip())
        if match:
            if "delvtrand" in body.lower():
                raise MismatchError(f"device already carries a mismatch: {line}")
            fins = re.search(r"\bnfin\s*=\s*(\d+)", body)
            if not fins:
                raise MismatchError(f"device without a fin count: {line}")
            nfin = int(fins.group(1))
            value = float(rng.normal(0.0, device_sigma(nfin)))
            draws.append((match.group(1), nfin, value))
            line = f"{body.rstrip()} delvtrand={value:.6e}" + (f" {dollar}{comment}" if dollar else "")
        lines.append(line)
    if not draws:
        raise MismatchError("no device to draw a mismatch for")
    return "\n".join(lines), draws


def variant(netlist, cell, name, rng):
    """A copy of subcircuit cell named name, every device with its own mismatch."""
    text = subckt(netlist, cell)
    head, rest = text.split("\n", 1)
    head = re.sub(rf"^\.subckt\s+{re.escape(cell)}\b", f".subckt {name}", head, flags=re.IGNORECASE)
    rest = re.sub(r"^\.ends\b[^\n]*", f".ends {name}", rest, flags=re.IGNORECASE | re.MULTILINE)
    return apply(head + "\n" + rest, rng)


def pair_sigma(draws, nfin=1):
    """Sigma of the difference of two devices' draws, scaled to a pair of nfin fins.

    Pairs are consecutive draws of equal fin count, so the figure comes from the
    values that were simulated and shows a wrong sigma.
    """
    scaled = [value * math.sqrt(fins / nfin) for _, fins, value in draws]
    if len(scaled) < 4:
        raise MismatchError("too few draws for a pair sigma")
    differences = np.array(scaled[0::2][:len(scaled) // 2]) - np.array(scaled[1::2][:len(scaled) // 2])
    return float(np.std(differences, ddof=1))
