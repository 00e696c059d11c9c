import random
import unittest
from pathlib import Path

from tests import icarus

ROOT = Path(__file__).resolve().parents[1]
CDR = ROOT / "rtl" / "rx_cdr.sv"
SEQUENCER = ROOT / "rtl" / "rx_sequencer.sv"
REGS = ROOT / "rtl" / "rx_regs.sv"
WINDOW = 64
UNANIMOUS_LIMIT = 8             # unanimous words running that drop a held lock

CDR_TESTBENCH = """
`timescale 1ns / 1ps
module cdr_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b0;
  logic hold = 1'b0;
  logic relock = 1'b0;
  logic [23:0] data = '0, edges = '0;
  logic [3:0] proportional_shift = 4'd4, integral_shift = 4'd11;
  logic [5:0] code = 6'd20;
  logic [5:0] target;
  logic [7:0] fraction;
  logic lock;
  logic [48:0] words [0:8191];
  int count;

  rx_cdr dut (.*);

  initial begin
    $readmemh("words.hex", words);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    run = 1'b1;
    for (int index = 0; index < count; index++) begin
      {relock, data, edges} = words[index];
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %0d", index, lock);
    end
    $display("done");
    $finish(0);
  end
endmodule
"""

SEQUENCER_TESTBENCH = """
`timescale 1ns / 1ps
module sequencer_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic restart = 1'b0, trim_override = 1'b0;
  logic cal_done = 1'b0, cal_fail = 1'b0, cal_fail_not_idle = 1'b0, cal_fail_convergence = 1'b0;
  logic cdr_lock = 1'b0, frame_lock = 1'b0;
  logic [15:0] trim_timeout = 16'd300, link_timeout = 16'd500;
  logic [2:0] stage;
  logic [1:0] failed_stage;
  logic fail_not_idle, fail_convergence, trim_done, cal_run, loop_run, align_enable, cdr_relock, failed;
  logic relock_sampled;
  logic [3:0] inputs [0:8191];
  int count;

  rx_sequencer dut (.*);

  initial begin
    $readmemh("inputs.hex", inputs);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int index = 0; index < count; index++) begin
      {trim_override, cal_done, cdr_lock, frame_lock} = inputs[index];
      #5 relock_sampled = cdr_relock;
      clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %0d %0d %0d %0d", index, stage, failed_stage, trim_done, relock_sampled);
    end
    $display("done");
    $finish(0);
  end
endmodule
"""

# The votes of each word reach rx_cdr as if from the gearbox register, and rx_regs walks the
# code to the loop's target, so pi_t shows when a vote first moves the interpolator.
LATENCY_TESTBENCH = """
`timescale 1ns / 1ps
module latency_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b0;
  logic [23:0] data = '0, edges = '0;
  logic [5:0] code, target;
  logic [7:0] fraction;
  logic lock;
  logic [15:0] pi_t;
  logic pi_sel_e, pi_sel_o;
  logic [47:0] words [0:8191];
  int count;

  rx_cdr cdr (
      .clk, .rst_n, .run, .hold(1'b0), .relock(1'b0), .data, .edges,
      .proportional_shift(4'd0), .integral_shift(4'd15),
      .code, .target, .fraction, .lock
  );

  rx_regs regs (
      .clk, .rst_n, .reg_addr(6'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(),
      .restart(), .code_override(), .trim_override(), .counters_clear(),
      .proportional_shift(), .integral_shift(),
      .override_d0(), .override_e90(), .override_d180(), .override_e270(),
      .cal_distance(), .cal_decisions(), .trim_timeout(), .link_timeout(),
      .loop_target(target), .code, .pi_t, .pi_sel_e, .pi_sel_o,
      .status(4'd0), .stage(3'd0), .failed_stage(2'd0), .fail_not_idle(1'b0),
      .fail_convergence(1'b0), .fraction, .trim_d0(8'd0), .trim_e90(8'd0), .trim_d180(8'd0),
      .trim_e270(8'd0), .slip(4'd0), .prbs_errors(16'd0), .prbs_bits(48'd0),
      .prbs_running(1'b0), .prbs_zero_run(1'b0), .prbs_locked(1'b0), .prbs_lost(1'b0)
  );

  initial begin
    $readmemh("words.hex", words);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int index = 0; index < count; index++) begin
      {data, edges} = words[index];
      run = index >= 8;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %0d", index, {pi_sel_o, pi_sel_e, pi_t});
    end
    $display("done");
    $finish(0);
  end
endmodule
"""

# The loop filter's target and upper fraction bits after each word, with the loop closed
# from word 8 and a fast integral gain so that the frequency term moves.
FILTER_TESTBENCH = """
`timescale 1ns / 1ps
module filter_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b0;
  logic [23:0] data = '0, edges = '0;
  logic [5:0] code = 6'd20;
  logic [5:0] target;
  logic [7:0] fraction;
  logic lock;
  logic [47:0] words [0:8191];
  int count;

  rx_cdr dut (
      .clk, .rst_n, .run, .hold(1'b0), .relock(1'b0), .data, .edges,
      .proportional_shift(4'd4), .integral_shift(4'd7),
      .code, .target, .fraction, .lock
  );

  initial begin
    $readmemh("words.hex", words);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int index = 0; index < count; index++) begin
      {data, edges} = words[index];
      run = index >= 8;
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %0d %0d %0d", index, target, fraction, lock);
    end
    $display("done");
    $finish(0);
  end
endmodule
"""
FILTER_RUN_FROM = 8
PHASE_BITS = 22
FREQUENCY_LIMIT = (1 << 17) - 1
ACQUIRE_GEAR = 2
LOW_BITS = 11

# 0011 repeated: twelve transitions and twelve equal pairs in every word
PATTERN = [0, 0, 1, 1] * 6


def word(kind, next_vote=None):
    """(data, edges) of one word: 'up' votes early on every transition, 'down' late,
    'lean_up' and 'lean_down' the same but with the second transition voting the other way,
    'flat' half and half, and 'noagree' is flat with every edge sample across the runs.
    The edge sample of bit 23 votes on the first pair of the next word, and next_vote
    ('early' or 'late') sets it."""
    data = edges = 0
    for bit in range(24):
        now, following = PATTERN[bit], PATTERN[(bit + 1) % 24]
        if now != following:
            early = (kind == "up" or (kind == "lean_up" and bit != 1) or (kind == "lean_down" and bit == 1)
                     or (kind in ("flat", "noagree") and bit % 4 == 1))
            if bit == 23 and next_vote is not None:
                early = next_vote == "early"
            sample = now if early else following
        else:
            sample = now if kind != "noagree" else 1 - now
        data |= now << bit
        edges |= sample << bit
    return data << 24 | edges


def spread(ups):
    """64 leaning decisions with `ups` up words spread evenly among the down words."""
    return [word("lean_up" if (index + 1) * ups // WINDOW > index * ups // WINDOW else "lean_down")
            for index in range(WINDOW)]


def unanimous_run(length, direction="up"):
    """A good window with `length` unanimous words of one direction from word 16, led in by
    a flat word whose last edge votes that way and ended by a flat word."""
    vote = "early" if direction == "up" else "late"
    words = window("good")
    words[15:17 + length] = [word("flat", vote)] + [word(direction)] * length + [word("flat")]
    return words


def window(kind):
    """64 words: 'good' up and down in turn, 'narrow' 42 up and 22 down (past the
    balance test's 16), 'broad' 55 up and 9 down (46, inside the wide 48), 'wide' 60 up and
    4 down (56, past it however the window's two words of latency fall), each spread through
    the window, 'slipping' 36 up then 28 down (balanced, with a run past 32), 'idle' no edge
    agreeing. The decisions of the unbalanced and slipping windows lean one way without
    being unanimous, so that no run of unanimous words drops a held lock there."""
    if kind == "good":
        return [word("up" if index % 2 else "down") for index in range(WINDOW)]
    if kind == "narrow":
        return spread(42)
    if kind == "broad":
        return spread(55)
    if kind == "wide":
        return spread(60)
    if kind == "slipping":
        return [word("lean_up")] * 36 + [word("lean_down")] * 28
    if kind == "idle":
        return [word("noagree")] * WINDOW
    raise ValueError(kind)


def run_testbench(testbench, name, sources, lines, count, fields):
    rows = icarus.run_testbench(testbench, sources, name, lines, count)
    if any(len(row) != fields for row in rows):
        raise RuntimeError(f"testbench printed rows of other than {fields} fields")
    return rows


def lock_of(windows, relock_words=()):
    """Lock after every word for a list of windows, each a kind or a list of 64 words, with
    relock high in the words given."""
    words = [value for kind in windows for value in (window(kind) if isinstance(kind, str) else kind)]
    words = [value | (1 << 48 if index in relock_words else 0) for index, value in enumerate(words)]
    rows = run_testbench(CDR_TESTBENCH, "words.hex", [CDR], "".join(f"{value:013x}\n" for value in words),
                         len(words), 1)
    return [row[0] for row in rows]


def at_windows(lock, count):
    """Lock in the middle of each window, after its predecessor was judged."""
    return [lock[WINDOW * index + WINDOW // 2] for index in range(count)]


def held_from_third_window(lock):
    """1 when lock holds from the middle of the third window to the end, else 0."""
    return int(all(lock[2 * WINDOW + WINDOW // 2:]))


class LockDetectorTest(unittest.TestCase):

    def test_two_good_windows_lock(self):
        self.assertEqual(at_windows(lock_of(["good"] * 3), 3), [0, 0, 1])

    def test_one_good_window_does_not_lock(self):
        self.assertEqual(at_windows(lock_of(["good", "narrow", "good", "idle", "good"]), 5), [0, 0, 0, 0, 0])

    def test_imbalance_inside_the_wide_limit_holds_lock(self):
        kinds = ["good", "good"] + ["narrow", "broad"] * 3 + ["good"]
        self.assertEqual(at_windows(lock_of(kinds), 9), [0, 0, 1, 1, 1, 1, 1, 1, 1])

    def test_two_windows_without_an_open_eye_hold_lock(self):
        kinds = ["good", "good", "idle", "idle", "good", "idle", "idle", "narrow", "good"]
        self.assertEqual(at_windows(lock_of(kinds), 9), [0, 0, 1, 1, 1, 1, 1, 1, 1])

    def test_three_windows_without_an_open_eye_drop_lock(self):
        kinds = ["good", "good", "good", "idle", "idle", "idle", "idle", "good", "good", "good"]
        self.assertEqual(at_windows(lock_of(kinds), 10), [0, 0, 1, 1, 1, 1, 0, 0, 0, 1])

    def test_wide_imbalance_drops_lock_at_once(self):
        kinds = ["good", "good", "good", "wide", "good", "good"]
        self.assertEqual(at_windows(lock_of(kinds), 6), [0, 0, 1, 1, 0, 0])

    def test_relock_clears_a_held_lock(self):
        # Relock in the middle of the fourth window: lock falls in the next word, and two
        # whole good windows after it declare it again
        relock = WINDOW * 3 + 20
        lock = lock_of(["good"] * 8, relock_words={relock})
        self.assertEqual(lock[relock - 1], 1)
        self.assertEqual(lock[relock], 0)
        again = lock.index(1, relock)
        self.assertGreaterEqual(again, relock + 2 * WINDOW)
        self.assertLessEqual(again, relock + 3 * WINDOW + 2)
        self.assertEqual(at_windows(lock_of(["good"] * 8), 8), [0, 0, 1, 1, 1, 1, 1, 1])

    def test_a_run_past_the_limit_is_no_good_for_acquisition(self):
        self.assertEqual(at_windows(lock_of(["slipping"] * 5), 5), [0] * 5)
        kinds = ["good", "slipping", "good", "good", "good"]
        self.assertEqual(at_windows(lock_of(kinds), 5), [0, 0, 0, 0, 1])

    def test_a_held_lock_ignores_runs_that_are_not_unanimous(self):
        kinds = ["good", "good", "good", "slipping", "slipping", "good"]
        self.assertEqual(at_windows(lock_of(kinds), 6), [0, 0, 1, 1, 1, 1])

    def test_unanimous_words_running_drop_a_held_lock(self):
        # The run starts at word 16 of the fourth window. The counts and the run counter add
        # two words, and the lock falls in the third word after the run's last.
        for direction in ("up", "down"):
            with self.subTest(direction=direction):
                start = 3 * WINDOW + 16
                lock = lock_of(["good"] * 3 + [unanimous_run(UNANIMOUS_LIMIT, direction)] + ["good"] * 4)
                fall = start + UNANIMOUS_LIMIT + 2
                self.assertEqual(lock[fall - 1], 1)
                self.assertEqual(lock[fall:fall + 2 * WINDOW], [0] * (2 * WINDOW))
                self.assertEqual(lock[-1], 1)

    def test_one_unanimous_word_short_of_the_limit_holds_lock(self):
        kinds = ["good"] * 3 + [unanimous_run(UNANIMOUS_LIMIT - 1), unanimous_run(UNANIMOUS_LIMIT - 1, "down")]
        self.assertEqual(held_from_third_window(lock_of(kinds)), 1)

    def test_a_turn_restarts_the_unanimous_run(self):
        words = unanimous_run(2 * UNANIMOUS_LIMIT - 2)
        turn = 16 + UNANIMOUS_LIMIT - 1
        words[turn - 1] = word("up", "late")
        words[turn:turn + UNANIMOUS_LIMIT - 1] = [word("down")] * (UNANIMOUS_LIMIT - 1)
        self.assertEqual(held_from_third_window(lock_of(["good"] * 3 + [words, "good"])), 1)
        words[turn + UNANIMOUS_LIMIT - 1] = word("down")
        self.assertEqual(held_from_third_window(lock_of(["good"] * 3 + [words, "good"])), 0)

    def test_a_leaning_word_ends_the_unanimous_run(self):
        words = unanimous_run(2 * UNANIMOUS_LIMIT - 1)
        words[16 + UNANIMOUS_LIMIT - 1] = word("lean_up")
        self.assertEqual(held_from_third_window(lock_of(["good"] * 3 + [words, "good"])), 1)
        words[16 + UNANIMOUS_LIMIT - 1] = word("up")
        self.assertEqual(held_from_third_window(lock_of(["good"] * 3 + [words, "good"])), 0)

    def test_window_kinds(self):
        self.assertEqual(len(window("narrow")), WINDOW)
        self.assertEqual(sum(value == word("lean_up") for value in window("broad")), 55)
        self.assertEqual(unanimous_run(3, "down")[14:20],
                         [word("down"), word("flat", "late")] + [word("down")] * 3 + [word("flat")])
        self.assertNotEqual(word("up", "late"), word("up"))
        self.assertEqual(word("up", "early"), word("up"))
        with self.assertRaises(ValueError):
            window("colour")


def pi_t_after(kinds, cdr=CDR):
    """pi_t with pi_sel_e and pi_sel_o above it, after the clock edge that ends each word,
    for a list of word kinds."""
    words = [word(kind) for kind in kinds]
    rows = icarus.run_testbench(LATENCY_TESTBENCH, [cdr, REGS], "words.hex",
                                "".join(f"{value:012x}\n" for value in words), len(words))
    if any(len(row) != 1 for row in rows):
        raise RuntimeError("testbench printed rows of other than 1 field")
    return [row[0] for row in rows]


def latency_words(kinds):
    """Words from the first word that is not flat, counted as held in the gearbox register
    during the word before the edge that samples it, to the word in which pi_t first changes."""
    vote = next(index for index, kind in enumerate(kinds) if kind != "flat")
    wires = pi_t_after(kinds)
    moved = next(index for index, value in enumerate(wires) if value != wires[vote - 1])
    return moved - vote + 1


def decisions(values):
    """+1, -1 or 0 for each word, the sign of early less late votes with the previous
    word's last bits as pair 0, as rx_cdr forms it."""
    found, data_last, edge_last = [], 0, 0
    for value in values:
        data, edges = value >> 24, value & 0xFFFFFF
        stream = [data_last] + [(data >> bit) & 1 for bit in range(24)]
        edge_stream = [edge_last] + [(edges >> bit) & 1 for bit in range(23)]
        early = sum(1 for i in range(24) if stream[i] != stream[i + 1] and edge_stream[i] == stream[i])
        late = sum(1 for i in range(24) if stream[i] != stream[i + 1] and edge_stream[i] == stream[i + 1])
        found.append((early > late) - (late > early))
        data_last, edge_last = data >> 23, edges >> 23
    return found


def filter_model(values, locks=None, code=20, proportional_shift=4, integral_shift=7,
                 run_from=FILTER_RUN_FROM):
    """(target, fraction) after each word: a vote moves the phase two words after its own
    word, with the frequency registered the word before, and the carry out of the phase's
    low 11 bits reaches the high bits a word later. The integral gain is four times higher
    in each word that the lock before it (locks, after each word) was low."""
    votes = decisions(values)
    locks = locks if locks is not None else [0] * len(values)
    low_size = 1 << LOW_BITS
    phase = frequency = carry = 0
    rows = []
    for index in range(len(values)):
        vote = votes[index - 2] if index >= 2 else 0
        locked = locks[index - 1] if index >= 1 else 0
        if index < run_from:
            phase, frequency, carry = code << 16, 0, 0
        else:
            # a step down is the complement of the step with 1 carried in
            size = 1 << (16 - proportional_shift)
            step = {1: size, 0: 0, -1: (1 << PHASE_BITS) - 1 - size}[vote]
            integral = 1 << (16 - (integral_shift if locked else integral_shift - ACQUIRE_GEAR))
            addend = frequency % (1 << PHASE_BITS)
            low = phase % low_size + addend % low_size + step % low_size + (vote == -1)
            high = (phase // low_size + addend // low_size + step // low_size + carry) % (1 << (PHASE_BITS - LOW_BITS))
            phase, carry = high * low_size + low % low_size, low // low_size
            frequency = max(-FREQUENCY_LIMIT, min(FREQUENCY_LIMIT, frequency + vote * integral))
        rows.append((phase >> 16, (phase >> 8) & 0xFF))
    return rows


class LatencyTest(unittest.TestCase):

    def test_sample_to_code_latency(self):
        # The vote counts and the phase register each add a word to the vote register and
        # the code register, so a vote moves pi_t four words after it reaches the gearbox
        # register, against two before the counts and the target were registered.
        kinds = ["flat"] * 20 + ["up"] + ["flat"] * 10
        self.assertEqual(latency_words(kinds), 4)

    def test_down_vote_has_the_same_latency(self):
        # From code 0 the first step down moves a select alone
        kinds = ["flat"] * 24 + ["down"] + ["flat"] * 10
        self.assertEqual(latency_words(kinds), 4)

    def test_filter_matches_its_model(self):
        # Runs of each kind, long enough for the frequency term to wrap the phase both ways
        # with two stretches of alternate decisions, which lock and so lower the integral gain
        pattern = random.Random("filter-runs")
        kinds = ["flat"] * FILTER_RUN_FROM
        for _ in range(2):
            kinds += ["up", "down"] * 150
            stop = len(kinds) + 1500
            while len(kinds) < stop:
                kinds += [pattern.choice(["up", "up", "down", "flat"])] * pattern.randint(1, 40)
        values = [word(kind) for kind in kinds]
        rows = icarus.run_testbench(FILTER_TESTBENCH, [CDR], "words.hex",
                                    "".join(f"{value:012x}\n" for value in values), len(values))
        locks = [row[2] for row in rows]
        expected = filter_model(values, locks)
        self.assertEqual(len({target for target, _ in expected}), 64)
        self.assertIn(1, locks)
        self.assertEqual([row[:2] for row in rows], expected)

    def test_filter_model_known_answer(self):
        # The first up word is word 12. The proportional step of 2^-4 code is 16 in the
        # fraction byte, and the integral step reaches the phase a word after it: 2^-5 code
        # (8 in that byte) before lock and 2^-7 (2) under lock.
        values = [word(kind) for kind in ["flat"] * 12 + ["up"] * 30]
        rows = filter_model(values)
        self.assertEqual(rows[13], (20, 0))
        self.assertEqual(rows[14], (20, 16))
        self.assertEqual(rows[15], (20, 40))
        self.assertEqual(rows[16], (20, 72))
        rows = filter_model(values, [1] * len(values))
        self.assertEqual(rows[15], (20, 34))
        self.assertEqual(rows[16], (20, 54))

    def test_flat_words_never_move_the_code(self):
        wires = pi_t_after(["flat"] * 30)
        self.assertEqual(len(set(wires[10:])), 1)


def sequencer_rows(inputs):
    """(stage, failed stage, trim done, relock) after every word for (cal_done, cdr_lock,
    frame_lock) inputs, with trim_override as a fourth where given. Relock is the value
    that the word's clock edge took."""
    text = "".join(f"{(row + (0,))[3] << 3 | row[0] << 2 | row[1] << 1 | row[2]:x}\n" for row in inputs)
    return run_testbench(SEQUENCER_TESTBENCH, "inputs.hex", [SEQUENCER], text, len(inputs), 4)


def stages_of(inputs):
    """(stage, failed stage) after every word."""
    return [row[:2] for row in sequencer_rows(inputs)]


def first_failed(rows):
    return next((index for index, (stage, _) in enumerate(rows) if stage == 7), None)


class SequencerTest(unittest.TestCase):
    TRIM_END = 20
    LINK = 500

    def inputs(self, cdr, frame, words=1200):
        return [(int(word >= self.TRIM_END - 1), cdr(word), frame(word)) for word in range(words)]

    def test_flickering_lock_fails_on_the_link_timeout(self):
        rows = stages_of(self.inputs(lambda word: int(word >= 100 and word % 80 < 40), lambda word: 0))
        failed = first_failed(rows)
        self.assertIsNotNone(failed)
        self.assertLessEqual(abs(failed - (self.TRIM_END + self.LINK)), 2)
        self.assertIn(rows[-1][1], (2, 3))
        entries = sum(1 for a, b in zip(rows, rows[1:]) if a[0] == 3 and b[0] == 2)
        self.assertGreaterEqual(entries, 4)

    def test_slow_frame_lock_is_not_cut_short(self):
        rows = stages_of(self.inputs(lambda word: int(word >= 400), lambda word: int(word >= 480)))
        self.assertIsNone(first_failed(rows))
        self.assertEqual(rows[-1][0], 4)

    def test_timer_counts_from_the_trim_not_from_cdr_lock(self):
        rows = stages_of(self.inputs(lambda word: int(word >= 400), lambda word: int(word >= 560)))
        self.assertEqual(rows[-1], (7, 3))
        self.assertLessEqual(abs(first_failed(rows) - (self.TRIM_END + self.LINK)), 2)

    def test_no_lock_fails_in_cdr_lock(self):
        rows = stages_of(self.inputs(lambda word: 0, lambda word: 0))
        self.assertEqual(rows[-1], (7, 2))

    def test_loss_after_running_starts_the_timer_again(self):
        # running from word 200; lost at 900, back at 1300, inside a new link time-out
        cdr = lambda word: int(200 <= word < 900 or word >= 1300)  # noqa: E731
        frame = lambda word: int(210 <= word < 900 or word >= 1320)  # noqa: E731
        rows = stages_of(self.inputs(cdr, frame, words=1500))
        self.assertIsNone(first_failed(rows))
        self.assertEqual(rows[-1][0], 4)

    def test_frame_loss_while_running_clears_cdr_lock(self):
        rows = sequencer_rows(self.inputs(lambda word: int(word >= 100), lambda word: int(120 <= word < 700),
                                          words=720))
        relocks = [index for index, row in enumerate(rows) if row[3]]
        self.assertEqual(relocks, [700])
        self.assertEqual(rows[699][0], 4)
        self.assertEqual(rows[700][0], 2)

    def test_short_frame_locks_never_clear_the_link_timer(self):
        # Frame lock holds 300 words at a time, lost for 20, from word 120
        frame = lambda word: int(word >= 120 and (word - 120) % 320 < 300)  # noqa: E731
        rows = stages_of(self.inputs(lambda word: int(word >= 100), frame, words=1500))
        failed = first_failed(rows)
        self.assertIsNotNone(failed)
        # The loss at word 740 comes after the limit. cdr_lock stays high here, so the
        # sequencer passes through CDR lock and times out in alignment.
        self.assertEqual(rows[-1][1], 3)
        self.assertEqual(failed, 742)

    def test_long_frame_locks_clear_the_link_timer(self):
        # The same with 600 words held, past the 512 that running needs
        frame = lambda word: int(word >= 120 and (word - 120) % 620 < 600)  # noqa: E731
        rows = stages_of(self.inputs(lambda word: int(word >= 100), frame, words=2500))
        self.assertIsNone(first_failed(rows))
        self.assertEqual(rows[-1][0], 4)

    def test_override_released_mid_trim_restarts_the_trim(self):
        inputs = [(int(word >= 40), 0, 0, int(5 <= word < 15)) for word in range(60)]
        rows = sequencer_rows(inputs)
        self.assertEqual([row[2] for row in rows[6:15]], [1] * 9)
        self.assertEqual(rows[15][:3], (1, 0, 0))
        self.assertEqual([row[2] for row in rows[15:40]], [0] * 25)
        self.assertEqual(rows[40][:3], (2, 0, 1))

    def test_override_released_after_the_trim_keeps_it(self):
        inputs = [(int(word >= 10), 0, 0, int(30 <= word < 50)) for word in range(80)]
        rows = sequencer_rows(inputs)
        self.assertEqual(rows[10][2], 1)
        self.assertTrue(all(row[2] == 1 and row[0] != 1 for row in rows[10:]))


if __name__ == "__main__":
    unittest.main()
