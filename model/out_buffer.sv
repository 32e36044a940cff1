// Doubler and output buffer: clk_out at twice the ring frequency with a trimmed duty cycle.
`timescale 1ps / 1fs
module out_buffer (
  input  logic        clk_i,        // ring I phase
  input  real         freq,         // Hz, ring
  input  logic [30:0] trim,         // thermometer
  input  real         duty_offset,  // duty at mid-code less 50%, as a fraction
  input  real         trim_step,    // duty per trim unit, as a fraction
  output logic        clk_out
);

  real duty;

  assign duty = 0.5 + duty_offset + trim_step * (real'($countones(trim)) - 15.5);

  // Each ring edge starts a clk_out cycle, and the fall comes a duty share of the half-cycle later.
  // The ring's frequency is that of the half-cycle just ended, which differs from the coming one
  // by far less than a trim step.
  always @(clk_i) begin
    if (freq > 0.0 && duty > 0.0 && duty < 1.0) begin
      clk_out = 1'b1;
      #(duty * 0.5e12 / freq);
      clk_out = 1'b0;
    end
  end

endmodule
