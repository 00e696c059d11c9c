// Beat to word gearbox with a bit slip, and the divide-by-three word clock.
module rx_gearbox (
    input  logic        clk_beat,
    input  logic        rst_n,
    input  logic [7:0]  data,
    input  logic [7:0]  edges,
    input  logic [3:0]  slip,        // 0 to 11, from the clk_word domain
    output logic        clk_word,
    output logic [23:0] word_data,
    output logic [23:0] word_edges,
    output logic        lead_odd     // word bit 0 came from an odd beat bit (D0, E90)
);

  // The window starts five bits into the history, so slip 11 ends on the newest beat.
  localparam int WINDOW = 5;

  logic [39:0] data_history;
  logic [39:0] edge_history;
  logic [1:0]  beat;
  logic [1:0]  beat_next;
  logic [5:0]  start;
  logic [23:0] data_shifted;
  logic [23:0] edge_shifted;

  assign beat_next = (beat == 2'd2) ? 2'd0 : beat + 2'd1;
  assign start = {2'b00, slip} + 6'(WINDOW);
  assign data_shifted = 24'(data_history >> start);
  assign edge_shifted = 24'(edge_history >> start);

  // BEAT CAPTURE AND WORD LOAD
  // data and edges leave rx_demux on the falling edge, so the rising edge captures them.
  // The word loads one beat ahead of the clk_word rising edge. slip changes just after
  // that rising edge and is used only at the load two beats later.
  always_ff @(posedge clk_beat or negedge rst_n) begin
    if (!rst_n) begin
      data_history <= '0;
      edge_history <= '0;
      beat <= 2'd0;
      clk_word <= 1'b0;
      word_data <= '0;
      word_edges <= '0;
      lead_odd <= 1'b0;
    end else begin
      data_history <= {data, data_history[39:8]};
      edge_history <= {edges, edge_history[39:8]};
      beat <= beat_next;
      clk_word <= (beat_next != 2'd2);
      if (beat_next == 2'd2) begin
        word_data <= data_shifted;
        word_edges <= edge_shifted;
        lead_odd <= start[0];
      end
    end
  end

endmodule
