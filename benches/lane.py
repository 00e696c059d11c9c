#!/usr/bin/env python3
"""Transistor lane: framed PRBS7 from the bench driver through the channel to the beat."""

import argparse
import json
import os
import re
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import model as model_bench  # noqa: E402
from benches.lib.sources import (CLOCK_EDGE, CLOCK_OHMS, COUPLING, DRIVER_EDGE,  # noqa: E402
                                   DRIVER_OHMS, DRIVER_OPEN_SWING, TRIM_MID)
from benches.lib import logic_loop, retiming, spice, waves  # noqa: E402
from model import framing  # noqa: E402
from benches.lib.timeline import (FLUSH_UI, IDLE_UI, LANE_PARTS, channel_flight_ui,  # noqa: E402
                                  lane_parts, symbols_for)
from model.eye import crossing_midpoint, eye, flight_delay, opening_centre  # noqa: E402
from benches.lib.energy import energy_per_bit  # noqa: E402
from model.pi_code import wires as code_wires  # noqa: E402
from model import lane as model_lane  # noqa: E402

ROOT = spice.ROOT
UI = framing.UI
PERIOD = 2 * UI
CHANNEL = ROOT / "benches" / "parts" / "channel_rlgc.sp"
STANDIN = ROOT / "tests" / "cases" / "standin"
NAMES = ["d0", "e90", "d180", "e270"]

# Bench controls and steps
CONTROL_OHMS = 1000
TIME_STEP = 0.5e-12
# Largest internal step; the edges set the step below it. At ff_cold a 3 ps limit let
# the gear integrator run into a time-step collapse at the pads.
MAX_STEP = 2e-12

LOGIC_BLOCKS = model_bench.PATTERN_BLOCKS + ("trim", "sampler")


def control_lines(code, trims, cal_en=0):
    lines = ["* CODE, TRIM AND CALIBRATION WIRES"]
    wires = code_wires(code)
    for name, level in wires.items():
        lines.append(f"Vcode_{name} code_{name}_src 0 {{{level}*vdd}}")
        lines.append(f"Rcode_{name} code_{name}_src pi_{name} {CONTROL_OHMS}")
    for name in NAMES:
        for bit in range(8):
            level = (trims[name] >> bit) & 1
            lines.append(f"Vtrim_{name}_{bit} trim_{name}_{bit}_src 0 {{{level}*vdd}}")
            lines.append(f"Rtrim_{name}_{bit} trim_{name}_{bit}_src trim_{name}_{bit} {CONTROL_OHMS}")
    lines.append(f"Vcal cal_src 0 {{{cal_en}*vdd}}")
    lines.append(f"Rcal cal_src cal_en {CONTROL_OHMS}")
    return lines


def clock_lines():
    rise = CLOCK_EDGE / 0.6
    width = UI - rise
    lines = ["* BENCH CLOCK PHASES, 8 GHZ"]
    for index, name in enumerate(["ck0", "ck90", "ck180", "ck270"]):
        delay = index * PERIOD / 4
        lines.append(f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {rise:.4e} {rise:.4e} "
                     f"{width:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name} {CLOCK_OHMS}")
    return lines


def driver_lines(symbols):
    points = framing.driver_pwl(symbols, DRIVER_EDGE)
    half = DRIVER_OPEN_SWING / 4
    return ["* BENCH DRIVER, AC-COUPLED",
            f"Vdrv_p drv_p 0 PWL({framing.pwl_text(points, half)})",
            f"Vdrv_n drv_n 0 PWL({framing.pwl_text(points, -half)})",
            f"Rdrv_p drv_p tx_p {DRIVER_OHMS}",
            f"Rdrv_n drv_n tx_n {DRIVER_OHMS}",
            f"Ccouple_p tx_p line_p {COUPLING}",
            f"Ccouple_n tx_n line_n {COUPLING}",
            "xchannel line_p line_n pad_p pad_n rx_channel"]


def lane_instance():
    code = " ".join(f"pi_t{i}" for i in range(16))
    trims = " ".join(f"trim_{name}_{bit}" for name in NAMES for bit in range(7, -1, -1))
    data = " ".join(f"data{i}" for i in range(8))
    edge = " ".join(f"edge{i}" for i in range(8))
    return ["* SLICE, ON ITS OWN SUPPLY",
            "Vslice vdd_slice 0 {vdd}",
            f"xlane pad_p pad_n ck0 ck90 ck180 ck270 pi_sel_e pi_sel_o {code}",
            f"+ {trims}",
            f"+ cal_en {data} {edge} clk_beat vdd_slice 0 rx_lane"]


def logic_lines():
    """The logic's input pins as the slice's load: one 2-fin gate each, on the bench supply."""
    lines = ["* LOGIC INPUT PINS", "Vlogic vdd_logic 0 {vdd}"]
    for name in [f"data{i}" for i in range(8)] + [f"edge{i}" for i in range(8)] + ["clk_beat"]:
        lines.append(f"Nlogic_n_{name} pin_{name} {name} 0 0 nmos_lvt l=21n nfin=2")
        lines.append(f"Nlogic_p_{name} pin_{name} {name} vdd_logic vdd_logic pmos_lvt l=21n nfin=2")
    return lines


def saved_vectors(retiming_nodes):
    vectors = ["v(pad_p)", "v(pad_n)", "v(xlane.samp_p)", "v(xlane.samp_n)",
               "v(clk_beat)", "v(xlane.demux_clk_beat)", "i(vslice)"]
    vectors += [f"v(xlane.ck_{name})" for name in NAMES]
    vectors += [f"v({kind}{index})" for kind in ("data", "edge") for index in range(8)]
    vectors += [f"v({node})" for node in retiming_nodes]
    return list(dict.fromkeys(vectors))


def startup_lines(header):
    """Dividers, slave latches and sampler latches held for the operating point, released
    at the first step."""
    return retiming.startup_lines("xlane.xdemux", [f"xlane.xsampler_{name}" for name in NAMES],
                                  retiming.corner_vdd(header))


def build_deck(header, netlist, code, trims, symbols, stop_time, vectors, max_step=MAX_STEP,
               startup=()):
    parents = spice.parent_text()
    lines = ["* rx lane, framed PRBS7 through the channel", header.rstrip(),
             spice.wire_params().rstrip(), netlist.rstrip(), parents.rstrip(),
             f'.include "{CHANNEL}"',
             # rshunt gives the clocked-inverter flops' dynamic nodes a DC path, without
             # which the operating point fails; 1 Gohm draws under a nanoampere a node.
             # KLU gave the same eye and sampling point as the default solver on the
             # search deck at tt (87 UI) in 335 s against 437 s.
             ".option num_threads=1 method=gear rshunt=1e9 klu"]
    lines += driver_lines(symbols) + clock_lines() + control_lines(code, trims)
    lines += lane_instance() + logic_lines() + list(startup)
    lines += [f".tran {TIME_STEP:.3e} {stop_time:.4e} 0 {max_step:.3e}",
              ".save " + " ".join(vectors),
              ".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
              f"linearize {' '.join(vectors)}",
              "wrdata lane.dat " + " ".join(vectors),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(workdir, name, code, trims, idle_ui, frame_count, flush_ui, retiming_nodes,
             header, netlist, flight_ui, corner, max_step=MAX_STEP, first_frame=0, startup=()):
    symbols, serial, payload, total_ui = symbols_for(idle_ui, frame_count, flush_ui,
                                                     flight_ui, first_frame)
    vectors = saved_vectors(retiming_nodes)
    deck = build_deck(header, netlist, code, trims, symbols, total_ui * UI, vectors,
                      max_step=max_step, startup=startup)
    run_dir = Path(workdir) / name
    (run_dir / "lane.dat").unlink(missing_ok=True)
    started = clock.monotonic()
    print(f"{name} run at {corner}: {total_ui} UI, started", file=sys.stderr, flush=True)
    log = spice.run(deck, run_dir, "lane", chain=True)
    if "IC on non-existent node" in log:
        raise spice.SimulationError(f"{run_dir}: an .ic names a node that the deck lacks")
    print(f"{name} run at {corner}: ended after {clock.monotonic() - started:.0f} s",
          file=sys.stderr, flush=True)
    time, table = waves.read_table(run_dir / "lane.dat", vectors)
    return {"time": time, "wave": table, "symbols": symbols, "serial": serial,
            "payload": payload, "idle_ui": idle_ui, "frames": frame_count,
            "total_ui": total_ui}


def simulate_parts(workdir, code, trims, retiming_nodes, header, netlist, flight_ui, corner,
                   max_step=MAX_STEP, parts=LANE_PARTS, startup=()):
    """The lane's parts side by side, one ngspice process each, with the CPU-seconds
    that they took together."""
    before = spice.children_cpu_s()
    with ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(simulate, workdir, f"lane{index}", code, trims, IDLE_UI, count,
                               FLUSH_UI, retiming_nodes, header, netlist, flight_ui,
                               corner, max_step, first, startup)
                   for index, (first, count) in enumerate(parts)]
        records = [future.result() for future in futures]
    return records, spice.children_cpu_s() - before


def data_slots(record):
    """Slot start times at the driver of every bit of the frames that are compared."""
    first = record["idle_ui"]
    count = record["frames"] * framing.FRAME_BITS
    return first + np.arange(count), [record["serial"][k] for k in range(count)]


def sampler_eye(records):
    """Eye at the sampler input over the compared frames of one run or of several.

    Several runs are laid end to end with a gap, each with its own flight delay, so
    the eye holds every compared bit of every run. The third figure is the eye centre
    from the start of a bit slot at the driver.
    """
    if isinstance(records, dict):
        records = [records]
    times, diffs, slots, bits, delays = [], [], [], [], []
    offset = 0.0
    for record in records:
        time, table = record["time"], record["wave"]
        diff = table["v(xlane.samp_p)"] - table["v(xlane.samp_n)"]
        delay = flight_delay(time, diff, record["symbols"], UI, longest=40 * UI)
        index, sent = data_slots(record)
        times.append(np.asarray(time) + offset)
        diffs.append(np.asarray(diff))
        slots.append(index * UI + delay + offset)
        bits += sent
        delays.append(delay)
        offset += time[-1] + 10 * UI
    height, width, phase = eye(np.concatenate(times), np.concatenate(diffs), bits,
                               np.concatenate(slots), UI)
    return height, width, float(np.mean(delays)) + phase


def model_eye(parameters, records):
    """The model's eye at the sampler input for the symbols of the lane's runs, over the
    same compared frames and joined as sampler_eye joins the transistor runs."""
    height, width, _ = model_lane.joined_eye(parameters, records)
    return height, width


def error_pct(model_value, transistor_value):
    """Model against transistors, in percent of the transistor figure."""
    if not transistor_value > 0:
        raise ValueError(f"no transistor eye to compare with ({transistor_value})")
    return abs(model_value - transistor_value) / transistor_value * 100


def settled_start(record):
    """Start of the window for the clock, sampling point and energy figures, two frames past
    the idle. The idle is shorter than the clocks' start-up, whose first edges are skewed."""
    return (record["idle_ui"] + 2 * framing.FRAME_BITS) * UI


def clock_edges(record, name):
    time, table = record["time"], record["wave"]
    vdd = float(os.environ.get("SIGNOFF_VDD", 0.7))
    edges = waves.crossings(time, table[f"v(xlane.ck_{name})"], vdd / 2, rising=True)
    return edges[edges > settled_start(record)]


def wrapped(ui):
    return (np.asarray(ui) + 0.5) % 1.0 - 0.5


def eye_pieces(records):
    """The runs' sampler input records over their compared frames, each (time, wave, bits,
    slots), every run on the first run's flight delay, with that delay.

    The delay's correlation grid can place the runs a step apart, which would misalign
    their bits in time.
    """
    if isinstance(records, dict):
        records = [records]
    pieces, delay = [], None
    for record in records:
        time, table = record["time"], record["wave"]
        diff = table["v(xlane.samp_p)"] - table["v(xlane.samp_n)"]
        if delay is None:
            delay = flight_delay(time, diff, record["symbols"], UI, longest=40 * UI)
        index, sent = data_slots(record)
        pieces.append((time, diff, sent, index * UI + delay))
    if delay is None:
        raise ValueError("no runs to take the eye of")
    return pieces, delay


def eye_centre(records):
    """Centre of the eye at the sampler input over the compared frames of the runs (s from
    the start of a run), the midpoint of its opening at zero threshold."""
    pieces, delay = eye_pieces(records)
    return delay + opening_centre(pieces, UI)


def crossing_centre(records):
    """Median zero crossing at the sampler input over the compared frames of the runs, half
    a UI on (s from the start of a run), where a loop with no skew puts the data decisions."""
    pieces, delay = eye_pieces(records)
    return delay + crossing_midpoint(pieces, UI, opening_centre(pieces, UI))


def data_to_edge_skew(records):
    """D0 and D180 at their clock pins less the mean of the edge clocks either side, the
    error that the loop leaves on a data sampler when it centres both edge samplers (s),
    the mean over the settled edges of every run."""
    if isinstance(records, dict):
        records = [records]
    values = {"d0": [], "d180": []}
    for record in records:
        edges = {name: clock_edges(record, name) for name in NAMES}
        for name, after, before in (("d0", "e90", "e270"), ("d180", "e270", "e90")):
            for edge in edges[name]:
                later = edges[after][(edges[after] > edge) & (edges[after] < edge + PERIOD / 2)]
                earlier = edges[before][(edges[before] < edge) & (edges[before] > edge - PERIOD / 2)]
                if later.size and earlier.size:
                    values[name].append(edge - (later[0] + earlier[-1]) / 2)
    for name, found in values.items():
        if not found:
            raise ValueError(f"no {name} edge with edge clocks either side")
    return {name: float(np.mean(found)) for name, found in values.items()}


def sampling_points(records, instant_s):
    """D0's and D180's sampling points against the transistor eye centre in UI, wrapped to
    +-0.5 and positive late: at the clock pin's mid-rail crossing (d0_pin, d180_pin) and at
    the decision, instant_s later (d0, d180). Each is the median over the settled edges of
    every run."""
    if isinstance(records, dict):
        records = [records]
    if not np.isfinite(instant_s):
        raise ValueError(f"the sampling instant is not finite: {instant_s!r}")
    centre = eye_centre(records)
    points = {}
    for name in ("d0", "d180"):
        edges = np.concatenate([clock_edges(record, name) for record in records])
        if edges.size == 0:
            raise ValueError(f"no settled {name} clock edges")
        points[f"{name}_pin"] = float(np.median(wrapped((edges - centre) / UI)))
        points[name] = float(np.median(wrapped((edges + instant_s - centre) / UI)))
    return points


def worse(first, second):
    """The one of two signed figures that lies further from zero."""
    return first if abs(first) >= abs(second) else second


def centring(records, parameters, code):
    """Sampling points of the transistor lane, the model's lock points at the same code
    for the same runs, and their differences, in UI (positive late)."""
    if isinstance(records, dict):
        records = [records]
    points = sampling_points(records, model_lane.sampling_instant(parameters))
    model = model_lane.lock_points(parameters, records, code)
    figures = {f"sampling_{name}_ui": value for name, value in points.items()}
    for name in ("d0", "d180"):
        figures[f"model_lock_{name}_ui"] = model[name]
        figures[f"centring_difference_{name}_ui"] = float(wrapped(points[name] - model[name]))
    figures["centring_difference_ui"] = worse(figures["centring_difference_d0_ui"],
                                              figures["centring_difference_d180_ui"])

    # PARTS OF THE SAMPLING POINT
    centre = eye_centre(records)
    crossing = crossing_centre(records)
    model_centre = model_lane.eye_centre(parameters, records)
    model_crossing = model_lane.crossing_centre(parameters, records)
    figures["crossing_lock_ui"] = float(wrapped((crossing - centre) / UI))
    figures["model_crossing_lock_ui"] = float(wrapped((model_crossing - model_centre) / UI))
    figures["model_crossing_error_ui"] = float(wrapped((model_crossing - crossing) / UI))
    for name, value in data_to_edge_skew(records).items():
        figures[f"skew_{name}_edges_ps"] = value * 1e12
    return figures


def print_centring(figures):
    for name in ("sampling_d0_pin_ui", "sampling_d180_pin_ui", "sampling_d0_ui",
                 "sampling_d180_ui", "model_lock_d0_ui", "model_lock_d180_ui",
                 "centring_difference_d0_ui", "centring_difference_d180_ui",
                 "centring_difference_ui", "crossing_lock_ui", "model_crossing_lock_ui",
                 "model_crossing_error_ui"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"skew_d0_edges_ps = {figures['skew_d0_edges_ps']:.3f}")
    print(f"skew_d180_edges_ps = {figures['skew_d180_edges_ps']:.3f}")


def beat_bits(record):
    """Data and edge bits at the logic's pins, read at each rising edge of clk_beat there,
    with the falling edge of clk_beat at rx_demux that launched each beat."""
    time, table = record["time"], record["wave"]
    vdd = float(os.environ.get("SIGNOFF_VDD", 0.7))
    captures = waves.crossings(time, table["v(clk_beat)"], vdd / 2, rising=True)
    launches = waves.crossings(time, table["v(xlane.demux_clk_beat)"], vdd / 2, rising=False)
    data, edge, launch = [], [], []
    for capture in captures:
        earlier = launches[launches < capture]
        if earlier.size == 0:
            continue
        for index in range(8):
            level = waves.sample(time, table[f"v(data{index})"], [capture])
            data.append(waves.logic_levels(level, vdd)[0])
            level = waves.sample(time, table[f"v(edge{index})"], [capture])
            edge.append(waves.logic_levels(level, vdd)[0])
            launch.append(earlier[-1])
    return np.array(data), np.array(edge), np.array(launch)


def compare(record):
    """Payload errors, edge-pairing errors and bits compared, with the frame offset."""
    data, edge, launch = beat_bits(record)
    offset = framing.find_frame_offset(data)
    received = framing.split_frames(data, offset)
    errors, bits, shift = framing.compare_payload(received, record["payload"], record["frames"])
    first = offset + max(0, -shift) * framing.FRAME_BITS
    compared = slice(first, first + bits // framing.PAYLOAD_BITS * framing.FRAME_BITS)
    window = data[compared]
    pairs = edge[compared][:-1]
    same = window[:-1] == window[1:]
    edge_errors = int(np.sum(same & (pairs != window[:-1])))
    return errors, bits, edge_errors, data, launch, first, shift


def latency(record, data, launch, first, shift):
    """Worst time from a bit's centre at the pad to the beat edge that launches it."""
    time, table = record["time"], record["wave"]
    pad = table["v(pad_p)"] - table["v(pad_n)"]
    delay = flight_delay(time, pad, record["symbols"], UI, longest=40 * UI)
    count = record["frames"] * framing.FRAME_BITS
    sent_first = record["idle_ui"] + max(shift, 0) * framing.FRAME_BITS
    worst = -np.inf
    for k in range(min(count, data.size - first)):
        centre = (sent_first + k + 0.5) * UI + delay
        worst = max(worst, launch[first + k] - centre)
    return worst


def retiming_vectors():
    """Data and clock vectors of every retiming flop in the lane's rx_demux."""
    names = {}
    for flop in retiming.transfers():
        for role in ("data", "clock"):
            node = flop[role]
            if node.startswith(("q_", "ck_")):
                names[(flop["name"], role)] = f"v(xlane.{node})"
            else:
                names[(flop["name"], role)] = f"v(xlane.xdemux.{node})"
    return names


def retiming_windows(record, vdd, table_path):
    """Worst time from the last data change to the capture edge, and from the capture
    edge to the next data change, over every transfer, with the table written out.

    Both are taken before any flop setup or hold, which the retiming bench owns.
    """
    names = retiming_vectors()
    time = list(record["time"])
    rows = []
    for flop in retiming.transfers():
        data = list(record["wave"][names[(flop["name"], "data")]])
        clock = list(record["wave"][names[(flop["name"], "clock")]])
        before, after = retiming.slacks(time, data, clock, vdd, 0.0, 0.0)
        rows.append((flop["name"], flop["launch"], flop["capture"], before, after))
    with open(table_path, "w") as handle:
        handle.write("flop,launch,capture,data_to_edge_ps,edge_to_data_ps\n")
        for name, launch, capture, before, after in rows:
            handle.write(f"{name},{launch},{capture},{before * 1e12:.2f},{after * 1e12:.2f}\n")
    return min(row[3] for row in rows), min(row[4] for row in rows)


def skew(record):
    """D180 against D0 at the sampler clock pins, less half a period."""
    d0 = clock_edges(record, "d0")
    d180 = clock_edges(record, "d180")
    values = []
    for edge in d0:
        later = d180[(d180 > edge) & (d180 < edge + PERIOD)]
        if later.size:
            values.append(later[0] - edge - PERIOD / 2)
    if not values:
        raise ValueError("no D0 and D180 edges to compare")
    return float(np.mean(values))


def run_records(folder, flight_ui, parts=LANE_PARTS):
    """The runs of a finished lane folder read back, with the vectors that the eye and
    clock figures need."""
    vectors = ["v(xlane.samp_p)", "v(xlane.samp_n)"] + [f"v(xlane.ck_{name})" for name in NAMES]
    records = []
    for index, (first, count) in enumerate(parts):
        symbols, serial, payload, total_ui = symbols_for(IDLE_UI, count, FLUSH_UI, flight_ui,
                                                         first)
        time, table = waves.read_table(Path(folder) / f"lane{index}" / "lane.dat", vectors)
        records.append({"time": time, "wave": table, "symbols": symbols, "serial": serial,
                        "payload": payload, "idle_ui": IDLE_UI, "frames": count,
                        "total_ui": total_ui})
    return records


def logged_integer(text, name):
    """The one integer figure of that name in a bench log."""
    found = re.findall(rf"^{re.escape(name)} = (-?\d+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} lines of {name}, not one")
    return int(found[0])


def from_run(folder):
    """The eye and centring figures of a finished lane run, from its folder, with no
    simulation: the code and flight from its command.log, the model's parameters from
    model/parameters.json and the waveforms of its runs."""
    folder = Path(folder)
    log = (folder / "command.log").read_text()
    code = logged_integer(log, "pi_code")
    flight_ui = logged_integer(log, "flight_ui")
    parameters = json.loads((folder / "model" / "parameters.json").read_text())
    records = run_records(folder, flight_ui)
    height, width, _ = sampler_eye(records)
    model_height, model_width = model_eye(parameters, records)
    print(f"pi_code = {code}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
    print(f"model_eye_width_ui = {model_width:.4f}")
    print(f"model_height_error_pct = {error_pct(model_height, height):.2f}")
    print(f"model_width_error_pct = {error_pct(model_width, width):.2f}")
    print(f"model_code = {model_lane.centre_code(parameters, records)}")
    print_centring(centring(records, parameters, code))
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--standin", action="store_true",
                        help="behavioural stand-ins in place of the transistor leaves")
    parser.add_argument("--code", type=int,
                        help="run this interpolator code, with the trims at mid-scale")
    parser.add_argument("--from-run", metavar="FOLDER",
                        help="print the eye and centring figures of a finished run folder, "
                             "with no simulation")
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    args = parser.parse_args()
    spice.set_wire_scales(args)
    if args.standin and args.code is None:
        parser.error("the stand-ins have no model for the logic to train on: give --code")

    # absolute, because the logic harness runs from a folder of its own
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "lane" / args.corner)))
    corner = os.environ.get("SIGNOFF_CORNER", args.corner)
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    if args.standin:
        netlist = "".join(f'.include "{path}"\n' for path in sorted(STANDIN.glob("rx_*.sp"))
                          if path.stem not in ("rx_demux",))
        spice_parents = [spice.CIRCUITS / "rx_lane.sp", STANDIN / "rx_demux.sp"]
        spice.parent_text = lambda names=None: "".join(f'.include "{p}"\n' for p in spice_parents)
        netlist += f'.include "{spice.CIRCUITS / "rx_route.sp"}"\n'
    else:
        netlist = spice.netlist_text()
    os.environ.setdefault("SIGNOFF_VDD", str(spice.corners()[args.corner]["vdd"]))
    if args.from_run:
        return from_run(args.from_run)
    trims = {name: TRIM_MID for name in NAMES}

    # CHANNEL FLIGHT
    flight_ui = channel_flight_ui(header, netlist, workdir)
    print(f"flight_ui = {flight_ui}")

    # MODEL FROM THE BLOCK SIMULATIONS
    status = 0
    parameters = None
    logic_ns = None
    if not args.standin:
        # The logic trains on the model's eye, trim curve and noise; the margin's skew
        # runs only in the model bench
        try:
            parameters = model_bench.characterise(header, netlist, workdir / "model", jobs=2,
                                                  blocks=LOGIC_BLOCKS)
        except model_bench.CharacterisationError as error:
            # A sampler clock short of the rails fails the lane, which still runs, so that
            # the transistor figures show what the short clock does
            parameters = getattr(error, "parameters", None)
            if parameters is None or set(parameters["failures"]) != {"sampler_clock"}:
                raise
            print(f"lane bench failed: {error}", file=sys.stderr)
            status = 1
        print(f"model_block_cpu_s = {parameters['block_cpu_s']:.0f}")
        print(f"model_code = {model_lane.centre_code(parameters, lane_parts(flight_ui))}")

    # CODES FROM THE LOGIC ON THE MODEL
    if args.code is not None:
        code = args.code
    else:
        found = logic_loop.bring_up(parameters, workdir / "logic")
        if found["frame_lock_word"] is None or found["failed_stage"]:
            print(f"the logic did not bring the model up: stage {found['stage']}, "
                  f"failed stage {found['failed_stage']}", file=sys.stderr)
            return 1
        code = int(found["code"])
        trims = {name: int(found["trims"][name]) for name in NAMES}
        for name in NAMES:
            print(f"logic_trim_{name} = {trims[name]}")
        print(f"logic_trim_word = {found['trim_word']}")
        print(f"logic_cdr_lock_word = {found['cdr_lock_word']}")
        print(f"logic_frame_lock_word = {found['frame_lock_word']}")
        print(f"logic_word_errors = {found['word_errors']}")
        print(f"logic_word_bits = {found['word_bits']}")
        logic_ns = logic_loop.latency(parameters, workdir / "latency")["latency_ns"]
    print(f"pi_code = {code}")

    # WHOLE LANE
    nodes = [] if args.standin else sorted(set(name[2:-1] for name in retiming_vectors().values()))
    # The stand-ins' XSPICE bridges switch in 10 ps and need the fine step
    max_step = TIME_STEP if args.standin else MAX_STEP
    # The stand-ins' demux and samplers have no divider or latch nodes to hold
    startup = () if args.standin else startup_lines(header)
    records, spice_cpu = simulate_parts(workdir, code, trims, nodes, header, netlist, flight_ui,
                                        corner, max_step, startup=startup)
    vdd = float(os.environ["SIGNOFF_VDD"])
    errors = bits = edge_errors = 0
    worst_latency = -np.inf
    charge = span = 0.0
    for record in records:
        part_errors, part_bits, part_edge_errors, data, launch, first, shift = compare(record)
        errors += part_errors
        bits += part_bits
        edge_errors += part_edge_errors
        worst_latency = max(worst_latency, latency(record, data, launch, first, shift))
        start = settled_start(record)
        stop = record["time"][-1]
        charge += energy_per_bit(record["time"], record["wave"]["i(vslice)"], vdd, start,
                                 stop, 1 / UI) * (stop - start)
        span += stop - start
    height, width, _ = sampler_eye(records)
    energy = charge / span

    print(f"payload_errors = {errors}")
    print(f"edge_errors = {edge_errors}")
    print(f"errors = {errors + edge_errors}")
    print(f"bits = {bits}")
    print(f"eye_height_mv = {height * 1e3:.2f}")
    print(f"eye_width_ui = {width:.4f}")
    print(f"energy_pj_per_bit = {energy * 1e12:.4f}")
    print(f"latency_analog_ns = {worst_latency * 1e9:.4f}")
    if logic_ns is not None:
        print(f"latency_logic_ns = {logic_ns:.4f}")
        print(f"latency_ns = {worst_latency * 1e9 + logic_ns:.4f}")
    print(f"skew_d0_d180_ps = {np.mean([skew(r) for r in records]) * 1e12:.3f}")

    # MODEL AGAINST TRANSISTORS
    if parameters is not None:
        model_height, model_width = model_eye(parameters, records)
        print(f"model_eye_height_mv = {model_height * 1e3:.2f}")
        print(f"model_eye_width_ui = {model_width:.4f}")
        print(f"model_height_error_pct = {error_pct(model_height, height):.2f}")
        print(f"model_width_error_pct = {error_pct(model_width, width):.2f}")
        print_centring(centring(records, parameters, code))
    else:
        points = sampling_points(records, 0.0)
        print(f"sampling_d0_pin_ui = {points['d0_pin']:.4f}")
        print(f"sampling_d180_pin_ui = {points['d180_pin']:.4f}")
        print("no sampling point at the decision: the stand-ins have no measured sampling "
              "instant", file=sys.stderr)

    # RETIMING IN RX_DEMUX
    if args.standin:
        print("retiming windows not measured: the stand-in demux has no transistor flops",
              file=sys.stderr)
    else:
        windows = [retiming_windows(record, vdd, workdir / f"retiming{index}.csv")
                   for index, record in enumerate(records)]
        print(f"retiming_data_to_edge_ps = {min(before for before, _ in windows) * 1e12:.2f}")
        print(f"retiming_edge_to_data_ps = {min(after for _, after in windows) * 1e12:.2f}")

    # COST
    spice_ui = sum(record["total_ui"] for record in records)
    print(f"lane_spice_ui = {spice_ui}")
    print(f"lane_spice_cpu_s = {spice_cpu:.0f}")
    print(f"lane_cpu_s_per_ui = {spice_cpu / spice_ui:.2f}")
    print(f"cpu_s = {spice.children_cpu_s():.0f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
