// Duty detector: two-pole RC average of clk_out against mid-rail, chopped clocked comparator.
`timescale 1ps / 1fs
module duty_detector (
  input  logic clk_out,
  input  logic ref_clk,
  input  logic chop,
  input  real  vdd,               // V, clk_out high level
  input  real  tau1,              // s, first RC
  input  real  tau2,              // s, second RC
  input  real  offset,            // V, comparator input offset
  input  real  reference,         // mid-rail reference, fraction of vdd
  input  real  mean_offset,       // clk_out duty at vdd/2 less its mean, fraction
  output logic duty_high          // clk_out duty above 50%
);

  real t_last;
  real v_in;                // clk_out level held since the last event
  real v1;                  // first RC node less v_in
  real v2;                  // second RC node less v_in
  real dt;
  real e1;
  real e2;
  logic ref_last;

  initial ref_last = 1'b0;

  // RC AVERAGE
  // Both nodes are kept relative to the held input, whose two-pole response has a closed form.
  always @(clk_out or ref_clk) begin
    dt = ($realtime - t_last) * 1.0e-12;
    t_last = $realtime;
    e1 = $exp(-dt / tau1);
    e2 = $exp(-dt / tau2);
    if (tau1 > 1.0001 * tau2 || tau2 > 1.0001 * tau1) v2 = v2 * e2 + v1 * tau1 / (tau1 - tau2) * (e1 - e2);
    else v2 = (v2 + v1 * dt / tau1) * e1;
    v1 = v1 * e1;

    v1 = v1 + v_in - (clk_out ? vdd : 0.0);
    v2 = v2 + v_in - (clk_out ? vdd : 0.0);
    v_in = clk_out ? vdd : 0.0;

    // COMPARATOR
    // The chopper swaps the inputs and the output decode swaps back, so the offset changes sign.
    // The model's clk_out has ideal edges, so its mean is lowered to the real one's.
    if (ref_clk && !ref_last)
      duty_high <= v2 + v_in - (mean_offset + reference) * vdd + (chop ? -offset : offset) > 0.0;
    ref_last = ref_clk;
  end

endmodule
