// Sampler offset trim: idle check, successive approximation and convergence check.
module rx_offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [23:0] data,            // one word, registered in the clk_word domain
    input  logic [23:0] edges,
    input  logic        lead_odd,        // data[0] came from D0
    input  logic [5:0]  distance,
    input  logic [15:0] decisions,
    input  logic        override,
    input  logic [5:0]  override_d0,
    input  logic [5:0]  override_e90,
    input  logic [5:0]  override_d180,
    input  logic [5:0]  override_e270,
    output logic [5:0]  trim_d0,
    output logic [5:0]  trim_e90,
    output logic [5:0]  trim_d180,
    output logic [5:0]  trim_e270,
    output logic        cal_en,
    output logic        done,
    output logic        fail,
    output logic        fail_not_idle,
    output logic        fail_convergence
);

  // A new trim reaches the samplers a word after it is driven, and their decisions
  // reach this block through rx_demux, the gearbox and the word register up to two
  // words later. Three words are dropped after every trim change for that reason.
  localparam logic [1:0] SETTLE_WORDS = 2'd3;

  localparam int D0 = 0;
  localparam int E90 = 1;
  localparam int D180 = 2;
  localparam int E270 = 3;
  localparam logic [5:0] MID_SCALE = 6'd32;

  typedef enum logic [3:0] {
    IDLE, ENTRY_LOW, ENTRY_HIGH, SEARCH, RANGE, CHECK_LOW, CHECK_HIGH, DONE, FAILED
  } state_t;

  state_t state, state_next;
  logic [3:0][5:0] index, index_next;     // trial or final index of each sampler
  logic [3:0][5:0] drive, drive_next;     // trim index now driven
  logic [2:0] position, position_next;    // bit under trial
  logic [1:0] settle, settle_next;
  logic [16:0] taken, taken_next;
  logic [3:0][16:0] ones, ones_next;
  logic [3:0][3:0] word_ones;
  logic not_idle_next, convergence_next;
  logic measured;
  logic [3:0] steady, majority, mostly_ones, mostly_zeros;
  logic [5:0] low_check [4];
  logic [6:0] high_check [4];
  logic out_of_range;
  logic [5:0] trial_bit, next_bit;
  logic measuring;

  function automatic logic [5:0] code_of(input logic [5:0] trim_index);
    code_of = trim_index[5] ? trim_index : {1'b0, ~trim_index[4:0]};
  endfunction

  // DECISIONS OF EACH SAMPLER IN THIS WORD
  always_comb begin
    word_ones = '0;
    for (int bit_index = 0; bit_index < 24; bit_index++) begin
      if ((bit_index % 2 == 1) ^ lead_odd) begin
        word_ones[D0] = word_ones[D0] + 4'(data[bit_index]);
        word_ones[E90] = word_ones[E90] + 4'(edges[bit_index]);
      end else begin
        word_ones[D180] = word_ones[D180] + 4'(data[bit_index]);
        word_ones[E270] = word_ones[E270] + 4'(edges[bit_index]);
      end
    end
  end

  // COUNTS AND VERDICTS
  // Whole words are counted, so a measurement holds the next multiple of 12 at or above
  // the decisions register.
  always_comb begin
    for (int sampler = 0; sampler < 4; sampler++)
      ones_next[sampler] = ones[sampler] + 17'(word_ones[sampler]);
    taken_next = taken + 17'd12;
    measured = (settle == 2'd0) && (taken_next >= {1'b0, decisions});

    for (int sampler = 0; sampler < 4; sampler++) begin
      logic [20:0] ones_tenfold, zeros_tenfold, total_ninefold;
      ones_tenfold = 21'(ones_next[sampler]) * 21'd10;
      zeros_tenfold = 21'(taken_next - ones_next[sampler]) * 21'd10;
      total_ninefold = 21'(taken_next) * 21'd9;
      mostly_ones[sampler] = ones_tenfold >= total_ninefold;
      mostly_zeros[sampler] = zeros_tenfold >= total_ninefold;
      steady[sampler] = mostly_ones[sampler] || mostly_zeros[sampler];
      majority[sampler] = {ones_next[sampler], 1'b0} > {1'b0, taken_next};
      low_check[sampler] = index[sampler] - distance;
      high_check[sampler] = {1'b0, index[sampler]} + {1'b0, distance};
    end

    out_of_range = 1'b0;
    for (int sampler = 0; sampler < 4; sampler++)
      if (index[sampler] < distance || high_check[sampler] > 7'd63) out_of_range = 1'b1;
  end

  assign trial_bit = 6'd1 << position;
  assign next_bit = trial_bit >> 1;
  assign measuring = (state == ENTRY_LOW) || (state == ENTRY_HIGH) || (state == SEARCH)
                     || (state == CHECK_LOW) || (state == CHECK_HIGH);

  // STATE
  always_comb begin
    state_next = state;
    index_next = index;
    drive_next = drive;
    position_next = position;
    settle_next = (settle == 2'd0) ? 2'd0 : settle - 2'd1;
    not_idle_next = fail_not_idle;
    convergence_next = fail_convergence;

    if (!run) begin
      state_next = IDLE;
    end else begin
      case (state)
        IDLE: begin
          state_next = ENTRY_LOW;
          not_idle_next = 1'b0;
          convergence_next = 1'b0;
          drive_next = '0;
          settle_next = SETTLE_WORDS;
        end

        // Far end idle: a steady decision at both ends of the trim
        ENTRY_LOW: if (measured) begin
          if (&steady) begin
            state_next = ENTRY_HIGH;
            drive_next = {4{6'd63}};
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = FAILED;
            not_idle_next = 1'b1;
          end
        end

        ENTRY_HIGH: if (measured) begin
          if (&steady) begin
            state_next = SEARCH;
            index_next = {4{MID_SCALE}};
            drive_next = {4{MID_SCALE}};
            position_next = 3'd5;
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = FAILED;
            not_idle_next = 1'b1;
          end
        end

        // Successive approximation, all four samplers together
        SEARCH: if (measured) begin
          for (int sampler = 0; sampler < 4; sampler++)
            index_next[sampler] = (index[sampler] & ~(majority[sampler] ? 6'd0 : trial_bit)) | next_bit;
          if (position != 3'd0) begin
            position_next = position - 3'd1;
            drive_next = index_next;
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = RANGE;
          end
        end

        // Convergence check on both sides of the result
        RANGE: begin
          if (out_of_range) begin
            state_next = FAILED;
            convergence_next = 1'b1;
          end else begin
            state_next = CHECK_LOW;
            for (int sampler = 0; sampler < 4; sampler++) drive_next[sampler] = low_check[sampler];
            settle_next = SETTLE_WORDS;
          end
        end

        CHECK_LOW: if (measured) begin
          if (&mostly_ones) begin
            state_next = CHECK_HIGH;
            for (int sampler = 0; sampler < 4; sampler++) drive_next[sampler] = high_check[sampler][5:0];
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = FAILED;
            convergence_next = 1'b1;
          end
        end

        CHECK_HIGH: if (measured) begin
          if (&mostly_zeros) begin
            state_next = DONE;
            drive_next = index;
          end else begin
            state_next = FAILED;
            convergence_next = 1'b1;
          end
        end

        FAILED: drive_next = {4{MID_SCALE}};

        default: ;
      endcase
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      index <= {4{MID_SCALE}};
      drive <= {4{MID_SCALE}};
      position <= '0;
      settle <= '0;
      taken <= '0;
      ones <= '0;
      fail_not_idle <= 1'b0;
      fail_convergence <= 1'b0;
      cal_en <= 1'b0;
      trim_d0 <= code_of(MID_SCALE);
      trim_e90 <= code_of(MID_SCALE);
      trim_d180 <= code_of(MID_SCALE);
      trim_e270 <= code_of(MID_SCALE);
    end else begin
      state <= state_next;
      index <= index_next;
      drive <= drive_next;
      position <= position_next;
      settle <= settle_next;
      fail_not_idle <= not_idle_next;
      fail_convergence <= convergence_next;

      // Words are counted only once the trim has settled.
      if (!measuring || settle != 2'd0 || measured || settle_next != 2'd0) begin
        taken <= '0;
        ones <= '0;
      end else begin
        taken <= taken_next;
        ones <= ones_next;
      end

      cal_en <= !override && ((state_next == SEARCH) || (state_next == RANGE)
                || (state_next == CHECK_LOW) || (state_next == CHECK_HIGH));

      if (override) begin
        trim_d0 <= override_d0;
        trim_e90 <= override_e90;
        trim_d180 <= override_d180;
        trim_e270 <= override_e270;
      end else begin
        trim_d0 <= code_of(drive_next[D0]);
        trim_e90 <= code_of(drive_next[E90]);
        trim_d180 <= code_of(drive_next[D180]);
        trim_e270 <= code_of(drive_next[E270]);
      end
    end
  end

  assign done = (state == DONE);
  assign fail = (state == FAILED);

endmodule
