"""CPU time of the ngspice process that runs a deck, for the deck's .control section to print."""

import os
import sys
from pathlib import Path

LEVELS = 4


def parse_stat(text):
    """Command name, parent pid and CPU seconds (user and system) from a /proc stat line."""
    first, last = text.find("("), text.rfind(")")
    if first < 0 or last < first:
        raise ValueError("not a process status line")
    fields = text[last + 1:].split()
    if len(fields) < 13:
        raise ValueError("process status line cut short")
    ticks = int(fields[11]) + int(fields[12])
    return text[first + 1:last], int(fields[1]), ticks / os.sysconf("SC_CLK_TCK")


def ancestor_cpu_s(name="ngspice", pid=None, proc=Path("/proc")):
    """CPU seconds of the nearest process called name above this one (or above pid)."""
    pid = os.getppid() if pid is None else pid
    for _ in range(LEVELS):
        found, parent, seconds = parse_stat((proc / str(pid) / "stat").read_text())
        if found == name:
            return seconds
        if parent <= 1:
            break
        pid = parent
    raise LookupError(f"no {name} process above pid {pid}")


# ngspice's own accounting (rusage) is not in "name = number" form and its control language
# has no CPU-time function, so a deck runs "shell python3 $ROOT/benches/lib/deck_cpu.py".
def main():
    try:
        seconds = ancestor_cpu_s()
    except (OSError, ValueError, LookupError) as error:
        print(f"deck_cpu: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
