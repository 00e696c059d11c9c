#!/usr/bin/env python3

import argparse
import concurrent.futures
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import logic_loop, mismatch, spice  # noqa: E402
from model.trim import CODES, code_of, index_of, line_of, position_of, whole_code  # noqa: E402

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
# normal law of PAIR_SIGMA_ONE_FIN/sqrt(2)/sqrt(nfin) sigma.
DEVICE_SIGMA_MV_ONE_FIN = mismatch.PAIR_SIGMA_ONE_FIN / math.sqrt(2) * 1e3

# SEARCHES
# Every window and step count is fixed. Levels and offsets are referred to the sampler input
# (the buffer output, where the eye is measured) in mV, as the differential there less its
# value at zero drive, so the buffer's own offset is part of every sampler's offset.
MID_INDEX = 32
MODEL_INDICES = (0, MID_INDEX, 63)
MID_WINDOW_MV = 24.0           # about 4 sigma of the raw offset
MID_STEPS = 6
# The other model points are bisected around the mid-scale threshold plus the nominal
# curve's distance to them, in a window that covers the trim's own spread with mismatch
# (1.9 mV at most over the 16 seeds at tt).
END_WINDOW_MV = 6.0
END_STEPS = 4
# Two measured points can lie up to a bracket width out of the order of their truths
MODEL_RESOLUTION_MV = max(2 * MID_WINDOW_MV / 2 ** MID_STEPS, 2 * END_WINDOW_MV / 2 ** END_STEPS)
# The residual at the calibrated code is bisected around the seed model's threshold there,
# which it met to 1.1 mV over the 16 seeds at ss_hot, and the other temperature around the
# residual at the trim temperature.
TRIM_WINDOW_MV = 3.0
TRIM_STEPS = 3
OTHER_WINDOW_MV = 20.0
OTHER_STEPS = 5
GAIN_PROBE_MV = 20.0           # drive used to measure the drive to sampler input gain

# The curve without mismatch is measured at these indices, one a sampler from d0 to e270 in
# each deck, and interpolated between them. Both sides of the sign change are measured,
# because its step is unlike the others (within 0.09 mV of flat at ff_cold). A sampler's
# reading moves by a few tenths of a mV with the levels of the samplers read before it, so 31
# and 32 are read by the same sampler in two decks that are alike in every other code.
# Indices read in two decks take the mean. Ten steps give a 0.09 mV bracket, and a step
# within it is taken as flat.
NOMINAL_DECKS = ((0, 2, 4, 8), (12, 16, 20, 24), (28, 31, 35, 39), (28, 32, 35, 39), (43, 47, 51, 55),
                 (57, 59, 61, 63))
NOMINAL_INDICES = tuple(sorted({index for deck in NOMINAL_DECKS for index in deck}))
NOMINAL_STEPS = 10
NOMINAL_WINDOW_MV = 48.0
NOMINAL_RESOLUTION_MV = 2 * NOMINAL_WINDOW_MV / 2 ** NOMINAL_STEPS

# Buffer and sampler noise of the margin budget, which the calibration sees in its decisions
NOISE_RMS_V = 1.8e-3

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
# A code with a coarse line set is bisected in the same width of window, moved by about a
# line's shift to its side, because the lines take the trim to 55 mV at ss_hot.
LINE_CENTRE_MV = 24.0

# COARSE LINES
# The curve without mismatch is measured with each line at these fine indices, and mapped
# from the fine curve between them. A seed whose calibration sets a line has each sampler
# with a line measured there at these fine indices, in a deck of its own, and is then
# calibrated again on its measured curve.
NOMINAL_LINE_INDICES = (0, 63)
LINE_INDICES = (0, MID_INDEX, 63)

TRIAL = re.compile(r"^trial phase=(\w+) sampler=(\d+) code=([-+0-9.eE]+) "
                   r"level_mv=([-+0-9.eE]+) q=([-+0-9.eE]+)\s*$")
FIGURE = re.compile(r"^figure (\w+) sampler=(\d+) value=([-+0-9.eE]+)\s*$")


class MeasurementError(RuntimeError):
    pass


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


def worst(values):
    """Largest magnitude of a dict of values, with its key."""
    if not values:
        raise MeasurementError("no values to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"value of {key} is not finite")
    key = max(values, key=lambda name: abs(values[name]))
    return key, abs(values[key])


def seed_thresholds(points, nominal, resolution=0.0):
    """A seed's threshold at every trim index, from its thresholds at a few indices.

    points maps trim indices (0 and 63 among them) to the seed's measured thresholds and
    nominal holds the curve without mismatch, 64 values by index, in the same unit.
    Between two measured indices the nominal curve is shifted and scaled to pass through
    both, so the measured points come back exactly and each span keeps the nominal shape.
    Two neighbouring points that fall by no more than the resolution (a step smaller than
    the measurement) both take their mean, and the model is flat between them.
    """
    nominal = [float(value) for value in nominal]
    if len(nominal) != 64 or not all(math.isfinite(value) for value in nominal):
        raise MeasurementError(f"nominal curve of {len(nominal)} values, 64 finite ones needed")
    if np.any(np.diff(nominal) < 0):
        raise MeasurementError("nominal curve not monotonic in index order")
    indices = sorted(points)
    if not indices or indices[0] != 0 or indices[-1] != 63:
        raise MeasurementError(f"seed measured at indices {indices}, both ends needed")
    measured = [float(points[index]) for index in indices]
    if not all(math.isfinite(value) for value in measured):
        raise MeasurementError("seed threshold not finite")
    for position in range(len(measured) - 1):
        fall = measured[position] - measured[position + 1]
        if fall > resolution:
            raise MeasurementError(f"seed thresholds {measured} not monotonic in index order")
        if fall > 0:
            mean = (measured[position] + measured[position + 1]) / 2
            measured[position] = measured[position + 1] = mean
    values = [0.0] * 64
    for (first, last), (low, high) in zip(zip(indices, indices[1:]), zip(measured, measured[1:])):
        if nominal[last] <= nominal[first]:
            raise MeasurementError(f"nominal curve flat from index {first} to {last}")
        scale = (high - low) / (nominal[last] - nominal[first])
        for index in range(first, last + 1):
            values[index] = low + (nominal[index] - nominal[first]) * scale
    return values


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
    for bit in range(8):
        level = (code >> bit) & 1
        lines.append(f"Vtrim_{name}_{bit} trim_src_{name}_{bit} 0 PWL(0 {{{level}*vdd}} 1n {{{level}*vdd}})")
        lines.append(f"Rtrim_{name}_{bit} trim_src_{name}_{bit} trim_{name}_{bit} {CONTROL_OHMS}")
    trims = " ".join(f"trim_{name}_{bit}" for bit in range(7, -1, -1))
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


# One continuous transient a trim code holds every bisection step, paused after each read
# and resumed with the drive's next levels, so a run has one operating point. Codes are not
# changed inside a run, because a trim capacitor's floating plate keeps the charge of the
# moment of the change, where an operating point sets it as in the residual deck. The
# samplers are read in turn three phases (94 ps) apart, so that the input settles between
# them, and each sampler is read every third period.
SEQUENCE = (3, 2, 1, 0)
READ_SPACING = 3 * PHASE
# Every sampler decides once before its first read, because a StrongARM read at its first
# decision after the operating point decides differently from every later one.
FIRST_READ_EDGE = CLOCK_DELAY + PERIOD
WAVE_VALUES = 14
RAMP = 10e-12

Group = namedtuple("Group", "label codes steps window_mv centres setup result")


def read_edges(count):
    """Clock edge at the source of each read in a run, with the sampler read there."""
    edges = []
    for read in range(count):
        sampler = SEQUENCE[read % 4]
        edge = FIRST_READ_EDGE + read * READ_SPACING
        cycle = round((edge - edge_time(sampler, 0)) / PERIOD)
        if abs(edge_time(sampler, cycle) - edge) > 1e-15:
            raise MeasurementError(f"read {read} falls off sampler {NAMES[sampler]}'s clock")
        edges.append((sampler, edge))
    return edges


# CONTROL SCRIPT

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


def code_lines(name, code, vdd):
    """Trim bits of one sampler at a code, from the run's operating point on."""
    levels = [((code >> bit) & 1) * vdd for bit in range(8)]
    return [f"alter @vtrim_{name}_{bit}[pwl] = [ 0 {level:.4f} 1n {level:.4f} ]" for bit, level in enumerate(levels)]


def wave_lines(read, edges, common, stop):
    """The drive from the segment after a read on: the level there, then the next three
    segments' levels, each from its switch time. Segments past the run hold the last level."""
    def level(position, sign):
        sampler = edges[min(position, len(edges) - 1)][0]
        return f"{common:.6f} {sign} drive{sampler} / 2"

    lines = []
    for wave, sign in (("wave", "+"), ("wave_n", "-")):
        values = ["0", level(read + 1, sign)]
        for position in range(read + 2, read + 5):
            if position < len(edges):
                switch = edges[position - 1][1] + SWITCH_DELAY
            else:
                switch = stop + (position - len(edges) + 1) * 1e-9
            values += [f"{switch:.4e}", level(position - 1, sign), f"{switch + RAMP:.4e}", level(position, sign)]
        lines += [f"let {wave}[{index}] = {value}" for index, value in enumerate(values)]
    return lines + ["alter @vdrive_p[pwl] = wave", "alter @vdrive_n[pwl] = wave_n"]


def group_start(group, index):
    lines = list(group.setup[index]) if group.setup else []
    centre = group.centres[index] if group.centres else None
    if centre is None:
        lines += [f"let low{index} = {-group.window_mv}", f"let high{index} = {group.window_mv}"]
    else:
        lines += [f"let low{index} = {centre} - {group.window_mv}", f"let high{index} = {centre} + {group.window_mv}"]
    return lines + [f"let middle{index} = (low{index} + high{index}) / 2",
                    f"let drive{index} = middle{index} / 1000 / gain"]


def run_lines(group, vdd):
    """One transient at the group's trim codes that bisects every sampler's threshold in a
    window around zero or around a centre variable, and may store the results."""
    edges = read_edges(4 * group.steps)
    stop = edges[-1][1] + READ_DELAY + 2e-12
    common = vdd * 9.8 / 11.8
    lines = []
    for index, name in enumerate(NAMES):
        lines += code_lines(name, group.codes[index], vdd)
        lines += group_start(group, index)
    lines += wave_lines(-1, edges, common, stop)
    lines += [f"stop when time > {edges[0][1] + READ_DELAY:.4e}",
              f"tran {TIME_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}"]
    for read, (index, edge) in enumerate(edges):
        name = NAMES[index]
        lines += [f"meas tran q{index} find v(q_{name}) at={edge + READ_DELAY:.4e}",
                  f"echo trial phase={group.label} sampler={index} code={group.codes[index]} "
                  f"level_mv=$&middle{index} q=$&q{index}",
                  f"if q{index} > {vdd / 2}", f"let high{index} = middle{index}",
                  "else", f"let low{index} = middle{index}", "end"]
        if read + 4 < len(edges):
            lines += [f"let middle{index} = (low{index} + high{index}) / 2",
                      f"let drive{index} = middle{index} / 1000 / gain"]
        elif group.result:
            lines.append(f"let {group.result}{index} = (low{index} + high{index}) / 2")
        if read + 1 < len(edges):
            lines += wave_lines(read, edges, common, stop)
            lines += ["delete all", f"stop when time > {edges[read + 1][1] + READ_DELAY:.4e}", "resume"]
    return lines + ["delete all", "destroy all"]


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
    sizes = {"wave": WAVE_VALUES, "wave_n": WAVE_VALUES, "input": 6, "held": 4}
    made = [f"let {name} = vector({sizes[name]})" if name in sizes else f"let {name} = 0" for name in names]
    start = lines.index("set noaskquit") + 1
    return lines[:start] + made + lines[start:]


def shifted(variable, delta):
    return f"{variable} - {-delta:.4f}" if delta < 0 else f"{variable} + {delta:.4f}"


def model_control(vdd, trim_temp, nominal):
    """Thresholds at the model indices at the trim temperature, mid-scale first."""
    lines = [".control", "set noaskquit", f"option temp={trim_temp}"]
    lines += gain_lines(vdd)
    lines += ["echo figure gain_trim sampler=0 value=$&gain",
              "echo figure idle_trim_v sampler=0 value=$&idle"]
    lines += run_lines(Group("model", [code_of(MID_INDEX)] * 4, MID_STEPS, MID_WINDOW_MV, None, None, "mid"), vdd)
    for position in MODEL_INDICES:
        if position == MID_INDEX:
            continue
        delta = nominal[position] - nominal[MID_INDEX]
        lines += run_lines(Group("model", [code_of(position)] * 4, END_STEPS, END_WINDOW_MV,
                                 [f"centre{k}" for k in range(4)],
                                 [[f"let centre{k} = {shifted(f'mid{k}', delta)}"] for k in range(4)], None), vdd)
    lines += [".endc", ".end"]
    return declared(lines)


def residual_control(vdd, temps, codes, expected, gain):
    """Threshold at the calibrated codes at the trim temperature, then at the other extreme.

    The drive to sampler input gain at the trim temperature is the model deck's, from the
    same circuit, which saves its two operating points.
    """
    trim_temp, other_temp = temps
    chosen = [codes[name] for name in NAMES]
    lines = [".control", "set noaskquit", f"option temp={trim_temp}", f"let gain = {gain:.6f}"]
    for index, name in enumerate(NAMES):
        lines.append(f"let centre{index} = {expected[name]:.4f}")
    lines.append("* TRIM")
    lines += run_lines(Group("trim", chosen, TRIM_STEPS, TRIM_WINDOW_MV, [f"centre{k}" for k in range(4)],
                             None, "residual"), vdd)
    lines.append(f"option temp={other_temp}")
    lines += gain_lines(vdd)
    lines += ["echo figure gain_other sampler=0 value=$&gain", "* OTHER"]
    lines += run_lines(Group("other", chosen, OTHER_STEPS, OTHER_WINDOW_MV, [f"residual{k}" for k in range(4)],
                             None, None), vdd)
    lines += [".endc", ".end"]
    return declared(lines)


def line_control(vdd, trim_temp, lines, expected, gain):
    """Thresholds at the trim temperature with each sampler's coarse line set, at the fine
    LINE_INDICES, each bisected around its estimate; lines holds each sampler's curve
    number and expected its thresholds (mV) at every place of a whole code. A sampler with
    no line is run at its fine codes and its trials are not read."""
    lines_out = [".control", "set noaskquit", f"option temp={trim_temp}", f"let gain = {gain:.6f}"]
    centres = [f"centre{k}" for k in range(4)]
    for position in LINE_INDICES:
        codes = [whole_code(lines[name], position) for name in NAMES]
        setup = [[f"let centre{k} = {expected[name][position_of(code)]:.4f}"]
                 for k, (name, code) in enumerate(zip(NAMES, codes))]
        lines_out += run_lines(Group("line", codes, END_STEPS, END_WINDOW_MV, centres, setup, None), vdd)
    lines_out += [".endc", ".end"]
    return declared(lines_out)


def seed_circuit(header, netlist, seed, title):
    """rx_buffer and four samplers of one seed, each with its own mismatch draw, and the
    bench around them. Every deck of a seed draws the same values. With seed None the cells
    carry no mismatch and there are no draws."""
    corner_values(header)
    if seed is None:
        buffer_cell, sampler_cells, cells, draws = "rx_buffer", dict.fromkeys(NAMES, "rx_sampler"), [], []
        title = f"{title}, no mismatch"
    else:
        rng = np.random.default_rng(mismatch.seed_number(seed))
        buffer_cell = f"rx_buffer_{seed}"
        sampler_cells = {name: f"rx_sampler_{seed}_{name}" for name in NAMES}
        buffer_text, draws = mismatch.variant(netlist, "rx_buffer", buffer_cell, rng)
        cells = [buffer_text]
        for name in NAMES:
            text, sampler_draws = mismatch.variant(netlist, "rx_sampler", sampler_cells[name], rng)
            cells.append(text)
            draws += sampler_draws
        title = f"{title}, mismatch seed {seed}"
    lines = [f"* {title}", header.rstrip(), spice.wire_params().rstrip(), netlist.rstrip()] + cells
    # rshunt gives the StrongARM and latch nodes a DC path at -40 C. With KLU the
    # transient's operating point failed at ff and 125 C (seed basalt, node buf_p); the
    # default sparse solver finds it, and ran that seed in 131 s against 167 s.
    lines.append(".option rshunt=1e9 method=gear")
    lines += ["* SUPPLY", "Vdd vdd 0 {vdd}"]
    lines += front_lines(buffer_cell)
    lines.append("* SAMPLER CLOCKS")
    for index, name in enumerate(NAMES):
        lines += clock_lines(name, edge_time(index, 0))
    lines.append("* SAMPLERS")
    for name in NAMES:
        lines += sampler_lines(name, sampler_cells[name], "samp_p", "samp_n", code_of(MID_INDEX))
    return lines, draws


def model_deck(header, netlist, seed, trim_temp, nominal):
    """Deck that measures one seed's thresholds at the model indices; nominal is the
    curve without mismatch at the trim temperature, 64 values in mV by index."""
    vdd, _ = corner_values(header)
    lines, draws = seed_circuit(header, netlist, seed, "rx sampler trim model")
    return "\n".join(lines + model_control(vdd, trim_temp, nominal)) + "\n", draws


def line_deck(header, netlist, seed, trim_temp, lines, expected, gain):
    """Deck that measures one seed's samplers with their coarse lines set."""
    vdd, _ = corner_values(header)
    body, draws = seed_circuit(header, netlist, seed, "rx sampler coarse lines")
    return "\n".join(body + line_control(vdd, trim_temp, lines, expected, gain)) + "\n", draws


def residual_deck(header, netlist, seed, temps, codes, expected, gain):
    """Deck that measures one seed's residual offsets at its calibrated codes; expected
    holds the seed model's threshold at each code in mV."""
    vdd, _ = corner_values(header)
    lines, draws = seed_circuit(header, netlist, seed, "rx sampler residual offset")
    return "\n".join(lines + residual_control(vdd, temps, codes, expected, gain)) + "\n", draws


# SEED RESULTS

def sampler_trials(trials, index, label):
    rows = [trial for trial in trials if trial["sampler"] == index and trial["phase"] == label]
    if not rows:
        raise MeasurementError(f"sampler {NAMES[index]}: no {label} trials in the log")
    return rows


def model_result(log, vdd, indices=MODEL_INDICES):
    """Each sampler's threshold in mV at every model index, and the drive to sampler input
    gain, from the model deck's log."""
    trials, figures = parse_trials(log)
    gain = figures.get(("gain_trim", 0), math.nan)
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"no positive drive to sampler input gain in the model log ({gain})")
    points = {}
    for index, name in enumerate(NAMES):
        rows = sampler_trials(trials, index, "model")
        found = {}
        for position in indices:
            mine = [row for row in rows if int(row["code"]) == code_of(position)]
            steps = MID_STEPS if position == MID_INDEX else END_STEPS
            if len(mine) != steps:
                raise MeasurementError(f"sampler {name}: {len(mine)} trials at index {position}, {steps} due")
            found[position] = threshold([r["level"] for r in mine], [r["q"] for r in mine], vdd)[0]
        if len(rows) != sum(MID_STEPS if p == MID_INDEX else END_STEPS for p in indices):
            raise MeasurementError(f"sampler {name}: model trials at codes off the model indices")
        points[name] = found
    return points, gain


def line_result(log, vdd, lines):
    """Threshold in mV of each sampler with a coarse line, at every fine index of
    LINE_INDICES with that line, from the line deck's log."""
    trials, _ = parse_trials(log)
    points = {}
    for index, name in enumerate(NAMES):
        rows = sampler_trials(trials, index, "line")
        if len(rows) != END_STEPS * len(LINE_INDICES):
            raise MeasurementError(f"sampler {name}: {len(rows)} line trials, "
                                   f"{END_STEPS * len(LINE_INDICES)} due")
        if not lines[name]:
            continue
        found = {}
        for position in LINE_INDICES:
            code = whole_code(lines[name], position)
            mine = [row for row in rows if int(row["code"]) == code]
            if len(mine) != END_STEPS:
                raise MeasurementError(f"sampler {name}: {len(mine)} trials at code {code}, {END_STEPS} due")
            found[position] = threshold([r["level"] for r in mine], [r["q"] for r in mine], vdd)[0]
        points[name] = found
    return points


def residual_result(log, vdd, codes):
    """Residual offsets in mV at the trim temperature and the other extreme, from the
    residual deck's log, which must have measured the calibrated codes."""
    trials, _ = parse_trials(log)
    result = {"trim": {}, "other": {}}
    for index, name in enumerate(NAMES):
        for label, steps in (("trim", TRIM_STEPS), ("other", OTHER_STEPS)):
            rows = sampler_trials(trials, index, label)
            if len(rows) != steps:
                raise MeasurementError(f"sampler {name}: {len(rows)} {label} trials, {steps} due")
            if any(int(row["code"]) != codes[name] for row in rows):
                raise MeasurementError(f"sampler {name}: {label} measured at another code than {codes[name]}")
            result[label][name] = threshold([r["level"] for r in rows], [r["q"] for r in rows], vdd)[0]
    return result


def calibrate(thresholds_by_seed, workdir):
    """Trim codes and pass or fail of rx_offset_cal on every seed's model, all seeds in one
    Icarus run, each trimmed after its own reset with noise seeded by its name."""
    seeds = list(thresholds_by_seed)
    sets = [{name: [value * 1e-3 for value in thresholds_by_seed[seed][name]] for name in NAMES}
            for seed in seeds]
    outcomes = logic_loop.offset_cal(sets, NOISE_RMS_V, workdir, seed="sampler", names=seeds)
    if len(outcomes) != len(seeds):
        raise MeasurementError(f"{len(outcomes)} trim outcomes for {len(seeds)} seeds")
    found = {}
    for seed, outcome in zip(seeds, outcomes):
        codes = {}
        for name in NAMES:
            code = outcome["codes"][name]
            code = int(code) if isinstance(code, np.integer) else code
            try:
                position_of(code)
            except ValueError as error:
                raise MeasurementError(f"seed {seed}, sampler {name}: {error}") from None
            codes[name] = code
        found[seed] = (codes, bool(outcome["passed"]))
    return found


def model_seed(header, netlist, seed, trim_temp, nominal, workdir):
    """A seed's thresholds at the model indices, its model at every index and the drive to
    sampler input gain, from its model deck."""
    vdd, _ = corner_values(header)
    deck, draws = model_deck(header, netlist, seed, trim_temp, nominal[:CODES])
    points, gain = model_result(spice.run(deck, Path(workdir) / seed, "model"), vdd)
    thresholds = {name: with_lines(seed_thresholds(points[name], nominal[:CODES], MODEL_RESOLUTION_MV), nominal)
                  for name in NAMES}
    return {"points": points, "gain": gain, "thresholds": thresholds}, draws


def with_lines(fine, nominal):
    """A seed's fine thresholds followed by an estimate with each coarse line: its own fine
    curve moved by the nominal line's shift at each index (192 values, mV)."""
    if len(fine) != CODES or len(nominal) != 3 * CODES:
        raise MeasurementError(f"{len(fine)} fine and {len(nominal)} nominal thresholds, 64 and 192 due")
    return list(fine) + [fine[index] + nominal[line * CODES + index] - nominal[index]
                         for line in (1, 2) for index in range(CODES)]


def lines_of(codes):
    return {name: line_of(codes[name]) for name in NAMES}


def line_seed(header, netlist, seed, trim_temp, model, codes, nominal, workdir):
    """A seed's model with each coarse line that its calibration set measured in its line
    deck, in place of the estimate. The model is returned anew."""
    vdd, _ = corner_values(header)
    lines = lines_of(codes)
    deck, _ = line_deck(header, netlist, seed, trim_temp, lines, model["thresholds"], model["gain"])
    points = line_result(spice.run(deck, Path(workdir) / seed, "line"), vdd, lines)
    thresholds = {name: list(values) for name, values in model["thresholds"].items()}
    for name, found in points.items():
        line = lines[name]
        curve = seed_thresholds(found, nominal[line * CODES:(line + 1) * CODES], MODEL_RESOLUTION_MV)
        thresholds[name][line * CODES:(line + 1) * CODES] = curve
    return dict(model, thresholds=thresholds, line_points=points)


def residual_seed(header, netlist, seed, temps, model, codes, passed, workdir):
    """A seed's residual offsets at its calibrated codes, from its residual deck.

    A seed whose calibration fails keeps its raw offsets and codes and has no residuals.
    """
    vdd, _ = corner_values(header)
    result = {"raw": {name: model["points"][name][MID_INDEX] for name in NAMES}, "code": codes,
              "passed": passed, "trim": {}, "other": {}}
    if passed:
        expected = {name: model["thresholds"][name][position_of(codes[name])] for name in NAMES}
        deck, _ = residual_deck(header, netlist, seed, temps, codes, expected, model["gain"])
        result.update(residual_result(spice.run(deck, Path(workdir) / seed, "residual"), vdd, codes))
    return result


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


def interpolated(by_index, resolution=0.0):
    """Values at all 64 indices, linear between the given ones, which must hold both ends.

    With a resolution, two neighbouring points that are equal or fall by no more than it
    both take their mean, and the curve is flat between them. Without one, every point must
    lie above the one before.
    """
    indices = sorted(by_index)
    if not indices or indices[0] != 0 or indices[-1] != 63:
        raise MeasurementError(f"curve measured at indices {indices}, both ends needed")
    values = [float(by_index[index]) for index in indices]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError("curve points not finite")
    for position in range(len(values) - 1):
        fall = values[position] - values[position + 1]
        if fall > resolution or (fall >= 0 and not resolution):
            raise MeasurementError(f"curve points {values} not monotonic in index order")
        if fall > 0:
            values[position] = values[position + 1] = (values[position] + values[position + 1]) / 2
    return [float(value) for value in np.interp(range(64), indices, values)]


# NOMINAL CURVE
# The seeds' end points are searched around this curve, so it is measured in the seeds' own
# circuit, the buffer driving all four samplers, with the levels referred through the drive's
# gain. With each sampler on its own 360 ohm source, as in the curve deck, the trim's ends
# came out 3.2 and 3.5 mV (10%) nearer mid-scale at ff_cold than in this circuit, which put
# the seeds' end points past the end windows.

def nominal_control(vdd, temp, codes, centres_mv=None):
    """Control lines that bisect four whole trim codes without mismatch, one a sampler, each
    in a window around zero or around its centre in mV."""
    control = [".control", "set noaskquit", f"option temp={temp}"]
    control += gain_lines(vdd)
    control += ["echo figure gain_trim sampler=0 value=$&gain"]
    centres = setup = None
    if centres_mv is not None:
        centres = [f"centre{k}" for k in range(4)]
        setup = [[f"let centre{k} = {value:.4f}"] for k, value in enumerate(centres_mv)]
    control += run_lines(Group("nominal", list(codes), NOMINAL_STEPS, NOMINAL_WINDOW_MV, centres, setup, None), vdd)
    return declared(control + [".endc", ".end"])


def nominal_deck(header, netlist, indices, temp):
    """Deck that bisects the thresholds without mismatch at four fine indices, one a sampler."""
    vdd, _ = corner_values(header)
    lines, _ = seed_circuit(header, netlist, None, "rx sampler trim curve")
    return "\n".join(lines + nominal_control(vdd, temp, [code_of(index) for index in indices])) + "\n"


def nominal_line_deck(header, netlist, temp):
    """Deck that bisects each coarse line without mismatch at the fine NOMINAL_LINE_INDICES,
    one whole code a sampler, in windows moved to the line's side."""
    vdd, _ = corner_values(header)
    lines, _ = seed_circuit(header, netlist, None, "rx sampler coarse lines")
    codes = [whole_code(line, index) for line in (1, 2) for index in NOMINAL_LINE_INDICES]
    centres = [LINE_CENTRE_MV if line == 1 else -LINE_CENTRE_MV for line in (1, 2) for _ in NOMINAL_LINE_INDICES]
    return "\n".join(lines + nominal_control(vdd, temp, codes, centres)) + "\n"


def nominal_codes(log, vdd, codes):
    """Thresholds in mV by whole code from a nominal deck's log, which must have bisected
    each sampler at its own code."""
    trials, figures = parse_trials(log)
    gain = figures.get(("gain_trim", 0), math.nan)
    if not math.isfinite(gain) or gain <= 0:
        raise MeasurementError(f"no positive drive to sampler input gain in the nominal log ({gain})")
    found = {}
    for index, code in enumerate(codes):
        rows = sampler_trials(trials, index, "nominal")
        if len(rows) != NOMINAL_STEPS or any(int(row["code"]) != code for row in rows):
            raise MeasurementError(f"sampler {NAMES[index]}: {len(rows)} nominal trials at code {code}, "
                                   f"{NOMINAL_STEPS} due")
        found[code] = threshold([r["level"] for r in rows], [r["q"] for r in rows], vdd)[0]
    return found


def nominal_result(log, vdd, indices):
    """Thresholds in mV by fine index from a nominal deck's log."""
    found = nominal_codes(log, vdd, [code_of(index) for index in indices])
    return {index: found[code_of(index)] for index in indices}


def nominal_line_result(log, vdd):
    """Thresholds in mV by whole code from a nominal line deck's log."""
    return nominal_codes(log, vdd, [whole_code(line, index) for line in (1, 2) for index in NOMINAL_LINE_INDICES])


def nominal_curves(header, netlist, workdir, temperatures, jobs=2):
    """Threshold without mismatch in mV at every place of a whole trim code (192, as
    position_of gives them), at each temperature, the decks of every temperature run side
    by side. Each line's curve is the fine curve mapped through its two measured ends."""
    vdd, _ = corner_values(header)
    temperatures = sorted(set(temperatures))
    decks = [(temp, position, indices) for temp in temperatures for position, indices in enumerate(NOMINAL_DECKS)]
    decks += [(temp, "lines", None) for temp in temperatures]

    def one(item):
        temp, position, indices = item
        folder = Path(workdir) / f"nominal_{temp}" / f"group{position}"
        if indices is None:
            return temp, position, nominal_line_result(spice.run(nominal_line_deck(header, netlist, temp),
                                                                 folder, "nominal"), vdd)
        log = spice.run(nominal_deck(header, netlist, indices, temp), folder, "nominal")
        return temp, position, nominal_result(log, vdd, indices)

    fine_points = {temp: {} for temp in temperatures}
    line_points = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        for temp, position, found in pool.map(one, decks):
            if position == "lines":
                line_points[temp] = found
                continue
            for index, value in found.items():
                fine_points[temp].setdefault(index, []).append(value)
    curves = {}
    for temp in temperatures:
        fine = interpolated({index: float(np.mean(values)) for index, values in fine_points[temp].items()},
                            NOMINAL_RESOLUTION_MV)
        lined = []
        for line in (1, 2):
            points = {index: line_points[temp][whole_code(line, index)] for index in NOMINAL_LINE_INDICES}
            lined.append(seed_thresholds(points, fine))
        if not lined[0][0] < fine[-1] or not lined[1][-1] > fine[0]:
            raise MeasurementError(f"a coarse line at {temp} C leaves a gap with the fine DAC")
        curves[temp] = fine + lined[0] + lined[1]
    return curves


def each_seed(work, seeds, jobs):
    """work(seed) for every seed, side by side, by seed."""
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    futures = {pool.submit(work, seed): seed for seed in seeds}
    finished = {}
    try:
        for future in concurrent.futures.as_completed(futures):
            finished[futures[future]] = future.result()
    except BaseException:
        # Seeds not started yet are dropped, so a failure ends the bench early
        pool.shutdown(wait=True, cancel_futures=True)
        raise
    pool.shutdown()
    return finished


def offsets(header, netlist, workdir, seeds=mismatch.SEEDS, jobs=2, calibration=calibrate, cpu=None):
    """Every seed's model deck, one calibration of all seeds, then every residual deck.

    cpu, where given, collects the CPU seconds of each stage's simulations.
    """
    cpu = {} if cpu is None else cpu
    netlist = expand(netlist)
    _, corner_temp = corner_values(header)
    temps = {seed: trim_temperatures(position, corner_temp) for position, seed in enumerate(seeds)}
    start = spice.children_cpu_s()
    nominal = nominal_curves(header, netlist, workdir, [temps[seed][0] for seed in seeds], jobs)
    cpu["nominal"], start = spice.children_cpu_s() - start, spice.children_cpu_s()
    models = each_seed(lambda seed: model_seed(header, netlist, seed, temps[seed][0], nominal[temps[seed][0]],
                                               workdir), seeds, jobs)
    cpu["model"], start = spice.children_cpu_s() - start, spice.children_cpu_s()
    outcomes = calibration({seed: models[seed][0]["thresholds"] for seed in seeds}, Path(workdir) / "logic")
    cpu["calibration"], start = spice.children_cpu_s() - start, spice.children_cpu_s()
    missing = [seed for seed in seeds if seed not in outcomes]
    if missing:
        raise MeasurementError(f"no calibration outcome for seeds {missing}")
    final = {seed: models[seed][0] for seed in seeds}
    lined = [seed for seed in seeds if any(lines_of(outcomes[seed][0]).values())]
    if lined:
        measured = each_seed(lambda seed: line_seed(header, netlist, seed, temps[seed][0], models[seed][0],
                                                    outcomes[seed][0], nominal[temps[seed][0]], workdir),
                             lined, jobs)
        final.update(measured)
        again = calibration({seed: measured[seed]["thresholds"] for seed in lined}, Path(workdir) / "logic_lines")
        missing = [seed for seed in lined if seed not in again]
        if missing:
            raise MeasurementError(f"no second calibration outcome for seeds {missing}")
        outcomes.update(again)
    cpu["lines"], start = spice.children_cpu_s() - start, spice.children_cpu_s()
    results = each_seed(lambda seed: residual_seed(header, netlist, seed, temps[seed], final[seed],
                                                   *outcomes[seed], workdir), seeds, jobs)
    cpu["residual"] = spice.children_cpu_s() - start
    draws = [draw for seed in seeds for draw in models[seed][1]]
    return {seed: results[seed] for seed in seeds}, draws


# TRIM CURVE WITHOUT MISMATCH

def curve_deck(header, netlist, codes, temp=None, steps=CURVE_STEPS):
    """One sampler a code, each from its own input at the buffer's output common mode, at
    the header's temperature or at temp, bisected in one transient paused after each read."""
    vdd, _ = corner_values(header)
    lines = ["* rx sampler trim curve, no mismatch", header.rstrip(), spice.wire_params().rstrip(),
             netlist.rstrip(), ".option rshunt=1e9 method=gear", "* SUPPLY", "Vdd vdd 0 {vdd}"]
    lines += front_lines("rx_buffer")
    lines += ["* BUFFER LOAD", "Cload_p samp_p 0 {3.7f*cap_spread}", "Cload_n samp_n 0 {3.7f*cap_spread}"]
    for index, code in enumerate(codes):
        name = f"c{index}"
        lines += [f"Vin_p_{name} src_p_{name} 0 PWL(0 0.5 1n 0.5)", f"Vin_n_{name} src_n_{name} 0 PWL(0 0.5 1n 0.5)",
                  f"Rin_p_{name} src_p_{name} drive_p_{name} {{360*res_spread}}",
                  f"Rin_n_{name} src_n_{name} drive_n_{name} {{360*res_spread}}"]
        lines += route(f"in_route_p_{name}", f"drive_p_{name}", f"in_p_{name}", 3, "wire_scale")
        lines += route(f"in_route_n_{name}", f"drive_n_{name}", f"in_n_{name}", 3, "wire_scale")
        lines += clock_lines(name, CLOCK_DELAY)
        lines += sampler_lines(name, "rx_sampler", f"in_p_{name}", f"in_n_{name}", code)
    # Each level is held for two decisions and the second is read, so that it follows a
    # decision at the same input and an incomplete reset of the trim capacitors shows in
    # the curve. The next level arrives after the read, so a step takes three periods.
    reads = [CLOCK_DELAY + PERIOD + 3 * PERIOD * step + READ_DELAY for step in range(steps)]
    stop = reads[-1] + 2e-12
    lines += [".control", "set noaskquit"]
    if temp is not None:
        lines.append(f"option temp={temp}")
    lines += ["op", "let common = (v(buf_p) + v(buf_n)) / 2",
              "echo figure common_mv sampler=0 value=$&common", "destroy all"]
    for index, code in enumerate(codes):
        centre = (0.0, LINE_CENTRE_MV, -LINE_CENTRE_MV)[line_of(code)]
        lines += [f"let low{index} = {centre - CURVE_WINDOW_MV}", f"let high{index} = {centre + CURVE_WINDOW_MV}",
                  f"let middle{index} = 0", f"let level{index} = 0"]
    lines += curve_levels(len(codes), None)
    lines += [f"stop when time > {reads[0]:.4e}", f"tran {TIME_STEP:.1e} {stop:.4e} 0 {MAX_STEP:.1e}"]
    for step, read in enumerate(reads):
        for index, code in enumerate(codes):
            lines += [f"meas tran q{index} find v(q_c{index}) at={read:.4e}",
                      f"echo trial phase=curve sampler={index} code={code} level_mv=$&middle{index} q=$&q{index}",
                      f"if q{index} > {vdd / 2}", f"let high{index} = middle{index}",
                      "else", f"let low{index} = middle{index}", "end"]
        if step + 1 < steps:
            lines += curve_levels(len(codes), read + 3e-12)
            lines += ["delete all", f"stop when time > {reads[step + 1]:.4e}", "resume"]
    lines += [".endc", ".end"]
    control = declared(lines[lines.index(".control"):])
    return "\n".join(lines[:lines.index(".control")] + control) + "\n"


def curve_levels(count, switch):
    """Every curve sampler's input moved from its last level to the middle of its bracket,
    with a ramp from switch, or set from the start where switch is None."""
    lines = []
    for index in range(count):
        lines += [f"let previous = level{index}", f"let middle{index} = (low{index} + high{index}) / 2",
                  f"let level{index} = middle{index}"]
        for side, sign in (("p", "+"), ("n", "-")):
            if switch is None:
                points = [("0", f"common {sign} level{index} / 2000"), ("1n", f"common {sign} level{index} / 2000")]
            else:
                points = [("0", f"common {sign} previous / 2000"), (f"{switch:.4e}", f"common {sign} previous / 2000"),
                          (f"{switch + RAMP:.4e}", f"common {sign} level{index} / 2000")]
            vector = "held" if switch is None else "input"
            for position, (time, value) in enumerate(points):
                lines += [f"let {vector}[{2 * position}] = {time}", f"let {vector}[{2 * position + 1}] = {value}"]
            lines.append(f"alter @vin_{side}_c{index}[pwl] = {vector}")
    return lines


def curve_summary(offset_by_code):
    """Largest step and the smaller of the two ends of the trim, both in mV, in index order."""
    values = [offset_by_code[code_of(index)] for index in range(64)]
    steps = np.diff(values)
    if np.any(steps <= 0):
        first = int(np.argmax(steps <= 0))
        raise MeasurementError(f"trim not monotonic between codes {code_of(first)} and {code_of(first + 1)}")
    return float(np.max(steps)), float(min(-values[0], values[-1]))


def curve_points(header, netlist, workdir, codes, jobs=1, temp=None, steps=CURVE_STEPS):
    """Threshold at the sampler input in mV for each code, no mismatch, in groups of
    CURVE_GROUP samplers a deck."""
    netlist = expand(netlist)
    vdd, _ = corner_values(header)
    groups = [codes[start:start + CURVE_GROUP] for start in range(0, len(codes), CURVE_GROUP)]
    workdir = Path(workdir)

    def one(position, group):
        log = spice.run(curve_deck(header, netlist, group, temp, steps), workdir / f"curve{position}", "curve")
        trials, _ = parse_trials(log)
        found = {}
        for index, code in enumerate(group):
            rows = [trial for trial in trials if trial["sampler"] == index]
            if len(rows) != steps or any(int(row["code"]) != code for row in rows):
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
    model, with the mean step between the ends; the sampler bench runs every code.

    Each coarse line is measured at both ends of the fine DAC in the same deck. range_mv
    is the smaller end of the trim with the lines, fine_range_mv that of the fine DAC
    alone, and line_overlap_mv the smaller stretch that a line's fine span shares with
    the span with no line.
    """
    codes = [code_of(index) for index in indices]
    line_codes = [whole_code(line, index) for line in (1, 2) for index in (0, 63)]
    offset_by_code = curve_points(header, netlist, workdir, codes + line_codes)
    values = [offset_by_code[code] for code in codes]
    if np.any(np.diff(values) <= 0):
        raise MeasurementError("trim points not monotonic in threshold order")
    raise_low, raise_high, lower_low, lower_high = [offset_by_code[code] for code in line_codes]
    if not lower_low < lower_high < values[-1] or not values[0] < raise_low < raise_high:
        raise MeasurementError("coarse lines do not move the fine span apart, each to its own side")
    if not raise_low < values[-1] or not lower_high > values[0]:
        raise MeasurementError("a coarse line leaves a gap with the fine span")
    return {"codes": codes, "offset_mv": values,
            "mean_step_mv": (values[-1] - values[0]) / (indices[-1] - indices[0]),
            "fine_range_mv": float(min(-values[0], values[-1])),
            "line_codes": line_codes, "line_offset_mv": [raise_low, raise_high, lower_low, lower_high],
            "line_overlap_mv": float(min(values[-1] - raise_low, lower_high - values[0])),
            "range_mv": float(min(-lower_low, raise_high))}


# BENCH

def figures(results, draws):
    """The bench's figures as "name = number" lines, and the key of the worst residual.

    A seed whose calibration failed is printed and counted, and the residual figures and
    the seed count come from the seeds that passed.
    """
    lines, raw, trim, other = [], {}, {}, {}
    failures = 0
    for seed, result in results.items():
        failed = not result["passed"]
        failures += failed
        lines.append(f"seed_{seed}_cal_failed = {int(failed)}")
        for name in NAMES:
            key = f"{seed}_{name}"
            raw[key] = result["raw"][name]
            lines += [f"seed_{key}_code = {result['code'][name]}", f"seed_{key}_raw_mv = {raw[key]:.2f}"]
            if failed:
                continue
            trim[key] = result["trim"][name]
            other[key] = result["other"][name]
            lines += [f"seed_{key}_residual_trim_mv = {trim[key]:.2f}",
                      f"seed_{key}_residual_other_mv = {other[key]:.2f}"]
    lines.append(f"coarse_lines_set = {sum(1 for result in results.values() for name in NAMES if line_of(result['code'][name]))}")
    lines += [f"device_sigma_mv_one_fin = {DEVICE_SIGMA_MV_ONE_FIN:.3f}",
              f"pair_sigma_mv = {mismatch.pair_sigma(draws) * 1e3:.3f}",
              f"raw_offset_sigma_mv = {float(np.std(list(raw.values()), ddof=1)):.3f}",
              f"raw_offset_max_mv = {worst(raw)[1]:.3f}",
              f"cal_failures = {failures}",
              f"seeds = {len(results) - failures}"]
    if not trim:
        raise MeasurementError("no seed passed its calibration, so there is no residual")
    both = {f"{key}_trim": value for key, value in trim.items()}
    both.update({f"{key}_other": value for key, value in other.items()})
    worst_key, worst_value = worst(both)
    lines += [f"offset_residual_trim_temp_mv = {worst(trim)[1]:.3f}",
              f"offset_residual_mv = {worst_value:.3f}"]
    return lines, worst_key


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--curve", action="store_true", help="also print the trim curve without mismatch")
    parser.add_argument("--curve-only", action="store_true", help="print the trim curve without mismatch and stop")
    parser.add_argument("--jobs", type=int, default=spice.BENCH_JOBS)
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    args = parser.parse_args()
    spice.set_wire_scales(args)
    # absolute, because the logic harness runs from a folder of its own
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sampler" / args.corner)))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    netlist = spice.netlist_text()
    corner_values(header)
    jobs = min(spice.BENCH_JOBS, max(1, args.jobs))
    before = spice.children_cpu_s()

    if args.curve or args.curve_only:
        curve = trim_curve(header, netlist, workdir / "curve", jobs=jobs)
        for code, value in zip(curve["codes"], curve["offset_mv"]):
            print(f"trim_mv_code{code} = {value:.3f}")
        print(f"trim_step_max_mv = {curve['step_max_mv']:.3f}")
        print(f"trim_range_mv = {curve['range_mv']:.3f}")
        if args.curve_only:
            print(f"cpu_s = {spice.children_cpu_s() - before:.0f}")
            return

    stages = {}
    results, draws = offsets(header, netlist, workdir, jobs=jobs, cpu=stages)
    lines, worst_key = figures(results, draws)
    print("\n".join(lines))
    for stage, seconds in stages.items():
        print(f"cpu_s_{stage} = {seconds:.0f}")
    print(f"cpu_s = {spice.children_cpu_s() - before:.0f}")
    # stdout is block-buffered in a pipe; flush it so that this line cannot split a figure
    sys.stdout.flush()
    print(f"worst at {worst_key}", file=sys.stderr)


if __name__ == "__main__":
    main()
