// Receive logic: gearbox, aligner, CDR, offset trim, sequencer, PRBS7 checker and registers.
module rx_logic (
    input  logic        clk_beat,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,        // the edge bits, edge[i] half a UI after data[i]
    output logic [15:0] pi_t,
    output logic        pi_sel_e,
    output logic        pi_sel_o,
    output logic [7:0]  trim_d0,
    output logic [7:0]  trim_e90,
    output logic [7:0]  trim_d180,
    output logic [7:0]  trim_e270,
    output logic        cal_en,
    output logic [23:0] word,
    output logic        clk_word,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    output logic [3:0]  status
);

  logic rst_beat_n, rst_word_n;

  logic [23:0] gear_data, gear_edges;
  logic        gear_lead_odd;
  logic [23:0] word_edges;
  logic        word_lead_odd;

  logic        frame_lock;
  logic [3:0]  slip;

  logic        restart, code_override, trim_override, counters_clear;
  logic [3:0]  proportional_shift, integral_shift;
  logic [7:0]  override_d0, override_e90, override_d180, override_e270;
  logic [5:0]  cal_distance;
  logic [15:0] cal_decisions, trim_timeout, link_timeout;

  logic [5:0]  code, loop_target;
  logic [7:0]  fraction;
  logic        cdr_lock;

  logic        cal_done, cal_fail, cal_fail_not_idle, cal_fail_convergence;
  logic [2:0]  stage;
  logic [1:0]  failed_stage;
  logic        fail_not_idle, fail_convergence;
  logic        trim_done, cal_run, loop_run, align_enable, cdr_relock, failed;

  logic        prbs_running, prbs_locked, prbs_lost, prbs_zero_run;
  logic [15:0] prbs_errors;
  logic [47:0] prbs_bits;

  // RESETS AND WORD CLOCK
  rx_reset_sync beat_reset (.clk(clk_beat), .rst_n(rst_n), .rst_sync_n(rst_beat_n));
  rx_reset_sync word_reset (.clk(clk_word), .rst_n(rst_n), .rst_sync_n(rst_word_n));

  rx_gearbox gearbox (
      .clk_beat, .rst_n(rst_beat_n), .data, .edges, .slip,
      .clk_word, .word_data(gear_data), .word_edges(gear_edges), .lead_odd(gear_lead_odd)
  );

  // WORD REGISTER
  // The port word, and the copy that the aligner, the trim and the checker take.
  always_ff @(posedge clk_word or negedge rst_word_n) begin
    if (!rst_word_n) begin
      word <= '0;
      word_edges <= '0;
      word_lead_odd <= 1'b0;
    end else begin
      word <= gear_data;
      word_edges <= gear_edges;
      word_lead_odd <= gear_lead_odd;
    end
  end

  // BLOCKS ON CLK_WORD
  rx_aligner aligner (
      .clk(clk_word), .rst_n(rst_word_n), .enable(align_enable), .word,
      .frame_lock, .slip
  );

  // The loop takes the gearbox's word directly, a word ahead of the word register.
  rx_cdr cdr (
      .clk(clk_word), .rst_n(rst_word_n), .run(loop_run), .hold(code_override),
      .relock(cdr_relock), .data(gear_data), .edges(gear_edges), .proportional_shift, .integral_shift,
      .code, .target(loop_target), .fraction, .lock(cdr_lock)
  );

  rx_offset_cal offset_cal (
      .clk(clk_word), .rst_n(rst_word_n), .run(cal_run),
      .data(word), .edges(word_edges), .lead_odd(word_lead_odd),
      .distance(cal_distance), .decisions(cal_decisions),
      .override(trim_override), .override_d0, .override_e90, .override_d180, .override_e270,
      .trim_d0, .trim_e90, .trim_d180, .trim_e270, .cal_en,
      .done(cal_done), .fail(cal_fail), .fail_not_idle(cal_fail_not_idle),
      .fail_convergence(cal_fail_convergence)
  );

  rx_sequencer sequencer (
      .clk(clk_word), .rst_n(rst_word_n), .restart, .trim_override,
      .cal_done, .cal_fail, .cal_fail_not_idle, .cal_fail_convergence,
      .cdr_lock, .frame_lock, .trim_timeout, .link_timeout,
      .stage, .failed_stage, .fail_not_idle, .fail_convergence,
      .trim_done, .cal_run, .loop_run, .align_enable, .cdr_relock, .failed
  );

  rx_prbs_check prbs_check (
      .clk(clk_word), .rst_n(rst_word_n), .enable(frame_lock), .clear(counters_clear), .word,
      .running(prbs_running), .locked(prbs_locked), .lost(prbs_lost), .zero_run(prbs_zero_run),
      .errors(prbs_errors), .bits(prbs_bits)
  );

  assign status = {failed, frame_lock, cdr_lock, trim_done};

  rx_regs regs (
      .clk(clk_word), .rst_n(rst_word_n),
      .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .restart, .code_override, .trim_override, .counters_clear,
      .proportional_shift, .integral_shift,
      .override_d0, .override_e90, .override_d180, .override_e270,
      .cal_distance, .cal_decisions, .trim_timeout, .link_timeout,
      .loop_target, .code, .pi_t, .pi_sel_e, .pi_sel_o,
      .status, .stage, .failed_stage, .fail_not_idle, .fail_convergence, .fraction,
      .trim_d0, .trim_e90, .trim_d180, .trim_e270, .slip,
      .prbs_errors, .prbs_bits, .prbs_running, .prbs_zero_run, .prbs_locked, .prbs_lost
  );

endmodule
