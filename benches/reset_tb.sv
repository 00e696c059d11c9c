// Reset testbench for rx_logic: prints every output bit shortly after reset and a few words later.
`timescale 1ps / 1ps

module reset_tb;

  localparam int BEAT_PS = 500;
  localparam int RESET_BEATS = 6;
  localparam int RUNNING_BEATS = 30;   // ten words after the first check

  logic        clk_beat = 1'b0;
  logic        rst_n = 1'b1;
  logic [7:0]  data = 8'h00;
  logic [7:0]  edges = 8'h00;
  logic [5:0]  reg_addr = 6'd0;
  logic [15:0] reg_wdata = 16'h0000;
  logic        reg_we = 1'b0;

  logic [15:0] pi_t;
  logic        pi_sel_e, pi_sel_o;
  logic [7:0]  trim_d0, trim_e90, trim_d180, trim_e270;
  logic        cal_en;
  logic [23:0] word;
  logic        clk_word;
  logic [15:0] reg_rdata;
  logic [3:0]  status;
  logic [7:0]  beat_count = 8'd0;

  rx_logic dut (.*);

  always #(BEAT_PS / 2) clk_beat = ~clk_beat;

  // Known data, changed on the falling edge as rx_demux does
  always @(negedge clk_beat) begin
    beat_count <= beat_count + 8'd1;
    data <= 8'hA5 ^ (beat_count * 8'd37);
    edges <= 8'h3C ^ (beat_count * 8'd11);
  end

  task automatic report(input string label);
    $display("sample %s pi_t %b", label, pi_t);
    $display("sample %s pi_sel_e %b", label, pi_sel_e);
    $display("sample %s pi_sel_o %b", label, pi_sel_o);
    $display("sample %s trim_d0 %b", label, trim_d0);
    $display("sample %s trim_e90 %b", label, trim_e90);
    $display("sample %s trim_d180 %b", label, trim_d180);
    $display("sample %s trim_e270 %b", label, trim_e270);
    $display("sample %s cal_en %b", label, cal_en);
    $display("sample %s word %b", label, word);
    $display("sample %s clk_word %b", label, clk_word);
    $display("sample %s status %b", label, status);
    // reg_rdata is registered on clk_word, so each address is held over one word edge
    for (int address = 0; address < 64; address++) begin
      reg_addr = 6'(address);
      @(posedge clk_word);
      #20;
      $display("sample %s reg_rdata %02h %b", label, reg_addr, reg_rdata);
    end
    reg_addr = 6'd0;
  endtask

  // rst_n falls with an edge after time zero. clk_word is held during reset, so the
  // clk_word flops clear only on that edge and a level from time zero would miss them.
  initial begin
    #(BEAT_PS / 5);
    rst_n = 1'b0;
    repeat (RESET_BEATS) @(negedge clk_beat);
    rst_n = 1'b1;

    @(negedge clk_beat);
    #20;
    report("released");

    repeat (RUNNING_BEATS) @(negedge clk_beat);
    #20;
    report("running");

    $display("done");
    $finish(0);
  end

endmodule
