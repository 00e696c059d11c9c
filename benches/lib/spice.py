"""Corner headers and batch ngspice runs for the project's benches."""

import argparse
import contextlib
import fcntl
import hashlib
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "rx.limits.toml"
CIRCUITS = ROOT / "circuits"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Leaves in the order the netlist includes them; parents come from the benches
LEAVES = ["rx_route", "rx_term", "rx_buffer", "rx_pi", "rx_clkbuf",
          "rx_sampler", "rx_dff", "rx_clkpin", "rx_div2"]
PARENTS = ["rx_demux", "rx_lane"]


NGSPICE_STATS = {"stack"}

# Crossed corners, run outside CI: the ranges of process, supply, temperature and
# passives allow these too, though the locked corners don't name them.
CROSSINGS = {
    "x_ss_cold_fast_rc": {"process": "ss", "vdd": 0.665, "temp": -40,
                          "params": {"res_spread": 0.85, "cap_spread": 0.90}},
    "x_ss_hot_fast_rc": {"process": "ss", "vdd": 0.665, "temp": 125,
                         "params": {"res_spread": 0.85, "cap_spread": 0.90}},
    "x_ff_hot_low": {"process": "ff", "vdd": 0.665, "temp": 125,
                     "params": {"res_spread": 0.85, "cap_spread": 0.90}},
    "x_ff_hot_low_slow_rc": {"process": "ff", "vdd": 0.665, "temp": 125,
                             "params": {"res_spread": 1.15, "cap_spread": 1.10}},
    "x_ff_cold_slow_rc": {"process": "ff", "vdd": 0.735, "temp": -40,
                          "params": {"res_spread": 1.15, "cap_spread": 1.10}},
}


class SimulationError(RuntimeError):
    pass


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    named = {corner["name"]: corner for corner in table["corner"]}
    for name, corner in CROSSINGS.items():
        named.setdefault(name, dict(corner, name=name))
    return named


def corner_header(name):
    """The lines that signoff's own header would give for this corner."""
    corner = corners()[name]
    lines = [f"* {name}",
             f".include {PDK_ROOT}/asap7/models/ngspice/{MODEL_FILES[corner['process']]}",
             ".option seed=1",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


def header_text(corner=None):
    """Header from signoff when it runs the bench, else built for the corner."""
    path = os.environ.get("SIGNOFF_HEADER")
    if path and corner is None:
        return Path(path).read_text().rstrip("\n") + "\n"
    return corner_header(corner or "tt")


def netlist_text(cells=None):
    """Leaf subcircuits, from signoff's netlist when it runs the bench."""
    path = os.environ.get("SIGNOFF_NETLIST")
    if path:
        # signoff's netlist ends without a newline, and the next deck line must not join it
        return Path(path).read_text().rstrip("\n") + "\n"
    names = cells or [leaf for leaf in LEAVES if (CIRCUITS / f"{leaf}.sp").exists()]
    return "".join(f'.include "{CIRCUITS / leaf}.sp"\n' for leaf in names)


def parent_text(names=PARENTS):
    return "".join(f'.include "{CIRCUITS / name}.sp"\n' for name in names)


# WIRE-LOAD SCALES

# Every deck of a run takes the scales set here, so that a bench's block decks, its model
# and the loop that picks its codes all see the same routes
WIRE_SCALES = {"wire_scale": 1.0, "wire_scale_pi": 1.0, "wire_scale_clk": 1.0}


def scale_value(text):
    """A wire scale from the command line: a finite number above zero."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise argparse.ArgumentTypeError(f"a wire scale must be a number, not {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"a wire scale must be finite and above zero, not {text!r}")
    return value


def add_wire_options(parser):
    parser.add_argument("--wire-scale", type=scale_value, default=1.0,
                        help="scale on every route section's R and C")
    parser.add_argument("--wire-scale-pi", type=scale_value, default=1.0,
                        help="further scale on the interpolator nets (rx_pi to rx_clkbuf)")
    parser.add_argument("--wire-scale-clk", type=scale_value, default=1.0,
                        help="further scale on the sampler clock nets (rx_clkbuf to the sampler "
                             "and on to the dividers)")


def set_wire_scales(args):
    """Keep the scales of parsed options for every later deck and print them as figures."""
    chosen = {name: scale_value(getattr(args, name)) for name in WIRE_SCALES}
    WIRE_SCALES.update(chosen)
    for name, value in chosen.items():
        print(f"{name} = {value:g}", flush=True)
    return chosen


def wire_params(wire_scale=None, wire_scale_pi=None, wire_scale_clk=None):
    given = {"wire_scale": wire_scale, "wire_scale_pi": wire_scale_pi,
             "wire_scale_clk": wire_scale_clk}
    values = {name: WIRE_SCALES[name] if value is None else scale_value(value)
              for name, value in given.items()}
    return (f".param wire_scale={values['wire_scale']} wire_scale_pi={values['wire_scale_pi']} "
            f"wire_scale_clk={values['wire_scale_clk']}\n")


def children_cpu_s():
    """CPU seconds of every child process that has ended so far, ngspice and Icarus alike."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# Block and lane simulations run at a lower priority than the flow bench, which sets this
# to 0 for its own demux runs, because the routed flow is the longest chain of a whole check
# and waits on nothing else
NICENESS = 4

# Every bench of a check runs up to BENCH_JOBS ngspice processes, so eight benches side by
# side would put four times as many on the machine as it has cores. A run waits for one of
# these slots, which every bench of the check shares through lock files, so that the cores
# are taken in turn rather than time-sliced, and a bench that runs late in a check, when few
# others are left, still fills the cores. A run of the lane on transistors, the longest chain
# of its bench, takes no slot and keeps the normal priority.
SLOTS = ROOT / "build" / "spice_slots"
SLOT_COUNT = os.cpu_count() or 1
SLOT_POLL_S = 0.5
USE_SLOTS = True
BENCH_JOBS = 4


@contextlib.contextmanager
def slot(count=None):
    """Hold one of the machine's ngspice slots while the block runs."""
    if not USE_SLOTS:
        yield None
        return
    count = count or SLOT_COUNT
    SLOTS.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(SLOTS / f"slot{index}", "w")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL_S)


# SHARED RESULTS
# A deck whose lines, included files and simulator are all the same gives the same results,
# so a bench takes them from a run that another bench of the same check has made (the lane's
# block simulations for the model bench, say). Comment lines and the title stay out of the
# key, because each bench titles its decks and netlists in its own way. A deck that includes
# a file that can't be read is run every time.
CACHE = ROOT / "build" / "spice_cache"
CACHE_OFF = "RX_SPICE_CACHE_OFF"
INCLUDE = re.compile(r'^\s*\.(include|inc|lib)\s+"?([^"\s]+)"?', re.IGNORECASE)
_SIMULATOR = []


def simulator_identity():
    """The simulator's version and the device model it loads, as bytes for the key."""
    if not _SIMULATOR:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        osdi = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
        model = hashlib.sha256(osdi.read_bytes()).hexdigest() if osdi.exists() else "none"
        _SIMULATOR.append(f"{result.stdout.strip()}\n{model}\n".encode())
    return _SIMULATOR[0]


def lines_key(lines, base, seen=()):
    """Content hash of deck or file lines, each include by the content of its file (a
    section name after a library's path is kept), or None if an included file can't be read."""
    digest = hashlib.sha256()
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            inner = file_key(Path(base) / match.group(2), seen)
            if inner is None:
                return None
            line = f".{match.group(1).lower()} {inner}{line[match.end():]}"
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()


def file_key(path, seen=()):
    """Content hash of a file with the files that it includes, or None if one can't be read."""
    path = Path(path)
    if path in seen or not path.is_file():
        return None
    return lines_key(path.read_text(errors="replace").splitlines(), path.parent, seen + (path,))


def deck_key(deck, workdir):
    """Key of a deck's results: its lines less the title and comments, every included file by
    its content, and the simulator. None when an included file can't be read."""
    lines = [line for line in deck.splitlines()[1:]
             if line.strip() and not line.lstrip().startswith("*")]
    body = lines_key(lines, workdir)
    if body is None:
        return None
    return hashlib.sha256(simulator_identity() + body.encode()).hexdigest()


def outputs_of(workdir, before, own):
    """Files that a run wrote or changed in its folder, less its own deck, log and init."""
    found = {}
    for path in Path(workdir).rglob("*"):
        if not path.is_file() or path.name in own:
            continue
        relative = path.relative_to(workdir)
        stamp = path.stat().st_mtime_ns
        if before.get(relative) != stamp:
            found[relative] = path
    return found


def stamps(workdir):
    return {path.relative_to(workdir): path.stat().st_mtime_ns
            for path in Path(workdir).rglob("*") if path.is_file()}


def store(key, log, outputs):
    """Keep a finished run's log and outputs under its key; a run stored first is kept."""
    if key is None:
        return
    CACHE.mkdir(parents=True, exist_ok=True)
    folder = CACHE / f"partial-{os.getpid()}-{threading.get_ident()}-{key[:16]}"
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "files").mkdir(parents=True)
    for relative, path in outputs.items():
        target = folder / "files" / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(path, target)
    (folder / "log").write_text(log)
    try:
        folder.rename(CACHE / key)
    except OSError:
        shutil.rmtree(folder, ignore_errors=True)


def stored(key, workdir):
    """The log of a stored run with its outputs copied into workdir, or None."""
    if key is None or os.environ.get(CACHE_OFF):
        return None
    folder = CACHE / key
    if not (folder / "log").is_file():
        return None
    for path in (folder / "files").rglob("*"):
        if path.is_file():
            target = Path(workdir) / path.relative_to(folder / "files")
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(path, target)
    return (folder / "log").read_text()


def run(deck, workdir, name="deck", timeout_steps=None, chain=False):
    """Run one deck in batch mode in its own folder and return the log text.

    A run that is the longest chain of its bench (chain) takes no slot and is not niced.

    Raises SimulationError on any ngspice error or an analysis that did not finish,
    because an aborted ASAP7 run can still exit with code 0. A singular-matrix warning
    on the way to the operating point is not a failure where gmin stepping recovers;
    an operating point that is never found aborts the analysis, which is caught.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        f"set num_threads=1\nosdi {PDK_ROOT}/asap7/models/osdi/bsimcmg.osdi\n")
    deck_path = workdir / f"{name}.sp"
    log_path = workdir / f"{name}.log"
    deck_path.write_text(deck)
    key = None if os.environ.get(CACHE_OFF) else deck_key(deck, workdir)
    log = stored(key, workdir)
    if log is not None:
        log_path.write_text(log)
        return log
    before = stamps(workdir)
    environment = dict(os.environ, ROOT=str(ROOT))
    command = ["ngspice", "-b", deck_path.name]
    if NICENESS and not chain:
        command = ["nice", "-n", str(NICENESS)] + command
    with (contextlib.nullcontext() if chain else slot()):
        result = subprocess.run(command, env=environment, cwd=workdir, capture_output=True,
                                text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    problems = [line for line in log.splitlines()
                if re.search(r"^\s*(error|Error|ERROR)\b|Timestep too small|"
                             r"simulation\(s\) aborted|doAnalyses: TRAN|"
                             r"no such vector|"
                             r"measure .* failed|could not find", line)]
    if result.returncode != 0 or problems:
        raise SimulationError(f"{deck_path}: ngspice failed (code {result.returncode}): "
                              + "; ".join(problems[:5]))
    store(key, log, outputs_of(workdir, before, {deck_path.name, log_path.name, ".spiceinit"}))
    return log


def measures(log):
    """Values of '.meas' and 'print' lines of the form 'name = number'."""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", line)
        if match and match.group(1).lower() not in NGSPICE_STATS:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def main(argv):
    """Run DECK at a corner: python3 -m benches.lib.spice DECK [CORNER] [RUN_FOLDER]."""
    deck_path = Path(argv[1])
    corner = argv[2] if len(argv) > 2 else "tt"
    workdir = Path(argv[3]) if len(argv) > 3 else ROOT / "build" / "runs" / f"{deck_path.stem}_{corner}"
    deck = deck_path.read_text()
    title, _, body = deck.partition("\n")
    full = (title + "\n" + corner_header(corner) + wire_params()
            + netlist_text() + parent_text([p for p in PARENTS if (CIRCUITS / f"{p}.sp").exists()])
            + body)
    log = run(full, workdir, deck_path.stem)
    for key, value in measures(log).items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
