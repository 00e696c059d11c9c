// PRBS7 checker on the 20 payload bits of an aligned word.
module rx_prbs_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    /* verilator lint_off UNUSEDSIGNAL */  // start and stop bits are the aligner's
    input  logic [23:0] word,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic        running,
    output logic        zero_run,
    output logic [15:0] errors,
    output logic [31:0] bits
);

  localparam int PAYLOAD = 20;

  logic [PAYLOAD-1:0] payload;
  logic [6:0] state, state_next;
  logic [2:0] fill, fill_next;         // bits shifted in while seeding, up to 7
  logic [2:0] zeros, zeros_next;       // zeros running, up to 7
  logic running_next;
  logic zero_seen;
  logic [4:0] word_errors;
  logic [4:0] word_bits;
  logic [16:0] errors_sum;
  logic [32:0] bits_sum;

  // Arrival order: first frame word[1] to word[10], then word[13] to word[22]
  assign payload = {word[22:13], word[10:1]};

  // TWENTY STEPS A WORD
  // Seeding shifts the received bits in. Once seeded the register runs on its own
  // prediction, so a received error is counted once and never enters the register.
  always_comb begin
    state_next = state;
    fill_next = fill;
    zeros_next = zeros;
    running_next = running;
    zero_seen = 1'b0;
    word_errors = '0;
    word_bits = '0;
    for (int step = 0; step < PAYLOAD; step++) begin
      logic received, predicted;
      received = payload[step];
      predicted = state_next[6] ^ state_next[5];

      if (received) zeros_next = '0;
      else if (zeros_next != 3'd7) zeros_next = zeros_next + 3'd1;
      if (zeros_next == 3'd7) zero_seen = 1'b1;

      if (running_next) begin
        word_bits = word_bits + 5'd1;
        if (received != predicted) word_errors = word_errors + 5'd1;
        state_next = {state_next[5:0], predicted};
      end else begin
        state_next = {state_next[5:0], received};
        if (fill_next != 3'd7) fill_next = fill_next + 3'd1;
        if (fill_next == 3'd7 && state_next != 7'd0) running_next = 1'b1;
      end
    end
  end

  assign errors_sum = {1'b0, errors} + 17'(word_errors);
  assign bits_sum = {1'b0, bits} + 33'(word_bits);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= '0;
      fill <= '0;
      zeros <= '0;
      running <= 1'b0;
      zero_run <= 1'b0;
      errors <= '0;
      bits <= '0;
    end else begin
      if (!enable) begin
        state <= '0;
        fill <= '0;
        zeros <= '0;
        running <= 1'b0;
      end else begin
        state <= state_next;
        fill <= fill_next;
        zeros <= zeros_next;
        running <= running_next;
      end

      if (clear) begin
        zero_run <= 1'b0;
        errors <= '0;
        bits <= '0;
      end else if (enable) begin
        if (zero_seen) zero_run <= 1'b1;
        errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
        bits <= bits_sum[32] ? 32'hFFFF_FFFF : bits_sum[31:0];
      end
    end
  end

endmodule
