// Integral DAC: segmented current DAC behind its output mirror pole.
`timescale 1ps / 1fs
module int_dac (
  input  logic [6:0] binary,       // code[6:0]
  input  logic [6:0] units,        // code[9:7] as thermometer units of 128 LSB
  input  logic       hold,
  input  logic       tick,         // ring edges, to bring the pole up to date
  input  real        iband,        // A
  input  real        full_scale,   // current at code 1024 less that at code 512, over iband
  input  real        step_error,   // LSB added by every unit, a step at each segment boundary
  input  real        pole_hz,
  output real        iint          // A, about mid-code
);

  localparam real TWO_PI = 6.283185307179586;

  real target;
  real t_last;
  real lsb;

  // The output moves toward the target that held since the last event, then takes the new one.
  // hold bypasses the pole, because the band and the start code move only while it is set.
  always @(binary or units or hold or tick or iband or full_scale or step_error or pole_hz) begin
    iint = target + (iint - target) * $exp(-TWO_PI * pole_hz * ($realtime - t_last) * 1.0e-12);
    t_last = $realtime;

    lsb = real'($countones(units)) * (128.0 + step_error) + real'(binary);
    target = iband * full_scale * (lsb - 512.0) / 512.0;
    if (hold) iint = target;
  end

endmodule
