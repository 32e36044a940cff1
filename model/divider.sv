// Feedback divider: divide by 2, then by 4, 5 or 6 from the mode.
`timescale 1ps / 1fs
module divider (
  input  logic       clk_i,      // ring I phase
  input  logic       load,
  input  logic [1:0] mode,       // 0: N = 8, 1: N = 10, 2: N = 12
  input  real        fb_delay,   // s from the ring edge to the fb edge it makes
  output logic       fb
);

  logic load_sync;
  logic half;                    // div2 output
  int count;                     // div456 state, 0 follows the terminal count
  int modulus;
  logic level;                   // fb at the ring edge, ahead of fb_delay

  function automatic int mode_modulus(input logic [1:0] value);
    return value == 2'd0 ? 4 : value == 2'd1 ? 5 : 6;
  endfunction

  initial begin
    load_sync = 1'b1;
    half = 1'b0;
    count = 0;
    modulus = 6;
    level = 1'b1;
    fb = 1'b1;
  end

  always @(posedge clk_i) begin
    logic half_next;
    logic fb_next;
    int count_next;
    int modulus_next;

    half_next = ~half;
    fb_next = level;
    count_next = count;
    modulus_next = modulus;

    if (load_sync) begin
      // LOAD
      // Both stages sit in the state after the terminal count with fb high, and div2 holds its
      // output low as the transistor div2 does, so its first rising edge comes on the ring edge
      // after the one that takes the release, and the first fb rising edge N - 1 ring cycles after it.
      half_next = 1'b0;
      count_next = 0;
      fb_next = 1'b1;
      modulus_next = mode_modulus(mode);
    end else if (half_next) begin
      // DIV456
      // The mode is taken at the terminal count, so a whole count always runs in one mode.
      if (count == modulus - 1) begin
        count_next = 0;
        fb_next = 1'b1;
        modulus_next = mode_modulus(mode);
      end else begin
        count_next = count + 1;
      end
      if (modulus_next % 2 == 0 && count_next == modulus_next / 2) fb_next = 1'b0;
    end else if (modulus % 2 == 1 && count == modulus / 2) begin
      // Divide by 5 ends its high phase on the falling div2 edge, to keep fb near 50%.
      fb_next = 1'b0;
    end

    half <= half_next;
    count <= count_next;
    modulus <= modulus_next;
    level <= fb_next;
    if (fb_delay == 0.0) fb <= fb_next;
    load_sync <= load;
  end

  // FB DELAY
  // A delayed assignment in the block above changes how Verilator schedules it even while
  // fb_delay is zero, so the delayed copy comes from a process of its own.
  always @(level) begin
    if (fb_delay > 0.0) fb <= #(fb_delay * 1.0e12) level;
  end

endmodule
