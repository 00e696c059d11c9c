#!/usr/bin/env python3
import argparse
import math
import os
import random
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.lane import clock_lines, logic_lines  # noqa: E402
from benches.lib import retiming, spice  # noqa: E402
from model.pi_code import wires as code_wires  # noqa: E402

ROOT = spice.ROOT
PERIOD = 125e-12
PHASES = retiming.PHASES
SLICE_PHASES = {"d0": "ck0 ck90 ck180 ck270", "e90": "ck90 ck180 ck270 ck0",
                "d180": "ck180 ck270 ck0 ck90", "e270": "ck270 ck0 ck90 ck180"}

# Sampler input
INPUT_MV = 6.0                 # differential, the slowest decisions
BUFFER_OHMS = 360              # rx_buffer load resistor, its output resistance
INPUT_EDGE = 15e-12            # 0-100%
TRIM_MID = 0b100000
PATTERN_SEED = "retiming_stream"

# Code wires
CONTROL_OHMS = 1000
CODE_EDGE = 15e-12             # 0-100%, from the logic's flops
# Each pass steps across a quadrant boundary and inside a quadrant, in both directions.
CODE_CYCLE = (15, 16, 15, 14)
CHANGES = 12
FIRST_CHANGE = 4 * PERIOD
# Two periods apart, so every slice has taken one change before the next, and 1/12 period
# later on the clocks each time, so each kind of step lands at three timings in the period.
CHANGE_SPACING = 2 * PERIOD + PERIOD / 12
TAIL = 2.5 * PERIOD
# The interpolators settle from the operating point in the first periods, whose edges
# come up to 13 ps early at ss_hot, so every figure is taken after this time.
SETTLE = FIRST_CHANGE - PERIOD

# Simulation
TIME_STEP = 0.5e-12
MAX_STEP = 2e-12
PRE_RUN = 3.5 * PERIOD
READ_DELAY = 100e-12           # after a sampler clock edge, where its q holds the decision


# STIMULUS

def code_schedule(changes=CHANGES, first=FIRST_CHANGE, spacing=CHANGE_SPACING, cycle=CODE_CYCLE):
    """Start code and the (time, code) of every change."""
    start = cycle[0]
    events = [(first + index * spacing, cycle[(index + 1) % len(cycle)]) for index in range(changes)]
    return start, events


def wire_pwl(start, events, edge=CODE_EDGE):
    """PWL points (time, level 0 or 1) of every code wire for a code schedule."""
    levels = code_wires(start)
    points = {name: [(0.0, level)] for name, level in levels.items()}
    for time, code in events:
        for name, level in code_wires(code).items():
            if level != levels[name]:
                points[name] += [(time, levels[name]), (time + edge, level)]
                levels[name] = level
    return points


def stream_pattern(phase, count, seed=PATTERN_SEED):
    """Decisions of one sampler, one a period: a change in three periods of four.

    Holds fall at random from a seed named for the stream, so the four streams differ,
    both directions of change reach every flop, and no stretch of the run repeats.
    """
    generator = random.Random(f"{seed}_{phase}")
    bits = [1]
    for _ in range(1, count):
        bits.append(bits[-1] if generator.random() < 0.25 else 1 - bits[-1])
    return bits


def input_pwl(bits, clock_phase, edge=INPUT_EDGE, period=PERIOD):
    """Differential sign (+1 or -1) of a sampler input as PWL points.

    Decision m is taken at clock_phase + m periods, and the input changes half a period
    ahead of it, so it has settled whatever the code does to the clock.
    """
    points = [(0.0, 1 if bits[0] else -1)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            change = clock_phase + (index - 0.5) * period
            if change <= points[-1][0]:
                raise ValueError("input change lands before the previous one")
            points += [(change, 1 if bits[index - 1] else -1), (change + edge, 1 if bits[index] else -1)]
    return points


def source_text(points, level):
    """PWL, or a DC level when nothing changes, of points given as (time, value)."""
    if len(points) == 1:
        return level(points[0][1])
    return "pwl(" + " ".join(f"{time * 1e12:.4f}p {level(value)}" for time, value in points) + ")"


# DECK

def clock_path_lines():
    lines = ["* INTERPOLATORS, ROUTES AND CLOCK BUFFERS"]
    code = " ".join(f"pi_t{index}" for index in range(16))
    for phase in PHASES:
        lines += [f"Xpi_{phase} {SLICE_PHASES[phase]} pi_sel_e pi_sel_o {code} pi_out_{phase} vdd vss rx_pi",
                  f"Xroute_pi_{phase}_1 pi_out_{phase} pi_mid_{phase} rx_route scale={{0.75*wire_scale*wire_scale_pi}}",
                  f"Xroute_pi_{phase}_2 pi_mid_{phase} clkbuf_in_{phase} rx_route scale={{0.75*wire_scale*wire_scale_pi}}",
                  f"Xclkbuf_{phase} clkbuf_in_{phase} clkbuf_out_{phase} vdd vss rx_clkbuf",
                  f"Xroute_clk_{phase}_1 clkbuf_out_{phase} clk_{phase}_1 rx_route scale={{wire_scale*wire_scale_clk*25/30}}",
                  f"Xroute_clk_{phase}_2 clk_{phase}_1 clk_{phase}_2 rx_route scale={{wire_scale*wire_scale_clk*25/30}}",
                  f"Xroute_clk_{phase}_3 clk_{phase}_2 ck_{phase} rx_route scale={{wire_scale*wire_scale_clk*25/30}}"]
    return lines


def code_lines(start, events):
    lines = ["* CODE WIRES, FROM FLOPS THROUGH 1 KOHM"]
    for name, points in wire_pwl(start, events).items():
        text = source_text(points, lambda level: f"{{{level}*vdd}}")
        lines += [f"Vcode_{name} code_{name}_src 0 {text}",
                  f"Rcode_{name} code_{name}_src pi_{name} {{{CONTROL_OHMS}*res_spread}}"]
    return lines


def sampler_lines(inputs, common):
    """Four samplers, each on its own input pair driven through the buffer's load resistance."""
    lines = ["* SAMPLER INPUTS AND SAMPLERS, TRIM AT MID-SCALE"]
    half = INPUT_MV / 2e3
    for phase in PHASES:
        for side, sign in (("p", 1), ("n", -1)):
            text = source_text(inputs[phase], lambda value: f"{{{common}{value * sign * half:+g}}}")
            lines += [f"Vin_{phase}_{side} in_{phase}_{side}_src 0 {text}",
                      f"Rin_{phase}_{side} in_{phase}_{side}_src drive_{phase}_{side} {{{BUFFER_OHMS}*res_spread}}",
                      f"Xroute_in_{phase}_{side}1 drive_{phase}_{side} in_{phase}_{side}1 rx_route scale={{wire_scale}}",
                      f"Xroute_in_{phase}_{side}2 in_{phase}_{side}1 in_{phase}_{side}2 rx_route scale={{wire_scale}}",
                      f"Xroute_in_{phase}_{side}3 in_{phase}_{side}2 in_{phase}_{side} rx_route scale={{wire_scale}}"]
        trims = []
        for bit in range(7, -1, -1):
            level = (TRIM_MID >> bit) & 1
            lines += [f"Vtrim_{phase}_{bit} trim_{phase}_{bit}_src 0 {{{level}*vdd}}",
                      f"Rtrim_{phase}_{bit} trim_{phase}_{bit}_src trim_{phase}_{bit} {{{CONTROL_OHMS}*res_spread}}"]
            trims.append(f"trim_{phase}_{bit}")
        lines.append(f"Xsampler_{phase} in_{phase}_p in_{phase}_n ck_{phase} {' '.join(trims)} q_{phase} vdd vss rx_sampler")
    return lines


def demux_lines():
    outputs = [f"data{index}" for index in range(8)] + [f"edge{index}" for index in range(8)]
    lines = ["* DEMULTIPLEXER AND ITS 50 UM ROUTES",
             "Xdemux q_d0 q_e90 q_d180 q_e270 ck_d0 ck_e90 ck_d180 ck_e270 "
             + " ".join(f"demux_{name}" for name in outputs) + " demux_clk_beat vdd vss rx_demux"]
    for name in outputs + ["clk_beat"]:
        nets = [f"demux_{name}"] + [f"{name}_route{index}" for index in range(1, 5)] + [name]
        for index in range(5):
            lines.append(f"Xroute_{name}_{index + 1} {nets[index]} {nets[index + 1]} rx_route scale={{wire_scale}}")
    return lines


def buffer_lines():
    """An idle rx_term and rx_buffer, whose output common mode the sampler inputs take."""
    return ["* BUFFER AT IDLE, FOR ITS COMMON MODE",
            "Xterm_idle idle_p idle_n idle_vcm vdd vss rx_term",
            "Xbuffer_idle idle_p idle_n idle_out_p idle_out_n idle_cal vdd vss rx_buffer",
            "Vcal_idle idle_cal 0 0"]


def deck_text(header, netlist, title, inputs, common, start, events, stop, vectors, extra=(),
              phase=0, pins=None):
    lines = [title, header.rstrip(), spice.wire_params().rstrip(), netlist.rstrip(),
             spice.parent_text(["rx_demux"]).rstrip(),
             # rshunt gives the clocked-inverter flops' dynamic nodes a DC path. KLU takes a
             # third off the CPU of a run and gives the same time points.
             ".option num_threads=1 method=gear rshunt=1e9 klu",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    lines += clock_lines() + code_lines(start, events) + clock_path_lines()
    lines += sampler_lines(inputs, common) + demux_lines()
    lines += (logic_lines() if pins is None else list(pins)) + list(extra)
    lines += retiming.startup_lines("xdemux", [f"xsampler_{name}" for name in PHASES],
                                    retiming.corner_vdd(header), phase)
    lines += [f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}",
              ".save " + " ".join(f"v({name})" for name in vectors),
              ".control", "run",
              "wrdata waves.txt " + " ".join(f"v({name})" for name in vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer_vectors():
    names = []
    for flop in retiming.transfers():
        for role in ("data", "clock"):
            names.append(retiming.vector_name(flop[role]))
    names += list(retiming.capture_taps()) + ["clk_beat"]
    return list(dict.fromkeys(names))


# MEASUREMENTS

def clock_phases(time, clocks, vdd, period=PERIOD):
    """Rising edge of each sampler clock within the period, from the last edge of a run."""
    phases = {}
    for phase, wave in clocks.items():
        edges = retiming.crossings(time, wave, vdd / 2, +1)
        if len(edges) < 2:
            raise retiming.WaveformError(f"clock {phase} has fewer than two rising edges")
        phases[phase] = edges[-1] % period
    return phases


def clock_edges(time, wave, vdd, low=0.2, high=0.8):
    """20-80% rise and fall times of the last rising and the last falling edge of a clock."""
    edges = {}
    for name, direction, first, last in (("rise", +1, low, high), ("fall", -1, high, low)):
        ends = retiming.crossings(time, wave, last * vdd, direction)
        if not ends:
            raise retiming.WaveformError(f"clock has no {name} edge")
        starts = [t for t in retiming.crossings(time, wave, first * vdd, direction) if t < ends[-1]]
        if not starts:
            raise retiming.WaveformError(f"clock {name} edge has no start")
        edges[name] = ends[-1] - starts[-1]
    return edges


def clock_swing(time, wave, vdd):
    """Lowest and highest level of a clock over the last half of its record, as shares of vdd."""
    late = [value for moment, value in zip(time, wave) if moment >= time[-1] / 2]
    if len(late) < 2 or not all(math.isfinite(value) for value in late):
        raise retiming.WaveformError("the clock record is empty or garbled")
    return min(late) / vdd, max(late) / vdd


def phase_skews(phases, period=PERIOD):
    """D180 against D0 less half a period, and E90 against D0 less a quarter."""
    def wrapped(value):
        return (value + period / 2) % period - period / 2

    return {"d0_d180": wrapped(phases["d180"] - phases["d0"] - period / 2),
            "e90_d0": wrapped(phases["e90"] - phases["d0"] - period / 4)}


def period_extremes(time, clocks, vdd, after=0.0):
    """Shortest and longest period between rising edges of any sampler clock after a time."""
    shortest, longest = math.inf, -math.inf
    for phase, wave in clocks.items():
        edges = [edge for edge in retiming.crossings(time, wave, vdd / 2, +1) if edge >= after]
        if len(edges) < 2:
            raise retiming.WaveformError(f"clock {phase} has fewer than two rising edges")
        for earlier, later in zip(edges, edges[1:]):
            shortest = min(shortest, later - earlier)
            longest = max(longest, later - earlier)
    return shortest, longest


def decision_errors(time, clock, q, bits, clock_phase, vdd, delay=READ_DELAY, period=PERIOD):
    """Decisions of one sampler that differ from its pattern, and how many were read."""
    errors = count = 0
    for edge in retiming.crossings(time, clock, vdd / 2, +1):
        index = round((edge - clock_phase) / period)
        if edge + delay > time[-1] or not 0 <= index < len(bits):
            continue
        if abs(edge - clock_phase - index * period) > period / 4:
            raise retiming.WaveformError(f"clock edge at {edge:.4e} s is off the expected phase")
        decided = int(retiming.value_at(time, q, edge + delay) > vdd / 2)
        errors += decided != bits[index]
        count += 1
    if count == 0:
        raise retiming.WaveformError("no sampler decision was read")
    return errors, count


# RUN

# Each divider phase as the divider state held at the start and the delay of the code and
# data in periods. The first E90 pulse from the operating point is a runt at ss_hot (0.44 V
# of 0.665 V), which discharges a high slave node of the half-rate divider through its
# clk-gated device but cannot charge a low one, so a start with that node high lands in
# the phase of another. Only the two starts with it low are held, and the code and data of
# the other two runs come one period later, which moves the capture edges one E90 edge
# against them.
DIVIDER_RUNS = {0: (0, 0), 1: (2, 0), 2: (0, 1), 3: (2, 1)}


def moving_run(header, netlist, workdir, patterns, phases, common, phase):
    """Moving-code run in one divider phase; its columns after SETTLE on the code's time."""
    state, periods = DIVIDER_RUNS[phase]
    delay = periods * PERIOD
    start, events = code_schedule(first=FIRST_CHANGE + delay)
    inputs = {name: input_pwl(patterns[name], phases[name] + delay) for name in PHASES}
    vectors = transfer_vectors()
    deck = deck_text(header, netlist, f"* retiming bench, code steps across the retiming window, "
                     f"divider phase {phase}", inputs, common, start, events,
                     events[-1][0] + TAIL, vectors, phase=state)
    folder = workdir / f"moving_{phase}"
    spice.run(deck, folder, "moving")
    columns = retiming.read_table(folder / "waves.txt", vectors)
    first = next(index for index, instant in enumerate(columns["time"]) if instant >= SETTLE + delay)
    columns = {name: wave[first:] for name, wave in columns.items()}
    columns["time"] = [instant - delay for instant in columns["time"]]
    # the logic's pins sit at the far end of the 50 um routes
    for name in list(retiming.capture_taps()) + ["clk_beat"]:
        columns[f"{name}_far"] = columns[name]
    return columns


def capture_alignment(time, e90, quarter, vdd):
    """E90 rising edges before each rising edge of the capture clock, modulo four.

    The same for every capture edge of a run; runs whose dividers start in different
    phases must give different values.
    """
    edges = retiming.crossings(time, e90, vdd / 2, +1)
    captures = retiming.crossings(time, quarter, vdd / 2, +1)
    if len(captures) < 2:
        raise retiming.WaveformError("the capture clock has fewer than two rising edges")
    counts = {sum(edge < capture for edge in edges) % 4 for capture in captures}
    if len(counts) != 1:
        raise retiming.WaveformError("the capture clock slips against E90 within the run")
    return counts.pop()


def worst_over_phases(results):
    """Worst setup and hold slack over every transfer of every phase, with where each is."""
    if not results or any(not rows for _, rows in results.values()):
        raise retiming.WaveformError("a divider phase has no transfers")
    found = {}
    for kind in ("setup_slack", "hold_slack"):
        found[kind] = min(((row[kind], phase, row) for phase, (_, rows) in sorted(results.items())
                           for row in rows), key=lambda item: item[0])
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    args = parser.parse_args()
    spice.set_wire_scales(args)

    # absolute, because the logic harness runs from a folder of its own
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "retiming" / args.corner)))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    netlist = spice.netlist_text()
    vdd = retiming.corner_vdd(header)
    start, events = code_schedule()
    stop = events[-1][0] + TAIL
    count = int(stop / PERIOD) + 2
    patterns = {phase: stream_pattern(phase, count) for phase in PHASES}

    # CLOCK PHASES AND BUFFER COMMON MODE, STATIC CODE
    steady = {phase: [(0.0, 1)] for phase in PHASES}
    vectors = [f"ck_{phase}" for phase in PHASES] + ["idle_out_p", "idle_out_n"]
    deck = deck_text(header, netlist, "* retiming bench, clock phases at a static code", steady,
                     "0.515", start, [], PRE_RUN, vectors, buffer_lines())
    spice.run(deck, workdir / "phases", "phases")
    columns = retiming.read_table(workdir / "phases" / "waves.txt", vectors)
    phases = clock_phases(columns["time"], {phase: columns[f"ck_{phase}"] for phase in PHASES}, vdd)
    common = (columns["idle_out_p"][-1] + columns["idle_out_n"][-1]) / 2
    for phase in PHASES:
        print(f"clock_phase_{phase}_ps = {phases[phase] * 1e12:.2f}")
    short = []
    for phase in PHASES:
        low, high = clock_swing(columns["time"], columns[f"ck_{phase}"], vdd)
        print(f"clock_low_share_{phase} = {low:.3f}")
        print(f"clock_high_share_{phase} = {high:.3f}")
        try:
            edges = clock_edges(columns["time"], columns[f"ck_{phase}"], vdd)
        except retiming.WaveformError:
            # A clock short of 20% or 80% of vdd still gives the slack from its mid-rail
            # crossings, so the moving-code runs go on and the bench fails at its end
            short.append(f"clock {phase} swings {low:.3f} to {high:.3f} of vdd, short of 20% and 80%")
            continue
        print(f"clock_rise_{phase}_ps = {edges['rise'] * 1e12:.2f}")
        print(f"clock_fall_{phase}_ps = {edges['fall'] * 1e12:.2f}")
    for name, value in phase_skews(phases).items():
        print(f"skew_{name}_ps = {value * 1e12:.2f}")
    print(f"input_common_v = {common:.4f}")

    # MOVING CODE IN EVERY DIVIDER PHASE, AND THE FLOP AT THE CORNER
    divider_phases = range(retiming.DIVIDER_PHASES)
    with ThreadPoolExecutor(max_workers=spice.BENCH_JOBS) as pool:
        flop_job = pool.submit(retiming.characterise, header, workdir / "dff")
        jobs = {phase: pool.submit(moving_run, header, netlist, workdir, patterns, phases,
                                   f"{common:.5f}", phase) for phase in divider_phases}
        flop = flop_job.result()
        runs = {phase: job.result() for phase, job in jobs.items()}

    results = {phase: retiming.analyse(columns, vdd, flop["setup"], flop["hold"])
               for phase, columns in runs.items()}
    with open(workdir / "retiming.csv", "w") as handle:
        handle.write("divider_phase,flop,launch,capture,setup_slack_ps,hold_slack_ps\n")
        for phase, (_, rows) in sorted(results.items()):
            for row in rows:
                handle.write(f"{phase},{row['name']},{row['launch']},{row['capture']},"
                             f"{row['setup_slack'] * 1e12:.2f},{row['hold_slack'] * 1e12:.2f}\n")
    alignments = {phase: capture_alignment(columns["time"], columns["ck_e90"],
                                           columns[retiming.vector_name("quarter")], vdd)
                  for phase, columns in runs.items()}
    for phase, alignment in alignments.items():
        print(f"capture_alignment_phase{phase} = {alignment}")
    worst = worst_over_phases(results)
    for kind, (_, phase, row) in worst.items():
        print(f"worst {kind.replace('_', ' ')}: {row['name']} ({row['launch']} -> {row['capture']}) "
              f"in divider phase {phase}", file=sys.stderr)

    errors = reads = order_errors = beats = 0
    for phase, columns in runs.items():
        time = columns["time"]
        clocks = {name: columns[f"ck_{name}"] for name in PHASES}
        for name in PHASES:
            wrong, read = decision_errors(time, clocks[name], columns[f"q_{name}"], patterns[name],
                                          phases[name], vdd)
            errors += wrong
            reads += read
        order_errors += results[phase][0]["bit_order_errors"]
        beats += results[phase][0]["beats_checked"]
    periods = [period_extremes(columns["time"], {name: columns[f"ck_{name}"] for name in PHASES}, vdd)
               for columns in runs.values()]
    shortest = min(low for low, _ in periods)
    longest = max(high for _, high in periods)
    figures = {key: [results[phase][0][key] for phase in divider_phases]
               for key in results[0][0]}
    cpu = spice.children_cpu_s()

    print(f"dff_setup_ps = {flop['setup'] * 1e12:.2f}")
    print(f"dff_hold_ps = {flop['hold'] * 1e12:.2f}")
    print(f"dff_tcq_ps = {max(flop[key] for key in flop if key.startswith('tcq_')) * 1e12:.2f}")
    print(f"d_sa_min_ps = {min(figures['d_sa_min_ps']):.2f}")
    print(f"d_sa_max_ps = {max(figures['d_sa_max_ps']):.2f}")
    print(f"clock_period_min_ps = {shortest * 1e12:.2f}")
    print(f"clock_period_max_ps = {longest * 1e12:.2f}")
    print(f"sampler_errors = {errors}")
    print(f"sampler_decisions = {reads}")
    print(f"bit_order_errors = {order_errors}")
    print(f"beats_checked = {beats}")
    for name in PHASES:
        print(f"latency of {name}: {min(figures[f'latency_{name}_min_ps']):.1f} "
              f"to {max(figures[f'latency_{name}_max_ps']):.1f} ps", file=sys.stderr)
    latency = max(max(figures[f"latency_{name}_max_ps"]) for name in PHASES)
    print(f"latency_max_ps = {latency:.1f}")
    print(f"output_setup_ps = {min(figures['output_setup_min_ps']):.2f}")
    print(f"output_hold_ps = {min(figures['output_hold_min_ps']):.2f}")
    for phase in divider_phases:
        print(f"setup_slack_phase{phase}_ps = {figures['setup_slack_min_ps'][phase]:.2f}")
        print(f"hold_slack_phase{phase}_ps = {figures['hold_slack_min_ps'][phase]:.2f}")
    print(f"cpu_s = {cpu:.1f}")
    print(f"setup_slack_ps = {worst['setup_slack'][0] * 1e12:.2f}")
    print(f"hold_slack_ps = {worst['hold_slack'][0] * 1e12:.2f}")

    failures = list(short)
    if len(set(alignments.values())) != len(alignments):
        failures.append("the divider phases do not reach every capture alignment against E90")
    if order_errors:
        failures.append(f"{order_errors} bits leave rx_demux out of order")
    if errors:
        failures.append(f"{errors} sampler decisions differ from the input pattern")
    if failures:
        print("; ".join(failures), file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
