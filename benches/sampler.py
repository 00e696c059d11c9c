#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import os
import re
import sys
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import mismatch, spice  # noqa: E402

ROOT = spice.ROOT
NAMES = ["d0", "e90", "d180", "e270"]
COLD, HOT = -40, 125
PERIOD = 125e-12
PHASE = PERIOD / 4

# Bench sources
CLOCK_EDGE = 20e-12            # 20-80%
CLOCK_OHMS = 500               # output stage of rx_pi
CLOCK_DELAY = 20e-12           # first E270 edge at the source
CONTROL_OHMS = 1000
DRIVER_OHMS = 50
TIME_STEP = 1e-12
MAX_STEP = 2e-12

# Every device of the buffer and the four samplers gets a threshold shift drawn from a
# normal law of 15 mV/sqrt(2)/sqrt(nfin) sigma (15 mV for a one-fin pair).
DEVICE_SIGMA_MV_ONE_FIN = mismatch.PAIR_SIGMA_ONE_FIN / math.sqrt(2) * 1e3

# SEARCHES
# Every window and step count is fixed. Levels and offsets are referred to the sampler input
# (the buffer output, where the eye is measured) in mV, as the differential there less its
# value at zero drive, so the buffer's own offset is part of every sampler's offset.
SEARCH_BITS = 6
RAW_WINDOW_MV = 32.0
RAW_STEPS = 4
# The two codes either side of the search's crossing are bisected in a window wider than
# twice the largest trim step: at tt one seed's search ended a code early (a decision at the
# threshold's edge), and the code after it lay 2.3 mV or more off, beyond a 3 mV window.
TRIM_WINDOW_MV = 6.0
TRIM_STEPS = 4
OTHER_WINDOW_MV = 20.0
OTHER_STEPS = 5
GAIN_PROBE_MV = 20.0           # drive used to measure the drive to sampler input gain

# The decision of a sampler is read this long after its clock edge at the source, before
# its next edge can move q.
READ_DELAY = 165e-12
# The drive moves to the next sampler's level this long after a sampler's clock edge at the
# source, once the edge has come through rx_clkbuf (about 45 ps at ss_hot) and the latch has
# taken the decision.
SWITCH_DELAY = 75e-12

CURVE_GROUP = 32
CURVE_WINDOW_MV = 48.0
CURVE_STEPS = 10

TRIAL = re.compile(r"^trial phase=(\w+) sampler=(\d+) code=([-+0-9.eE]+) "
                   r"level_mv=([-+0-9.eE]+) q=([-+0-9.eE]+)\s*$")
FIGURE = re.compile(r"^figure (\w+) sampler=(\d+) value=([-+0-9.eE]+)\s*$")


class MeasurementError(RuntimeError):
    pass


# CODES

def code_of(index):
    """Trim code of the index-th step of the trim, from most negative to most positive.

    Codes 0 to 31 carry sign 0 (threshold lowered by the magnitude) and codes 32 to 63
    sign 1, so the threshold rises with the index.
    """
    if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < 64:
        raise ValueError(f"trim index {index!r} is outside 0..63")
    return 31 - index if index < 32 else index


def index_of(code):
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < 64:
        raise ValueError(f"trim code {code!r} is outside 0..63")
    return 31 - code if code < 32 else code


# MEASUREMENTS

def threshold(levels, decisions, vdd):
    """Threshold from decisions at known levels, and the width of its bracket.

    A decision of 1 (q above mid-rail) means that the level lies above the threshold.
    A q near mid-rail, a level deciding 1 below one deciding 0, or levels that all
    decide one way raise MeasurementError.
    """
    levels = [float(level) for level in levels]
    if not levels or len(levels) != len(decisions):
        raise MeasurementError("no decisions, or levels and decisions of unequal length")
    ones, zeros = [], []
    for level, q in zip(levels, decisions):
        q = float(q)
        if not math.isfinite(q) or abs(q - vdd / 2) < 0.3 * vdd:
            raise MeasurementError(f"undecided sampler output {q:.3f} V at {level:.3f} mV")
        (ones if q > vdd / 2 else zeros).append(level)
    if not ones:
        raise MeasurementError(f"threshold above every level tried ({max(levels):.2f} mV)")
    if not zeros:
        raise MeasurementError(f"threshold below every level tried ({min(levels):.2f} mV)")
    low, high = max(zeros), min(ones)
    if high < low:
        raise MeasurementError(f"decisions not monotonic: 1 at {high:.3f} mV, 0 at {low:.3f} mV")
    return (low + high) / 2, high - low


def search_result(tried, decisions, vdd, bits=SEARCH_BITS):
    """Index that a successive approximation over the trim index ends on.

    Each trial must add the next bit to the index kept so far. A decision of 1 (the
    sampler input above the threshold at that index) keeps the bit.
    """
    if len(tried) != bits or len(decisions) != bits:
        raise MeasurementError(f"{len(tried)} search trials for {bits} bits")
    index = 0
    for bit, (trial, q) in enumerate(zip(tried, decisions)):
        expected = index + (1 << (bits - 1 - bit))
        if int(round(trial)) != expected:
            raise MeasurementError(f"search tried {trial} where {expected} was due")
        q = float(q)
        if not math.isfinite(q) or abs(q - vdd / 2) < 0.3 * vdd:
            raise MeasurementError(f"undecided sampler output {q:.3f} V in the search")
        if q > vdd / 2:
            index = expected
    return index


def worst(values):
    """Largest magnitude of a dict of values, with its key."""
    if not values:
        raise MeasurementError("no values to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"value of {key} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, abs(values[key])


def parse_trials(log):
    trials, figures = [], {}
    for line in log.splitlines():
        text = line.strip()
        if text.startswith("trial"):
            match = TRIAL.match(text)
            if not match:
                raise MeasurementError(f"unparsed trial line: {text}")
            trials.append({"phase": match.group(1), "sampler": int(match.group(2)),
                           "code": float(match.group(3)), "level": float(match.group(4)),
                           "q": float(match.group(5))})
        elif text.startswith("figure"):
            match = FIGURE.match(text)
            if not match:
                raise MeasurementError(f"unparsed figure line: {text}")
            figures[(match.group(1), int(match.group(2)))] = float(match.group(3))
    return trials, figures


# DECK TEXT

def expand(netlist):
    """Netlist text with every .include of a circuit file replaced by the file."""
    lines = []
    for line in netlist.splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if match:
            path = Path(match.group(1))
            if not path.exists():
                raise FileNotFoundError(f"included file {path} is missing")
            lines.append(path.read_text().rstrip("\n"))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def corner_values(header):
    vdd = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\s*\.temp\s+([-+0-9.eE]+)", header, re.MULTILINE | re.IGNORECASE)
    if not vdd or not temp:
        raise MeasurementError("corner header without .param vdd or .temp")
    return float(vdd.group(1)), float(temp.group(1))


def route(name, start, end, sections, scale):
    nodes = [start] + [f"{name}_{k}" for k in range(1, sections)] + [end]
    return [f"X{name}{k + 1} {nodes[k]} {nodes[k + 1]} rx_route scale={{{scale}}}"
            for k in range(sections)]


def clock_lines(name, delay):
    """A bench phase through the interpolator's output impedance, rx_clkbuf and the
    sampler clock route, loaded by the demux clock pins as in the lane."""
    rise = CLOCK_EDGE / 0.6
    width = PERIOD / 2 - rise
    lines = [f"Vck_{name} ck_src_{name} 0 PULSE(0 {{vdd}} {delay:.4e} {rise:.4e} {rise:.4e} "
             f"{width:.4e} {PERIOD:.4e})",
             f"Rck_{name} ck_src_{name} pi_{name} {CLOCK_OHMS}"]
    lines += route(f"pi_route_{name}", f"pi_{name}", f"clkbuf_in_{name}", 2,
                   "0.75*wire_scale*wire_scale_pi")
    lines.append(f"Xclkbuf_{name} clkbuf_in_{name} clkbuf_out_{name} vdd 0 rx_clkbuf")
    lines += route(f"clk_route_{name}", f"clkbuf_out_{name}", f"ck_{name}", 3,
                   "wire_scale*wire_scale_clk*25/30")
    # Nine flop clock pins of rx_demux, then the 30 um divider route and its pin
    lines += [f"Npins_n_{name} pins_{name} ck_{name} 0 0 nmos_lvt l=21n nfin=18",
              f"Npins_p_{name} pins_{name} ck_{name} vdd vdd pmos_lvt l=21n nfin=18",
              f"Cpins_{name} pins_{name} 0 {{0.15f*cap_spread}}"]
    lines += route(f"div_route_{name}", f"ck_{name}", f"div_{name}", 3, "wire_scale*wire_scale_clk")
    lines += [f"Ndiv_n_{name} div_pin_{name} div_{name} 0 0 nmos_lvt l=21n nfin=2",
              f"Ndiv_p_{name} div_pin_{name} div_{name} vdd vdd pmos_lvt l=21n nfin=2",
              f"Cdiv_pin_{name} div_pin_{name} 0 {{0.15f*cap_spread}}"]
    return lines


def sampler_lines(name, cell, in_p, in_n, code):
    lines = []
    for bit in range(6):
        level = (code >> bit) & 1
        lines.append(f"Vtrim_{name}_{bit} trim_src_{name}_{bit} 0 {{{level}*vdd}}")
        lines.append(f"Rtrim_{name}_{bit} trim_src_{name}_{bit} trim_{name}_{bit} {CONTROL_OHMS}")
    trims = " ".join(f"trim_{name}_{bit}" for bit in range(5, -1, -1))
    lines.append(f"Xsampler_{name} {in_p} {in_n} ck_{name} {trims} q_{name} vdd 0 {cell}")
    # Data pin of the retiming flop
    lines += [f"Nflop_n_{name} flop_{name} q_{name} 0 0 nmos_lvt l=21n nfin=2",
              f"Nflop_p_{name} flop_{name} q_{name} vdd vdd pmos_lvt l=21n nfin=2",
              f"Cflop_{name} flop_{name} 0 {{0.15f*cap_spread}}"]
    return lines


def front_lines(buffer_cell):
    """Driver, pads, termination, buffer with its gates shorted, routes to the samplers."""
    # Each side is held at the centre tap of rx_term (its divider puts vcm at 9.8/11.8 of vdd),
    # because a source floating between the two 50 ohm legs left the operating point without
    # a solution at -40 C.
    lines = ["* BENCH DRIVER",
             "Vdrive_p drive_p 0 PWL(0 {vdd*9.8/11.8} 1n {vdd*9.8/11.8})",
             "Vdrive_n drive_n 0 PWL(0 {vdd*9.8/11.8} 1n {vdd*9.8/11.8})",
             f"Rdrive_p drive_p pad_p {{{DRIVER_OHMS}*res_spread}}",
             f"Rdrive_n drive_n pad_n {{{DRIVER_OHMS}*res_spread}}",
             "* PADS TO BUFFER",
             "Xterm pad_p pad_n vcm vdd 0 rx_term"]
    lines += route("gate_route_p", "pad_p", "gate_p", 2, "wire_scale")
    lines += route("gate_route_n", "pad_n", "gate_n", 2, "wire_scale")
    lines += ["Vcal cal_src 0 {vdd}",
              f"Rcal cal_src cal_en {CONTROL_OHMS}",
              f"Xbuffer gate_p gate_n buf_p buf_n cal_en vdd 0 {buffer_cell}"]
    lines += route("samp_route_p", "buf_p", "samp_p", 3, "wire_scale")
    lines += route("samp_route_n", "buf_n", "samp_n", 3, "wire_scale")
    return lines


def edge_time(sampler, cycle):
    """Clock edge at the source. E270 fires first, so that a run can start with it."""
    return CLOCK_DELAY + (sampler + 1) % 4 * PHASE + cycle * PERIOD


# Order of the samplers inside one bisection run, one edge a sampler about 94 ps apart, so
# that the input settles between them.
ORDER = [(3, 0), (2, 0), (1, 1), (0, 2)]
WAVE_POINTS = 4 * len(ORDER)


def schedule():
    """Decision edge of each sampler in a bisection run, and the drive's switch times."""
    edges = {sampler: edge_time(sampler, cycle) for sampler, cycle in ORDER}
    switches = [edges[sampler] + SWITCH_DELAY for sampler, _ in ORDER[:-1]]
    stop = edges[ORDER[-1][0]] + READ_DELAY + 5e-12
    return edges, switches, stop


# CONTROL SCRIPT

def alter_code(name, variable, vdd):
    """Lines that set the trim bits of one sampler from a control variable holding a code."""
    lines = []
    for bit in range(6):
        lines += [f"let bit_level = (floor({variable} / {2 ** bit}) - 2 * floor({variable} / {2 ** (bit + 1)})) * {vdd}",
                  f"alter vtrim_{name}_{bit} dc = bit_level"]
    return lines


def code_from_index(target, source):
    return [f"if {source} < 32", f"let {target} = 31 - {source}", "else",
            f"let {target} = {source}", "end"]


def drive_lines(vdd, level):
    """Both driver sides at the centre tap plus and minus half of a differential level."""
    common = vdd * 9.8 / 11.8
    return [f"alter @vdrive_p[pwl] = [ 0 {common + level / 2:.6f} 1n {common + level / 2:.6f} ]",
            f"alter @vdrive_n[pwl] = [ 0 {common - level / 2:.6f} 1n {common - level / 2:.6f} ]"]


def gain_lines(vdd):
    """Drive to sampler input gain, and the sampler input at zero drive, from two operating points."""
    probe = GAIN_PROBE_MV * 1e-3
    return (drive_lines(vdd, 0) + ["op", "let idle = v(samp_p) - v(samp_n)"]
            + drive_lines(vdd, probe)
            + ["op", f"let gain = (v(samp_p) - v(samp_n) - idle) / {probe}", "destroy all"])


def bisection_lines(phase, steps, window_mv, vdd, code_variables):
    """Fixed-step bisection of every sampler's threshold, all four in one run a step."""
    edges, switches, stop = schedule()
    lines = [f"* {phase.upper()}"]
    for index in range(4):
        lines += [f"let low{index} = {-window_mv}", f"let high{index} = {window_mv}"]
    lines += ["let step = 0", f"while step < {steps}"]
    order = [sampler for sampler, _ in ORDER]
    for index in range(4):
        lines.append(f"let middle{index} = (low{index} + high{index}) / 2")
        lines.append(f"let drive{index} = middle{index} / 1000 / gain")
    # Drive levels in sampler order
    times = [0.0]
    values = [order[0]]
    for position, switch in enumerate(switches):
        times += [switch, switch + 10e-12]
        values += [order[position], order[position + 1]]
    times.append(stop + 50e-12)
    values.append(order[-1])
    common = vdd * 9.8 / 11.8
    for point, (time, sampler) in enumerate(zip(times, values)):
        lines.append(f"let wave[{2 * point}] = {time:.4e}")
        lines.append(f"let wave[{2 * point + 1}] = {common:.6f} + drive{sampler} / 2")
        lines.append(f"let wave_n[{2 * point}] = {time:.4e}")
        lines.append(f"let wave_n[{2 * point + 1}] = {common:.6f} - drive{sampler} / 2")
    lines += ["alter @vdrive_p[pwl] = wave", "alter @vdrive_n[pwl] = wave_n"]
    for index, name in enumerate(NAMES):
        lines += alter_code(name, code_variables[index], vdd)
    lines.append(f"tran {TIME_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}")
    for index, name in enumerate(NAMES):
        at = edges[index] + READ_DELAY
        lines += [f"meas tran q{index} find v(q_{name}) at={at:.4e}",
                  f"let code_now = {code_variables[index]}",
                  f"echo trial phase={phase} sampler={index} code=$&code_now level_mv=$&middle{index} q=$&q{index}",
                  f"if q{index} > {vdd / 2}",
                  f"let high{index} = middle{index}",
                  "else",
                  f"let low{index} = middle{index}",
                  "end"]
    lines += ["destroy all", "let step = step + 1", "end"]
    for index in range(4):
        lines.append(f"let result{index} = (low{index} + high{index}) / 2")
    return lines


def declared(lines):
    """Control lines with every variable made before the first analysis.

    A vector made by let while an analysis plot is current goes with that plot when
    it is destroyed, so each one is made first in the constant plot.
    """
    names = []
    for line in lines:
        match = re.match(r"^let (\w+)(\[\d+\])? = ", line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    made = [f"let {name} = vector({WAVE_POINTS})" if name in ("wave", "wave_n") else f"let {name} = 0"
            for name in names]
    start = lines.index("set noaskquit") + 1
    return lines[:start] + made + lines[start:]


def seed_control(vdd, temps):
    """Search at the trim temperature, then the residual there and at the other extreme."""
    trim_temp, other_temp = temps
    lines = [".control", "set noaskquit", f"option temp={trim_temp}"]
    lines += gain_lines(vdd)
    lines += ["echo figure gain_trim sampler=0 value=$&gain",
              "echo figure idle_trim_mv sampler=0 value=$&idle"]

    # raw offset at mid-scale
    for index in range(4):
        lines.append(f"let mid{index} = 32")
    lines += bisection_lines("raw", RAW_STEPS, RAW_WINDOW_MV, vdd, [f"mid{k}" for k in range(4)])

    # successive approximation over the trim index with the drive at zero
    _, _, stop = schedule()
    first_reads = [edge_time(k, 0) + READ_DELAY for k in range(4)]
    search_stop = max(first_reads) + 5e-12
    lines += ["* SEARCH"] + drive_lines(vdd, 0)
    for index in range(4):
        lines.append(f"let kept{index} = 0")
    for bit in range(SEARCH_BITS - 1, -1, -1):
        for index, name in enumerate(NAMES):
            lines.append(f"let tried{index} = kept{index} + {2 ** bit}")
            lines += code_from_index(f"code{index}", f"tried{index}")
            lines += alter_code(name, f"code{index}", vdd)
        lines.append(f"tran {TIME_STEP:.1e} {search_stop:.4e} 0 {MAX_STEP:.1e}")
        for index, name in enumerate(NAMES):
            lines += [f"meas tran q{index} find v(q_{name}) at={first_reads[index]:.4e}",
                      f"echo trial phase=search sampler={index} code=$&code{index} level_mv=0 q=$&q{index}",
                      f"if q{index} > {vdd / 2}", f"let kept{index} = tried{index}", "end"]
        lines.append("destroy all")

    # the two codes around the zero crossing, each measured at the trim temperature
    for index in range(4):
        lines.append(f"let next{index} = kept{index} + 1")
        lines.append(f"if next{index} > 63")
        lines.append(f"let next{index} = 63")
        lines.append("end")
        lines += code_from_index(f"below{index}", f"kept{index}")
        lines += code_from_index(f"above{index}", f"next{index}")
    lines += bisection_lines("below", TRIM_STEPS, TRIM_WINDOW_MV, vdd, [f"below{k}" for k in range(4)])
    for index in range(4):
        lines.append(f"let residual_below{index} = result{index}")
    lines += bisection_lines("above", TRIM_STEPS, TRIM_WINDOW_MV, vdd, [f"above{k}" for k in range(4)])
    for index in range(4):
        lines += [f"let residual_above{index} = result{index}",
                  f"let chosen{index} = below{index}",
                  f"if abs(residual_above{index}) < abs(residual_below{index})",
                  f"let chosen{index} = above{index}",
                  "end",
                  f"echo figure chosen sampler={index} value=$&chosen{index}"]

    # the other temperature extreme, same codes
    lines.append(f"option temp={other_temp}")
    lines += gain_lines(vdd)
    lines += ["echo figure gain_other sampler=0 value=$&gain",
              "echo figure idle_other_mv sampler=0 value=$&idle"]
    lines += bisection_lines("other", OTHER_STEPS, OTHER_WINDOW_MV, vdd, [f"chosen{k}" for k in range(4)])
    lines += ["rusage totcputime", ".endc", ".end"]
    return declared(lines)


def seed_deck(header, netlist, seed, temps):
    """Deck of one seed: rx_buffer and four samplers, each with its own mismatch draw."""
    vdd, _ = corner_values(header)
    rng = np.random.default_rng(mismatch.seed_number(seed))
    buffer_text, draws = mismatch.variant(netlist, "rx_buffer", f"rx_buffer_{seed}", rng)
    cells = [buffer_text]
    for name in NAMES:
        text, sampler_draws = mismatch.variant(netlist, "rx_sampler", f"rx_sampler_{seed}_{name}", rng)
        cells.append(text)
        draws += sampler_draws
    lines = [f"* rx sampler offset trim, mismatch seed {seed}", header.rstrip(),
             spice.wire_params().rstrip(), netlist.rstrip()] + cells
    # rshunt gives the StrongARM and latch nodes a DC path at -40 C. With KLU the
    # transient's operating point failed at ff and 125 C (seed basalt, node buf_p); the
    # default sparse solver finds it, and ran that seed in 131 s against 167 s.
    lines.append(".option rshunt=1e9 method=gear")
    lines += ["* SUPPLY", "Vdd vdd 0 {vdd}"]
    lines += front_lines(f"rx_buffer_{seed}")
    lines.append("* SAMPLER CLOCKS")
    for index, name in enumerate(NAMES):
        lines += clock_lines(name, edge_time(index, 0))
    lines.append("* SAMPLERS")
    for name in NAMES:
        lines += sampler_lines(name, f"rx_sampler_{seed}_{name}", "samp_p", "samp_n", 32)
    lines += seed_control(vdd, temps)
    return "\n".join(lines) + "\n", draws


# SEED RESULTS

def seed_result(log, vdd):
    """Raw offset, chosen code and residuals of the four samplers of one seed, from its log."""
    trials, figures = parse_trials(log)
    result = {"raw": {}, "code": {}, "trim": {}, "other": {}}
    for index, name in enumerate(NAMES):
        mine = [trial for trial in trials if trial["sampler"] == index]

        def phase(label):
            rows = [trial for trial in mine if trial["phase"] == label]
            if not rows:
                raise MeasurementError(f"sampler {name}: no {label} trials in the log")
            return rows

        raw = phase("raw")
        result["raw"][name] = threshold([r["level"] for r in raw], [r["q"] for r in raw], vdd)[0]
        search = phase("search")
        kept = search_result([index_of(int(r["code"])) for r in search], [r["q"] for r in search], vdd)
        below = phase("below")
        above = phase("above")
        residual_below = threshold([r["level"] for r in below], [r["q"] for r in below], vdd)[0]
        residual_above = threshold([r["level"] for r in above], [r["q"] for r in above], vdd)[0]
        if int(below[0]["code"]) != code_of(kept) or int(above[0]["code"]) != code_of(min(kept + 1, 63)):
            raise MeasurementError(f"sampler {name}: codes measured do not follow the search")
        if abs(residual_above) < abs(residual_below):
            code, residual = code_of(min(kept + 1, 63)), residual_above
        else:
            code, residual = code_of(kept), residual_below
        if ("chosen", index) not in figures or int(figures[("chosen", index)]) != code:
            raise MeasurementError(f"sampler {name}: the deck chose another code than its trials give")
        other = phase("other")
        if any(int(r["code"]) != code for r in other):
            raise MeasurementError(f"sampler {name}: other temperature measured at another code")
        result["code"][name] = code
        result["trim"][name] = residual
        result["other"][name] = threshold([r["level"] for r in other], [r["q"] for r in other], vdd)[0]
    return result


def run_seed(header, netlist, seed, temps, workdir):
    deck, draws = seed_deck(header, netlist, seed, temps)
    log = spice.run(deck, Path(workdir) / seed, "seed")
    vdd, _ = corner_values(header)
    return seed_result(log, vdd), draws


def trim_temperatures(position, corner_temp):
    """Trim temperature and the other extreme for the seed at a position.

    At a hot or a cold corner every seed is trimmed at that corner's temperature, so the
    hot and the cold corner of one process and supply trim the same draws at opposite
    extremes; at a corner in between, the seeds alternate, even positions cold.
    """
    if corner_temp >= HOT:
        return (HOT, COLD)
    if corner_temp <= COLD:
        return (COLD, HOT)
    return (COLD, HOT) if position % 2 == 0 else (HOT, COLD)


def offsets(header, netlist, workdir, seeds=mismatch.SEEDS, jobs=2):
    netlist = expand(netlist)
    _, corner_temp = corner_values(header)
    results, draws = {}, []
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    futures = {pool.submit(run_seed, header, netlist, seed, trim_temperatures(position, corner_temp), workdir): seed
               for position, seed in enumerate(seeds)}
    finished = {}
    try:
        for future in concurrent.futures.as_completed(futures):
            finished[futures[future]] = future.result()
    except BaseException:
        # Seeds not started yet are dropped, so a failure ends the bench early
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    for seed in seeds:
        results[seed], seed_draws = finished[seed]
        draws += seed_draws
    return results, draws


# TRIM CURVE WITHOUT MISMATCH

def curve_deck(header, netlist, codes):
    """One sampler a code, each from its own DC input at the buffer's output common mode."""
    vdd, _ = corner_values(header)
    lines = ["* rx sampler trim curve, no mismatch", header.rstrip(), spice.wire_params().rstrip(),
             netlist.rstrip(), ".option rshunt=1e9 method=gear", "* SUPPLY", "Vdd vdd 0 {vdd}"]
    lines += front_lines("rx_buffer")
    lines += ["* BUFFER LOAD", "Cload_p samp_p 0 {3.7f*cap_spread}", "Cload_n samp_n 0 {3.7f*cap_spread}"]
    for index, code in enumerate(codes):
        name = f"c{index}"
        lines += [f"Vin_p_{name} src_p_{name} 0 0.5", f"Vin_n_{name} src_n_{name} 0 0.5",
                  f"Rin_p_{name} src_p_{name} drive_p_{name} {{360*res_spread}}",
                  f"Rin_n_{name} src_n_{name} drive_n_{name} {{360*res_spread}}"]
        lines += route(f"in_route_p_{name}", f"drive_p_{name}", f"in_p_{name}", 3, "wire_scale")
        lines += route(f"in_route_n_{name}", f"drive_n_{name}", f"in_n_{name}", 3, "wire_scale")
        lines += clock_lines(name, CLOCK_DELAY)
        lines += sampler_lines(name, "rx_sampler", f"in_p_{name}", f"in_n_{name}", code)
    # The second decision is read, so that it follows a decision at the same input and
    # an incomplete reset of the trim capacitors shows in the curve.
    read = CLOCK_DELAY + PERIOD + READ_DELAY
    count = len(codes)
    lines += [".control", "set noaskquit", "op",
              "let common = (v(buf_p) + v(buf_n)) / 2",
              "echo figure common_mv sampler=0 value=$&common",
              "destroy all"]
    for index in range(count):
        lines += [f"let low{index} = {-CURVE_WINDOW_MV}", f"let high{index} = {CURVE_WINDOW_MV}"]
    lines += ["let step = 0", f"while step < {CURVE_STEPS}"]
    for index in range(count):
        lines += [f"let middle{index} = (low{index} + high{index}) / 2",
                  f"let plus = common + middle{index} / 2000",
                  f"let minus = common - middle{index} / 2000",
                  f"alter vin_p_c{index} dc = plus", f"alter vin_n_c{index} dc = minus"]
    lines.append(f"tran {TIME_STEP:.1e} {read + 5e-12:.4e} 0 {MAX_STEP:.1e}")
    for index, code in enumerate(codes):
        lines += [f"meas tran q{index} find v(q_c{index}) at={read:.4e}",
                  f"echo trial phase=curve sampler={index} code={code} level_mv=$&middle{index} q=$&q{index}",
                  f"if q{index} > {vdd / 2}", f"let high{index} = middle{index}",
                  "else", f"let low{index} = middle{index}", "end"]
    lines += ["destroy all", "let step = step + 1", "end", ".endc", ".end"]
    control = declared(lines[lines.index(".control"):])
    return "\n".join(lines[:lines.index(".control")] + control) + "\n"


def curve_summary(offset_by_code):
    """Largest step and the smaller of the two ends of the trim, both in mV, in index order."""
    values = [offset_by_code[code_of(index)] for index in range(64)]
    steps = np.diff(values)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise MeasurementError(f"trim not monotonic between codes {code_of(first)} and {code_of(first + 1)}")
    return float(np.max(steps)), float(min(-values[0], values[-1]))


def curve_points(header, netlist, workdir, codes, jobs=1):
    """Threshold at the sampler input in mV for each code, no mismatch, in groups of
    CURVE_GROUP samplers a deck."""
    netlist = expand(netlist)
    vdd, _ = corner_values(header)
    groups = [codes[start:start + CURVE_GROUP] for start in range(0, len(codes), CURVE_GROUP)]
    workdir = Path(workdir)

    def one(position, group):
        log = spice.run(curve_deck(header, netlist, group), workdir / f"curve{position}", "curve")
        trials, _ = parse_trials(log)
        found = {}
        for index, code in enumerate(group):
            rows = [trial for trial in trials if trial["sampler"] == index]
            if len(rows) != CURVE_STEPS or any(int(row["code"]) != code for row in rows):
                raise MeasurementError(f"code {code}: {len(rows)} curve trials")
            found[code] = threshold([r["level"] for r in rows], [r["q"] for r in rows], vdd)[0]
        return found

    offset_by_code = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(2, jobs))) as pool:
        for found in pool.map(lambda item: one(*item), enumerate(groups)):
            offset_by_code.update(found)
    return offset_by_code


def trim_curve(header, netlist, workdir, jobs=1):
    """Threshold at the sampler input for every trim code, with no mismatch.

    Returns codes (0..63), offset_mv (one a code), step_max_mv (largest step between
    codes next to each other in threshold order, which fails if the trim is not
    monotonic) and range_mv (the smaller end of the trim from its mid-scale).
    """
    codes = list(range(64))
    offset_by_code = curve_points(header, netlist, workdir, codes, jobs)
    step_max, span = curve_summary(offset_by_code)
    return {"codes": codes, "offset_mv": [offset_by_code[code] for code in codes],
            "step_max_mv": step_max, "range_mv": span}


def trim_points(header, netlist, workdir, indices=(0, 9, 18, 27, 36, 45, 54, 63)):
    """Threshold at the sampler input at a few trim codes across the range, for the
    model, with the mean step between the ends; the sampler bench runs every code."""
    codes = [code_of(index) for index in indices]
    offset_by_code = curve_points(header, netlist, workdir, codes)
    values = [offset_by_code[code] for code in codes]
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("trim points not monotonic in threshold order")
    return {"codes": codes, "offset_mv": values,
            "mean_step_mv": (values[-1] - values[0]) / (indices[-1] - indices[0]),
            "range_mv": float(min(-values[0], values[-1]))}


# BENCH

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--curve", action="store_true", help="also print the trim curve without mismatch")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sampler" / args.corner))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    netlist = spice.netlist_text()
    corner_values(header)
    jobs = min(2, max(1, args.jobs))

    if args.curve:
        curve = trim_curve(header, netlist, workdir / "curve", jobs=jobs)
        for code, value in zip(curve["codes"], curve["offset_mv"]):
            print(f"trim_mv_code{code} = {value:.3f}")
        print(f"trim_step_max_mv = {curve['step_max_mv']:.3f}")
        print(f"trim_range_mv = {curve['range_mv']:.3f}")

    results, draws = offsets(header, netlist, workdir, jobs=jobs)
    raw, trim, other = {}, {}, {}
    for seed, result in results.items():
        for name in NAMES:
            key = f"{seed}_{name}"
            raw[key] = result["raw"][name]
            trim[key] = result["trim"][name]
            other[key] = result["other"][name]
            print(f"seed_{key}_code = {result['code'][name]}")
            print(f"seed_{key}_raw_mv = {raw[key]:.2f}")
            print(f"seed_{key}_residual_trim_mv = {trim[key]:.2f}")
            print(f"seed_{key}_residual_other_mv = {other[key]:.2f}")
    both = {f"{key}_trim": value for key, value in trim.items()}
    both.update({f"{key}_other": value for key, value in other.items()})
    worst_key, worst_value = worst(both)
    _, worst_trim = worst(trim)
    print(f"device_sigma_mv_one_fin = {DEVICE_SIGMA_MV_ONE_FIN:.3f}")
    print(f"pair_sigma_mv = {mismatch.pair_sigma(draws) * 1e3:.3f}")
    print(f"raw_offset_sigma_mv = {float(np.std(list(raw.values()), ddof=1)):.3f}")
    print(f"raw_offset_max_mv = {worst(raw)[1]:.3f}")
    print(f"offset_residual_trim_temp_mv = {worst_trim:.3f}")
    print(f"offset_residual_mv = {worst_value:.3f}")
    print(f"seeds = {len(results)}")
    print(f"worst at {worst_key}", file=sys.stderr)


if __name__ == "__main__":
    main()
