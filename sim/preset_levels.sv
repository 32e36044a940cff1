// Levels that the loop deck's logic drives at hold release, for the deck's start state.
`timescale 1ps / 1ps
module preset_levels;

  localparam int EDGES = 12;

  logic [4:0] trim_code;
  logic [1:0] mode;
  logic [4:0] band;
  logic [9:0] int_preset;
  logic pclk = 1'b0;
  logic rst_n = 1'b1;
  logic fb = 1'b0;
  logic ref_clk = 1'b0;
  logic [31:0] trim_out;
  logic [23:0] code_out;
  integer value;
  integer release_edge;

  loop_host u_host (
    .in({trim_code, mode, band, int_preset, pclk, rst_n, fb, 1'b0, ref_clk}),
    .trim_out(trim_out),
    .code_out(code_out)
  );

  // RESET AND HOST CLOCK, AS IN THE DECK
  always #250 pclk = !pclk;
  always #2500 fb = !fb;

  initial begin
    if (!$value$plusargs("band=%d", value)) $fatal(1, "+band= missing");
    band = value[4:0];
    if (!$value$plusargs("code=%d", value)) $fatal(1, "+code= missing");
    int_preset = value[9:0];
    if (!$value$plusargs("mode=%d", value)) $fatal(1, "+mode= missing");
    mode = value[1:0];
    if (!$value$plusargs("trim=%d", value)) $fatal(1, "+trim= missing");
    trim_code = value[4:0];

    #500 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #9400;

    // REFERENCE EDGES UNTIL HOLD FALLS
    release_edge = 0;
    for (int edge_count = 1; edge_count <= EDGES && release_edge == 0; edge_count++) begin
      ref_clk = 1'b1;
      #1;
      if (!code_out[1]) release_edge = edge_count;
      #1499 ref_clk = 1'b0;
      #1500;
    end
    if (release_edge == 0) $fatal(1, "hold still high after %0d reference edges", EDGES);

    $display("release_edge %0d", release_edge);
    for (int i = 0; i < 31; i++) $display("t%0d %0d", i, trim_out[i]);
    $display("chop %0d", trim_out[31]);
    for (int i = 0; i < 7; i++) $display("u%0d %0d", i, code_out[17 + i]);
    for (int i = 0; i < 7; i++) $display("c%0d %0d", i, code_out[10 + i]);
    for (int i = 0; i < 5; i++) $display("b%0d %0d", i, code_out[5 + i]);
    $display("m1 %0d", code_out[4]);
    $display("m0 %0d", code_out[3]);
    $display("load %0d", code_out[2]);
    $display("en %0d", code_out[0]);
    $finish;
  end

endmodule
