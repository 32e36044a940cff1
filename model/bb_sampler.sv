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

  // $dist_normal reads and updates state through its seed argument. state is public, because
  // otherwise the Verilator build keeps it as a local of the decision block, cleared on every
  // call, and every draw then repeats the first, which turns the jitter into a fixed offset.
  int state /* verilator public_flat_rw */;
  int seed_taken;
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
    seed_taken = 0;
    state = 0;
  end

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

    // The seed is taken at the first decision after it changes. An always block on seed alone
    // would be run again before every draw.
    if (seed != seed_taken) begin
      state = seed;
      seed_taken = seed;
    end
    t_sample = t_ref - (offset + jitter * real'($dist_normal(state, 0, 1000000)) * 1.0e-6) * 1.0e12;
    decision = ~level_fb[HISTORY - 1];
    for (int i = HISTORY - 1; i >= 0; i--) begin
      if (t_fb[i] <= t_sample) decision = level_fb[i];
    end

    early <= $realtime >= t_ref + resolution * 1.0e12 ? decision : previous;
    previous <= decision;
  end

endmodule
