// Logic side of the closed-loop deck: the integral path and the preset codes, one vector each way for d_cosim.
`timescale 1ps / 1ps
module loop_logic #(
  parameter logic [5:0] ACQUIRE_CYCLES = 6'd25
) (
  input  logic [39:0] in,   // {ki_track[7:0], ki_acquire[7:0], trim_units[4:0], mode[1:0], band[4:0], int_preset[9:0], early, ref_clk}
  output logic [54:0] out   // {chop, trim[30:0], int_units[6:0], int_binary[6:0], band[4:0], mode[1:0], hold, en}
);

  logic ref_clk;
  logic early;
  logic [9:0] int_preset;
  logic [4:0] band;
  logic [1:0] mode;
  logic [4:0] trim_units;
  logic [7:0] ki_acquire;
  logic [7:0] ki_track;
  logic [7:0] ki;
  logic [5:0] cycle_count = 6'd0;
  logic rst_n = 1'b0;
  logic [1:0] load_count = 2'd0;
  logic [9:0] code;
  logic [6:0] dac_binary;
  logic [6:0] dac_units;
  logic at_rail;
  logic [31:0] trim;
  logic [7:0] preset_units;

  // The deck sets the presets as constant inputs, because the d_cosim shim passes no plusargs.
  assign {ki_track, ki_acquire, trim_units, mode, band, int_preset, early, ref_clk} = in;

  // RESET AND PRESET LOAD
  always_ff @(posedge ref_clk) begin
    rst_n <= 1'b1;
    if (load_count != 2'd3) load_count <= load_count + 2'd1;
    if (cycle_count != ACQUIRE_CYCLES) cycle_count <= cycle_count + 6'd1;
  end

  // Acquisition gain for a fixed count of cycles, so the preset code need not be exact
  assign ki = (cycle_count == ACQUIRE_CYCLES) ? ki_track : ki_acquire;

  integral_path u_integral (
    .clk(ref_clk),
    .rst_n(rst_n),
    .enable(load_count == 2'd3),
    .load(load_count != 2'd3),
    .preset_code(int_preset),
    .ki(ki),
    .early(early),
    .code(code),
    .dac_binary(dac_binary),
    .dac_units(dac_units),
    .at_rail(at_rail)
  );

  // OUTPUT CODES
  assign trim = (32'd1 << trim_units) - 32'd1;
  assign preset_units = (8'd1 << int_preset[9:7]) - 8'd1;

  // Before the first reference edge the integral path is still in reset, so the preset goes out directly.
  assign out = {1'b0, trim[30:0],
                rst_n ? dac_units : preset_units[6:0],
                rst_n ? dac_binary : int_preset[6:0],
                band, mode, 1'b0, 1'b1};

endmodule
