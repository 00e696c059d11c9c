import shutil
import subprocess
import tempfile
from pathlib import Path


def run_testbench(testbench, sources, memory, lines, count, label="word", plusarg="words"):
    """Integers that a testbench prints after each of `count` clocks, one tuple a clock.

    The testbench loads `memory` (the given text) with $readmemh, takes the count from
    +plusarg, prints 'label index field ...' each clock and 'done' at its end. Icarus
    compiles it with the sources. A missing simulator, a row short or missing, or no
    'done' raises.
    """
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("Icarus is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / "tb.sv").write_text(testbench)
        (work / memory).write_text(lines)
        subprocess.run(["iverilog", "-g2012", "-o", "tb.vvp", "tb.sv"] + [str(path) for path in sources],
                       cwd=work, check=True, capture_output=True, text=True)
        result = subprocess.run(["vvp", "-n", "tb.vvp", f"+{plusarg}={count}"],
                                cwd=work, check=True, capture_output=True, text=True)
    rows = [tuple(int(field) for field in line.split()[2:]) for line in result.stdout.splitlines()
            if line.split()[:1] == [label]]
    if len(rows) != count or "done" not in result.stdout.split():
        raise RuntimeError(f"testbench printed {len(rows)} rows for {count} clocks")
    return rows
