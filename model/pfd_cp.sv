// PFD and charge pump: tri-state PFD driving a pump into R parallel with the ripple capacitor.
`timescale 1ps / 1fs
module pfd_cp (
  input  logic ref_clk,
  input  logic fb,
  input  logic hold,
  input  logic tick,              // ring edges, to bring vprop up to date
  input  real  reset_delay,       // s
  input  real  i_up,              // A
  input  real  i_dn,              // A
  input  real  r_filter,          // Ohm
  input  real  c_ripple,          // F
  input  real  vprop_ref,         // V
  output logic up,
  output logic dn,
  output real  vprop              // V
);

  logic clear;
  logic reset_done;
  real t_last;
  real v;                   // vprop less vprop_ref
  real i_pump;              // held since the last event

  initial reset_done = 1'b0;

  // PHASE FLIP-FLOPS
  assign clear = hold | reset_done;

  always @(posedge ref_clk or posedge clear) begin
    if (clear) up <= 1'b0;
    else up <= 1'b1;
  end

  always @(posedge fb or posedge clear) begin
    if (clear) dn <= 1'b0;
    else dn <= 1'b1;
  end

  // RESET DELAY
  always begin
    wait (up && dn);
    #(reset_delay * 1.0e12);
    reset_done = 1'b1;
    wait (!(up && dn));
    reset_done = 1'b0;
  end

  // PUMP INTO R PARALLEL C
  // Exact for a pump current that is constant between events. hold gates the pump and ties vprop
  // to vprop_ref.
  always @(up or dn or hold or tick or vprop_ref) begin
    v = i_pump * r_filter
      + (v - i_pump * r_filter) * $exp(-($realtime - t_last) * 1.0e-12 / (r_filter * c_ripple));
    t_last = $realtime;

    i_pump = hold ? 0.0 : (up ? i_up : 0.0) - (dn ? i_dn : 0.0);
    if (hold) v = 0.0;
    vprop = vprop_ref + v;
  end

endmodule
