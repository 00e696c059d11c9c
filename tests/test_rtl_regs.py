import unittest
from pathlib import Path

from model.pi_code import equivalent_code
from tests import icarus

ROOT = Path(__file__).resolve().parents[1]
REGS = ROOT / "rtl" / "rx_regs.sv"

TESTBENCH = """
`timescale 1ns / 1ps
module regs_tb;
  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic [5:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [15:0] reg_rdata;
  logic restart, code_override, trim_override, counters_clear;
  logic [3:0] proportional_shift, integral_shift;
  logic [7:0] override_d0, override_e90, override_d180, override_e270;
  logic [5:0] cal_distance;
  logic [15:0] cal_decisions, trim_timeout, link_timeout;
  logic [5:0] loop_target = '0;
  logic [5:0] code;
  logic [15:0] pi_t;
  logic pi_sel_e, pi_sel_o;
  logic [3:0] status = '0;
  logic [2:0] stage = '0;
  logic [1:0] failed_stage = '0;
  logic fail_not_idle = 1'b0, fail_convergence = 1'b0;
  logic [7:0] fraction = '0;
  logic [7:0] trim_d0 = 8'h9c, trim_e90 = 8'h5a, trim_d180 = 8'h21, trim_e270 = 8'h3f;
  logic [3:0] slip = '0;
  logic [15:0] prbs_errors = '0;
  logic [47:0] prbs_bits = '0;
  logic prbs_running = 1'b0, prbs_zero_run = 1'b0, prbs_locked = 1'b0, prbs_lost = 1'b0;
  logic [99:0] steps [0:4095];
  int count;

  rx_regs dut (.*);

  initial begin
    $readmemh("steps.hex", steps);
    if (!$value$plusargs("steps=%d", count)) $fatal(1, "no step count");
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    for (int index = 0; index < count; index++) begin
      {prbs_lost, prbs_locked, prbs_zero_run, prbs_running, prbs_errors, prbs_bits} = steps[index][97:30];
      {reg_we, reg_addr, reg_wdata, loop_target} = {steps[index][28], steps[index][27:22],
                                                    steps[index][21:6], steps[index][5:0]};
      #5 clk = 1'b1;
      #2 $display("step %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", index, code, pi_t,
                  pi_sel_e, pi_sel_o, restart, counters_clear, code_override, trim_override, reg_rdata,
                  link_timeout, override_d0, override_e90, override_d180, override_e270);
      #3 clk = 1'b0;
    end
    $display("done");
    $finish(0);
  end
endmodule
"""

FIELDS = ("code", "pi_t", "sel_e", "sel_o", "restart", "clear", "code_override", "trim_override",
          "read", "link_timeout", "override_d0", "override_e90", "override_d180", "override_e270")


def step(target=0, write=None, read=0, errors=0, bits=0, flags=0):
    """One clock: the loop's target, a register write (address, data) or else the address
    read, and the checker's counters and flags (running, zero run, locked, lost from bit 0).

    reg_rdata after the clock shows the register addressed in it.
    """
    address, data = write if write is not None else (read, 0)
    counters = flags << 64 | errors << 48 | bits
    return counters << 30 | (write is not None) << 28 | address << 22 | data << 6 | target


def simulate(steps):
    """The registers' outputs after every clock, rx_regs alone in Icarus."""
    rows = icarus.run_testbench(TESTBENCH, [REGS], "steps.hex",
                                "".join(f"{value:025x}\n" for value in steps), len(steps),
                                label="step", plusarg="steps")
    return [dict(zip(FIELDS, row)) for row in rows]


def state(row):
    return row["pi_t"] | row["sel_e"] << 16 | row["sel_o"] << 17


def wire_code(row):
    levels = {f"t{unit}": row["pi_t"] >> unit & 1 for unit in range(16)}
    levels.update(sel_e=row["sel_e"], sel_o=row["sel_o"])
    return equivalent_code(levels)


class CodeWalkTest(unittest.TestCase):

    def check_walk(self, rows):
        for index, (before, after) in enumerate(zip(rows, rows[1:])):
            self.assertLessEqual(bin(state(before) ^ state(after)).count("1"), 1, f"clock {index + 1}")
            self.assertEqual(wire_code(after), after["code"], f"clock {index + 1}")

    def test_up_through_every_quadrant(self):
        # 0 to 63 twice round, one wire a clock, the select alone at 15/16, 31/32, 47/48, 63/0
        targets = [(code + 8) % 64 for code in range(0, 160)]
        rows = simulate([step(target) for target in targets])
        self.check_walk(rows)
        selects_alone = [index for index, (before, after) in enumerate(zip(rows, rows[1:]), 1)
                         if before["code"] == after["code"] and state(before) != state(after)]
        self.assertEqual([rows[index]["code"] for index in selects_alone][:4], [16, 32, 48, 0])
        # 160 clocks move the code about 160 * 16 / 17 steps, never more than one a clock
        self.assertGreaterEqual(sum(1 for a, b in zip(rows, rows[1:]) if a["code"] != b["code"]), 145)

    def test_down_through_every_quadrant(self):
        # the first clock holds code 0, whose select then flips alone on the way to 63
        targets = [0] + [(64 - 8 - code) % 64 for code in range(0, 160)]
        rows = simulate([step(target) for target in targets])
        self.check_walk(rows)
        selects_alone = [rows[index]["code"] for index, (before, after) in enumerate(zip(rows, rows[1:]), 1)
                         if before["code"] == after["code"] and state(before) != state(after)]
        self.assertEqual(selects_alone[:4], [0, 48, 32, 16])

    def test_turning_back_at_a_quadrant_edge(self):
        # up to 16, where the select may flip, then back down to 10 and up again to 20
        targets = [16] * 20 + [10] * 12 + [20] * 16
        rows = simulate([step(target) for target in targets])
        self.check_walk(rows)
        self.assertEqual(rows[31]["code"], 10)
        self.assertEqual(rows[-1]["code"], 20)

    def test_reset_walk_starts_at_code_zero(self):
        rows = simulate([step(0)] * 3)
        self.assertEqual([(row["code"], state(row)) for row in rows], [(0, 0)] * 3)


class CommandTest(unittest.TestCase):

    def test_clear_keeps_the_overrides(self):
        both = 0b110
        steps = [step(0, (0x00, both)), step(0), step(0, (0x0D, 0b10)), step(0), step(0), step(0)]
        rows = simulate(steps)
        self.assertEqual([row["clear"] for row in rows], [0, 0, 1, 0, 0, 0])
        self.assertEqual([row["restart"] for row in rows], [0] * 6)
        for row in rows:
            self.assertEqual((row["code_override"], row["trim_override"]), (1, 1))
        self.assertEqual([rows[index]["read"] for index in (1, 3, 4, 5)], [both] * 4)

    def test_restart_keeps_the_overrides(self):
        rows = simulate([step(0, (0x00, 0b100)), step(0, (0x0D, 0b01)), step(0)])
        self.assertEqual([row["restart"] for row in rows], [0, 1, 0])
        self.assertEqual([row["clear"] for row in rows], [0, 0, 0])
        self.assertEqual([row["trim_override"] for row in rows], [1, 1, 1])
        self.assertEqual([row["code_override"] for row in rows], [0, 0, 0])
        self.assertEqual(rows[2]["read"], 0b100)

    def test_control_holds_no_pulses(self):
        rows = simulate([step(0, (0x00, 0b1111)), step(0)])
        self.assertEqual([(row["restart"], row["clear"]) for row in rows], [(0, 0)] * 2)
        self.assertEqual(rows[1]["read"], 0b110)

    def test_trim_overrides_take_eight_bits(self):
        # A lowering line with a fine code, a raising line, both lines (the raising line is
        # kept) and a write with bits above the code
        writes = [(0x05, 0x85), (0x06, 0x4A), (0x07, 0xC3), (0x08, 0x1A5)]
        rows = simulate([step(0)] + [step(0, write) for write in writes] + [step(0)])
        self.assertEqual([rows[0][f"override_{name}"] for name in ("d0", "e90", "d180", "e270")], [32] * 4)
        self.assertEqual([rows[-1][f"override_{name}"] for name in ("d0", "e90", "d180", "e270")],
                         [0x85, 0x4A, 0x43, 0xA5])

    def test_trim_read_back_holds_the_coarse_lines(self):
        rows = simulate([step(0, read=address) for address in (0x05, 0x06, 0x07, 0x08)] + [step(0)])
        self.assertEqual([row["read"] for row in rows[:4]], [0x9C, 0x5A, 0x21, 0x3F])

    def test_link_timeout(self):
        rows = simulate([step(0), step(0, (0x0C, 1234)), step(0)])
        self.assertEqual([row["link_timeout"] for row in rows], [4000, 1234, 1234])


class ReadTest(unittest.TestCase):

    def test_read_is_registered(self):
        # The write's own clock still reads the old value, the next one the new
        rows = simulate([step(read=0x0C), step(0, (0x0C, 1234)), step(read=0x0C), step(read=0x0B)])
        self.assertEqual([row["read"] for row in rows], [4000, 4000, 1234, 4000])
        rows = simulate([step(read=0x0C), step(0, (0x03, 17)), step(read=0x03), step(read=0x0C)])
        self.assertEqual([row["read"] for row in rows], [4000, 0, 17, 4000])

    def test_reads_return_the_snapshot(self):
        first = dict(errors=0x0123, bits=0xBA98_7654_3210)
        later = dict(errors=0x4567, bits=0x1357_9BDF_2468)
        counters = [0x10, 0x11, 0x12, 0x13]
        steps = ([step(read=0x10, **first), step(0, (0x0D, 0b100), **first)]
                 + [step(read=address, **later) for address in counters]
                 + [step(0, (0x0D, 0b100), **later)]
                 + [step(read=address, **first) for address in counters])
        rows = simulate(steps)
        self.assertEqual(rows[0]["read"], 0)
        self.assertEqual([row["read"] for row in rows[2:6]], [0x0123, 0x3210, 0x7654, 0xBA98])
        self.assertEqual([row["read"] for row in rows[7:11]], [0x4567, 0x2468, 0x9BDF, 0x1357])
        self.assertEqual(rows[6]["read"], 0)

    def test_snapshot_leaves_the_other_commands(self):
        rows = simulate([step(0, (0x00, 0b110)), step(0, (0x0D, 0b100)), step(0), step(0)])
        self.assertEqual([(row["restart"], row["clear"]) for row in rows], [(0, 0)] * 4)
        self.assertEqual([(row["code_override"], row["trim_override"]) for row in rows], [(1, 1)] * 4)

    def test_flags_are_live(self):
        rows = simulate([step(read=0x14, flags=flags) for flags in (0b0001, 0b0101, 0b1110, 0b1000)])
        self.assertEqual([row["read"] for row in rows], [0b0001, 0b0101, 0b1110, 0b1000])


if __name__ == "__main__":
    unittest.main()
