import math
import zlib
from collections import deque, namedtuple

import numpy as np

from model import framing
from model.pi_code import residuals
from model.margin import crossing_offsets, framed_symbols
from model.pulse import ModelError, checked, compressed, linearised, main_time, transfer_of
from model.trim import LINES, index_of, position_of

SAMPLERS = ("d0", "e90", "d180", "e270")
QUARTERS = {"d0": 0, "e90": 16, "d180": 32, "e270": 48}
CODES = 64
TRIM_INDICES = 64
BEAT_BITS = 8
PERIOD_S = 125e-12
RANDOM_JITTER = 0.5e-12        # rms at every sampling instant

# With cal_en high the buffer's gates are shorted, but 0.13 to 0.30 Vppd of a far end that
# is not idle still reaches the buffer through the short; we take the larger share.
CAL_LEAK = 0.3

# rx_demux hands the logic a beat about 0.7 ns after its decisions, rounded up to beats
PIPELINE_BEATS = 2

SOURCES = ("idle", "frames", "repeat", "zeros", "symbols")

Beat = namedtuple("Beat", "data edges slots")


def seed_number(name):
    if not isinstance(name, str) or not name:
        raise ModelError(f"a seed is named by a non-empty string, not {name!r}")
    return zlib.crc32(name.encode())


def prbs_state(name):
    """PRBS7 start state (1 to 127) of a named seed."""
    return seed_number(name) % 127 + 1


def pack(bits):
    """Byte of a beat from its bits, bit 0 first."""
    return sum(int(bit) << index for index, bit in enumerate(bits))


def unpack(byte, count=BEAT_BITS):
    return [(int(byte) >> index) & 1 for index in range(count)]


# FAR END

class FarEnd:
    """Symbols at the driver: idle until start_slot, then frames running on for ever.

    Slot k is launched at k * UI_far, with UI_far = UI / (1 + ppm * 1e-6). flips are
    payload bit positions, counted from the first payload bit sent, whose symbol is
    inverted on the line while the reference keeps the true bit. A frequency step
    (step_ppm) starts a new UI_far at a slot, with the launch times continuous.
    """

    def __init__(self, source="frames", seed="seed-granite", start_slot=0, payload=None,
                 flips=(), ppm=0.0, ui=framing.UI, symbols=None):
        if source not in SOURCES:
            raise ModelError(f"no far-end source named {source!r}")
        if not isinstance(start_slot, int) or start_slot < 0:
            raise ModelError(f"the frames start at a slot of 0 or more, not {start_slot!r}")
        if not math.isfinite(ppm) or abs(ppm) > 1e4:
            raise ModelError(f"a frequency offset of {ppm!r} ppm is out of reach")
        self.source = source
        self.start_slot = start_slot
        self.ppm = float(ppm)
        self.ui = ui
        self.ui_far = ui / (1 + self.ppm * 1e-6)
        self.segments = [(0, 0.0, self.ui_far)]     # first slot, its launch time, UI_far
        self.flip_slots = set()
        self.idle_windows = []
        if source == "symbols":
            values = np.asarray(symbols if symbols is not None else [], dtype=float)
            if values.ndim != 1 or values.size == 0 or not np.all(np.isin(values, [-1, 0, 1])):
                raise ModelError("explicit symbols must be a list of -1, 0 and +1")
            self.period = None
            self.pattern = values.astype(int)
            return
        if source == "idle":
            self.period = None
            self.pattern = None
            return
        if source == "frames":
            serial, _ = framing.frames(127, prbs_state(seed))
        else:
            if source == "zeros":
                payload = "0" * framing.PAYLOAD_BITS
            if (not isinstance(payload, str) or len(payload) != framing.PAYLOAD_BITS
                    or set(payload) - {"0", "1"}):
                raise ModelError(f"a repeated payload is ten bits of 0 and 1, not {payload!r}")
            serial = [1] + [int(bit) for bit in payload] + [0]
        self.pattern = np.asarray(serial, dtype=int)
        self.period = self.pattern.size
        for position in flips:
            if not isinstance(position, int) or position < 0:
                raise ModelError(f"a flipped payload bit sits at a position of 0 or more, not {position!r}")
            frame, bit = divmod(position, framing.PAYLOAD_BITS)
            self.flip_slots.add(start_slot + frame * framing.FRAME_BITS + 1 + bit)

    def step_ppm(self, ppm, slot):
        """Launch every slot from `slot` on at the UI of a new frequency offset."""
        if not math.isfinite(ppm) or abs(ppm) > 1e4:
            raise ModelError(f"a frequency offset of {ppm!r} ppm is out of reach")
        slot = int(slot)
        if slot <= self.segments[-1][0]:
            raise ModelError("a frequency step must come after the last one")
        start = float(self.launch_times([slot])[0])
        self.segments.append((slot, start, self.ui / (1 + float(ppm) * 1e-6)))

    def launch_times(self, slots):
        """Launch time (s) of each slot."""
        slots = np.asarray(slots)
        first, start, ui = self.segments[0]
        times = start + (slots - first) * ui
        for first, start, ui in self.segments[1:]:
            times = np.where(slots >= first, start + (slots - first) * ui, times)
        return times

    def slot_position(self, times):
        """The slot, with its fraction, launched at each time (s)."""
        times = np.asarray(times, dtype=float)
        first, start, ui = self.segments[0]
        position = first + (times - start) / ui
        for first, start, ui in self.segments[1:]:
            position = np.where(times >= start, first + (times - start) / ui, position)
        return position

    def ui_at(self, slot):
        """UI_far (s) of the segment that holds a slot; the first segment reaches back
        before slot 0."""
        return next((ui for first, _, ui in reversed(self.segments) if slot >= first), self.segments[0][2])

    @property
    def shortest_ui(self):
        return min(ui for _, _, ui in self.segments)

    def add_flip(self, slot):
        """Invert the first payload bit at or after a slot; returns its slot."""
        if self.period is None or self.source == "symbols":
            raise ModelError("only framed sources carry payload bits to flip")
        slot = max(int(slot), self.start_slot)
        while (slot - self.start_slot) % framing.FRAME_BITS in (0, framing.FRAME_BITS - 1):
            slot += 1
        self.flip_slots.add(slot)
        return slot

    def add_idle(self, first, stop):
        """Hold electrical idle over slots first to stop - 1; the frames run on underneath."""
        if not first < stop:
            raise ModelError("an idle stretch must end after it starts")
        self.idle_windows.append((int(first), int(stop)))

    def reference_bits(self, slots):
        """Bits that the far end means to send (1, 0, or -1 at idle), flips left out."""
        slots = np.asarray(slots, dtype=int)
        bits = np.full(slots.shape, -1, dtype=int)
        if self.source == "idle":
            return bits
        if self.source == "symbols":
            inside = (slots >= 0) & (slots < self.pattern.size)
            values = self.pattern[np.clip(slots, 0, self.pattern.size - 1)]
            bits[inside & (values != 0)] = (values[inside & (values != 0)] > 0).astype(int)
            return bits
        running = slots >= self.start_slot
        for first, stop in self.idle_windows:
            running &= (slots < first) | (slots >= stop)
        bits[running] = self.pattern[(slots[running] - self.start_slot) % self.period]
        return bits

    def line_bits(self, slots):
        bits = self.reference_bits(slots)
        if self.flip_slots:
            flipped = np.isin(np.asarray(slots, dtype=int), list(self.flip_slots)) & (bits >= 0)
            bits[flipped] = 1 - bits[flipped]
        return bits

    def symbols(self, slots):
        bits = self.line_bits(slots)
        return np.where(bits < 0, 0, 2 * bits - 1)


# SLICE

def required(parameters, *path):
    value = parameters
    for key in path:
        if not isinstance(value, dict) or key not in value:
            raise ModelError(f"the parameters hold no {'/'.join(path)}")
        value = value[key]
    return value


def finite(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ModelError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0):
        raise ModelError(f"{name} must be a finite{' positive' if positive else ''} number, not {value!r}")
    return number


def trim_curve(parameters):
    """Threshold (V) at each of the 64 trim indices, linear between the measured points.

    Where the trim also holds line_codes and line_offset_mv (thresholds with a coarse line
    set, at fine indices 0 and 63 or more for each line), the curve goes on with the curve
    of each line in LINES order, 192 values, each the fine curve mapped onto its points.
    """
    codes = required(parameters, "trim", "codes")
    values = required(parameters, "trim", "offset_mv")
    if not isinstance(codes, list) or not isinstance(values, list) or len(codes) != len(values) or len(codes) < 2:
        raise ModelError("the trim curve needs as many thresholds as codes, two or more")
    try:
        indices = [index_of(code) for code in codes]
    except ValueError as error:
        raise ModelError(f"the trim curve holds a bad code: {error}") from None
    values = np.array([finite(value, "a trim threshold") for value in values]) * 1e-3
    order = np.argsort(indices)
    indices, values = np.asarray(indices)[order], values[order]
    if np.any(np.diff(indices) == 0) or np.any(np.diff(values) <= 0):
        raise ModelError("the trim curve must rise with the index, one point an index")
    if indices[0] != 0 or indices[-1] != TRIM_INDICES - 1:
        raise ModelError("the trim curve must reach both ends of the trim")
    fine = np.interp(np.arange(TRIM_INDICES), indices, values)
    if "line_codes" not in parameters["trim"] and "line_offset_mv" not in parameters["trim"]:
        return fine
    codes = required(parameters, "trim", "line_codes")
    values = required(parameters, "trim", "line_offset_mv")
    if not isinstance(codes, list) or not isinstance(values, list) or len(codes) != len(values):
        raise ModelError("the coarse lines need as many thresholds as codes")
    points = [{} for _ in LINES]
    for code, value in zip(codes, values):
        try:
            position = position_of(int(code))
        except (TypeError, ValueError) as error:
            raise ModelError(f"the coarse lines hold a bad code: {error}") from None
        line, index = divmod(position, TRIM_INDICES)
        if line == 0 or index in points[line]:
            raise ModelError(f"coarse line code {code} has no line or comes twice")
        points[line][index] = finite(value, "a coarse line threshold") * 1e-3
    curves = [fine] + [mapped(fine, points[line]) for line in (1, 2)]
    return np.concatenate(curves)


def mapped(fine, points):
    """The fine curve shifted and scaled between each two neighbouring points, so it passes
    through all of them (fine indices 0 and 63 among them)."""
    indices = sorted(points)
    if not indices or indices[0] != 0 or indices[-1] != TRIM_INDICES - 1:
        raise ModelError(f"a coarse line measured at fine indices {indices}, both ends needed")
    values = [points[index] for index in indices]
    if np.any(np.diff(values) <= 0):
        raise ModelError("a coarse line's thresholds must rise with the fine index")
    curve = np.zeros(TRIM_INDICES)
    for (first, last), (low, high) in zip(zip(indices, indices[1:]), zip(values, values[1:])):
        span = np.arange(first, last + 1)
        curve[span] = low + (fine[span] - fine[first]) * (high - low) / (fine[last] - fine[first])
    return curve


class Slice:
    """Decisions of the four samplers for the code, trims and cal_en the logic drives."""

    def __init__(self, parameters, far_end, offsets_v=None, thresholds_v=None,
                 noise_rms_v=None, seed="slice-granite", jitter_s=RANDOM_JITTER):
        if not isinstance(parameters, dict):
            raise ModelError("the parameters must be a dict")
        self.ui = finite(required(parameters, "ui_s"), "ui_s", positive=True)
        pulse = required(parameters, "pulse")
        self.step = finite(required(parameters, "pulse", "step_s"), "the pulse step", positive=True)
        volts = required(parameters, "pulse", "volts")
        required(parameters, "transfer")
        self.transfer = transfer_of(parameters)
        self.pulse = linearised(checked(volts), self.transfer)
        self.main_time = main_time(pulse["volts"], self.step)

        delays = np.asarray(required(parameters, "interpolator", "delays_ps"), dtype=float)
        if delays.shape != (CODES,) or not np.all(np.isfinite(delays)):
            raise ModelError(f"the interpolator curve needs {CODES} finite delays")
        self.clock_period = finite(required(parameters, "interpolator", "period_ps"),
                                   "the interpolator period", positive=True) * 1e-12
        if abs(self.clock_period - PERIOD_S) > 1e-3 * PERIOD_S:
            raise ModelError(f"the interpolator period of {self.clock_period:.4e} s is not the clock's")
        spread = residuals(list(delays), self.clock_period * 1e12)
        self.delays = (np.arange(CODES) * self.clock_period / CODES
                       + np.asarray(spread) * 1e-12)
        self.ck0_edge = finite(required(parameters, "clock", "ck0_edge_s"), "ck0_edge_s")

        if noise_rms_v is None:
            noise_rms_v = math.hypot(
                finite(required(parameters, "noise", "buffer_rms_v"), "buffer noise"),
                finite(required(parameters, "noise", "sampler_rms_v"), "sampler noise"))
        self.noise = finite(noise_rms_v, "the noise")
        if self.noise < 0:
            raise ModelError("the noise must not be negative")

        if thresholds_v is None:
            curve = trim_curve(parameters)
            thresholds_v = {name: curve for name in SAMPLERS}
        self.thresholds = {}
        for name in SAMPLERS:
            if name not in thresholds_v:
                raise ModelError(f"no thresholds for sampler {name}")
            values = np.asarray(thresholds_v[name], dtype=float)
            if values.shape not in ((TRIM_INDICES,), (len(LINES) * TRIM_INDICES,)) or not np.all(np.isfinite(values)):
                raise ModelError(f"sampler {name} needs {TRIM_INDICES} finite thresholds, or "
                                 f"{len(LINES) * TRIM_INDICES} with the coarse lines")
            self.thresholds[name] = values.copy()
        for name, offset in (offsets_v or {}).items():
            if name not in SAMPLERS:
                raise ModelError(f"no sampler named {name}")
            self.thresholds[name] = self.thresholds[name] + finite(offset, f"the offset of {name}")

        if not isinstance(far_end, FarEnd):
            raise ModelError("the far end must be a FarEnd")
        self.far_end = far_end
        # A sampler decides a sampling instant after its clock pin crosses mid-rail
        self.instant = finite(required(parameters, "aperture", "instant_s"), "the sampling instant")
        self.jitter = finite(jitter_s, "the jitter")
        self.rng = np.random.default_rng(seed_number(seed))
        self._median_crossing = None
        self.last_instant = None

    # CLOCKS

    def delay(self, code):
        """Clock edge delay (s) of any integer code, a clock period for every turn of 64."""
        turn, index = divmod(int(code), CODES)
        return self.delays[index] + turn * self.clock_period

    def decision(self, period, code, name):
        """Decision time (s) of a sampler in a clock period, without jitter.

        The four slices share the code and take the bench phases rotated, so each sampler's
        clock is D0's clock of the same code a whole number of quarter periods later. D0's
        clock of the code a quarter turn on passes through the other mux legs and carries
        another quadrant's INL.
        """
        return (period * self.clock_period + self.ck0_edge + self.delay(code)
                + QUARTERS[name] * self.clock_period / CODES + self.instant)

    def instants(self, first_period, code):
        """Sampling instants of a beat: data[i] and edges[i], without jitter.

        data[0] is the D180 decision of first_period and data[1] the D0 decision of the
        next period; edges[i] follows data[i] by a quarter period (E270 after D180, E90
        after D0).
        """
        data, edges = np.empty(BEAT_BITS), np.empty(BEAT_BITS)
        for bit in range(BEAT_BITS):
            if bit % 2 == 0:
                period = first_period + bit // 2
                data[bit] = self.decision(period, code, "d180")
                edges[bit] = self.decision(period, code, "e270")
            else:
                period = first_period + (bit + 1) // 2
                data[bit] = self.decision(period, code, "d0")
                edges[bit] = self.decision(period, code, "e90")
        return data, edges

    @staticmethod
    def sampler_names():
        data = ["d180" if bit % 2 == 0 else "d0" for bit in range(BEAT_BITS)]
        edges = ["e270" if bit % 2 == 0 else "e90" for bit in range(BEAT_BITS)]
        return data, edges

    # SAMPLER INPUT

    def level(self, times, cal_en=False):
        """v(t) at the sampler input at the given instants."""
        times = np.asarray(times, dtype=float)
        length = (self.pulse.size - 1) * self.step
        far_end = self.far_end
        first = np.ceil(far_end.slot_position(times - length)).astype(int)
        taps = int(math.ceil(length / far_end.shortest_ui)) + 1
        slots = first[:, None] + np.arange(taps)[None, :]
        position = (times[:, None] - far_end.launch_times(slots)) / self.step
        inside = (position >= 0) & (position <= self.pulse.size - 1)
        lower = np.clip(np.floor(position).astype(int), 0, self.pulse.size - 2)
        fraction = np.clip(position - lower, 0.0, 1.0)
        values = self.pulse[lower] * (1 - fraction) + self.pulse[lower + 1] * fraction
        values = np.where(inside, values, 0.0)
        linear = np.sum(values * self.far_end.symbols(slots), axis=1)
        out = compressed(linear, self.transfer)
        return CAL_LEAK * out if cal_en else out

    def threshold(self, name, trim_code):
        try:
            position = position_of(int(trim_code))
        except ValueError as error:
            raise ModelError(str(error)) from None
        if position >= self.thresholds[name].size:
            raise ModelError(f"trim code {int(trim_code)} sets a coarse line, and sampler {name} "
                             "has no thresholds with one")
        return self.thresholds[name][position]

    def decide(self, names, levels, trims):
        """Decision of each named sampler at its input level, with noise."""
        thresholds = np.array([self.threshold(name, trims[name]) for name in names])
        noise = self.rng.normal(0.0, self.noise, len(names)) if self.noise > 0 else 0.0
        return (np.asarray(levels) + noise - thresholds > 0).astype(int)

    # BEAT

    def sample_beat(self, first_period, code, trims, cal_en):
        """Decisions of one beat taken with these wires: data and edges bytes (bit 0 the
        oldest) and the slot whose main cursor lies nearest each data sample."""
        for name in SAMPLERS:
            if name not in trims:
                raise ModelError(f"no trim code for sampler {name}")
        data_times, edge_times = self.instants(first_period, code)
        times = np.concatenate([data_times, edge_times])
        if self.jitter > 0:
            times = times + self.rng.normal(0.0, self.jitter, times.size)
        levels = self.level(times, bool(cal_en))
        data_names, edge_names = self.sampler_names()
        bits = self.decide(data_names + edge_names, levels, trims)
        slots = np.rint(self.far_end.slot_position(data_times - self.main_time)).astype(int)
        self.last_instant = float(np.max(times))
        return Beat(pack(bits[:BEAT_BITS]), pack(bits[BEAT_BITS:]), [int(slot) for slot in slots])

    # PHASE ERROR

    def median_crossing(self):
        """Median zero crossing of the framed PRBS7 pattern less its new bit's main cursor (s)."""
        if self._median_crossing is None:
            offsets, _ = crossing_offsets(self.pulse, self.step, self.ui, framed_symbols())
            self._median_crossing = float(np.median(offsets))
        return self._median_crossing

    def edge_error(self, period, code):
        """Phase error (UI) of the E90 decision of a period against the median crossing of
        the data, wrapped to -0.5 to 0.5; positive is a late edge clock."""
        edge = self.decision(period, code, "e90")
        crossing = float(self.far_end.slot_position(edge - self.main_time - self.median_crossing()))
        ui_far = self.far_end.ui_at(math.floor(crossing))
        return float((crossing + 0.5) % 1.0 - 0.5) * ui_far / self.ui

    def unlaunched_slot(self):
        """The first slot that no decision taken so far has seen launched."""
        if self.last_instant is None:
            raise ModelError("no beat has been sampled yet")
        return int(math.floor(float(self.far_end.slot_position(self.last_instant)))) + 1


class Delay:
    """The demux's pipeline: a beat decided now reaches the logic PIPELINE_BEATS later."""

    def __init__(self, beats=PIPELINE_BEATS):
        self.queue = deque([Beat(0, 0, None)] * beats)

    def push(self, beat):
        self.queue.append(beat)
        return self.queue.popleft()
