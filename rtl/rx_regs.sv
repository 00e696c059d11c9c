// Register file, and the driven interpolator code with its walk to a new target.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic        restart,
    output logic        code_override,
    output logic        trim_override,
    output logic        counters_clear,
    output logic [3:0]  proportional_shift,
    output logic [3:0]  integral_shift,
    output logic [7:0]  override_d0,
    output logic [7:0]  override_e90,
    output logic [7:0]  override_d180,
    output logic [7:0]  override_e270,
    output logic [5:0]  cal_distance,
    output logic [15:0] cal_decisions,
    output logic [15:0] trim_timeout,
    output logic [15:0] link_timeout,

    input  logic [5:0]  loop_target,
    output logic [5:0]  code,
    output logic [15:0] pi_t,
    output logic        pi_sel_e,
    output logic        pi_sel_o,

    input  logic [3:0]  status,
    input  logic [2:0]  stage,
    input  logic [1:0]  failed_stage,
    input  logic        fail_not_idle,
    input  logic        fail_convergence,
    input  logic [7:0]  fraction,
    input  logic [7:0]  trim_d0,
    input  logic [7:0]  trim_e90,
    input  logic [7:0]  trim_d180,
    input  logic [7:0]  trim_e270,
    input  logic [3:0]  slip,
    input  logic [15:0] prbs_errors,
    input  logic [47:0] prbs_bits,
    input  logic        prbs_running,
    input  logic        prbs_zero_run,
    input  logic        prbs_locked,
    input  logic        prbs_lost
);

  localparam logic [15:0] MIN_DECISIONS = 16'd256;

  logic [5:0] code_target;
  logic [5:0] walk_target;
  logic [5:0] distance;
  logic [5:0] code_next;
  logic [5:0] step_code;
  logic       step_even, step_odd;
  logic       select_first;
  logic       sel_e_next, sel_o_next;
  logic [4:0] odd_units;
  logic       snapshot;
  logic [15:0] errors_snapshot;
  logic [47:0] bits_snapshot;
  logic [15:0] read_data;

  // Both coarse lines together only load both integrating nodes, so a written code with
  // both keeps the raising line alone.
  function automatic logic [7:0] trim_word(input logic [7:0] written);
    trim_word = {written[7] & ~written[6], written[6:0]};
  endfunction

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      restart <= 1'b0;
      code_override <= 1'b0;
      trim_override <= 1'b0;
      counters_clear <= 1'b0;
      code_target <= 6'd0;
      proportional_shift <= 4'd4;
      integral_shift <= 4'd11;               // 1/2048: least CDR wander at ss_hot and 300 ppm
      override_d0 <= 8'd32;
      override_e90 <= 8'd32;
      override_d180 <= 8'd32;
      override_e270 <= 8'd32;
      cal_distance <= 6'd6;                 // 4.6 mV at the smallest mean trim step, 0.76 mV
      cal_decisions <= 16'd256;
      trim_timeout <= 16'd4000;
      link_timeout <= 16'd4000;             // over twice the slowest bring-up, 1805 words
    end else begin
      restart <= 1'b0;
      counters_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          6'h00: begin
            code_override <= reg_wdata[1];
            trim_override <= reg_wdata[2];
          end
          6'h03: code_target <= reg_wdata[5:0];
          6'h04: begin
            proportional_shift <= reg_wdata[3:0];
            integral_shift <= reg_wdata[7:4];
          end
          6'h05: override_d0 <= trim_word(reg_wdata[7:0]);
          6'h06: override_e90 <= trim_word(reg_wdata[7:0]);
          6'h07: override_d180 <= trim_word(reg_wdata[7:0]);
          6'h08: override_e270 <= trim_word(reg_wdata[7:0]);
          6'h09: cal_distance <= reg_wdata[5:0];
          6'h0A: cal_decisions <= (reg_wdata < MIN_DECISIONS) ? MIN_DECISIONS : reg_wdata;
          6'h0B: trim_timeout <= reg_wdata;
          6'h0C: link_timeout <= reg_wdata;
          6'h0D: begin
            restart <= reg_wdata[0];
            counters_clear <= reg_wdata[1];
          end
          default: ;
        endcase
      end
    end
  end

  // COUNTER SNAPSHOT
  // Taken on the edge that writes the command, so a read in the next word returns it.
  assign snapshot = reg_we && (reg_addr == 6'h0D) && reg_wdata[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      errors_snapshot <= '0;
      bits_snapshot <= '0;
    end else if (snapshot) begin
      errors_snapshot <= prbs_errors;
      bits_snapshot <= prbs_bits;
    end
  end

  // READS
  // Registered, so the register addressed in one word is on reg_rdata for the next. The
  // command register's pulses read as 0.
  always_comb begin
    case (reg_addr)
      6'h00: read_data = {13'd0, trim_override, code_override, 1'b0};
      6'h01: read_data = {4'd0, fail_convergence, fail_not_idle, failed_stage, 1'b0, stage, status};
      6'h02: read_data = {fraction, 2'd0, code};
      6'h03: read_data = {10'd0, code_target};
      6'h04: read_data = {8'd0, integral_shift, proportional_shift};
      6'h05: read_data = {8'd0, trim_d0};
      6'h06: read_data = {8'd0, trim_e90};
      6'h07: read_data = {8'd0, trim_d180};
      6'h08: read_data = {8'd0, trim_e270};
      6'h09: read_data = {10'd0, cal_distance};
      6'h0A: read_data = cal_decisions;
      6'h0B: read_data = trim_timeout;
      6'h0C: read_data = link_timeout;
      6'h0E: read_data = {12'd0, slip};
      6'h10: read_data = errors_snapshot;
      6'h11: read_data = bits_snapshot[15:0];
      6'h12: read_data = bits_snapshot[31:16];
      6'h13: read_data = bits_snapshot[47:32];
      6'h14: read_data = {12'd0, prbs_lost, prbs_locked, prbs_zero_run, prbs_running};
      default: read_data = 16'd0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reg_rdata <= '0;
    else reg_rdata <= read_data;
  end

  // CODE WALK
  // One step a word along the shorter way round, because only a single step is
  // glitch-free in the interpolator.
  assign walk_target = code_override ? code_target : loop_target;
  assign distance = walk_target - code;

  always_comb begin
    if (distance == 6'd0) step_code = code;
    else if (!distance[5]) step_code = code + 6'd1;
    else step_code = code - 6'd1;
  end

  // QUADRANT SELECTS
  // At codes 0, 16, 32 and 48 one phase carries no weight: the even one at 16 and 48,
  // where every unit is odd, the odd one at 0 and 32. A step out of such a code that needs
  // that phase's select changed takes a word of its own for the select, with the code
  // held, so that every word moves one wire and skewed wires never pass through a code
  // two steps away.
  assign step_even = step_code[5] ^ step_code[4];
  assign step_odd = step_code[5];
  assign select_first = (code[3:0] == 4'd0) && (step_code != code)
                        && ({step_even, step_odd} != {pi_sel_e, pi_sel_o});

  always_comb begin
    if (select_first) begin
      code_next = code;
      sel_e_next = code[4] ? step_even : pi_sel_e;
      sel_o_next = code[4] ? pi_sel_o : step_odd;
    end else if (step_code[3:0] == 4'd0) begin
      code_next = step_code;
      sel_e_next = pi_sel_e;
      sel_o_next = pi_sel_o;
    end else begin
      code_next = step_code;
      sel_e_next = step_even;
      sel_o_next = step_odd;
    end
  end

  // INTERPOLATOR WIRES
  // Decoded from the next code and registered with it, so the ports come from flops.
  // A reset drives every wire to code 0 at once, and the bring-up then starts again.
  assign odd_units = code_next[4] ? (5'd16 - {1'b0, code_next[3:0]}) : {1'b0, code_next[3:0]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code <= 6'd0;
      pi_t <= '0;
      pi_sel_e <= 1'b0;
      pi_sel_o <= 1'b0;
    end else begin
      code <= code_next;
      for (int unit = 0; unit < 16; unit++) pi_t[unit] <= (5'(unit) < odd_units);
      pi_sel_e <= sel_e_next;
      pi_sel_o <= sel_o_next;
    end
  end

endmodule
