import unittest
from pathlib import Path

from model import framing
from tests import icarus

ROOT = Path(__file__).resolve().parents[1]
CHECKER = ROOT / "rtl" / "rx_prbs_check.sv"

TESTBENCH = """
`timescale 1ns / 1ps
module prbs_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b0;
  logic clear = 1'b0;
  logic [23:0] word = '0;
  logic running, zero_run;
  logic [15:0] errors;
  logic [31:0] bits;
  logic [23:0] words [0:4095];
  int count;

  rx_prbs_check dut (.*);

  initial begin
    $readmemh("words.hex", words);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    enable = 1'b1;
    for (int index = 0; index < count; index++) begin
      word = words[index];
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %b %b %0d %0d", index, running, zero_run, errors, bits);
    end
    $display("done");
    $finish(0);
  end
endmodule
"""


def words_of(serial):
    """24-bit words from a serial stream, word bit 0 first."""
    if len(serial) % 24:
        raise ValueError("stream is not whole words")
    return [sum(bit << index for index, bit in enumerate(serial[start:start + 24]))
            for start in range(0, len(serial), 24)]


def simulate(words):
    """(running, zero_run, errors, bits) after every word, from the checker alone in Icarus."""
    return icarus.run_testbench(TESTBENCH, [CHECKER], "words.hex",
                                "".join(f"{value:06x}\n" for value in words), len(words))


class PrbsCheckerTest(unittest.TestCase):

    WORDS = 40

    def framed(self, seed=framing.LANE_SEED):
        serial, payload = framing.frames(2 * self.WORDS, seed)
        return serial, payload

    def test_clean_stream(self):
        for seed in (framing.LANE_SEED, framing.MODEL_SEED):
            with self.subTest(seed=seed):
                serial, _ = self.framed(seed)
                rows = simulate(words_of(serial))
                running, zero_run, errors, bits = rows[-1]
                self.assertEqual((running, zero_run, errors), (1, 0, 0))
                # seven payload bits seed the register, and every later one is compared
                self.assertEqual(bits, 20 * self.WORDS - 7)
                self.assertEqual(rows[0][0], 1)

    def test_one_flipped_bit_counts_once(self):
        serial, _ = self.framed()
        position = 24 * 10 + 5            # a payload bit of the first frame of word 10
        serial[position] ^= 1
        rows = simulate(words_of(serial))
        self.assertEqual([row[2] for row in rows[:10]], [0] * 10)
        self.assertEqual(rows[10][2], 1)
        self.assertEqual(rows[-1][2], 1)

    def test_two_flipped_bits_count_twice(self):
        serial, _ = self.framed()
        serial[24 * 5 + 14] ^= 1
        serial[24 * 30 + 3] ^= 1
        self.assertEqual(simulate(words_of(serial))[-1][2], 2)

    def test_framing_bits_are_not_compared(self):
        serial, _ = self.framed()
        serial[24 * 12] ^= 1              # start bit
        serial[24 * 20 + 23] ^= 1         # stop bit
        self.assertEqual(simulate(words_of(serial))[-1][2], 0)

    def test_all_zero_payload(self):
        serial = ([1] + [0] * 10 + [0]) * (2 * self.WORDS)
        rows = simulate(words_of(serial))
        for index, (running, zero_run, _, _) in enumerate(rows):
            self.assertFalse(running and not zero_run, f"running without the zero-run flag at word {index}")
        self.assertEqual(rows[-1][:2], (0, 1))

    def test_zero_payload_after_seeding_is_counted_and_flagged(self):
        serial, _ = self.framed()
        for position in range(24 * 20, 24 * 40):
            if position % 12 not in (0, 11):
                serial[position] = 0
        rows = simulate(words_of(serial))
        self.assertEqual(rows[19][1:3], (0, 0))
        running, zero_run, errors, _ = rows[-1]
        self.assertEqual((running, zero_run), (1, 1))
        self.assertGreater(errors, 100)

    def test_words_of_rejects_a_partial_word(self):
        with self.assertRaises(ValueError):
            words_of([0] * 25)


if __name__ == "__main__":
    unittest.main()
