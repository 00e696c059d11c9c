import unittest
from pathlib import Path

from tests import icarus

ROOT = Path(__file__).resolve().parents[1]
TRIM = ROOT / "rtl" / "rx_offset_cal.sv"
WORDS = 400

# Each sampler gives `ones` of its 12 bits a word while its trim index is below its
# threshold, and 12 - ones above it, so a search ends one index below the threshold. A
# coarse line moves the index by the shift setting, up for the raising line and down for
# the lowering one. Thresholds are set with a bias of 64, so they may lie below index 0.
TESTBENCH = """
`timescale 1ns / 1ps
module trim_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic run = 1'b0;
  logic [23:0] data = '0;
  logic [23:0] edges = '0;
  logic lead_odd = 1'b0;
  logic [5:0] distance = 6'd2;
  logic [15:0] decisions;
  logic override = 1'b0;
  logic [7:0] override_d0 = '0, override_e90 = '0, override_d180 = '0, override_e270 = '0;
  logic [7:0] trim_d0, trim_e90, trim_d180, trim_e270;
  logic cal_en, done, fail, fail_not_idle, fail_convergence;
  logic [7:0] settings [0:8];
  logic [7:0] driven [0:3][0:3];       // trims of the last four words, newest first
  int count;

  rx_offset_cal dut (.*);

  function automatic int index_of(input logic [5:0] code);
    return code[5] ? int'(code) : int'({1'b0, ~code[4:0]});
  endfunction

  function automatic int line_of(input logic [7:0] code);
    return int'(code[7:6]);
  endfunction

  function automatic int ones_of(input logic [7:0] code, input int sampler);
    int moved;
    moved = index_of(code[5:0]) + 64 + (code[6] ? int'(settings[8]) : 0) - (code[7] ? int'(settings[8]) : 0);
    return (moved < int'(settings[sampler])) ? int'(settings[5]) : 12 - int'(settings[5]);
  endfunction

  task automatic drive_word;
    int ones [4];
    int odd_place, even_place;
    int late;
    for (int age = 3; age > 0; age--)
      for (int sampler = 0; sampler < 4; sampler++) driven[age][sampler] = driven[age - 1][sampler];
    driven[0][0] = trim_d0;
    driven[0][1] = trim_e90;
    driven[0][2] = trim_d180;
    driven[0][3] = trim_e270;
    late = int'(settings[6]);
    for (int sampler = 0; sampler < 4; sampler++) ones[sampler] = ones_of(driven[late][sampler], sampler);
    for (int pair = 0; pair < 12; pair++) begin
      odd_place = 2 * pair + (lead_odd ? 0 : 1);
      even_place = 2 * pair + (lead_odd ? 1 : 0);
      data[odd_place] = pair < ones[0];
      edges[odd_place] = pair < ones[1];
      data[even_place] = pair < ones[2];
      edges[even_place] = pair < ones[3];
    end
  endtask

  initial begin
    $readmemh("settings.hex", settings);
    if (!$value$plusargs("words=%d", count)) $fatal(1, "no word count");
    lead_odd = settings[4][0];
    decisions = 16'd12 * 16'(settings[7]);
    for (int age = 0; age < 4; age++)
      for (int sampler = 0; sampler < 4; sampler++) driven[age][sampler] = 8'd32;
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    run = 1'b1;
    for (int index = 0; index < count; index++) begin
      drive_word();
      #5 clk = 1'b1;
      #5 clk = 1'b0;
      $display("word %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", index, done, fail, fail_not_idle,
               fail_convergence, index_of(trim_d0[5:0]), index_of(trim_e90[5:0]), index_of(trim_d180[5:0]),
               index_of(trim_e270[5:0]), line_of(trim_d0), line_of(trim_e90), line_of(trim_d180),
               line_of(trim_e270));
    end
    $display("done");
    $finish(0);
  end
endmodule
"""


def calibrate(thresholds, lead_odd=0, ones=12, late=0, words=10, shift=24):
    """The last row of a trim run: done, fail, not idle, convergence, the four fine indices
    and the four coarse lines (0 none, 1 raising, 2 lowering).

    The decisions of a word follow the trims driven `late` words before it, and each
    measurement takes `words` words. A coarse line moves a sampler's index by `shift`.
    """
    if len(thresholds) != 4 or not all(-64 <= value <= 128 for value in thresholds):
        raise ValueError("four thresholds from -64 to 128 are needed")
    if lead_odd not in (0, 1) or not 0 <= ones <= 12 or late not in range(4) or not 1 <= words <= 20:
        raise ValueError("lead_odd is 0 or 1, ones is 0 to 12, late is 0 to 3 and words 1 to 20")
    if not 0 <= shift <= 63:
        raise ValueError("the shift is 0 to 63")
    biased = [value + 64 for value in thresholds]
    settings = "\n".join(f"{value:02x}" for value in [*biased, lead_odd, ones, late, words, shift]) + "\n"
    rows = icarus.run_testbench(TESTBENCH, [TRIM], "settings.hex", settings, WORDS)
    return rows[-1]


class OffsetTrimTest(unittest.TestCase):
    def test_search_ends_below_each_threshold(self):
        self.assertEqual(calibrate([20, 45, 33, 7]), (1, 0, 0, 0, 19, 44, 32, 6, 0, 0, 0, 0))

    def test_thresholds_in_the_other_order(self):
        self.assertEqual(calibrate([7, 33, 45, 20]), (1, 0, 0, 0, 6, 32, 44, 19, 0, 0, 0, 0))

    def test_decisions_three_words_late(self):
        # One word a measurement, so a word left over from the trim before would decide it
        self.assertEqual(calibrate([20, 45, 33, 7], late=3, words=1), (1, 0, 0, 0, 19, 44, 32, 6, 0, 0, 0, 0))
        self.assertEqual(calibrate([7, 33, 45, 20], late=3, words=1), (1, 0, 0, 0, 6, 32, 44, 19, 0, 0, 0, 0))

    def test_odd_lead_keeps_each_sampler(self):
        self.assertEqual(calibrate([20, 45, 33, 7], lead_odd=1), (1, 0, 0, 0, 19, 44, 32, 6, 0, 0, 0, 0))

    def test_eleven_of_twelve_is_steady(self):
        self.assertEqual(calibrate([20, 45, 33, 7], ones=11), (1, 0, 0, 0, 19, 44, 32, 6, 0, 0, 0, 0))

    def test_ten_of_twelve_is_not_idle(self):
        done, fail, not_idle, convergence, *_ = calibrate([20, 45, 33, 7], ones=10)
        self.assertEqual((done, fail, not_idle, convergence), (0, 1, 1, 0))

    def test_threshold_at_the_edge_fails_convergence(self):
        # No shift, so the coarse retry finds the same index
        done, fail, not_idle, convergence, *_ = calibrate([1, 45, 33, 7], shift=0)
        self.assertEqual((done, fail, not_idle, convergence), (0, 1, 0, 1))

    def test_coarse_line_brings_each_side_in(self):
        # Past the top the raising line is set, past the bottom the lowering line, and
        # the samplers inside the fine range keep their first result
        self.assertEqual(calibrate([70, 45, -10, 7]), (1, 0, 0, 0, 45, 44, 13, 6, 1, 0, 2, 0))
        self.assertEqual(calibrate([-10, 45, 70, 7]), (1, 0, 0, 0, 13, 44, 45, 6, 2, 0, 1, 0))

    def test_search_near_full_scale_takes_the_line(self):
        # Index 62 leaves a check code at 64, so the line is set; at 60 the check codes fit
        self.assertEqual(calibrate([63, 61, 1, 3]), (1, 0, 0, 0, 38, 60, 24, 2, 1, 0, 2, 0))

    def test_beyond_the_coarse_range_fails_and_drops_the_lines(self):
        for thresholds in ([95, 45, 33, 7], [7, 33, 45, -34]):
            with self.subTest(thresholds=thresholds):
                self.assertEqual(calibrate(thresholds), (0, 1, 0, 1, 32, 32, 32, 32, 0, 0, 0, 0))

    def test_coarse_retry_with_decisions_late(self):
        self.assertEqual(calibrate([70, 45, -10, 7], late=3, words=1), (1, 0, 0, 0, 45, 44, 13, 6, 1, 0, 2, 0))

    def test_garbled_settings_raise(self):
        with self.assertRaises(ValueError):
            calibrate([20, 45, 33])
        with self.assertRaises(ValueError):
            calibrate([20, 45, 33, 7], ones=13)
        with self.assertRaises(ValueError):
            calibrate([20, 45, 33, 7], late=4)
        with self.assertRaises(ValueError):
            calibrate([20, 45, 33, 130])
        with self.assertRaises(ValueError):
            calibrate([20, 45, 33, 7], shift=64)


if __name__ == "__main__":
    unittest.main()
