// Band DAC: tail reference current from the band code.
`timescale 1ps / 1fs
module band_dac (
  input  logic [4:0] code,
  input  real        i_unit,   // A
  input  int         base,     // units that are always on
  output real        iband     // A
);

  assign iband = i_unit * real'(base + int'(code));

endmodule
