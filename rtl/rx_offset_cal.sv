// Sampler offset trim: idle check, successive approximation with a coarse retry, and convergence check.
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
    input  logic [7:0]  override_d0,
    input  logic [7:0]  override_e90,
    input  logic [7:0]  override_d180,
    input  logic [7:0]  override_e270,
    output logic [7:0]  trim_d0,
    output logic [7:0]  trim_e90,
    output logic [7:0]  trim_d180,
    output logic [7:0]  trim_e270,
    output logic        cal_en,
    output logic        done,
    output logic        fail,
    output logic        fail_not_idle,
    output logic        fail_convergence
);

  // A new trim reaches the samplers a word after it is driven, and their decisions
  // reach this block through rx_demux, the gearbox, the word register and the count
  // register up to three words later. Four words are dropped after every trim change.
  localparam logic [2:0] SETTLE_WORDS = 3'd4;

  localparam int D0 = 0;
  localparam int E90 = 1;
  localparam int D180 = 2;
  localparam int E270 = 3;
  localparam logic [5:0] MID_SCALE = 6'd32;
  localparam logic [1:0] RAISE = 2'b01;   // trim6, the line on int_p
  localparam logic [1:0] LOWER = 2'b10;   // trim7, the line on int_n

  typedef enum logic [3:0] {
    IDLE, ENTRY_LOW, ENTRY_HIGH, SEARCH, RANGE, CHECK_LOW, CHECK_HIGH, DONE, FAILED
  } state_t;

  state_t state, state_next;
  logic [3:0][5:0] index, index_next;     // trial or final index of each sampler
  logic [3:0][5:0] drive, drive_next;     // trim index now driven
  logic [3:0][1:0] line, line_next;       // coarse lines of each sampler
  logic [3:0] searching, searching_next;  // samplers that the search moves
  logic       retried, retried_next;      // the coarse retry has been taken
  logic [2:0] position, position_next;    // bit under trial
  logic [2:0] settle, settle_next;
  logic [16:0] taken, taken_next;
  logic       last_word;                  // this word completes the measurement
  logic [16:0] last_taken;                // decisions less one word, at least 0
  logic [3:0][3:0] word_ones;            // ones of the word before, registered
  logic [3:0][3:0] ones_next;
  logic [3:0] odd_data, even_data, odd_edges, even_edges;
  logic [3:0][6:0] word_tenfold;
  logic [3:0][20:0] ones_need, ones_need_next;    // 9 taken + 108 - 10 ones
  logic [3:0][20:0] zeros_need, zeros_need_next;  // taken + 12 - 10 ones
  logic [3:0][17:0] half_need, half_need_next;    // taken + 12 - 2 ones
  logic not_idle_next, convergence_next;
  logic measured;
  logic [3:0] steady, majority, mostly_ones, mostly_zeros;
  logic [5:0] low_check [4];
  logic [6:0] high_check [4];
  logic out_of_range;
  logic [3:0] below_range, above_range;
  logic [5:0] trial_bit, next_bit;
  logic measuring;
  logic enabled;                          // run, a word later

  function automatic logic [5:0] code_of(input logic [5:0] trim_index);
    code_of = trim_index[5] ? trim_index : {1'b0, ~trim_index[4:0]};
  endfunction

  // Ones among the bits of one word that belong to one sampler, summed as a tree
  function automatic logic [3:0] twelve_ones(input logic [11:0] bits);
    logic [3:0][1:0] triple;
    logic [1:0][2:0] half;
    for (int group = 0; group < 4; group++)
      triple[group] = 2'(bits[3 * group]) + 2'(bits[3 * group + 1]) + 2'(bits[3 * group + 2]);
    for (int group = 0; group < 2; group++)
      half[group] = 3'(triple[2 * group]) + 3'(triple[2 * group + 1]);
    twelve_ones = 4'(half[0]) + 4'(half[1]);
  endfunction

  // Carry-select step of a margin: the low byte takes the word's change, and its carry
  // picks one of three upper values formed from the register alone.
  function automatic logic [20:0] margin_step(input logic [20:0] margin, input logic [7:0] change);
    logic [9:0] low;
    logic [12:0] upper;
    low = {2'b00, margin[7:0]} + {{2{change[7]}}, change};
    case (low[9:8])
      2'b01: upper = margin[20:8] + 13'd1;
      2'b11: upper = margin[20:8] - 13'd1;
      default: upper = margin[20:8];
    endcase
    margin_step = {upper, low[7:0]};
  endfunction

  // DECISIONS OF EACH SAMPLER IN THIS WORD
  always_comb begin
    logic [11:0] odd_data_bits, even_data_bits, odd_edge_bits, even_edge_bits;
    for (int pair = 0; pair < 12; pair++) begin
      odd_data_bits[pair] = data[2 * pair + 1];
      even_data_bits[pair] = data[2 * pair];
      odd_edge_bits[pair] = edges[2 * pair + 1];
      even_edge_bits[pair] = edges[2 * pair];
    end
    odd_data = twelve_ones(odd_data_bits);
    even_data = twelve_ones(even_data_bits);
    odd_edges = twelve_ones(odd_edge_bits);
    even_edges = twelve_ones(even_edge_bits);
    ones_next[D0] = lead_odd ? even_data : odd_data;
    ones_next[E90] = lead_odd ? even_edges : odd_edges;
    ones_next[D180] = lead_odd ? odd_data : even_data;
    ones_next[E270] = lead_odd ? odd_edges : even_edges;
  end

  // The counts take a register of their own, because the count tree and the verdicts
  // together did not fit in one word at the slow corner.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_ones <= '0;
    else word_ones <= ones_next;
  end

  // COUNTS AND VERDICTS
  // Whole words are counted, so a measurement holds the next multiple of 12 at or above
  // the decisions register. Each verdict compares the ones of this word with a margin
  // kept from the words before it, so that the word's count never passes through a wide
  // sum and a product before the state logic.
  always_comb begin
    logic [15:0] ones_verdict, zeros_verdict, majority_verdict;  // by the word's count
    taken_next = taken + 17'd12;
    measured = (settle == 3'd0) && last_word;

    for (int sampler = 0; sampler < 4; sampler++) begin
      word_tenfold[sampler] = 7'(word_ones[sampler]) * 7'd10;
      ones_need_next[sampler] = margin_step(ones_need[sampler], 8'd108 - {1'b0, word_tenfold[sampler]});
      zeros_need_next[sampler] = margin_step(zeros_need[sampler], 8'd12 - {1'b0, word_tenfold[sampler]});
      half_need_next[sampler] = 18'(margin_step(21'(signed'(half_need[sampler])),
                                                8'd12 - {3'b000, word_ones[sampler], 1'b0}));

      // 10 ones >= 9 taken, 10 zeros >= 9 taken and 2 ones > taken, this word included.
      // Each verdict is formed from the margin for every count a word can hold, and the
      // word's count then only selects one.
      ones_verdict = '0;
      zeros_verdict = '0;
      majority_verdict = '0;
      for (int count = 0; count <= 12; count++) begin
        ones_verdict[count] = $signed(ones_need[sampler]) <= 21'sd10 * 21'(count);
        zeros_verdict[count] = $signed(zeros_need[sampler]) >= 21'sd10 * 21'(count);
        majority_verdict[count] = $signed(half_need[sampler]) < 18'sd2 * 18'(count);
      end
      mostly_ones[sampler] = ones_verdict[word_ones[sampler]];
      mostly_zeros[sampler] = zeros_verdict[word_ones[sampler]];
      majority[sampler] = majority_verdict[word_ones[sampler]];
      steady[sampler] = mostly_ones[sampler] || mostly_zeros[sampler];
      low_check[sampler] = index[sampler] - distance;
      high_check[sampler] = {1'b0, index[sampler]} + {1'b0, distance};
    end

    for (int sampler = 0; sampler < 4; sampler++) begin
      below_range[sampler] = index[sampler] < distance;
      above_range[sampler] = high_check[sampler] > 7'd63;
    end
    out_of_range = |(below_range | above_range);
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
    line_next = line;
    searching_next = searching;
    retried_next = retried;
    position_next = position;
    settle_next = (settle == 3'd0) ? 3'd0 : settle - 3'd1;
    not_idle_next = fail_not_idle;
    convergence_next = fail_convergence;

    if (!enabled) begin
      state_next = IDLE;
    end else begin
      case (state)
        IDLE: begin
          state_next = ENTRY_LOW;
          not_idle_next = 1'b0;
          convergence_next = 1'b0;
          drive_next = '0;
          line_next = '0;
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
            searching_next = 4'b1111;
            retried_next = 1'b0;
            position_next = 3'd5;
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = FAILED;
            not_idle_next = 1'b1;
          end
        end

        // Successive approximation, all searching samplers together
        SEARCH: if (measured) begin
          for (int sampler = 0; sampler < 4; sampler++)
            if (searching[sampler])
              index_next[sampler] = (index[sampler] & ~(majority[sampler] ? 6'd0 : trial_bit)) | next_bit;
          if (position != 3'd0) begin
            position_next = position - 3'd1;
            drive_next = index_next;
            settle_next = SETTLE_WORDS;
          end else begin
            state_next = RANGE;
          end
        end

        // A sampler whose check codes fall outside the fine DAC takes the coarse line on
        // that side and searches the whole fine DAC again, once. The others keep their
        // result. Out of range after the retry fails the stage.
        RANGE: begin
          if (out_of_range && !retried) begin
            state_next = SEARCH;
            retried_next = 1'b1;
            searching_next = below_range | above_range;
            for (int sampler = 0; sampler < 4; sampler++)
              if (above_range[sampler]) begin
                line_next[sampler] = RAISE;
                index_next[sampler] = MID_SCALE;
              end else if (below_range[sampler]) begin
                line_next[sampler] = LOWER;
                index_next[sampler] = MID_SCALE;
              end
            drive_next = index_next;
            position_next = 3'd5;
            settle_next = SETTLE_WORDS;
          end else if (out_of_range) begin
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

        FAILED: begin
          drive_next = {4{MID_SCALE}};
          line_next = '0;
        end

        default: ;
      endcase
    end
  end

  // The sequencer's time-out compare ends close to the word, so run takes a register
  // before it reaches the state. The decisions register moves only between trims.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enabled <= 1'b0;
      last_taken <= '0;
    end else begin
      enabled <= run;
      last_taken <= (decisions > 16'd12) ? {1'b0, decisions - 16'd12} : 17'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      index <= {4{MID_SCALE}};
      drive <= {4{MID_SCALE}};
      line <= '0;
      searching <= '0;
      retried <= 1'b0;
      position <= '0;
      settle <= '0;
      taken <= '0;
      last_word <= 1'b0;
      ones_need <= {4{21'sd108}};
      zeros_need <= {4{21'sd12}};
      half_need <= {4{18'sd12}};
      fail_not_idle <= 1'b0;
      fail_convergence <= 1'b0;
      cal_en <= 1'b0;
      trim_d0 <= {2'b00, code_of(MID_SCALE)};
      trim_e90 <= {2'b00, code_of(MID_SCALE)};
      trim_d180 <= {2'b00, code_of(MID_SCALE)};
      trim_e270 <= {2'b00, code_of(MID_SCALE)};
    end else begin
      state <= state_next;
      index <= index_next;
      drive <= drive_next;
      line <= line_next;
      searching <= searching_next;
      retried <= retried_next;
      position <= position_next;
      settle <= settle_next;
      fail_not_idle <= not_idle_next;
      fail_convergence <= convergence_next;

      // Words are counted only once the trim has settled. The end of a measurement is
      // found a word ahead, which keeps the compare with the decisions register off the
      // path into the state.
      if (!measuring || settle != 3'd0 || measured) begin
        taken <= '0;
        last_word <= (17'd12 >= {1'b0, decisions});
        ones_need <= {4{21'sd108}};
        zeros_need <= {4{21'sd12}};
        half_need <= {4{18'sd12}};
      end else begin
        taken <= taken_next;
        last_word <= (taken_next >= last_taken);
        ones_need <= ones_need_next;
        zeros_need <= zeros_need_next;
        half_need <= half_need_next;
      end

      cal_en <= !override && ((state_next == SEARCH) || (state_next == RANGE)
                || (state_next == CHECK_LOW) || (state_next == CHECK_HIGH));

      if (override) begin
        trim_d0 <= override_d0;
        trim_e90 <= override_e90;
        trim_d180 <= override_d180;
        trim_e270 <= override_e270;
      end else begin
        trim_d0 <= {line_next[D0], code_of(drive_next[D0])};
        trim_e90 <= {line_next[E90], code_of(drive_next[E90])};
        trim_d180 <= {line_next[D180], code_of(drive_next[D180])};
        trim_e270 <= {line_next[E270], code_of(drive_next[E270])};
      end
    end
  end

  assign done = (state == DONE);
  assign fail = (state == FAILED);

endmodule
