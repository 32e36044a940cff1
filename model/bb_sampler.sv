// Bang-bang sampler: feedback sampled on the rising reference edge, retimed on the falling edge.
`timescale 1ps / 1fs
module bb_sampler (
  input  logic ref_clk,
  input  logic fb,
  input  real  offset,            // s, fb is taken as arriving this much later
  input  real  jitter,            // s rms, input-referred, one draw a decision
  input  int   seed,
  input  real  resolution,        // s from the rising reference edge to a valid decision
  output logic early              // fb rose before ref
);

  localparam int HISTORY = 8;     // fb transitions kept, more than fit in half a reference period

  // $dist_normal reads and updates state through its seed argument, which lint counts as unused.
  /* verilator lint_off UNUSEDSIGNAL */
  int state;
  /* verilator lint_on UNUSEDSIGNAL */
  real t_fb [HISTORY];            // ps, fb transitions, newest first
  logic level_fb [HISTORY];       // fb after each transition
  real t_ref;                     // ps, last rising reference edge
  logic previous;                 // decision of the reference edge before

  initial begin
    for (int i = 0; i < HISTORY; i++) begin
      t_fb[i] = -1.0e30;
      level_fb[i] = 1'b0;
    end
    t_ref = -1.0e30;
    previous = 1'b0;
    early = 1'b0;
  end

  always @(seed) state = seed;

  // FB HISTORY
  always @(fb) begin
    for (int i = HISTORY - 1; i > 0; i--) begin
      t_fb[i] = t_fb[i - 1];
      level_fb[i] = level_fb[i - 1];
    end
    t_fb[0] = $realtime;
    level_fb[0] = fb;
  end

  always @(posedge ref_clk) t_ref <= $realtime;

  // DECISION AND RETIMING
  // The decision is made at the falling edge, when fb is known on both sides of the rising one.
  // fb delayed by the shift is high at the rising edge when fb itself was high that much earlier.
  // A decision still resolving at the falling edge leaves the one before in place.
  always @(negedge ref_clk) begin
    real t_sample;
    logic decision;

    t_sample = t_ref - (offset + jitter * real'($dist_normal(state, 0, 1000000)) * 1.0e-6) * 1.0e12;
    decision = ~level_fb[HISTORY - 1];
    for (int i = HISTORY - 1; i >= 0; i--) begin
      if (t_fb[i] <= t_sample) decision = level_fb[i];
    end

    early <= $realtime >= t_ref + resolution * 1.0e12 ? decision : previous;
    previous <= decision;
  end

endmodule
