#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import re
import sys
import zlib
from pathlib import Path

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import model  # noqa: E402
from benches import pi, sampler  # noqa: E402
from benches.lib.sources import (CLOCK_EDGE, CLOCK_OHMS, COUPLING, DRIVER_EDGE,  # noqa: E402
                                   DRIVER_OHMS, DRIVER_OPEN_SWING, TRIM_MID)
from benches.lib import logic_loop, mismatch, spice, timeline, waves  # noqa: E402
from model import framing  # noqa: E402
from model.bathtub import tail  # noqa: E402

ROOT = spice.ROOT
UI = framing.UI
PERIOD = 2 * UI
CHANNEL = ROOT / "benches" / "parts" / "channel_rlgc.sp"
NAMES = ["d0", "e90", "d180", "e270"]

# Bench steps
TIME_STEP = 0.5e-12
# Largest internal step of the front end runs. With the sampler's 16-fin pair, 2 ps let the
# gear integrator collapse its step at the pads at tt during the idle.
MAX_STEP = 1e-12

# Front end transfer, swept to twice the launched level
TRANSFER_DRIVE = 0.9
TRANSFER_POINTS = 61

# Pulse response run
PULSE_IDLE_UI = 8
# Each pulse gets a window long enough for 19 UI of flight, the tail and the echo that
# returns after three flights (55 UI, about 2% of the main cursor). An even count keeps the
# sampler clocks in the same phase in both windows, so their kickback drops out of the
# half difference.
PULSE_WINDOW_UI = 64

# Sampler S-curve run
SCURVE_DECISIONS = 160
SCURVE_LEVELS = 10
NOISE_STEP = 2e-12             # interval of the seeded noise samples, 250 GHz
# Noise runs only from this long before each source clock edge to this long after it,
# which covers the clock path and the integration at every corner; elsewhere the source
# is flat, so the run takes no time points for it.
NOISE_BEFORE = 10e-12
NOISE_AFTER = 60e-12
SCURVE_SEED = "scurve-granite"
# The interpolators' and clock buffers' mismatch seeds
SKEW_SEEDS = mismatch.SEEDS
# Output resistance of rx_buffer (360 ohm load) in front of the sampler route
BUFFER_OHMS = 360

# rx_demux's clock pins on each sampler clock in the lane, and its divider route (10 um a
# section)
DEMUX_FLOP_PINS = 10
DIVIDER_ROUTE_SECTIONS = 3

# Sampler aperture run
APERTURE_OFFSETS_PS = np.arange(4.0, 52.0, 1.0)
APERTURE_SPLITS = {"centre": 0.5, "early": 0.9, "late": 0.1}
APERTURE_STEP_MV = 20.0
# Each round tries up to this many offsets a split, and three rounds close a bracket of
# the grid
APERTURE_ROUND_POINTS = 3
APERTURE_ROUNDS = 4
# The next step's first level starts this long after a source edge, 24 ps after the
# grid's last step and 84 ps ahead of its own decision
APERTURE_HOLD = 75e-12


class CharacterisationError(RuntimeError):
    pass


def seed_number(name):
    return zlib.crc32(name.encode())


# SHARED DECK PIECES

def clock_lines(names=("ck0", "ck90", "ck180", "ck270"), shift=0.0):
    rise = CLOCK_EDGE / 0.6
    width = UI - rise
    lines = ["* BENCH CLOCK PHASES, 8 GHZ"]
    for index, name in enumerate(names):
        delay = shift + index * PERIOD / 4
        lines.append(f"V{name} {name}_src 0 PULSE(0 {{vdd}} {delay:.4e} {rise:.4e} {rise:.4e} "
                     f"{width:.4e} {PERIOD:.4e})")
        lines.append(f"R{name} {name}_src {name} {CLOCK_OHMS}")
    return lines


def sampler_clock_lines(phase, name):
    """Bench phase into rx_clkbuf and the 25 um sampler clock route."""
    scale = "{wire_scale*wire_scale_clk*25/30}"
    return [f"xclkbuf_{name} {phase} clkbuf_{name} vdd 0 rx_clkbuf",
            f"xroute_clk_{name}1 clkbuf_{name} clk_{name}_1 rx_route scale={scale}",
            f"xroute_clk_{name}2 clk_{name}_1 clk_{name}_2 rx_route scale={scale}",
            f"xroute_clk_{name}3 clk_{name}_2 ck_{name} rx_route scale={scale}"]


def demux_clock_lines(name):
    """rx_demux's load on a sampler clock as the lane has it: ten flop clock pins on the
    pin itself, and the 30 um divider route to one divider clock pin, each pin an
    rx_clkpin as rx_demux draws its dummy loads."""
    lines = ["* DEMUX CLOCK LOAD"]
    for index in range(1, DEMUX_FLOP_PINS + 1):
        lines.append(f"xpin_{name}_{index} ck_{name} vdd 0 rx_clkpin")
    node = f"ck_{name}"
    for index in range(1, DIVIDER_ROUTE_SECTIONS + 1):
        following = f"div_route_{name}_{index}"
        lines += [f"xdiv_route_{name}_{index} {node} {following} rx_route "
                  "scale={wire_scale*wire_scale_clk}",
                  f"Cdiv_route_{name}_{index} {following} 0 {{0.15f*cap_spread}}"]
        node = following
    lines.append(f"xdiv_pin_{name} {node} vdd 0 rx_clkpin")
    return lines


def trim_lines():
    lines = ["* TRIMS AT MID-SCALE"]
    for bit in range(8):
        level = (TRIM_MID >> bit) & 1
        lines.append(f"Vtrim_{bit} trim_{bit} 0 {{{level}*vdd}}")
    return lines


def sampler_lines(name, input_p, input_n):
    trims = " ".join(f"trim_{bit}" for bit in range(7, -1, -1))
    # The retiming flop's input as the sampler's load, one 2-fin inverter
    return [f"xsampler_{name} {input_p} {input_n} ck_{name} {trims} q_{name} vdd 0 rx_sampler",
            f"Nload_n_{name} load_{name} q_{name} 0 0 nmos_lvt l=21n nfin=2",
            f"Nload_p_{name} load_{name} q_{name} vdd vdd pmos_lvt l=21n nfin=2"]


def front_end_lines():
    """rx_term at the pads, 20 um to rx_buffer, 30 um to the sampler inputs."""
    lines = ["* FRONT END", "xterm pad_p pad_n vcm vdd 0 rx_term"]
    for side in ("p", "n"):
        lines += [f"xroute_gate_{side}1 pad_{side} gate_{side}_1 rx_route scale={{wire_scale}}",
                  f"xroute_gate_{side}2 gate_{side}_1 gate_{side} rx_route scale={{wire_scale}}",
                  f"xroute_samp_{side}1 buf_{side} samp_{side}_1 rx_route scale={{wire_scale}}",
                  f"xroute_samp_{side}2 samp_{side}_1 samp_{side}_2 rx_route scale={{wire_scale}}",
                  f"xroute_samp_{side}3 samp_{side}_2 samp_{side} rx_route scale={{wire_scale}}"]
    lines += ["Vcal cal_en 0 0",
              "Vbuffer vdd_buffer 0 {vdd}",
              "xbuffer gate_p gate_n buf_p buf_n cal_en vdd_buffer 0 rx_buffer"]
    return lines


def deck_head(title, header, netlist, options="method=gear rshunt=1e9"):
    return [f"* {title}", header.rstrip(), spice.wire_params().rstrip(), netlist.rstrip(),
            f'.include "{CHANNEL}"',
            # rshunt gives the StrongARM's floating nodes a DC path for the operating point
            f".option num_threads=1 {options}",
            "Vdd vdd 0 {vdd}"]


def write_lines(vectors, name):
    return [".control", "set wr_singlescale", "set wr_vecnames", "run", "rusage all",
            f"linearize {' '.join(vectors)}", f"wrdata {name}.dat " + " ".join(vectors),
            ".endc", ".end"]


# PULSE RESPONSE

def pulse_symbols():
    window = [0] * (PULSE_WINDOW_UI - 1)
    return [0] * PULSE_IDLE_UI + [1] + window + [-1] + window


def front_end_deck(header, netlist, symbols, title, shift=0.0):
    """Bench driver, channel, front end and four clocked samplers for a symbol sequence,
    each sampler clock with the lane's demux load and the bench phases delayed by shift."""
    points = framing.driver_pwl(symbols, DRIVER_EDGE)
    half = DRIVER_OPEN_SWING / 4
    lines = deck_head(title, header, netlist)
    lines += ["* BENCH DRIVER, AC-COUPLED",
              f"Vdrv_p drv_p 0 PWL({framing.pwl_text(points, half)})",
              f"Vdrv_n drv_n 0 PWL({framing.pwl_text(points, -half)})",
              f"Rdrv_p drv_p tx_p {DRIVER_OHMS}",
              f"Rdrv_n drv_n tx_n {DRIVER_OHMS}",
              f"Ccouple_p tx_p line_p {COUPLING}",
              f"Ccouple_n tx_n line_n {COUPLING}",
              "xchannel line_p line_n pad_p pad_n rx_channel"]
    lines += front_end_lines()
    lines += clock_lines(shift=shift) + trim_lines()
    for index, name in enumerate(NAMES):
        lines += sampler_clock_lines(["ck0", "ck90", "ck180", "ck270"][index], name)
        lines += demux_clock_lines(name)
        lines += sampler_lines(name, "samp_p", "samp_n")
    stop = len(symbols) * UI
    vectors = ["v(samp_p)", "v(samp_n)", "v(ck_d0)"]
    lines += [f".tran {TIME_STEP:.3e} {stop:.4e} 0 {MAX_STEP:.3e}", ".save " + " ".join(vectors)]
    lines += write_lines(vectors, "pulse")
    return "\n".join(lines) + "\n", vectors


def pulse_clock(parameters, code):
    """Bench phase delay that puts the pulse deck's D0 clock pin where the lane's lies at an
    interpolator code: the ck0 source's edge plus the code's delay in the interpolator
    sweep, less the path from a bench phase to the pin in the aperture deck."""
    delays = parameters["interpolator"]["delays_ps"]
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < len(delays):
        raise CharacterisationError(f"no interpolator code {code!r} to clock the pulse deck at")
    delay = float(delays[code]) * 1e-12
    path = float(parameters["aperture"]["clock_pin_s"])
    if not (math.isfinite(delay) and math.isfinite(path)):
        raise CharacterisationError("the code's delay or the bench phase's path is not finite")
    return {"code": code, "shift_s": (delay - path) % PERIOD,
            "pin_s": (parameters["clock"]["ck0_edge_s"] + delay) % PERIOD}


def pin_error(time, wave, vdd, pin, after=0.0):
    """Median distance (s) of a clock's rising mid-rail crossings after a time from a pin
    time repeated every period, wrapped to half a period, positive late."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size or not np.all(np.isfinite(wave)):
        raise CharacterisationError("the clock record is empty or garbled")
    edges = waves.crossings(time, wave, vdd / 2, rising=True)
    edges = edges[edges > after]
    if edges.size < 2:
        raise CharacterisationError(f"{edges.size} clock edges to place, two or more needed")
    offsets = (edges - pin + PERIOD / 2) % PERIOD - PERIOD / 2
    return float(np.median(offsets))


def pulse_response(header, netlist, workdir, clock=None, name="pulse"):
    """Half difference of the responses to a +1 and a -1 one-UI pulse, from the pulse start,
    with the samplers at the bench phases or, given a pulse_clock(), at the lane's phase."""
    shift = 0.0 if clock is None else clock["shift_s"]
    deck, vectors = front_end_deck(header, netlist, pulse_symbols(),
                                   "rx model, isolated one-UI pulses of both signs at the sampler input",
                                   shift)
    folder = Path(workdir) / name
    (folder / "pulse.dat").unlink(missing_ok=True)
    spice.run(deck, folder, "pulse")
    time, table = waves.read_table(folder / "pulse.dat", vectors)
    diff = table["v(samp_p)"] - table["v(samp_n)"]
    grid = np.arange(0.0, PULSE_WINDOW_UI * UI, TIME_STEP)
    first = PULSE_IDLE_UI * UI
    second = first + PULSE_WINDOW_UI * UI
    baseline = float(np.interp(first - UI, time, diff))
    plus = np.interp(first + grid, time, diff) - baseline
    minus = np.interp(second + grid, time, diff) - baseline
    response = (plus - minus) / 2
    common = (plus + minus) / 2
    peak = float(response.max())
    if not np.isfinite(response).all() or peak <= 0:
        raise CharacterisationError("the pulse response has no positive peak")
    result = {"step_s": TIME_STEP,
              "volts": [float(v) for v in response],
              "asymmetry": float(np.abs(common).max() / peak)}
    if clock is not None:
        # The clocks' first periods start from the operating point, so only those of the
        # pulse windows are placed
        error = pin_error(time, table["v(ck_d0)"], header_vdd(header), clock["pin_s"], first - UI)
        if abs(error) > PERIOD / 64:
            raise CharacterisationError(f"the pulse deck's D0 clock pin lies {error * 1e12:.2f} ps "
                                        f"from the lane's at code {clock['code']}")
        result.update({"clock_code": clock["code"], "clock_shift_s": clock["shift_s"],
                       "clock_pin_error_s": error})
    return result


# FRONT END TRANSFER

def transfer_deck(header, netlist):
    """DC sweep of a floating differential drive at the pads, whose common mode the
    termination sets as it does for the AC-coupled driver."""
    lines = deck_head("rx model, front end DC transfer to the sampler input", header, netlist)
    lines += ["* FLOATING DIFFERENTIAL DRIVER",
              "Vdrive drv_p drv_n dc 0",
              f"Rdrv_p drv_p pad_p {DRIVER_OHMS}",
              f"Rdrv_n drv_n pad_n {DRIVER_OHMS}"]
    lines += front_end_lines()
    lines += ["* SAMPLERS IN PRECHARGE"] + [f"V{name} {name} 0 0" for name in
                                           ("ck0", "ck90", "ck180", "ck270")]
    lines += trim_lines()
    for index, name in enumerate(NAMES):
        lines += sampler_clock_lines(["ck0", "ck90", "ck180", "ck270"][index], name)
        lines += sampler_lines(name, "samp_p", "samp_n")
    step = 2 * TRANSFER_DRIVE / (TRANSFER_POINTS - 1)
    lines += [".control",
              f"dc Vdrive {-TRANSFER_DRIVE:.4f} {TRANSFER_DRIVE:.4f} {step:.5f}",
              "let drive = v(pad_p) - v(pad_n)",
              "let output = v(samp_p) - v(samp_n)",
              "wrdata transfer.dat drive output",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transfer(header, netlist, workdir):
    """Output at the sampler input against the pads' differential level, as a static curve
    normalised to unit slope at the origin: (linear level, output level)."""
    folder = Path(workdir) / "transfer"
    (folder / "transfer.dat").unlink(missing_ok=True)
    spice.run(transfer_deck(header, netlist), folder, "transfer")
    data = np.loadtxt(folder / "transfer.dat", ndmin=2)
    if data.shape[0] < 20 or data.shape[1] < 4 or not np.all(np.isfinite(data)):
        raise CharacterisationError("the transfer run wrote no curve")
    drive, output = data[:, 1], data[:, 3]
    if np.any(np.diff(output) <= 0):
        raise CharacterisationError("the front end's transfer is not monotonic")
    middle = int(np.argmin(np.abs(drive)))
    slope = float(np.polyfit(drive[middle - 3:middle + 4], output[middle - 3:middle + 4], 1)[0])
    offset = float(np.interp(0.0, drive, output))
    return {"linear_v": [float(v) for v in slope * drive], "output_v": [float(v) for v in output - offset],
            "gain": slope}


# BUFFER NOISE AND SAMPLER DEVICE NOISE

def sampler_fins(netlist):
    """Fin counts of rx_sampler's input device and tail device, read from the netlist."""
    lines = []
    for line in netlist.splitlines():
        match = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        lines.append(Path(match.group(1)).read_text() if match else line)
    text = mismatch.subckt("\n".join(lines), "rx_sampler")
    fins = {}
    for device in ("Nin_p", "Ntail"):
        match = re.search(rf"^{device}\s.*?\bnfin\s*=\s*(\d+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise CharacterisationError(f"rx_sampler has no {device} with a fin count")
        fins[device] = int(match.group(1))
    return fins["Nin_p"], fins["Ntail"]


def noise_deck(header, netlist):
    """.noise of the front end at the sampler input, then of a sampler input pair at its
    integration bias with the gates at the front end's output common mode."""
    lines = deck_head("rx model, front end noise at the sampler input and sampler pair noise",
                      header, netlist, options="sparse rshunt=1e9")
    lines += ["* BENCH DRIVER AT IDLE",
              "Vdrv_p drv_p 0 dc 0 ac 1",
              "Vdrv_n drv_n 0 dc 0",
              f"Rdrv_p drv_p tx_p {DRIVER_OHMS}",
              f"Rdrv_n drv_n tx_n {DRIVER_OHMS}",
              f"Ccouple_p tx_p line_p {COUPLING}",
              f"Ccouple_n tx_n line_n {COUPLING}",
              "xchannel line_p line_n pad_p pad_n rx_channel"]
    lines += front_end_lines()
    # Clocks held low keep the samplers in precharge, their load between decisions
    lines += ["* SAMPLERS IN PRECHARGE"] + [f"V{name} {name} 0 0" for name in
                                           ("ck0", "ck90", "ck180", "ck270")]
    lines += trim_lines()
    for index, name in enumerate(NAMES):
        lines += sampler_clock_lines(["ck0", "ck90", "ck180", "ck270"][index], name)
        lines += sampler_lines(name, "samp_p", "samp_n")
    # One StrongARM input pair at its integration bias: clock high, integrating nodes held
    # at 0.75 vdd, halfway down to where the cross-coupled pair takes over.
    pair, tail_fins = sampler_fins(netlist)
    lines += ["* SAMPLER INPUT PAIR AT ITS INTEGRATION BIAS",
              "Vgate_pair gate_pair 0 dc 0.5 ac 1",
              "Vsense_a drain_a 0 {0.75*vdd}",
              "Vsense_b drain_b 0 {0.75*vdd}",
              f"Npair_a drain_a gate_pair tail_pair 0 nmos_lvt l=21n nfin={pair}",
              f"Npair_b drain_b gate_pair tail_pair 0 nmos_lvt l=21n nfin={pair}",
              f"Npair_tail tail_pair vdd 0 0 nmos_lvt l=21n nfin={tail_fins}",
              "Hpair pair_out 0 Vsense_a 1",
              ".control",
              "op",
              "let input_cm_v = (v(samp_p) + v(samp_n)) / 2",
              "echo \"input_cm_v = $&input_cm_v\"",
              "alter Vgate_pair dc = $&input_cm_v",
              "op",
              "let pair_gm = @npair_a[gm]",
              "let pair_id = @npair_a[ids]",
              "echo \"pair_gm = $&pair_gm\"",
              "echo \"pair_id = $&pair_id\"",
              "noise v(pair_out) Vgate_pair lin 11 0.5e9 1.5e9",
              "setplot previous",
              "wrdata pair_noise.dat onoise_spectrum",
              "noise v(samp_p, samp_n) Vdrv_p dec 20 1e5 1e12",
              "let buffer_rms_v = onoise_total",
              "echo \"buffer_rms_v = $&buffer_rms_v\"",
              "setplot previous",
              "wrdata buffer_noise.dat onoise_spectrum",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_figures(folder, log, window):
    """Buffer noise at the sampler input seen through a decision window of the given width
    (sinc squared weighting), and the differential input-referred density of a sampler pair."""
    values = spice.measures(log)
    for name in ("input_cm_v", "pair_gm", "buffer_rms_v"):
        if name not in values:
            raise CharacterisationError(f"the noise run printed no {name}")
    frequency, density = read_pairs(folder / "buffer_noise.dat")
    weight = np.sinc(frequency * window) ** 2
    power = np.trapezoid(density ** 2 * weight, frequency)
    _, current = read_pairs(folder / "pair_noise.dat")
    pair_density = math.sqrt(2) * float(np.median(current)) / values["pair_gm"]
    return {"buffer_rms_v": float(math.sqrt(power)),
            "buffer_rms_unweighted_v": values["buffer_rms_v"],
            "input_cm_v": values["input_cm_v"],
            "pair_gm_s": values["pair_gm"],
            "pair_density_v": pair_density}


def front_end_noise(header, netlist, workdir):
    """The front end's noise at the sampler input over the whole band of the .noise run,
    with no decision window, and the input common mode."""
    folder = Path(workdir) / "front_noise"
    values = spice.measures(spice.run(noise_deck(header, netlist), folder, "noise"))
    for name in ("input_cm_v", "buffer_rms_v"):
        if name not in values:
            raise CharacterisationError(f"the noise run printed no {name}")
    if not values["buffer_rms_v"] > 0:
        raise CharacterisationError("the noise run gave no noise at the sampler input")
    return {"buffer_rms_v": values["buffer_rms_v"], "input_cm_v": values["input_cm_v"]}


def read_pairs(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise CharacterisationError(f"{path}: no noise spectrum")
    return data[:, 0], np.abs(data[:, 1])


# SAMPLER DECISIONS

def decision_deck(title, header, netlist, common, level_points, stop, max_step,
                  noise_points=None):
    """One rx_sampler clocked from a bench phase through rx_clkbuf, its route and the
    lane's demux load on the clock.

    Without noise the levels drive the sampler pins from a stiff source, as the aperture
    needs. With noise the levels come through the buffer's output resistance and the 30 um
    route, so kickback settles between decisions as in the lane, and the noise samples are
    added in series at the p pin.
    """
    lines = deck_head(title, header, netlist)
    lines += clock_lines(("ck0",)) + trim_lines() + sampler_clock_lines("ck0", "d0")
    lines += demux_clock_lines("d0")
    source = "in" if noise_points is None else "src"
    lines += ["* INPUT LEVELS"]
    for side, sign in (("p", 1), ("n", -1)):
        half = " ".join(f"{t:.6e} {common + sign * v / 2:.6e}" for t, v in level_points)
        lines.append(f"Vlevel_{side} {source}_{side} 0 PWL({half})")
    if noise_points is not None:
        lines += ["* BUFFER OUTPUT RESISTANCE AND ROUTE",
                  f"Rin_p src_p drive_p {{{BUFFER_OHMS}*res_spread}}",
                  f"Rin_n src_n drive_n {{{BUFFER_OHMS}*res_spread}}"]
        for side in ("p", "n"):
            last = "route_p" if side == "p" else "in_n"
            lines += [f"xroute_{side}1 drive_{side} in_{side}_1 rx_route scale={{wire_scale}}",
                      f"xroute_{side}2 in_{side}_1 in_{side}_2 rx_route scale={{wire_scale}}",
                      f"xroute_{side}3 in_{side}_2 {last} rx_route scale={{wire_scale}}"]
        # A behavioural source takes the noise samples without the breakpoint that a PWL
        # source sets at each, so the run keeps its own step through the noise windows
        # rather than restarting it every 2 ps; the decisions are the same.
        body = [f"{t:.6e},{v:.6e}" for t, v in noise_points]
        rows = [",".join(body[k:k + 8]) for k in range(0, len(body), 8)]
        lines += ["* SEEDED INPUT-REFERRED NOISE OF THE SAMPLER PAIR",
                  "Bnoise in_p route_p V=pwl(time," + rows[0]] + [f"+ ,{row}" for row in rows[1:]]
        lines[-1] += ")"
    lines += sampler_lines("d0", "in_p", "in_n")
    vectors = ["v(ck_d0)", "v(q_d0)", "v(in_p)", "v(in_n)"]
    lines += [f".tran {TIME_STEP / 2:.3e} {stop:.4e} 0 {max_step:.3e}", ".save " + " ".join(vectors)]
    lines += write_lines(vectors, "decisions")
    return "\n".join(lines) + "\n", vectors


def source_edge(index):
    """Time of the ck0 source's 50% point at its index-th rising edge."""
    return index * PERIOD + CLOCK_EDGE / 0.6 / 2


def level_schedule(levels, ramp=2e-12, hold=55e-12, first_edge=2):
    """PWL points holding each level from before its decision's clock edge until `hold`
    after it. A level may be a (before, after, step time from the edge) triple."""
    points = [(0.0, 0.0)]
    for index, level in enumerate(levels):
        edge = source_edge(index + first_edge)
        before, after, step = level if isinstance(level, tuple) else (level, level, None)
        start = edge - PERIOD + hold
        points += [(start, points[-1][1]), (start + ramp, before)]
        if step is not None:
            points += [(edge + step, before), (edge + step + ramp, after)]
    points.append((source_edge(len(levels) + first_edge) + hold, points[-1][1]))
    return points


def decisions(time, table, vdd, count, first_edge=2):
    """q of each decision, read just before the next rising clock edge at the pin, with
    that decision's pin edge time."""
    edges = waves.crossings(time, table["v(ck_d0)"], vdd / 2, rising=True)
    edges = edges[edges > source_edge(first_edge) - PERIOD / 2]
    if edges.size < count + 1:
        raise CharacterisationError(f"{edges.size} clock edges for {count} decisions")
    read = waves.sample(time, table["v(q_d0)"], edges[1:count + 1] - 2e-12)
    bits = waves.logic_levels(read, vdd)
    if np.any(bits < 0):
        raise CharacterisationError("a sampler decision sits at mid-rail")
    return bits, edges[:count]


def probit_fit(inputs, bits):
    """Offset and sigma of a Gaussian S-curve, P(1) = Phi((v - offset) / sigma), by maximum
    likelihood on a grid."""
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if inputs.size != bits.size or inputs.size < 8:
        raise CharacterisationError("an S-curve needs eight decisions or more")
    if bits.min() == bits.max():
        raise CharacterisationError("every decision of the S-curve went one way")
    levels, index = np.unique(inputs, return_inverse=True)
    ones = np.bincount(index, weights=bits, minlength=levels.size)
    totals = np.bincount(index, minlength=levels.size)
    span = inputs.max() - inputs.min()
    offsets = np.linspace(inputs.min(), inputs.max(), 241)
    sigmas = np.geomspace(span / 400, span, 241)
    best = (-np.inf, None, None)
    for sigma in sigmas:
        p_one = 1 - tail((levels[None, :] - offsets[:, None]) / sigma)
        p_one = np.clip(p_one, 1e-12, 1 - 1e-12)
        likelihood = np.sum(ones * np.log(p_one) + (totals - ones) * np.log(1 - p_one), axis=1)
        index = int(np.argmax(likelihood))
        if likelihood[index] > best[0]:
            best = (likelihood[index], offsets[index], sigma)
    if best[2] in (sigmas[0], sigmas[-1]):
        raise CharacterisationError("the S-curve's sigma lies at the edge of the fitted range")
    return float(best[1]), float(best[2])


def scurve(header, netlist, workdir, common, density):
    """Decisions on a shuffled staircase of small inputs with the pair's noise added."""
    rng = np.random.default_rng(seed_number(SCURVE_SEED))
    estimate = density * math.sqrt(1 / (2 * 15e-12))
    steps = np.linspace(-3 * estimate, 3 * estimate, SCURVE_LEVELS)
    levels = rng.permutation(np.repeat(steps, SCURVE_DECISIONS // SCURVE_LEVELS))
    stop = source_edge(len(levels) + 3)
    sample_sigma = density / math.sqrt(2 * NOISE_STEP)
    per_window = int(round((NOISE_BEFORE + NOISE_AFTER) / NOISE_STEP))
    noise = [(0.0, 0.0)]
    for index in range(len(levels)):
        start = source_edge(index + 2) - NOISE_BEFORE
        values = rng.normal(0.0, sample_sigma, per_window - 1)
        noise.append((start, 0.0))
        noise += [(start + (k + 1) * NOISE_STEP, float(v)) for k, v in enumerate(values)]
        noise.append((start + per_window * NOISE_STEP, 0.0))
    noise.append((stop, 0.0))
    deck, vectors = decision_deck("rx model, sampler S-curve with seeded input-referred noise",
                                  header, netlist, common, level_schedule(list(levels)), stop,
                                  NOISE_STEP / 2, noise)
    folder = Path(workdir) / "scurve"
    (folder / "decisions.dat").unlink(missing_ok=True)
    spice.run(deck, folder, "scurve")
    time, table = waves.read_table(folder / "decisions.dat", vectors)
    bits, _ = decisions(time, table, header_vdd(header), len(levels))
    offset, sigma = probit_fit(levels, bits)
    return {"sampler_rms_v": sigma, "sampler_offset_v": offset,
            "injected_density_v": density, "decisions": int(len(levels))}


def aperture_levels(plan):
    """PWL points of the aperture steps, one for each (split, offset in ps) of a plan."""
    amplitude = APERTURE_STEP_MV * 1e-3
    levels = [(-split * amplitude, (1 - split) * amplitude, offset * 1e-12)
              for split, offset in plan]
    return level_schedule(levels, hold=APERTURE_HOLD)


def aperture_run(header, netlist, folder, common, plan):
    """The aperture deck's record for a plan, as (time, table)."""
    stop = source_edge(len(plan) + 3)
    deck, vectors = decision_deck("rx model, sampler aperture from steps across the clock edge",
                                  header, netlist, common, aperture_levels(plan), stop, TIME_STEP)
    (folder / "decisions.dat").unlink(missing_ok=True)
    spice.run(deck, folder, "aperture")
    return waves.read_table(folder / "decisions.dat", vectors)


def aperture_steps(time, table, vdd, plan):
    """Decisions on steps across the clock edge, one for each (split, offset in ps) of the
    plan, with each step's midpoint crossing at the sampler pins less its clock pin edge
    (s), each clock pin edge less its source edge (s), and the clock at the pin."""
    amplitude = APERTURE_STEP_MV * 1e-3
    bits, edges = decisions(time, table, vdd, len(plan))
    diff = table["v(in_p)"] - table["v(in_n)"]
    lags = []
    for k, (split, _) in enumerate(plan):
        window = (time > edges[k] - PERIOD / 2) & (time < edges[k] + PERIOD / 2)
        crossings = waves.crossings(time[window], diff[window], (0.5 - split) * amplitude,
                                    rising=True)
        if crossings.size != 1:
            raise CharacterisationError(f"step {k} crosses its midpoint {crossings.size} times")
        lags.append(crossings[0] - edges[k])
    paths = edges - np.array([source_edge(k + 2) for k in range(len(plan))])
    return np.array(lags), bits, paths, (time, table["v(ck_d0)"])


def next_offsets(tried, grid=APERTURE_OFFSETS_PS, points=APERTURE_ROUND_POINTS):
    """Grid offsets to try next for one split, given {grid index: decision} so far.

    The first round takes both ends of the grid and points evenly between them; later
    rounds split the bracket between the latest one and the earliest zero that follows
    it. Returns no offsets once that bracket is one grid step wide, or when the steps
    never cross the window, which flip_point then reports.
    """
    if not tried:
        return sorted({int(round(k)) for k in np.linspace(0, len(grid) - 1, points + 2)})
    zeros = [k for k, bit in tried.items() if bit == 0]
    high = min(zeros) if zeros else len(grid)
    ones = [k for k, bit in tried.items() if bit == 1 and k < high]
    low = max(ones) if ones else -1
    if high - low <= 1 or low < 0 or high >= len(grid):
        return []
    inside = np.linspace(low, high, min(points, high - low - 1) + 2)[1:-1]
    return sorted({int(round(k)) for k in inside} - set(tried))


def aperture(header, netlist, workdir, common, run=aperture_run):
    """Sampling instant and window from steps moved across the clock edge at the sampler
    pins, and the path from the bench phase's edge to the clock pin's.

    A step from -s A to (1 - s) A flips the decision where the sampler's weight before the
    step reaches 1 - s, so s = 0.5 gives the instant and s = 0.9 and 0.1 the 10% and 90%
    points of the window. Each split's flip is bracketed on the 1 ps grid of offsets in
    rounds, the three splits side by side in one deck a round. run(header, netlist, folder,
    common, plan) gives each round's record.
    """
    tried = {name: {} for name in APERTURE_SPLITS}
    lags = {name: {} for name in APERTURE_SPLITS}
    clock = None
    paths = []
    vdd = header_vdd(header)
    for round_index in range(1, APERTURE_ROUNDS + 1):
        plan = [(name, k) for name in APERTURE_SPLITS for k in next_offsets(tried[name])]
        if not plan:
            break
        folder = Path(workdir) / "aperture" / f"round{round_index}"
        steps = [(APERTURE_SPLITS[name], APERTURE_OFFSETS_PS[k]) for name, k in plan]
        time, table = run(header, netlist, folder, common, steps)
        measured, bits, found, wave = aperture_steps(time, table, vdd, steps)
        clock = clock or wave
        paths += list(found)
        for (name, k), lag, bit in zip(plan, measured, bits):
            tried[name][k] = int(bit)
            lags[name][k] = float(lag)
    else:
        if any(next_offsets(tried[name]) for name in APERTURE_SPLITS):
            raise CharacterisationError("the aperture search did not close in "
                                        f"{APERTURE_ROUNDS} rounds")
    points = {name: flip_point(np.array([lags[name][k] for k in sorted(tried[name])]),
                               np.array([tried[name][k] for k in sorted(tried[name])]))
              for name in APERTURE_SPLITS}
    low, high = clock_swing(*clock, vdd)
    result = {"instant_s": points["centre"], "early_s": points["early"], "late_s": points["late"],
              "width_s": points["late"] - points["early"],
              "decisions": sum(len(bits) for bits in tried.values()),
              "clock_pin_s": float(np.median(paths)),
              "clock_low_share": low, "clock_high_share": high}
    # A clock short of the rails (doubled clock wires) still gives the window from its
    # decisions, so its edge times are left out rather than stopping the block. Short of
    # 20% or 80% the bench fails on it once the other blocks have run; short of 10% or 90%
    # alone it goes on.
    try:
        result["clock_rise_s"], result["clock_fall_s"] = edge_times(*clock, vdd)
    except CharacterisationError:
        result["clock_short"] = (f"the sampler clock swings {low:.3f} to {high:.3f} of vdd, "
                                 "short of 20% and 80%")
        return result
    try:
        result["clock_rise_10_90_s"], result["clock_fall_10_90_s"] = edge_times(*clock, vdd, 0.1, 0.9)
    except CharacterisationError:
        print(f"the sampler clock swings {low:.3f} to {high:.3f} of vdd, so it has no 10-90% edges",
              file=sys.stderr)
    return result


def clock_swing(time, wave, vdd):
    """Lowest and highest level of a clock over the last half of its record, as shares of vdd."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    late = wave[time >= (time[0] + time[-1]) / 2]
    if late.size < 2 or not np.all(np.isfinite(late)):
        raise CharacterisationError("the clock record is empty or garbled")
    return float(late.min() / vdd), float(late.max() / vdd)


def edge_times(time, wave, vdd, low=0.2, high=0.8):
    """Median rise and fall times of a clock between the given shares of vdd."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if not 0 < low < high < 1:
        raise CharacterisationError("edge levels must lie inside the rail and in order")
    rises, falls = [], []
    low_up = waves.crossings(time, wave, low * vdd, rising=True)
    low_down = waves.crossings(time, wave, low * vdd, rising=False)
    for end in waves.crossings(time, wave, high * vdd, rising=True):
        starts = low_up[low_up < end]
        if starts.size:
            rises.append(end - starts[-1])
    for start in waves.crossings(time, wave, high * vdd, rising=False):
        ends = low_down[low_down > start]
        if ends.size:
            falls.append(ends[0] - start)
    if len(rises) < 2 or len(falls) < 2:
        raise CharacterisationError("the clock has fewer than two whole edges each way")
    return float(np.median(rises)), float(np.median(falls))


def flip_point(lags, bits):
    """Step time (from the clock edge) where decisions turn from ones to zeros."""
    order = np.argsort(lags)
    lags, bits = lags[order], np.asarray(bits)[order]
    ones = int(np.sum(bits))
    if ones == 0 or ones == bits.size:
        raise CharacterisationError("the steps never cross the sampling window")
    if np.any(bits[:ones] != 1):
        raise CharacterisationError("the decisions do not turn over once across the window")
    return float((lags[ones - 1] + lags[ones]) / 2)


def header_vdd(header):
    for line in header.splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise CharacterisationError("the corner header sets no vdd")


# ALL BLOCK SIMULATIONS

def noise_and_sampler(header, netlist, workdir):
    """Front end noise, then the sampler's aperture and S-curve at its input common mode."""
    folder = Path(workdir) / "noise"
    log = spice.run(noise_deck(header, netlist), folder, "noise")
    values = spice.measures(log)
    if "input_cm_v" not in values or "pair_gm" not in values:
        raise CharacterisationError("the noise run printed no common mode or pair gm")
    common = values["input_cm_v"]
    window = aperture(header, netlist, workdir, common)
    # A uniform window with these 10% and 90% points is 1.25 times as wide
    noise = noise_figures(folder, log, window["width_s"] / 0.8)
    noise.update(scurve(header, netlist, workdir, common, noise["pair_density_v"]))
    return window, noise


# The block simulations that the pattern eye comes from; the others (noise, S-curve,
# aperture, skew, trim) feed the margin and the printed block figures
PATTERN_BLOCKS = ("pulse", "sweep", "transfer", "flight")

# The lock code is the centre code of the decisions, which come a sampling instant after
# each clock pin, so the skew also waits for the aperture run. The pulse is run again at the
# lock code wherever these blocks run; a choice without them keeps the bench phases.
LOCK_BLOCKS = PATTERN_BLOCKS + ("sampler",)


# The model bench's block simulations; the front end's noise without a decision window
# serves the eye bench alone
MODEL_BLOCKS = ("sweep", "skew", "trim", "sampler", "pulse", "flight", "transfer")


def lock_codes(parameters):
    """The model's lock code on the pattern blocks, and the code half a quadrant above it."""
    code = model.centre_code(parameters, timeline.lane_parts(parameters["flight_ui"]))
    return [code, (code + pi.SKEW_OTHER_CODE) % 64]


def skew_tasks(header, netlist, workdir, codes, path):
    """The four slices without mismatch and each seed, all at the seeded codes, as tasks for
    the pool. The slices without mismatch read under 0.001 ps at every fourth code at every
    corner, as four equal slices turned by a quadrant with equal loads must, so their
    code-dependent part is read at the seeded codes only."""
    folder = Path(workdir) / "pi_skew"
    tasks = {"nominal": lambda: pi.nominal_errors(header, netlist, folder, set(codes), path)}
    for seed in SKEW_SEEDS:
        tasks[seed] = lambda seed=seed: pi.seed_errors(header, netlist, folder, seed, codes, path)
    return tasks


def skew_table(codes, outcomes):
    """The data to edge errors in ps, keyed by seed and code, from each run's errors (s)."""
    def pairs(found):
        return {str(code): [values[0] * 1e12, values[1] * 1e12] for code, values in found.items()}
    moves = [values[2] for found in outcomes.values() for values in found.values()]
    return {"seeds": list(SKEW_SEEDS), "codes": list(codes),
            "errors_ps": {seed: pairs(outcomes[seed]) for seed in SKEW_SEEDS},
            "nominal_ps": pairs(outcomes["nominal"]),
            "settled_fs": max(moves) * 1e15}


def assemble(header, results):
    parameters = {
        "corner_header": header.splitlines()[0] if header else "",
        "ui_s": UI,
        # ck0's source crosses mid-rail half its 0-100% rise after the period starts
        "clock": {"ck0_edge_s": CLOCK_EDGE / 0.6 / 2},
    }
    if "pulse" in results:
        parameters["pulse"] = results["pulse"]
    if "pulse_bench" in results:
        parameters["pulse_bench"] = results["pulse_bench"]
    if "flight" in results:
        parameters["flight_ui"] = results["flight"]
    if "transfer" in results:
        parameters["transfer"] = results["transfer"]
    if "front_noise" in results:
        parameters["front_noise"] = results["front_noise"]
    if "sampler" in results:
        parameters["aperture"], parameters["noise"] = results["sampler"]
    if "sweep" in results:
        parameters["interpolator"] = {key: results["sweep"][key] for key in
                                      ("delays_ps", "period_ps", "step_max_ps", "inl_deg",
                                       "clock_path_ps")}
    if "skew" in results:
        parameters["skew"] = results["skew"]
    if "trim" in results:
        parameters["trim"] = {key: results["trim"][key] for key in
                              ("codes", "offset_mv", "mean_step_mv", "range_mv", "fine_range_mv",
                               "line_codes", "line_offset_mv", "line_overlap_mv")}
    return parameters


def lane_phase(blocks):
    """Whether a choice of blocks runs the pulse again at the lane's phase."""
    return all(name in blocks for name in LOCK_BLOCKS)


def characterise(header, netlist, workdir, jobs=spice.BENCH_JOBS, blocks=None):
    """The model's parameters at the corner of this header, from its block simulations:
    the model bench's, or those named in blocks.

    At most `jobs` ngspice processes run side by side. The skew runs at the lock code
    that the pattern blocks and the aperture give, so it starts when they are done, and so
    does the pulse at the lane's phase, which replaces the one at the bench phases (kept
    as pulse_bench). The CPU time of all of them is returned as block_cpu_s.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    before = spice.children_cpu_s()
    tasks = {
        "sweep": lambda: pi.code_curve(header, netlist, workdir / "pi_sweep"),
        "pulse": lambda: pulse_response(header, netlist, workdir),
        "flight": lambda: timeline.channel_flight_ui(header, netlist, workdir),
        "transfer": lambda: transfer(header, netlist, workdir),
        "sampler": lambda: noise_and_sampler(header, netlist, workdir),
        "trim": lambda: sampler.trim_points(header, netlist, workdir / "trim"),
        "front_noise": lambda: front_end_noise(header, netlist, workdir),
        "skew": None,
    }
    blocks = MODEL_BLOCKS if blocks is None else blocks
    unknown = [name for name in blocks if name not in tasks]
    if unknown or not blocks:
        raise CharacterisationError(f"no block simulations named {unknown or blocks}")
    if "skew" in blocks and any(name not in blocks for name in LOCK_BLOCKS):
        raise CharacterisationError("the skew runs at the lock code, so it needs the pattern "
                                    "blocks and the aperture")
    again = lane_phase(blocks)
    if again:
        tasks["pulse"] = lambda: pulse_response(header, netlist, workdir, name="pulse_bench")
    results, failures = {}, {}

    def collect(futures, into):
        for name, future in futures.items():
            try:
                into[name] = future.result()
            except Exception as error:  # every failed block simulation is reported below
                failures[name] = f"{type(error).__name__}: {error}"

    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(spice.BENCH_JOBS, jobs))) as pool:
        futures = {name: pool.submit(task) for name, task in tasks.items()
                   if name in blocks and name != "skew"}
        skew_futures, lane_futures = {}, {}
        if again:
            collect({name: futures.pop(name) for name in LOCK_BLOCKS}, results)
            if all(name in results for name in LOCK_BLOCKS):
                locked = assemble(header, results)
                codes = lock_codes(locked)
                clock = pulse_clock(locked, codes[0])
                lane_futures["pulse"] = pool.submit(pulse_response, header, netlist, workdir, clock)
                if "skew" in blocks:
                    path = results["sweep"]["clock_path_ps"] * 1e-12
                    skew_futures = {name: pool.submit(task) for name, task in
                                    skew_tasks(header, netlist, workdir, codes, path).items()}
            else:
                failures["pulse_lane"] = "not run, because a block of the lock code failed"
                if "skew" in blocks:
                    failures["skew"] = "not run, because a block of the lock code failed"
            if "pulse" in results:
                results["pulse_bench"] = results.pop("pulse")
        collect(futures, results)
        collect(lane_futures, results)
        seeds = {}
        collect(skew_futures, seeds)
    if skew_futures and len(seeds) == len(skew_futures):
        results["skew"] = skew_table(codes, seeds)
    if "sampler" in results and "clock_short" in results["sampler"][0]:
        failures["sampler_clock"] = results["sampler"][0]["clock_short"]
    after = spice.children_cpu_s()
    parameters = assemble(header, results)
    parameters["block_cpu_s"] = after - before
    parameters["failures"] = failures
    (workdir / "parameters.json").write_text(json.dumps(parameters, indent=1))
    if failures:
        error = CharacterisationError("block simulations failed: " + "; ".join(
            f"{name}: {text}" for name, text in failures.items()))
        error.parameters = parameters
        raise error
    return parameters


# BENCH

def logic_errors(parameters, workdir):
    """The edge clock's lowest and highest phase error over the periods of every word
    after frame lock with the RTL's loop on the model, at both frequency offsets of the
    margin, with whether each run reached frame lock, its CDR lock drops and its words.

    A run that never reaches frame lock (a closed eye) gives its errors from the end of
    the trim, so the margin is still taken, and fails, rather than left without a value.
    """
    ppm = model.margin.FREQUENCY_PPM
    errors, runs = {}, {}
    for sign in (1, -1):
        run = logic_loop.track(parameters, Path(workdir) / "logic", sign * ppm,
                               model.margin.LOOP_WORDS, require_lock=False)
        errors[sign * ppm] = run["errors"]
        runs[sign * ppm] = run
    return errors, runs


def lock_lines(runs):
    """Frame lock at each sign, the CDR lock drops summed over both signs and the fewer
    words run after frame lock."""
    lines = [(f"loop_frame_lock_{'p' if ppm > 0 else 'm'}{abs(ppm)}ppm",
              int(run["frame_lock_word"] is not None), 0) for ppm, run in runs.items()]
    lines += [(f"lock_drops_{'p' if ppm > 0 else 'm'}{abs(ppm)}ppm", run["lock_drops"], 0)
              for ppm, run in runs.items()]
    lines += [("lock_drops", sum(run["lock_drops"] for run in runs.values()), 0),
              ("lock_words", min(run["lock_words"] for run in runs.values()), 0)]
    return lines


def figures(parameters, loop_errors=None):
    """The bench's printed figures from the parameters of one corner."""
    results = model.analyse(parameters, loop_errors=loop_errors)
    band = results["data_edge"]
    noise = parameters["noise"]
    runs = timeline.lane_parts(parameters["flight_ui"])
    height, width, _ = model.lane.joined_eye(parameters, runs)
    lines = [
        ("timing_margin_ui", results["timing_margin_ui"], 4),
        ("eye_width_ui", results["eye_width_ui"], 4),
        ("eye_width_zero_threshold_ui", results["eye_width_zero_threshold_ui"], 4),
        ("eye_height_mv", results["eye_height_mv"], 2),
        ("pd_height_mv", results["pd_height_mv"], 2),
        ("pd_width_ui", results["pd_width_ui"], 4),
        ("pattern_height_mv", height * 1e3, 2),
        ("pattern_width_ui", width, 4),
        ("wander_pp_ui", results["wander_pp_ui"], 4),
        ("behavioural_wander_pp_ui", results["behavioural_wander_pp_ui"], 4),
        ("lock_from_centre_ui", results["lock_from_centre_ui"], 4),
        ("left_margin_ui", results["left_margin_ui"], 4),
        ("right_margin_ui", results["right_margin_ui"], 4),
        ("noise_rms_mv", results["noise_rms_mv"], 3),
        ("buffer_noise_mv", noise["buffer_rms_v"] * 1e3, 3),
        ("sampler_noise_mv", noise["sampler_rms_v"] * 1e3, 3),
        ("aperture_ui", results["aperture_ui"], 4),
        ("sampling_instant_ps", parameters["aperture"]["instant_s"] * 1e12, 2),
        ("aperture_ps", parameters["aperture"]["width_s"] * 1e12, 2),
        ("sampler_clock_low_share", parameters["aperture"]["clock_low_share"], 3),
        ("sampler_clock_high_share", parameters["aperture"]["clock_high_share"], 3),
        ("timing_margin_sigma_bound_ui", results["timing_margin_sigma_bound_ui"], 4),
        ("sigma_bound_factor", results["sigma_bound_factor"], 4),
        ("data_edge_error_ps", band["error_ps"], 3),
        ("data_edge_error_sigma_bound_ps", results["data_edge_error_sigma_bound_ps"], 3),
        ("data_edge_late_ps", band["late_ps"], 3),
        ("data_edge_early_ps", band["early_ps"], 3),
        ("data_edge_late_mean_ps", band["late_mean_ps"], 3),
        ("data_edge_late_sigma_ps", band["late_sigma_ps"], 3),
        ("data_edge_early_mean_ps", band["early_mean_ps"], 3),
        ("data_edge_early_sigma_ps", band["early_sigma_ps"], 3),
        ("data_edge_code_high_ps", band["code_high_ps"], 3),
        ("data_edge_code_low_ps", band["code_low_ps"], 3),
        ("data_edge_late_code", band["late_code"], 0),
        ("data_edge_early_code", band["early_code"], 0),
        ("data_edge_seeds", band["seeds"], 0),
        ("data_edge_settled_fs", parameters["skew"]["settled_fs"], 1),
        ("wander_low_ui", results["wander_low_ui"], 4),
        ("wander_high_ui", results["wander_high_ui"], 4),
        ("clock_path_ps", parameters["interpolator"]["clock_path_ps"], 2),
        ("pulse_main_mv", max(parameters["pulse"]["volts"]) * 1e3, 2),
        ("pulse_asymmetry", parameters["pulse"]["asymmetry"], 4),
        ("front_end_gain", parameters["transfer"]["gain"], 3),
        ("front_end_swing_mv", max(parameters["transfer"]["output_v"]) * 1e3, 1),
        ("random_jitter_ps", model.margin.RANDOM_JITTER * 1e12, 2),
        ("threshold_offset_mv", model.margin.THRESHOLD_OFFSET * 1e3, 1),
        ("frequency_offset_ppm", model.margin.FREQUENCY_PPM, 0),
        ("flight_ui", parameters["flight_ui"], 0),
        ("centre_code", model.centre_code(parameters, runs), 0),
        ("block_cpu_s", parameters["block_cpu_s"], 1),
    ]
    if "clock_rise_s" in parameters["aperture"]:
        lines += [("sampler_clock_rise_ps", parameters["aperture"]["clock_rise_s"] * 1e12, 2),
                  ("sampler_clock_fall_ps", parameters["aperture"]["clock_fall_s"] * 1e12, 2)]
    if "clock_rise_10_90_s" in parameters["aperture"]:
        lines += [("sampler_clock_rise_10_90_ps", parameters["aperture"]["clock_rise_10_90_s"] * 1e12, 2),
                  ("sampler_clock_fall_10_90_ps", parameters["aperture"]["clock_fall_10_90_s"] * 1e12, 2)]
    # Parameters of runs before the pulse ran at the lane's phase lack these
    if "clock_code" in parameters["pulse"]:
        lines += [("pulse_clock_code", parameters["pulse"]["clock_code"], 0),
                  ("pulse_clock_pin_error_ps", parameters["pulse"]["clock_pin_error_s"] * 1e12, 2),
                  ("sampler_clock_pin_ps", parameters["aperture"]["clock_pin_s"] * 1e12, 2)]
    if "pulse_bench" in parameters:
        bench_volts = parameters["pulse_bench"]["volts"]
        change = np.abs(np.subtract(parameters["pulse"]["volts"], bench_volts)).max()
        lines += [("pulse_bench_main_mv", max(bench_volts) * 1e3, 2),
                  ("pulse_phase_change_mv", change * 1e3, 2)]
    if "trim" in parameters:
        lines += [("trim_mean_step_mv", parameters["trim"]["mean_step_mv"], 3),
                  ("trim_range_mv", parameters["trim"]["range_mv"], 2),
                  ("trim_fine_range_mv", parameters["trim"]["fine_range_mv"], 2),
                  ("trim_line_overlap_mv", parameters["trim"]["line_overlap_mv"], 2)]
    return results, lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--jobs", type=int, default=spice.BENCH_JOBS,
                        help=f"ngspice processes side by side, {spice.BENCH_JOBS} at most")
    spice.add_wire_options(parser)
    parser.add_argument("--run-folder", help="run folder, in place of build/BENCH/CORNER")
    args = parser.parse_args()
    spice.set_wire_scales(args)

    # absolute, because the logic harness runs from a folder of its own
    workdir = (Path(args.run_folder).resolve() if args.run_folder else
               Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / args.corner)))
    header = spice.header_text(None if "SIGNOFF_HEADER" in os.environ else args.corner)
    netlist = spice.netlist_text()
    # A failed block simulation fails the bench; the figures that do not need it are
    # still printed, for the record of the run.
    status = 0
    try:
        parameters = characterise(header, netlist, workdir, args.jobs)
    except CharacterisationError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        parameters = getattr(error, "parameters", None)
        status = 1
    except Exception as error:  # any other crash fails the bench as well
        print(f"model bench failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    if parameters is None:
        return 1
    try:
        # The margin's CDR wander comes from the RTL's loop on the model
        errors, runs = logic_errors(parameters, workdir)
        # kept beside the parameters, so that the bathtub plot shows the margin printed here
        (workdir / "loop_errors.json").write_text(json.dumps({str(ppm): np.asarray(values).tolist()
                                                             for ppm, values in errors.items()}))
        _, lines = figures(parameters, errors)
        lines += lock_lines(runs)
    except Exception as error:
        print(f"model figures failed: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    lines.append(("cpu_s", spice.children_cpu_s(), 1))
    for name, value, places in lines:
        print(f"{name} = {value:.{places}f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
