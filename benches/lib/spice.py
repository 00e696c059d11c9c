"""Corner headers and batch ngspice runs for the project's benches."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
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


def run(deck, workdir, name="deck", timeout_steps=None):
    """Run one deck in batch mode in its own folder and return the log text.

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
    environment = dict(os.environ, ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", deck_path.name], env=environment,
                            cwd=workdir, capture_output=True, text=True)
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
