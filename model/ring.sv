// Ring oscillator: I-phase clock from the tail current through the replica bias pole.
`timescale 1ps / 1fs
module ring (
  input  logic en,
  input  real  itail,             // A
  input  real  f_point,           // Hz at i_point
  input  real  i_point,           // A
  input  real  k_f,               // d ln f / d ln I
  input  real  replica_pole_hz,
  input  real  drift,             // relative frequency shift, ramped by the bench
  input  real  ring_noise,        // relative frequency noise, set by the bench each reference cycle
  input  real  bias_start,        // s from en to a running ring
  output logic clk_i,
  output real  freq               // Hz, mean over the half-cycle in progress
);

  localparam real TWO_PI = 6.283185307179586;

  real t_edge;                    // ps, exact time of the last edge
  real i_eff;                     // tail current through the replica pole, at the next edge
  real i_target;
  real f_start;
  real f_end;
  real half;                      // s
  real t_enabled;                 // ps, last rise of en
  real t_start;                   // ps, rise of en that the bias start counts from

  function automatic real tuning(input real current);
    return f_point * $pow(current / i_point, k_f) * (1.0 + drift + ring_noise);
  endfunction

  function automatic real pole_step(input real start, input real dt);
    return i_target + (start - i_target) * $exp(-TWO_PI * replica_pole_hz * dt);
  endfunction

  initial t_enabled = 0.0;

  always @(posedge en) t_enabled = $realtime;

  initial begin
    clk_i = 1'b0;
    freq = 0.0;
    forever begin
      // START
      wait (en && itail > 0.0);
      if ($realtime < t_enabled + bias_start * 1.0e12) begin
        t_start = t_enabled;
        #(t_enabled + bias_start * 1.0e12 - $realtime);
        if (!(en && itail > 0.0) || t_enabled != t_start) continue;
      end
      i_eff = itail;
      t_edge = $realtime;

      while (en && itail > 0.0) begin
        // NEXT EDGE
        // Half a cycle of phase, with the frequency taken as linear across the half-cycle. The
        // edge time is kept exact and only the delay is rounded, so the rounding never adds up.
        // Inputs that move during the half-cycle are taken at the next edge.
        i_target = itail;
        f_start = tuning(i_eff);
        f_end = tuning(pole_step(i_eff, 0.5 / f_start));
        half = 1.0 / (f_start + f_end);
        freq = 0.5 / half;
        i_eff = pole_step(i_eff, half);
        t_edge = t_edge + half * 1.0e12;
        #(t_edge - $realtime);

        // The tail current is read again after the blocks that follow this edge have updated,
        // so each half-cycle starts from the current of its own first instant.
        clk_i = ~clk_i;
        #0;
      end

      // STOP
      clk_i = 1'b0;
      freq = 0.0;
    end
  end

endmodule
