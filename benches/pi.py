#!/usr/bin/env python3

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lib import mismatch, spice, waves  # noqa: E402
from model import pi_code  # noqa: E402

ROOT = spice.ROOT
PERIOD = pi_code.PERIOD_PS * 1e-12
SLICES = ["d0", "e90", "d180", "e270"]
PHASES = ["ck0", "ck90", "ck180", "ck270"]

# Bench sources, as in the lane bench
CLOCK_EDGE = 20e-12            # 20-80%
CLOCK_OHMS = 100
CONTROL_OHMS = 1000
CONTROL_RAMP = 15e-12          # 0-100%
TRIM_MID = 0b100000
SAMPLER_INPUT = 0.05           # V differential, static, about the buffer's output level

# Timeline
LEAD_PERIODS = 4
SWEEP_SLOT_PERIODS = 2
LEAD_GAP = 0.2 * PERIOD        # code change ahead of the ck0 edge that starts a code's first cycle
SETTLE_EVERY = 8               # a pair of codes in every 8 runs a period longer, to check settling
SETTLE_LIMIT = 0.3e-12         # change of a step between the measured edge and the next
EDGE_REACH = PERIOD / 4
PATH_FLOOR = 30e-12
PATH_LONGEST = PERIOD + PATH_FLOOR
TIME_STEP = 0.5e-12
MAX_STEP = 2e-12

DEMUX = spice.CIRCUITS / "rx_demux.sp"

# Data to edge error
SKEW_HOLD_PERIODS = 5          # the six-fin slice moved 1.4 fs at most six periods after a change at ss_hot
SKEW_OTHER_CODE = 8            # half a quadrant from the lock code
NOMINAL_CODES = tuple(range(0, pi_code.CODES, 4))
SKEW_SETTLED = 20e-15          # largest move of an edge read from the period before


class BenchError(RuntimeError):
    pass


# DECK

def demux_load(text, clock="ck_d0"):
    """Clock pin cells on one sampler clock in rx_demux in file order, the route sections
    to the divider or dummy pin at its end, and the cell that stands for that pin.

    A divider's clock pin is the same as a flop's, so rx_clkpin stands for it.
    """
    pins = tuple(match.group(1) or match.group(2) for match in re.finditer(
        rf"^X\S+\s+(?:\S+\s+{clock}\s+\S+\s+vdd\s+vss\s+(rx_dff)|{clock}\s+vdd\s+vss\s+(rx_clkpin))\s*$",
        text, re.MULTILINE | re.IGNORECASE))
    node, sections = clock, 0
    while True:
        match = re.search(rf"^X\S+\s+{node}\s+(\S+)\s+rx_route\b", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            break
        node, sections = match.group(1), sections + 1
    end = re.search(rf"^X\S+\s+(?:\S+\s+{node}\s+\S+\s+vdd\s+vss\s+(rx_dff)|"
                    rf"{node}\s+vdd\s+vss\s+(rx_clkpin)|"
                    rf"{node}\s+\S+\s+\S+\s+vdd\s+vss\s+(rx_div2))\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not pins or sections == 0 or not end:
        raise BenchError(f"no flop pins or divider route on {clock} in rx_demux")
    cell = (end.group(1) or end.group(2) or "rx_clkpin").lower()
    return tuple(pin.lower() for pin in pins), sections, cell


def header_vdd(header):
    match = re.search(r"^\s*\.param\s+vdd\s*=\s*([-+0-9.eE]+)", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("the corner header sets no vdd")
    return float(match.group(1))


def clock_lines():
    rise = CLOCK_EDGE / 0.6
    width = PERIOD / 2 - rise
    lines = ["* BENCH CLOCK PHASES, 8 GHZ"]
    for index, name in enumerate(PHASES):
        delay = index * PERIOD / 4
        lines.append(f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {rise:.4e} {rise:.4e} "
                     f"{width:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name} {CLOCK_OHMS}")
    return lines


def code_pwl(schedule, wire):
    """PWL points of one code wire for a list of (time, code), the first at time 0."""
    if not schedule or schedule[0][0] != 0:
        raise BenchError("the code schedule must start at time 0")
    level = pi_code.wires(schedule[0][1])[wire]
    points = [f"0 {{{level}*vdd}}"]
    for (start, code), (later, _) in zip(schedule[1:], schedule[2:] + [(math.inf, None)]):
        new = pi_code.wires(code)[wire]
        if later - start < CONTROL_RAMP:
            raise BenchError("code changes closer than one ramp")
        if new != level:
            points.append(f"{start:.5e} {{{level}*vdd}}")
            points.append(f"{start + CONTROL_RAMP:.5e} {{{new}*vdd}}")
            level = new
    return " ".join(points)


def control_lines(schedule):
    lines = ["* CODE AND TRIM WIRES"]
    for wire in pi_code.wires(0):
        lines.append(f"Vcode_{wire} code_{wire}_src 0 PWL({code_pwl(schedule, wire)})")
        lines.append(f"Rcode_{wire} code_{wire}_src pi_{wire} {CONTROL_OHMS}")
    for bit in range(8):
        level = (TRIM_MID >> bit) & 1
        lines.append(f"Vtrim_{bit} trim_{bit}_src 0 {{{level}*vdd}}")
        lines.append(f"Rtrim_{bit} trim_{bit}_src trim_{bit} {CONTROL_OHMS}")
    return lines


def slice_lines(slot, index, pi_cell, clkbuf_cell, loaded=True,
                demux=(("rx_dff",) * 10, 3, "rx_clkpin")):
    phases = " ".join(PHASES[index:] + PHASES[:index])
    code = " ".join(f"pi_t{unit}" for unit in range(pi_code.UNITS))
    pi_route = "{0.75*wire_scale*wire_scale_pi}"
    clk_route = "{wire_scale*wire_scale_clk*25/30}"
    divider_route = "{wire_scale*wire_scale_clk}"
    trims = " ".join(f"trim_{bit}" for bit in range(7, -1, -1))
    lines = [f"* {slot.upper()} SLICE AND ITS CLOCK PATH",
             f"xpi_{slot} {phases} pi_sel_e pi_sel_o {code} pi_out_{slot} vdd_pi 0 {pi_cell}",
             f"xroute_pi_{slot}_1 pi_out_{slot} pi_mid_{slot} rx_route scale={pi_route}",
             f"xroute_pi_{slot}_2 pi_mid_{slot} clkbuf_in_{slot} rx_route scale={pi_route}",
             f"xclkbuf_{slot} clkbuf_in_{slot} clkbuf_out_{slot} vdd_clkbuf 0 {clkbuf_cell}",
             f"xroute_clk_{slot}_1 clkbuf_out_{slot} clk_{slot}_1 rx_route scale={clk_route}",
             f"xroute_clk_{slot}_2 clk_{slot}_1 clk_{slot}_2 rx_route scale={clk_route}",
             f"xroute_clk_{slot}_3 clk_{slot}_2 ck_{slot} rx_route scale={clk_route}"]
    if not loaded:
        return lines
    lines += [f"xsampler_{slot} samp_p samp_n ck_{slot} {trims} q_{slot} vdd_load 0 rx_sampler",
             f"Cq_{slot} q_{slot} 0 {{0.15f*cap_spread}}"]
    pins, sections, end = demux
    for pin, cell in enumerate(pins, 1):
        if cell == "rx_clkpin":
            lines.append(f"xpin_{slot}_{pin} ck_{slot} vdd_load 0 rx_clkpin")
        else:
            lines.append(f"xpin_{slot}_{pin} 0 ck_{slot} pin_q_{slot}_{pin} vdd_load 0 rx_dff")
            lines.append(f"Cpin_q_{slot}_{pin} pin_q_{slot}_{pin} 0 {{0.15f*cap_spread}}")
    node = f"ck_{slot}"
    for section in range(1, sections + 1):
        lines.append(f"xroute_div_{slot}_{section} {node} div_{slot}_{section} rx_route scale={divider_route}")
        node = f"div_{slot}_{section}"
        lines.append(f"Cdiv_{slot}_{section} {node} 0 {{0.15f*cap_spread}}")
    if end == "rx_clkpin":
        lines.append(f"xdiv_{slot} {node} vdd_load 0 rx_clkpin")
    else:
        lines.append(f"xdiv_{slot} 0 {node} div_q_{slot} vdd_load 0 rx_dff")
        lines.append(f"Cdiv_q_{slot} div_q_{slot} 0 {{0.15f*cap_spread}}")
    return lines


PHASE_LOAD = "rx_pi_phase_load"
# Devices and wire loads of rx_pi that the bench phases see: the select inverters and the
# phase multiplexers, with the wire loads of their nodes
PHASE_LOAD_LINES = re.compile(r"^(Nsel_|Nmux_|Cl_sel_|Cl_mux_|Cl_even_b|Cl_odd_b)", re.IGNORECASE)


def phase_load_cell(netlist):
    """The input stage of rx_pi, taken from its own netlist, as the load that a slice not
    built puts on the bench phases."""
    text = mismatch.subckt(expanded(netlist), "rx_pi")
    lines = text.splitlines()
    head = re.sub(r"^\.subckt\s+rx_pi\b", f".subckt {PHASE_LOAD}", lines[0], flags=re.IGNORECASE)
    body = [line for line in lines[1:-1] if PHASE_LOAD_LINES.match(line)]
    if sum(1 for line in body if line.upper().startswith("NMUX_")) != 16:
        raise BenchError("rx_pi has not the 16 phase multiplexer devices that its load copies")
    return "\n".join([head] + body + [lines[-1]]) + "\n"


def phase_load_lines(slot, index):
    phases = " ".join(PHASES[index:] + PHASES[:index])
    code = " ".join(f"pi_t{unit}" for unit in range(pi_code.UNITS))
    # on the load supply, so that i(vpi) stays the measured slice's own
    return [f"* {slot.upper()} SLICE'S INPUT STAGE, LOADING THE BENCH PHASES",
            f"xpi_{slot} {phases} pi_sel_e pi_sel_o {code} pi_out_{slot} vdd_load 0 {PHASE_LOAD}"]


def build_deck(header, netlist, schedule, stop_time, table, cells=None, variants="",
               loaded=SLICES, max_step=MAX_STEP, slices=SLICES):
    """Slices and clock buffers on one code schedule, the loaded ones with their sampler
    and demux clock pins.

    A sweep that measures one slice builds that slice whole and, for each of the other
    three, only the input stage that loads the bench phases (rx_pi's own select inverters
    and phase multiplexers): the mixers and units of those slices are two thirds of the
    run's devices and load nothing that the measured slice sees.
    """
    if not slices or any(slot not in SLICES for slot in slices) or any(
            slot not in slices for slot in loaded):
        raise BenchError("slices must be named, and every loaded slice built")
    cells = cells or {slot: ("rx_pi", "rx_clkbuf") for slot in SLICES}
    vectors = ["v(ck0)"] + [f"v(ck_{slot})" for slot in slices] + ["i(vpi)", "i(vclkbuf)"]
    lines = ["* rx_pi four slices through their clock paths", header.rstrip(),
             spice.wire_params().rstrip(), netlist.rstrip()]
    if variants:
        lines.append(variants.rstrip())
    # rshunt gives the flops' and samplers' dynamic nodes a DC path at -40 C. KLU gave the
    # same edges to the femtosecond on seed cedar at ss_hot for a tenth less CPU.
    lines += [".option num_threads=1 method=gear rshunt=1e9 klu",
              "* SUPPLIES",
              "Vpi vdd_pi 0 {vdd}",
              "Vclkbuf vdd_clkbuf 0 {vdd}",
              "Vload vdd_load 0 {vdd}",
              "* SAMPLER INPUTS",
              f"Vsamp_p samp_p 0 {{vdd-0.18+{SAMPLER_INPUT / 2}}}",
              f"Vsamp_n samp_n 0 {{vdd-0.18-{SAMPLER_INPUT / 2}}}"]
    lines += clock_lines() + control_lines(schedule)
    demux = demux_load(DEMUX.read_text())
    if any(slot not in slices for slot in SLICES):
        lines.append(phase_load_cell(netlist).rstrip())
    for index, slot in enumerate(SLICES):
        if slot in slices:
            lines += slice_lines(slot, index, *cells[slot], loaded=slot in loaded, demux=demux)
        else:
            lines += phase_load_lines(slot, index)
    lines += [f".tran {TIME_STEP:.3e} {stop_time:.5e} 0 {max_step:.3e}",
              ".save " + " ".join(vectors),
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"wrdata {table} " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def simulate(header, netlist, workdir, name, schedule, stop_time, cells=None, variants="",
             loaded=SLICES, max_step=MAX_STEP, slices=SLICES):
    run_dir = Path(workdir) / name
    table = f"{name}.dat"
    deck, vectors = build_deck(header, netlist, schedule, stop_time, table, cells, variants,
                               loaded, max_step, slices)
    (run_dir / table).unlink(missing_ok=True)
    spice.run(deck, run_dir, name)
    return waves.read_table(run_dir / table, vectors)


# MEASUREMENT

def rising_near(time, wave, level, expected, reach):
    """The rising crossing nearest to an expected time, within reach of it."""
    rises = waves.crossings(time, wave, level, rising=True)
    if rises.size == 0:
        raise BenchError("no rising edge in the record")
    edge = rises[np.argmin(np.abs(rises - expected))]
    if abs(edge - expected) > reach:
        raise BenchError(f"no rising edge within {reach * 1e12:.1f} ps of {expected:.4e}")
    return edge


def falling_after(time, wave, level, edge, before):
    falls = waves.crossings(time, wave, level, rising=False)
    falls = falls[(falls > edge) & (falls < before)]
    if falls.size == 0:
        raise BenchError(f"no falling edge between {edge:.4e} and {before:.4e}")
    return falls[0]


def clock_reference(time, clock, level, edge):
    """The last ck0 crossing at or before an edge."""
    references = waves.crossings(time, clock, level, rising=True)
    references = references[references <= edge]
    if references.size == 0:
        raise BenchError(f"no ck0 edge before {edge:.4e}")
    return references[-1]


def edge_times(time, wave, vdd, edge, period=PERIOD):
    """20-80% rise time into a rising crossing and fall time of the falling edge after it."""
    window = (time > edge - period / 2) & (time < edge + period)
    t, v = time[window], wave[window]
    low, high = 0.2 * vdd, 0.8 * vdd
    rise_low = waves.crossings(t, v, low, rising=True)
    rise_high = waves.crossings(t, v, high, rising=True)
    rise_low = rise_low[rise_low <= edge]
    rise_high = rise_high[rise_high >= edge]
    fall_high = waves.crossings(t, v, high, rising=False)
    fall_high = fall_high[fall_high > edge]
    if not (rise_low.size and rise_high.size and fall_high.size):
        raise BenchError(f"incomplete clock edge at {edge:.4e}")
    fall_low = waves.crossings(t, v, low, rising=False)
    fall_low = fall_low[fall_low > fall_high[0]]
    if not fall_low.size:
        raise BenchError(f"incomplete falling edge after {edge:.4e}")
    return rise_high[0] - rise_low[-1], fall_low[0] - fall_high[0]


def unwrap_delays(raw_ps, period_ps=pi_code.PERIOD_PS):
    """Delays brought onto one turn of the code line, starting from code 0's delay."""
    spread = pi_code.residuals(raw_ps, period_ps)
    shift = raw_ps[0] - spread[0]
    return [value + shift + code * period_ps / pi_code.CODES for code, value in enumerate(spread)]


def average_power(time, current, vdd, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise BenchError("no samples to average the supply current over")
    span = time[window][-1] - time[window][0]
    return -float(np.trapezoid(current[window], time[window])) / span * vdd


# SWEEP

def ck0_time(index):
    """Mid-rail time of ck0's rising edge number index at its source."""
    return index * PERIOD + CLOCK_EDGE / 0.6 / 2


def sweep_schedule(codes, path, settle_every=SETTLE_EVERY, slot_periods=SWEEP_SLOT_PERIODS):
    """Code changes placed so that each code's measured D0 edge has a whole clock cycle
    on its code ahead of it.

    The mix node keeps a little of its last swing, most at ss_hot, so each change is
    placed a period, a clock path and LEAD_GAP ahead of the measured edge, and the
    edge a period earlier serves for the high time. Returns the (time, code) schedule,
    the expected edge of each code, the time at which the next code can first reach the
    pin, and the stop time.
    """
    schedule, expected, ends = [(0.0, codes[0])], [], []
    checked = [bool(settle_every) and schedule_checked(code, settle_every) for code in codes]
    periods = LEAD_PERIODS
    for index, code in enumerate(codes):
        edge = ck0_time(periods) + path + code * PERIOD / pi_code.CODES
        if index:
            schedule.append((edge - PERIOD - path - LEAD_GAP, code))
        expected.append(edge)
        periods += slot_periods + checked[index]
    for index in range(len(codes)):
        if index + 1 < len(codes):
            # the next code reaches the pin a clock path after its change
            ends.append(schedule[index + 1][0] + path)
        else:
            ends.append(expected[index] + PERIOD * checked[index] + 0.75 * PERIOD)
    return schedule, expected, ends, ends[-1]


def sweep_part(header, netlist, workdir, name, codes, max_step=MAX_STEP,
               settle_every=SETTLE_EVERY, cells=None, variants=""):
    """One run over a list of codes, entered like every other code from the code before
    the first, so that the step into the first code is measured on equal terms.

    The code changes do not depend on the clock path, so the run stops as late as the
    longest path needs and the path is read from its own first edge. Returns each code's
    figures, the two supplies' power and the path.
    """
    warm = [(codes[0] - 1) % pi_code.CODES]
    schedule, _, _, latest = sweep_schedule(warm + codes, PATH_LONGEST, settle_every)
    time, table = simulate(header, netlist, workdir, name, schedule, latest, cells, variants,
                           loaded=["d0"], max_step=max_step, slices=["d0"])
    vdd = header_vdd(header)
    level = vdd / 2
    path = run_path(time, table, level, warm[0])
    _, expected, ends, stop = sweep_schedule(warm + codes, path, settle_every)
    clock, output = table["v(ck0)"], table["v(ck_d0)"]
    results = {}
    for index, code in enumerate(warm + codes):
        if index == 0:
            continue
        edge = rising_near(time, output, level, expected[index], EDGE_REACH)
        first = rising_near(time, output, level, edge - PERIOD, EDGE_REACH)
        fall = falling_after(time, output, level, first, ends[index])
        figures = {"delay": edge - clock_reference(time, clock, level, edge),
                   "high": fall - first, "late": None}
        window = (time > first - PERIOD / 2) & (time < first + PERIOD)
        figures["swing"] = (float(output[window].min() / vdd), float(output[window].max() / vdd))
        try:
            figures["rise"], figures["fall"] = edge_times(time, output, vdd, first)
        except BenchError:
            # A clock short of 20% or 80% of vdd still gives its mid-rail delay and high
            # time, so the sweep goes on and the bench fails on the swing at its end
            figures["rise"] = figures["fall"] = None
        if settle_every and schedule_checked(code, settle_every):
            later = rising_near(time, output, level, edge + PERIOD, EDGE_REACH)
            figures["late"] = later - clock_reference(time, clock, level, later)
        results[code] = figures
    start = ck0_time(LEAD_PERIODS)
    power_pi = average_power(time, table["i(vpi)"], vdd, start, stop)
    power_clkbuf = average_power(time, table["i(vclkbuf)"], vdd, start, stop)
    return results, power_pi, power_clkbuf, path


def schedule_checked(code, settle_every=SETTLE_EVERY):
    return code % settle_every in (0, 1)


def settling(figures, codes, period=PERIOD):
    """Largest change of a delay, and of a step between paired codes, one edge later."""
    delay, step = [], []
    for code in codes:
        late = figures[code]["late"]
        if late is None:
            continue
        delay.append(abs((late - figures[code]["delay"] + period / 2) % period - period / 2))
        after = (code + 1) % pi_code.CODES
        if code % SETTLE_EVERY == 0 and after in figures and figures[after]["late"] is not None:
            measured = figures[after]["delay"] - figures[code]["delay"]
            settled = figures[after]["late"] - figures[code]["late"]
            step.append(abs((settled - measured + period / 2) % period - period / 2))
    return (max(delay) if delay else math.nan), (max(step) if step else math.nan)


def path_of(delay, period=PERIOD):
    """A clock path read modulo a period. Four gates and two routes take more than
    PATH_FLOOR, so a shorter figure means a path a period longer."""
    delay %= period
    return delay + period if delay < PATH_FLOOR else delay


def clock_path(header, netlist, workdir, max_step=MAX_STEP):
    """Delay from the ck0 edge to the D0 sampler clock pin at code 0, from a short run."""
    stop = ck0_time(LEAD_PERIODS + 1) + PERIOD / 2
    time, table = simulate(header, netlist, workdir, "path", [(0.0, 0)], stop, loaded=["d0"],
                           max_step=max_step, slices=["d0"])
    return run_path(time, table, header_vdd(header) / 2, 0)


def run_path(time, table, level, code):
    """Delay from the ck0 edge to the D0 sampler clock pin at code 0, from a run that
    holds code from its start: its first D0 edge after the opening LEAD_PERIODS, less the code's
    share of the period."""
    rises = waves.crossings(time, table["v(ck_d0)"], level, rising=True)
    rises = rises[rises > ck0_time(LEAD_PERIODS)]
    if rises.size == 0:
        raise BenchError("no D0 clock edge after the opening periods")
    delay = rises[0] - clock_reference(time, table["v(ck0)"], level, rises[0])
    return path_of(delay - code * PERIOD / pi_code.CODES)


def summarise(figures, codes, path, powers=()):
    """Sweep figures from each code's delay, high time, settling and edge times (seconds).

    The delays of a whole turn are unwrapped onto one code line and shifted by whole
    periods to lie nearest the clock path of the short run.
    """
    period_ps = pi_code.PERIOD_PS
    missing = [code for code in codes if code not in figures]
    if missing:
        raise BenchError(f"no figures for codes {missing[:8]}")
    duty = [figures[code]["high"] / PERIOD for code in codes]
    settle_delay, settle_step = settling(figures, codes)
    result = {
        "codes": list(codes),
        "period_ps": period_ps,
        "duty": duty,
        "duty_min": min(duty),
        "duty_max": max(duty),
        "settle_delay_ps": settle_delay * 1e12,
        "settle_step_ps": settle_step * 1e12,
    }
    if any(figures[code]["rise"] is None for code in codes):
        result["edge_rise_ps"] = result["edge_fall_ps"] = None
    else:
        result["edge_rise_ps"] = max(figures[code]["rise"] for code in codes) * 1e12
        result["edge_fall_ps"] = max(figures[code]["fall"] for code in codes) * 1e12
    if all("swing" in figures[code] for code in codes):
        # the highest low level and the lowest high level of any code
        result["clock_low_share"] = max(figures[code]["swing"][0] for code in codes)
        result["clock_high_share"] = min(figures[code]["swing"][1] for code in codes)
    if powers:
        weights = [count for count, _, _ in powers]
        result["slice_power_uw"] = sum(w * p for w, p, _ in powers) / sum(weights) * 1e6
        result["clkbuf_power_uw"] = sum(w * p for w, _, p in powers) / sum(weights) * 1e6
    raw = [figures[code]["delay"] * 1e12 for code in codes]
    if list(codes) != list(range(pi_code.CODES)):
        result["raw_delays_ps"] = raw
        return result
    delays = unwrap_delays(raw, period_ps)
    turns = round((path * 1e12 - delays[0]) / period_ps)
    delays = [delay + turns * period_ps for delay in delays]
    result.update({"delays_ps": delays, "step_max_ps": pi_code.step_max_ps(delays, period_ps),
                   "inl_deg": pi_code.inl_deg(delays, period_ps), "clock_path_ps": delays[0]})
    return result


def sweep(header, netlist, workdir, jobs=1, codes=None):
    """Every code at the corner: delay from the ck0 edge to the D0 sampler clock pin."""
    if jobs < 1:
        raise BenchError("jobs must be 1 or more")
    codes = list(range(pi_code.CODES)) if codes is None else list(codes)
    size = -(-len(codes) // jobs)
    parts = [codes[first:first + size] for first in range(0, len(codes), size)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(sweep_part, header, netlist, workdir, f"sweep_{index}", part)
                   for index, part in enumerate(parts)]
        outcomes = [future.result() for future in futures]
    figures = {}
    for results, _, _, _ in outcomes:
        figures.update(results)
    powers = [(len(part), power_pi, power_clkbuf)
              for part, (_, power_pi, power_clkbuf, _) in zip(parts, outcomes)]
    return summarise(figures, codes, outcomes[0][3], powers)


def fill_curve(codes, raw_ps, path_ps, period_ps=pi_code.PERIOD_PS):
    """Delays of all 64 codes from the delays of a few, on straight lines between them.

    The measured delays are unwrapped onto one rising turn (each next one nearest the
    nominal advance), the turn is placed nearest the clock path, and the codes between
    are filled in, with code 64 standing for code 0 a period later.
    """
    codes = list(codes)
    if len(codes) < 4 or len(codes) != len(raw_ps) or codes[0] != 0:
        raise BenchError("a curve needs code 0 and three or more codes after it, one delay each")
    if any(later <= earlier for earlier, later in zip(codes, codes[1:])) or codes[-1] >= pi_code.CODES:
        raise BenchError("curve codes must rise inside one turn")
    if not np.all(np.isfinite(raw_ps)):
        raise BenchError("curve delays that are not finite")
    measured = [float(raw_ps[0])]
    for code, previous_code, value in zip(codes[1:], codes, raw_ps[1:]):
        expected = measured[-1] + (code - previous_code) * period_ps / pi_code.CODES
        measured.append(value + round((expected - value) / period_ps) * period_ps)
    turns = round((path_ps - measured[0]) / period_ps)
    measured = [value + turns * period_ps for value in measured]
    grid = np.arange(pi_code.CODES)
    return list(np.interp(grid, codes + [pi_code.CODES], measured + [measured[0] + period_ps]))


def code_curve(header, netlist, workdir, every=4):
    """Code to delay curve from every few codes, for the model.

    The model needs the curve's place and its shape over each quadrant, not each step,
    so a quarter of the codes are run and the rest filled in; the pi bench itself runs
    every code. The settling periods stay in, although only the pi bench reads them,
    because without them a code is entered from one held two periods, and at ss_hot the
    mix node has not settled then: the curve moved by up to 0.04 ps and the RTL loop's
    wander on the model by 0.007 UI.
    """
    codes = list(range(0, pi_code.CODES, every))
    figures, _, _, path = sweep_part(header, netlist, workdir, "curve", codes)
    raw = [figures[code]["delay"] * 1e12 for code in codes]
    delays = fill_curve(codes, raw, path * 1e12)
    period_ps = pi_code.PERIOD_PS
    return {"codes_run": codes, "delays_ps": delays, "period_ps": period_ps,
            "step_max_ps": pi_code.step_max_ps(delays, period_ps),
            "inl_deg": pi_code.inl_deg(delays, period_ps), "clock_path_ps": delays[0]}


# SKEW WITH MISMATCH

def expanded(netlist):
    """Netlist text with its .include lines replaced by the files they name."""
    lines = []
    for line in netlist.splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        lines.append(Path(match.group(1)).read_text() if match else line)
    return "\n".join(lines) + "\n"


def mismatch_variants(netlist, seed):
    """Own copies of rx_pi and rx_clkbuf for every slice, each device with its draw."""
    rng = np.random.default_rng(mismatch.seed_number(seed))
    source = expanded(netlist)
    cells, texts = {}, []
    for slot in SLICES:
        names = []
        for cell in ("rx_pi", "rx_clkbuf"):
            name = f"{cell}_{slot}_{seed}"
            text, _ = mismatch.variant(source, cell, name, rng)
            texts.append(text)
            names.append(name)
        cells[slot] = tuple(names)
    return cells, "\n".join(texts) + "\n"


def die_figures(time, table, level, anchor, period=PERIOD):
    """Each data clock's error against the mean of the edge clocks on both sides, from
    the D0 edge nearest anchor: e_D0 = D0 - (E90 after + E270 before)/2 and e_D180 = D180 -
    (E90 before + E270 after)/2, positive for a late data clock, with the five edges read."""
    quarter = period / 4
    d0 = rising_near(time, table["v(ck_d0)"], level, anchor, EDGE_REACH)
    e270_before = rising_near(time, table["v(ck_e270)"], level, d0 - quarter, period / 8)
    e90_after = rising_near(time, table["v(ck_e90)"], level, d0 + quarter, period / 8)
    d180 = rising_near(time, table["v(ck_d180)"], level, d0 + 2 * quarter, period / 8)
    e90_before = rising_near(time, table["v(ck_e90)"], level, d180 - quarter, period / 8)
    e270_after = rising_near(time, table["v(ck_e270)"], level, d180 + quarter, period / 8)
    edges = np.array([e270_before, d0, e90_after, d180, e270_after])
    return d0 - (e90_after + e270_before) / 2, d180 - (e90_before + e270_after) / 2, edges


def held_schedule(codes, path, hold=SKEW_HOLD_PERIODS):
    """Code changes that hold each code for `hold` periods ahead of the period read.

    A period is read from its E270 edge before D0 to its E270 edge after D180. Each
    change comes `hold` periods, a clock path and a gap ahead of the first edge read,
    and the next change a gap after the last edge read has reached the pin. The first
    code is read two periods later than that, because the slices settle from the
    operating point more slowly than from a code change (on the one-fin slice at ss_hot
    E270's edge still moved 223 fs a period four periods in). Returns the (time, code) schedule, the
    expected D0 edge of each code's period read, and the stop time.
    """
    if not codes or hold < 2:
        raise BenchError("a held schedule needs a code and two periods or more")
    schedule, anchors = [], []
    earliest = 0.0
    for code in codes:
        index = LEAD_PERIODS
        lead = hold if schedule else hold + 2
        while True:
            anchor = ck0_time(index) + path + code * PERIOD / pi_code.CODES
            change = anchor - PERIOD / 4 - path - lead * PERIOD - LEAD_GAP
            if change >= earliest:
                break
            index += 1
        schedule.append((0.0 if not schedule else change, code))
        anchors.append(anchor)
        earliest = anchor + 0.75 * PERIOD + LEAD_GAP
    return schedule, anchors, anchors[-1] + PERIOD


def settled_errors(time, table, level, anchor, period=PERIOD, limit=SKEW_SETTLED):
    """e_D0 and e_D180 of the period read, and the largest move of its edges from the
    period before, which must stay under limit."""
    e_d0, e_d180, edges = die_figures(time, table, level, anchor, period)
    _, _, before = die_figures(time, table, level, anchor - period, period)
    moved = float(np.max(np.abs(edges - before - period)))
    if not moved < limit:
        raise BenchError(f"an edge still moved {moved * 1e15:.1f} fs from the period before "
                         f"the one read at {anchor:.4e}")
    return e_d0, e_d180, moved


def die_errors(header, netlist, workdir, name, codes, path, cells=None, variants=""):
    """e_D0, e_D180 and the settling move (s) at each code, each held in turn in one run of
    the four slices with their loads."""
    if len(set(codes)) != len(codes):
        raise BenchError("a code is held twice in one run")
    schedule, anchors, stop = held_schedule(list(codes), path)
    time, table = simulate(header, netlist, workdir, name, schedule, stop, cells, variants)
    level = header_vdd(header) / 2
    return {code: settled_errors(time, table, level, anchor) for code, anchor in zip(codes, anchors)}


def seed_errors(header, netlist, workdir, seed, codes, path):
    cells, variants = mismatch_variants(netlist, seed)
    return die_errors(header, netlist, workdir, f"skew_{seed}", codes, path, cells, variants)


def nominal_errors(header, netlist, workdir, codes, path):
    return die_errors(header, netlist, workdir, "skew_nominal", sorted(codes), path)


# SWEEP WITH MISMATCH

MISMATCH_SEEDS = tuple(mismatch.SEEDS)


def seed_slice(netlist, seed):
    """The D0 slice's rx_pi and rx_clkbuf with the draws of one seed.

    D0's cells are drawn first from a seed, so they carry the same draws as D0 in the
    skew decks of that seed.
    """
    cells, variants = mismatch_variants(netlist, seed)
    text = "\n".join(mismatch.subckt(variants, name) for name in cells["d0"]) + "\n"
    return {"d0": cells["d0"]}, text


def seed_sweep(header, netlist, workdir, seed):
    """Every code of the D0 slice with one seed's mismatch, in one run."""
    codes = list(range(pi_code.CODES))
    cells, variants = seed_slice(netlist, seed)
    figures, power_pi, power_clkbuf, path = sweep_part(header, netlist, workdir, f"sweep_{seed}",
                                                       codes, cells=cells, variants=variants)
    return summarise(figures, codes, path, [(len(codes), power_pi, power_clkbuf)])


def mismatch_sweeps(header, netlist, workdir, jobs=1, seeds=MISMATCH_SEEDS):
    """The whole sweep for each seed, jobs runs at a time. Returns the summary of every
    seed that ran and the error of every seed that did not."""
    if jobs < 1:
        raise BenchError("jobs must be 1 or more")
    results, errors = {}, {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {seed: pool.submit(seed_sweep, header, netlist, workdir, seed) for seed in seeds}
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except (spice.SimulationError, BenchError, mismatch.MismatchError, ValueError,
                    KeyError) as error:
                errors[seed] = error
    return results, errors


def worst_of_seeds(results, seeds=MISMATCH_SEEDS, keys=("step_max_ps", "inl_deg")):
    """The largest of each figure over the seeds, with the seed that gave it. Every seed
    must be there with a finite figure, and no other; a tie goes to the earlier seed."""
    missing = [seed for seed in seeds if seed not in results]
    unknown = [seed for seed in results if seed not in seeds]
    if not seeds or missing or unknown:
        raise BenchError(f"seeds missing {missing} or not named {unknown}")
    worst = {}
    for key in keys:
        values = []
        for seed in seeds:
            value = results[seed].get(key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"seed {seed} has no {key}")
            values.append((value, seed))
        worst[key] = max(values, key=lambda pair: pair[0])
    return worst


def write_seed_tables(workdir, results, seeds=MISMATCH_SEEDS):
    with open(Path(workdir) / "seeds.csv", "w") as handle:
        handle.write("seed,step_max_ps,inl_deg,settle_step_ps\n")
        for seed in seeds:
            if seed in results:
                result = results[seed]
                handle.write(f"{seed},{result['step_max_ps']:.4f},{result['inl_deg']:.4f},"
                             f"{result['settle_step_ps']:.4f}\n")
    for seed, result in results.items():
        with open(Path(workdir) / f"delays_{seed}.csv", "w") as handle:
            handle.write("code,delay_ps,duty\n")
            for code, (delay, duty) in enumerate(zip(result["delays_ps"], result["duty"])):
                handle.write(f"{code},{delay:.4f},{duty:.5f}\n")


def report_mismatch(results, errors, seeds=MISMATCH_SEEDS):
    """Print each seed's figures and the worst of them, and return what failed: a seed
    that did not run, did not settle or gave no whole edge."""
    for seed in seeds:
        if seed in results:
            print(f"step_max_ps_{seed} = {results[seed]['step_max_ps']:.4f}")
            print(f"inl_deg_{seed} = {results[seed]['inl_deg']:.4f}")
    problems = [f"seed {seed}: {errors[seed]}" for seed in seeds if seed in errors]
    if not problems:
        worst = worst_of_seeds(results, seeds)
        step, step_seed = worst["step_max_ps"]
        inl, inl_seed = worst["inl_deg"]
        print(f"pi_mismatch_step_max_ps = {step:.4f}")
        print(f"pi_mismatch_inl_deg = {inl:.4f}")
        settle = max(results[seed]["settle_step_ps"] for seed in seeds)
        print(f"pi_mismatch_settle_step_ps = {settle:.4f}")
        print(f"worst seeds: {step_seed} for the step, {inl_seed} for the INL")
    for seed in seeds:
        result = results.get(seed)
        if result is None:
            continue
        if not result["settle_step_ps"] <= SETTLE_LIMIT * 1e12:
            problems.append(f"seed {seed}: steps still moving {result['settle_step_ps']:.3f} ps "
                            "one edge later")
        if result["edge_rise_ps"] is None:
            problems.append(f"seed {seed}: the D0 sampler clock swings "
                            f"{result['clock_low_share']:.3f} to {result['clock_high_share']:.3f} "
                            "of vdd, short of 20% and 80%")
    return problems


# MAIN

def mismatch_main(header, netlist, workdir, jobs):
    try:
        workdir.mkdir(parents=True, exist_ok=True)
        results, errors = mismatch_sweeps(header, netlist, workdir, jobs)
        write_seed_tables(workdir, results)
        problems = report_mismatch(results, errors)
        sys.stdout.flush()
        print(f"cpu_s = {spice.children_cpu_s():.0f}")
        if problems:
            raise BenchError("; ".join(problems))
    except (spice.SimulationError, BenchError, mismatch.MismatchError, ValueError, KeyError,
            FileNotFoundError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes side by side")
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    parser.add_argument("--mismatch", action="store_true",
                        help="every code of the D0 slice with each named mismatch seed, one run "
                             "a seed, in place of the sweep without mismatch")
    args = parser.parse_args()
    spice.set_wire_scales(args)

    # absolute, because the logic harness runs from a folder of its own
    bench = "pi_mismatch" if args.mismatch else "pi"
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / bench / args.corner)))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    netlist = spice.netlist_text()

    if args.mismatch:
        return mismatch_main(header, netlist, workdir, args.jobs)
    try:
        result = sweep(header, netlist, workdir, args.jobs)
        with open(workdir / "delays.csv", "w") as handle:
            handle.write("code,delay_ps,duty\n")
            for code, (delay, duty) in enumerate(zip(result["delays_ps"], result["duty"])):
                handle.write(f"{code},{delay:.4f},{duty:.5f}\n")
        print(f"step_max_ps = {result['step_max_ps']:.4f}")
        print(f"inl_deg = {result['inl_deg']:.4f}")
        print(f"duty_min = {result['duty_min']:.4f}")
        print(f"duty_max = {result['duty_max']:.4f}")
        print(f"clock_path_ps = {result['clock_path_ps']:.3f}")
        print(f"settle_delay_ps = {result['settle_delay_ps']:.4f}")
        print(f"settle_step_ps = {result['settle_step_ps']:.4f}")
        print(f"clock_low_share = {result['clock_low_share']:.3f}")
        print(f"clock_high_share = {result['clock_high_share']:.3f}")
        if result["edge_rise_ps"] is not None:
            print(f"edge_rise_ps = {result['edge_rise_ps']:.3f}")
            print(f"edge_fall_ps = {result['edge_fall_ps']:.3f}")
        print(f"slice_power_uw = {result['slice_power_uw']:.1f}")
        print(f"clkbuf_power_uw = {result['clkbuf_power_uw']:.1f}")
        sys.stdout.flush()
        print(f"cpu_s = {spice.children_cpu_s():.0f}")
        # Both checks fail the bench once its figures are printed, so that a run with
        # doubled wires shows how far it is off
        if not result["settle_step_ps"] <= SETTLE_LIMIT * 1e12:
            raise BenchError(f"steps still moving {result['settle_step_ps']:.3f} ps one edge later")
        if result["edge_rise_ps"] is None:
            raise BenchError(f"the D0 sampler clock swings {result['clock_low_share']:.3f} to "
                             f"{result['clock_high_share']:.3f} of vdd, short of 20% and 80%")
    except (spice.SimulationError, BenchError, mismatch.MismatchError, ValueError, KeyError,
            FileNotFoundError) as error:
        print(f"pi bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
