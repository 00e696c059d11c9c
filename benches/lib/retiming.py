import math
import sys
from pathlib import Path

from benches.lib import spice

PHASES = ("d0", "e90", "d180", "e270")
CLOCK_OFFSET_PS = {"d0": 0.0, "e90": 31.25, "d180": 62.5, "e270": 93.75}
PERIOD_PS = 125.0


class WaveformError(ValueError):
    pass


# TRANSFERS

def _stream(phase, sync_clocks, shift_clock, shift_count):
    """Flops of one sampler stream, first capture first."""
    flops = []
    data, launch = f"q_{phase}", phase
    stages = [(f"xsync_{phase}_{letter}", f"{phase}_{letter}", clock)
              for letter, clock in zip("ab", sync_clocks)]
    stages += [(f"xshift_{phase}_{index}", f"{phase}_{index}", shift_clock)
               for index in range(1, shift_count + 1)]
    for name, output, clock in stages:
        flops.append(dict(name=name, data=data, clock=f"ck_{clock}", output=output,
                          launch=launch, capture=clock))
        data, launch = output, clock
    return flops


# Every hop between clocks is 270 degrees, so the D180 and E270 streams take two
# synchronising stages and run one period behind the D0 and E90 streams.
STREAMS = {"d0": ([], "e270", 5), "e90": ([], "d0", 5),
           "d180": (["e90", "d0"], "e270", 4), "e270": (["d180", "e90"], "d0", 4)}


def capture_taps():
    """Shift register stage behind each output bit, oldest bit first."""
    taps = {}
    for group in range(4):
        taps[f"data{2 * group}"] = f"d180_{4 - group}"
        taps[f"data{2 * group + 1}"] = f"d0_{5 - group}"
        taps[f"edge{2 * group}"] = f"e270_{4 - group}"
        taps[f"edge{2 * group + 1}"] = f"e90_{5 - group}"
    return taps


def transfers():
    """Every retiming flop in rx_demux, with nodes local to the instance.

    A node that is a port of rx_demux (q_*, ck_*) is named by the port, so the
    caller maps it to the net that it connected.
    """
    flops = []
    for phase, (syncs, shift_clock, count) in STREAMS.items():
        flops += _stream(phase, syncs, shift_clock, count)
    launches = {flop["output"]: flop["capture"] for flop in flops}
    for output, tap in capture_taps().items():
        flops.append(dict(name=f"xcapture_{output}", data=tap, clock="quarter",
                          output=output, launch=launches[tap], capture="e90/4"))
    return flops


def vector_name(node, instance="xdemux", ports=None):
    """ngspice vector for a node of the rx_demux instance."""
    ports = ports or {}
    if node in ports:
        return ports[node]
    if node.startswith(("q_", "ck_")) or node in capture_taps():
        return node
    return f"{instance}.{node}"


# WAVEFORMS

def column(columns, name):
    if name not in columns:
        raise WaveformError(f"the run holds no {name} column")
    return columns[name]


def _check(time, *waves):
    if time is None or len(time) < 2:
        raise WaveformError("waveform has fewer than two points")
    for wave in waves:
        if wave is None or len(wave) != len(time):
            raise WaveformError("waveform length differs from the time axis")
    for value in list(time) + [v for wave in waves for v in wave]:
        if not math.isfinite(value):
            raise WaveformError("waveform holds a value that is not finite")
    if any(later < earlier for earlier, later in zip(time, time[1:])) or time[-1] <= time[0]:
        raise WaveformError("time axis runs backwards")


def crossings(time, wave, level, direction=0):
    """Interpolated times where wave crosses level (direction +1 rising, -1 falling, 0 both)."""
    _check(time, wave)
    found = []
    for i in range(1, len(time)):
        before, after = wave[i - 1] - level, wave[i] - level
        if before < 0 <= after or before >= 0 > after:
            rising = after > before
            if direction == 0 or (direction > 0) == rising:
                fraction = before / (before - after)
                found.append(time[i - 1] + fraction * (time[i] - time[i - 1]))
    return found


def value_at(time, wave, instant):
    if instant < time[0] or instant > time[-1]:
        raise WaveformError(f"instant {instant} lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span == 0:
        return wave[high]
    return wave[low] + (wave[high] - wave[low]) * (instant - time[low]) / span


def slacks(time, data_wave, clock_wave, vdd, setup, hold):
    """Worst setup slack and worst hold slack of one flop over a run.

    At every rising clock crossing of vdd/2, setup slack is the time since the
    last data crossing minus setup, and hold slack is the time to the next data
    crossing minus hold. An edge with no data crossing on one side gives no figure
    on that side.
    """
    if not vdd > 0:
        raise WaveformError("vdd must be positive")
    edges = crossings(time, clock_wave, vdd / 2, +1)
    changes = crossings(time, data_wave, vdd / 2)
    if not edges:
        raise WaveformError("clock never rises through vdd/2")
    if not changes:
        raise WaveformError("data never crosses vdd/2")
    worst_setup = worst_hold = math.inf
    for edge in edges:
        before = [change for change in changes if change <= edge]
        after = [change for change in changes if change > edge]
        if before:
            worst_setup = min(worst_setup, edge - before[-1] - setup)
        if after:
            worst_hold = min(worst_hold, after[0] - edge - hold)
    if math.isinf(worst_setup) or math.isinf(worst_hold):
        raise WaveformError("no clock edge has data crossings on both sides")
    return worst_setup, worst_hold


def read_table(path, names):
    """Columns of an ngspice wrdata file, as a dict of name to list, plus 'time'."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"{path} is missing")
    columns = {name: [] for name in ["time"] + list(names)}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}: a row has {len(fields)} fields, not {2 * len(names)}")
        values = [float(field) for field in fields]
        columns["time"].append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[2 * index + 1])
    if len(columns["time"]) < 2:
        raise WaveformError(f"{path} holds no waveform")
    return columns


# BIT ORDER

def stream_bits(time, waves, clocks, vdd, delay=100e-12):
    """Decision of each sampler stream in each D0 period, with its clock edge.

    Group m is the D0 decision at D0 edge m and the E90, D180 and E270 decisions at
    the first edges of those clocks after it. Each stand-in output is read delay
    after its own edge, when it has settled and still holds.
    """
    d0_edges = crossings(time, clocks["d0"], vdd / 2, +1)
    groups = []
    for start in d0_edges:
        group = {}
        for phase in PHASES:
            edges = [edge for edge in crossings(time, clocks[phase], vdd / 2, +1)
                     if edge >= start - 1e-12]
            if not edges or edges[0] + delay > time[-1]:
                return groups
            edge = edges[0]
            group[phase] = (int(value_at(time, waves[phase], edge + delay) > vdd / 2), edge)
        groups.append(group)
    return groups


def beat_words(time, outputs, beat_clock, vdd):
    """Data and edge bits present at each rising clk_beat edge, with the edge time."""
    words = []
    for edge in crossings(time, beat_clock, vdd / 2, +1):
        data = [int(value_at(time, outputs[f"data{i}"], edge) > vdd / 2) for i in range(8)]
        edge_bits = [int(value_at(time, outputs[f"edge{i}"], edge) > vdd / 2) for i in range(8)]
        words.append((edge, data, edge_bits))
    return words


def samples(groups):
    """Every sampler decision in time order, as (phase, bit, time)."""
    return [(phase,) + group[phase] for group in groups for phase in PHASES]


def expected_word(groups, first):
    """Data and edge bits of a beat whose data0 is data sample first.

    Data samples (D0 and D180) and edge samples (E90 and E270) alternate in time, so data
    sample j is decision 2 j and the edge sample half a UI after it is decision 2 j + 1.
    Returns the bits with the decision time of each.
    """
    ordered = samples(groups)
    if first < 0 or 2 * (first + 8) > len(ordered):
        raise WaveformError(f"beat from data sample {first} runs outside the sampler groups")
    chosen = ordered[2 * first:2 * (first + 8)]
    data = [bit for _, bit, _ in chosen[0::2]]
    edges = [bit for _, bit, _ in chosen[1::2]]
    return data, edges, [time for _, _, time in chosen[0::2]], [time for _, _, time in chosen[1::2]]


def output_phases(first):
    """Sampler behind each output bit for a beat that starts at data sample first."""
    return {**{f"data{i}": ("d0", "d180")[(first + i) % 2] for i in range(8)},
            **{f"edge{i}": ("e90", "e270")[(first + i) % 2] for i in range(8)}}


def bit_order(groups, words, skip=3):
    """Errors against the contract, the data sample that starts beat 0, and latencies.

    Beat j starts at data sample first + 8 j, with first chosen on the data bits alone,
    so a data to edge slip also counts. Latency is from each sampler's decision edge to
    the clk_beat edge that presents it, per output bit.
    """
    checked = [(index, word) for index, word in enumerate(words) if index >= skip]
    if len(groups) < 8 or len(checked) < 2:
        raise WaveformError("run too short to check the bit order")
    limit = 2 * len(groups)

    def inside(start):
        return 0 <= start and start + 8 <= limit

    fits = []
    for first in range(-8 * len(words), limit):
        errors = count = 0
        for index, (_, data, _) in checked:
            start = first + 8 * index
            if not inside(start):
                continue
            expected, _, _, _ = expected_word(groups, start)
            errors += sum(a != b for a, b in zip(expected, data))
            count += 1
        if count >= 2:
            fits.append((errors, first))
    if not fits:
        raise WaveformError("no beat lines up with the sampler groups")
    best = min(fits)
    # a pattern that repeats within the run lets two offsets fit, and then the latency is unknown
    if best[0] == 0 and [errors for errors, _ in fits].count(0) > 1:
        raise WaveformError("more than one beat offset fits the data bits")
    first = best[1]
    errors = beats = 0
    latency = {}
    for index, (edge_time, data, edge_bits) in checked:
        start = first + 8 * index
        if not inside(start):
            continue
        expected_data, expected_edges, data_times, edge_times = expected_word(groups, start)
        errors += sum(a != b for a, b in zip(expected_data + expected_edges, data + edge_bits))
        beats += 1
        for position in range(8):
            for name, decided in ((f"data{position}", data_times[position]),
                                  (f"edge{position}", edge_times[position])):
                latency[name] = max(latency.get(name, 0.0), edge_time - decided)
    return errors, beats, first, latency


# FLOP SETUP AND HOLD

CAPTURES = (("setup_rise", 1), ("setup_fall", 0), ("hold_rise", 0), ("hold_fall", 1))

def _characterisation_deck(setup_delays, hold_delays):
    """Four flops, setup of a rising and a falling d and hold of both.

    The clock rises at 150 ps to load the value that the flop must leave, and at
    400 ps for the test. Setup cases move d toward the test edge from ahead, hold
    cases move the opposite change of d toward it from behind.
    """
    lines = ["rx_dff setup and hold",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0",
             "Vck ck_src 0 pwl(0 {vdd} 142.5p {vdd} 157.5p 0 267.5p 0 282.5p {vdd} "
             "392.5p {vdd} 407.5p 0)",
             "Rck ck_src ck_gate {100*res_spread}",
             "Nck_p ck ck_gate vdd vdd pmos_lvt l=21n nfin=4",
             "Nck_n ck ck_gate vss vss nmos_lvt l=21n nfin=4",
             "Cck ck vss {0.15f*cap_spread}"]
    cases = [("setup_rise", 0, setup_delays[0]), ("setup_fall", 1, setup_delays[1]),
             ("hold_rise", 0, hold_delays[0]), ("hold_fall", 1, hold_delays[1])]
    for name, start, delay in cases:
        # source levels are inverted by the driver
        level = {0: "{vdd}", 1: "0"}
        first = start if name.startswith("setup") else 1 - start
        edge = 400e-12 + delay
        lines += [f"V{name} {name}_src 0 pwl(0 {level[first]} 217.5p {level[first]} "
                  f"232.5p {level[start]} {edge - 7.5e-12:.4e} {level[start]} "
                  f"{edge + 7.5e-12:.4e} {level[1 - start]})",
                  f"R{name} {name}_src {name}_gate {{100*res_spread}}",
                  f"N{name}_p {name}_d {name}_gate vdd vdd pmos_lvt l=21n nfin=2",
                  f"N{name}_n {name}_d {name}_gate vss vss nmos_lvt l=21n nfin=2",
                  f"C{name}_d {name}_d vss {{0.15f*cap_spread}}",
                  f"X{name} {name}_d ck {name}_q vdd vss rx_dff",
                  f"X{name}_load {name}_q ck {name}_next vdd vss rx_dff",
                  f"C{name}_q {name}_q vss {{0.15f*cap_spread}}",
                  f"C{name}_next {name}_next vss {{0.15f*cap_spread}}"]
    names = ["ck"] + [f"{name}_{node}" for name, _, _ in cases for node in ("d", "q")]
    lines += [".option rshunt=1e10",
              ".tran 0.5p 700p",
              ".control", "run",
              "wrdata table.txt " + " ".join(f"v({name})" for name in names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def _pass(columns, name, capture, vdd, reference):
    """Right value captured with clock to q within 10% of the relaxed case."""
    time = column(columns, "time")
    edge = crossings(time, column(columns, "ck"), vdd / 2, +1)[1]
    final = value_at(time, column(columns, f"{name}_q"), time[-1]) > vdd / 2
    if final != bool(capture):
        return False, None
    moves = [t for t in crossings(time, column(columns, f"{name}_q"), vdd / 2) if t > edge]
    if not moves:
        return False, None
    delay = moves[-1] - edge
    return reference is None or delay <= 1.1 * reference, delay


def characterise(header, folder, steps=10, span=(-60e-12, 100e-12), simulate=None):
    """Setup and hold of rx_dff at the pins, by bisection with a fixed step count.

    A case passes when the flop captures the right value and its clock to q stays
    within 10% of the relaxed case. Setup is the clock crossing minus the last d
    crossing at the boundary, hold the first d crossing after the clock minus the
    clock crossing, both at vdd/2 and the worst of a rising and a falling d.
    """
    folder = Path(folder)
    vdd = corner_vdd(header)

    def run_flops(setup_delays, hold_delays, step):
        deck, names = _characterisation_deck(setup_delays, hold_delays)
        title, _, body = deck.partition("\n")
        text = title + "\n" + header + spice.wire_params() + spice.netlist_text(["rx_dff"]) + body
        spice.run(text, folder / f"step{step}", "dff")
        return read_table(folder / f"step{step}" / "table.txt", names)

    simulate = simulate or run_flops

    # relaxed case for the clock to q reference
    relaxed = simulate((-abs(span[1]), -abs(span[1])), (abs(span[1]), abs(span[1])), "ref")
    reference = {}
    for name, capture in CAPTURES:
        ok, delay = _pass(relaxed, name, capture, vdd, None)
        if not ok:
            raise WaveformError(f"{name} fails even with relaxed timing")
        reference[name] = delay

    # data delay from the clock edge at the source: setup failing late, hold failing early
    setup_bounds = [[-abs(span[1]), abs(span[0])] for _ in range(2)]
    hold_bounds = [[span[0], abs(span[1])] for _ in range(2)]
    for step in range(steps):
        setup_try = [sum(bounds) / 2 for bounds in setup_bounds]
        hold_try = [sum(bounds) / 2 for bounds in hold_bounds]
        columns = simulate(setup_try, hold_try, step)
        for index, (name, capture) in enumerate((("setup_rise", 1), ("setup_fall", 0))):
            ok, _ = _pass(columns, name, capture, vdd, reference[name])
            setup_bounds[index][0 if ok else 1] = setup_try[index]
        for index, (name, capture) in enumerate((("hold_rise", 0), ("hold_fall", 1))):
            ok, _ = _pass(columns, name, capture, vdd, reference[name])
            hold_bounds[index][1 if ok else 0] = hold_try[index]

    # pin-level figures at the passing bound
    columns = simulate([bounds[0] for bounds in setup_bounds],
                       [bounds[1] for bounds in hold_bounds], "final")
    time = column(columns, "time")
    edge = crossings(time, column(columns, "ck"), vdd / 2, +1)[1]
    result = {}
    for name, capture in CAPTURES:
        ok, delay = _pass(columns, name, capture, vdd, reference[name])
        if not ok:
            raise WaveformError(f"{name} fails at its passing bound")
        change = crossings(time, column(columns, f"{name}_d"), vdd / 2)[-1]
        result[name] = edge - change if name.startswith("setup") else change - edge
        result[f"tcq_{name}"] = reference[name]
    result["setup"] = max(result["setup_rise"], result["setup_fall"])
    result["hold"] = max(result["hold_rise"], result["hold_fall"])
    return result


# START-UP

# Each rx_div2 holds one bit, so the two dividers start in one of four states, and each
# state puts the quarter-rate capture edge on a different E90 edge of four.
DIVIDER_PHASES = 4


def divider_levels(phase):
    """Node and level, as a share of vdd, of each divider's store in a start phase.

    Every sampler clock is low at DC, so the half-rate divider's master is open and its
    slave node s holds the state. The quarter-rate divider is clocked by the half-rate
    output, so its store is s when that output is low and the master node m when it is
    high.
    """
    if not 0 <= phase < DIVIDER_PHASES:
        raise ValueError(f"divider phase {phase} is not one of 0 to {DIVIDER_PHASES - 1}")
    half, quarter = phase & 1, (phase >> 1) & 1
    return [("xdiv_half.s", half), ("xdiv_quarter.s" if half else "xdiv_quarter.m", quarter)]


# Dummy clock pins of rx_demux, rx_clkpin instances that keep the four clock loads equal
DUMMY_PINS = ([f"xdummy_e90_{index}" for index in range(1, 9)]
              + [f"xdummy_d180_{index}" for index in range(1, 10)]
              + ["xdummy_e270_1", "xdummy_div_d0", "xdummy_div_d180", "xdummy_div_e270"])


def startup_lines(demux, samplers, vdd, phase=0):
    """Initial conditions for the transient operating point of a deck with rx_demux.

    With every clock low at DC every closed latch floats: a divider's has only a mid-rail
    solution, each flop's and dummy pin's slave node sits where leakage puts it, and a
    sampler's NAND SR latch, with both inputs high, sits at its metastable point. An .ic
    on each divider's store, each slave node and each SR latch's qb gives the operating
    point one solution, and the transient lets them go at its first step. demux is the
    rx_demux instance path, samplers the rx_sampler paths, and phase picks the dividers'
    state. Only nodes inside the cells are held, because a port has no name inside its
    instance, and the levels are numbers, because ngspice rejects a parameter in an .ic on
    a node inside a subcircuit.

    noopiter starts the operating point at gmin stepping. A first plain Newton solve
    from zero left the deck at NaN in one divider phase at tt, and every later method
    then failed from there.
    """
    if not vdd > 0:
        raise ValueError("vdd must be positive")
    if not samplers:
        raise ValueError("no sampler instance given")
    levels = [(f"{demux}.{node}", share * vdd) for node, share in divider_levels(phase)]
    # flops hold a low slave node and an idle flop's pin a high one
    levels += [(f"{demux}.{flop['name']}.s", 0.0) for flop in transfers()]
    levels += [(f"{demux}.{pin}.s", vdd) for pin in DUMMY_PINS]
    levels += [(f"{sampler}.qb", vdd) for sampler in samplers]
    return [".option noopiter",
            ".ic " + " ".join(f"v({node})={level:.6g}" for node, level in levels)]


# DEMUX BENCH

def probes(deck_text):
    """Vectors that a bench deck writes with its wrdata line, in order."""
    for line in deck_text.splitlines():
        if line.startswith("wrdata "):
            return [field[2:-1] for field in line.split()[2:]]
    raise WaveformError("deck writes no waveforms")


def corner_vdd(header):
    for line in header.splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise WaveformError("corner header sets no vdd")


def sampler_delays(columns, vdd):
    """Smallest and largest delay from each sampler clock edge to its output change."""
    delays = {}
    for phase in PHASES:
        edges = crossings(columns["time"], columns[f"ck_{phase}"], vdd / 2, +1)
        found = []
        for change in crossings(columns["time"], columns[f"q_{phase}"], vdd / 2):
            before = [edge for edge in edges if edge < change]
            if before:
                found.append(change - before[-1])
        if not found:
            raise WaveformError(f"sampler stream {phase} never changes")
        delays[phase] = (min(found), max(found))
    return delays


def transfer_slacks(columns, vdd, setup, hold, instance="xdemux"):
    """Worst setup and hold slack of every transfer, and the worst of all in ps."""
    time = column(columns, "time")
    rows = []
    for flop in transfers():
        data = column(columns, vector_name(flop["data"], instance))
        clock = column(columns, vector_name(flop["clock"], instance))
        setup_slack, hold_slack = slacks(time, data, clock, vdd, setup, hold)
        rows.append(dict(flop, setup_slack=setup_slack, hold_slack=hold_slack))
    figures = {"setup_slack_min_ps": min(row["setup_slack"] for row in rows) * 1e12,
               "hold_slack_min_ps": min(row["hold_slack"] for row in rows) * 1e12}
    return figures, rows


def analyse(columns, vdd, setup, hold, instance="xdemux"):
    """Figures of one demux run: slacks of every transfer, bit order, latency."""
    figures, rows = transfer_slacks(columns, vdd, setup, hold, instance)
    time = columns["time"]

    # logic side, at the far end of the output routes
    windows = [slacks(time, columns[f"{name}_far"], columns["clk_beat_far"], vdd, 0.0, 0.0)
               for name in capture_taps()]
    figures["output_setup_min_ps"] = min(window[0] for window in windows) * 1e12
    figures["output_hold_min_ps"] = min(window[1] for window in windows) * 1e12

    delays = sampler_delays(columns, vdd)
    figures["d_sa_min_ps"] = min(low for low, _ in delays.values()) * 1e12
    figures["d_sa_max_ps"] = max(high for _, high in delays.values()) * 1e12

    waves = {phase: columns[f"q_{phase}"] for phase in PHASES}
    clocks = {phase: columns[f"ck_{phase}"] for phase in PHASES}
    groups = stream_bits(time, waves, clocks, vdd)
    outputs = {name: columns[f"{name}_far"] for name in capture_taps()}
    words = beat_words(time, outputs, columns["clk_beat_far"], vdd)
    errors, beats, first, latency = bit_order(groups, words)
    figures["bit_order_errors"] = errors
    figures["beats_checked"] = beats
    sources = output_phases(first)
    for phase in PHASES:
        values = [latency[name] for name, source in sources.items() if source == phase]
        figures[f"latency_{phase}_min_ps"] = min(values) * 1e12
        figures[f"latency_{phase}_max_ps"] = max(values) * 1e12
    return figures, rows


def run_bench(deck_path, corner, folder):
    deck_path = Path(deck_path)
    folder = Path(folder)
    header = spice.corner_header(corner)
    title, _, body = deck_path.read_text().partition("\n")
    text = (title + "\n" + header + spice.wire_params() + spice.netlist_text()
            + spice.parent_text(["rx_demux"]) + body)
    log = spice.run(text, folder / "bench", deck_path.stem)
    columns = read_table(folder / "bench" / "waves.txt", probes(body))
    flop = characterise(header, folder / "dff")
    figures, rows = analyse(columns, corner_vdd(header), flop["setup"], flop["hold"])
    figures["dff_setup_ps"] = flop["setup"] * 1e12
    figures["dff_hold_ps"] = flop["hold"] * 1e12
    measured = spice.measures(log)
    vdd = corner_vdd(header)
    figures["power_mw"] = -measured["demux_current"] * vdd * 1e3
    for phase in PHASES:
        figures[f"ck_{phase}_load_ff"] = measured[f"ck_{phase}_charge"] / vdd * 1e15
    return figures, rows


def main(argv):
    """Demux bench or flop characterisation at a corner.

    python3 -m benches.lib.retiming DECK CORNER RUN_FOLDER
    python3 -m benches.lib.retiming dff CORNER RUN_FOLDER
    """
    if argv[1] == "dff":
        flop = characterise(spice.corner_header(argv[2]), argv[3])
        for key, value in flop.items():
            print(f"dff_{key}_ps = {value * 1e12:.6g}")
        return
    figures, rows = run_bench(argv[1], argv[2], argv[3])
    for row in rows:
        print(f"{row['name']:18s} {row['launch']:>5s} -> {row['capture']:5s} "
              f"setup {row['setup_slack'] * 1e12:7.1f} ps  hold {row['hold_slack'] * 1e12:7.1f} ps")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
