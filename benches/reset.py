#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "reset_tb.sv"
RTL = ROOT / "rtl"

# Output ports of rx_logic and their widths
PORTS = {
    "pi_t": 16, "pi_sel_e": 1, "pi_sel_o": 1,
    "trim_d0": 8, "trim_e90": 8, "trim_d180": 8, "trim_e270": 8,
    "cal_en": 1, "word": 24, "clk_word": 1, "reg_rdata": 16, "status": 4,
}
SAMPLES = ("released", "running")
ADDRESSES = 64

LINE = re.compile(r"sample (\w+) (\w+)(?: ([0-9a-f]{2}))? ([01xzXZ]+)")


class ResetError(RuntimeError):
    pass


def expected_samples():
    keys = set()
    for label in SAMPLES:
        for port in PORTS:
            if port == "reg_rdata":
                keys |= {(label, port, address) for address in range(ADDRESSES)}
            else:
                keys.add((label, port, None))
    return keys


def count_unknown(text):
    """(unknown, checked) output bits from the testbench's log.

    A bit counts once, however many samples and register addresses showed it as x or z.
    Every sample must be present exactly once, and the log must end with 'done'.
    """
    seen = set()
    unknown = set()
    done = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if done:
            raise ResetError(f"line {number} after 'done': {line!r}")
        if line == "done":
            done = True
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise ResetError(f"unparsed line {number}: {line!r}")
        label, port, address, levels = match.groups()
        if label not in SAMPLES:
            raise ResetError(f"line {number}: unknown sample {label!r}")
        if port not in PORTS:
            raise ResetError(f"line {number}: unknown port {port!r}")
        if (address is None) != (port != "reg_rdata"):
            raise ResetError(f"line {number}: an address goes with reg_rdata and nothing else")
        if len(levels) != PORTS[port]:
            raise ResetError(f"line {number}: {port} has {len(levels)} bits, not {PORTS[port]}")
        key = (label, port, None if address is None else int(address, 16))
        if key in seen:
            raise ResetError(f"line {number}: {port} sampled twice at {label}")
        seen.add(key)
        for position, level in enumerate(reversed(levels)):
            if level in "xzXZ":
                unknown.add((port, position))
    missing = expected_samples() - seen
    if missing:
        raise ResetError(f"{len(missing)} samples missing, such as {sorted(missing, key=str)[0]}")
    if not done:
        raise ResetError("the log does not end with 'done'")
    return len(unknown), sum(PORTS.values())


def run(workdir):
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise ResetError(f"no RTL in {RTL}")
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset.vvp"
    steps = (
        ("compile", ["iverilog", "-g2012", "-o", str(image), str(TESTBENCH)] + [str(path) for path in sources]),
        ("simulation", ["vvp", "-n", str(image)]),
    )
    output = ""
    for name, command in steps:
        try:
            result = subprocess.run(command, capture_output=True, text=True, cwd=workdir)
        except FileNotFoundError as error:
            raise ResetError(f"{name}: {command[0]} is not on PATH") from error
        (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise ResetError(f"{name} failed with code {result.returncode}, see {workdir / (name + '.log')}")
        output = result.stdout
    return count_unknown(output)


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    try:
        unknown, checked = run(workdir)
    except ResetError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1
    print(f"unknown_bits = {unknown}")
    print(f"checked_bits = {checked}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
