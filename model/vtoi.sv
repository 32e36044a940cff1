// V-to-I: ring tail current from the band, integral and proportional currents.
`timescale 1ps / 1fs
module vtoi (
  input  logic hold,
  input  logic tick,            // ring edges, to bring the poles up to date
  input  real  iband,           // A
  input  real  iint,            // A
  input  real  vprop,           // V
  input  real  vprop_ref,       // V
  input  real  band_share,      // static tail current over iband, pair balance and mid-code included
  input  real  alpha,           // proportional current at full scale over iband
  input  real  vprop_fs,        // V, proportional input at full scale
  input  real  vbn_pole_hz,     // fast branch
  input  real  band_pole_hz,    // band gate filter
  output real  itail            // A, sum of the ring's tails
);

  localparam real TWO_PI = 6.283185307179586;

  real t_last;
  real band_in;           // held input of the band filter
  real band_filtered;
  real fast_in;           // held input of the vbn pole
  real fast;
  real steer;
  real dt;

  always @(hold or tick or iband or iint or vprop or vprop_ref or band_share or alpha or vprop_fs) begin
    dt = ($realtime - t_last) * 1.0e-12;
    t_last = $realtime;

    // BAND GATE FILTER
    // hold bypasses the filter, so a band step during the search settles at once.
    band_filtered = band_in + (band_filtered - band_in) * $exp(-TWO_PI * band_pole_hz * dt);
    band_in = iband;
    if (hold) band_filtered = band_in;

    // FAST BRANCH
    fast = fast_in + (fast - fast_in) * $exp(-TWO_PI * vbn_pole_hz * dt);
    steer = (vprop - vprop_ref) / vprop_fs;
    if (steer > 1.0) steer = 1.0;
    if (steer < -1.0) steer = -1.0;
    fast_in = iint + alpha * band_filtered * steer;

    itail = band_share * band_filtered + fast;
  end

endmodule
