// Logic side of the closed-loop deck: the integral path and the preset codes, one vector each way for d_cosim.
`timescale 1ps / 1ps
module loop_logic #(
  parameter logic [5:0] HOLD_CYCLES = 6'd12,    // proportional path alone while the preset phase error settles
  parameter logic [7:0] KI_ACQUIRE = 8'd64,     // one DAC LSB a cycle
  parameter logic [7:0] KI_TRACK = 8'd2         // 1/32 LSB, halved down to from KI_ACQUIRE
) (
  input  logic [24:0] in,        // {trim_units[4:0], mode[1:0], band[4:0], int_preset[9:0], rst_n, early, ref_clk}
  output logic [31:0] trim_out,  // {chop, trim[30:0]}
  output logic [23:0] code_out   // {int_units[6:0], int_binary[6:0], band[4:0], mode[1:0], load, hold, en}
);

  logic ref_clk;
  logic early;
  logic [9:0] int_preset;
  logic [4:0] band;
  logic [1:0] mode;
  logic [4:0] trim_units;
  logic [7:0] ki;
  logic [5:0] cycle_count;
  logic rst_n;
  logic hold;
  logic loaded;
  logic [9:0] code;
  logic [6:0] dac_binary;
  logic [6:0] dac_units;
  logic at_rail;
  logic [31:0] trim;
  logic [7:0] preset_units;

  // The deck sets the presets as constant inputs, because the d_cosim shim passes no plusargs.
  // Each vector stays within 32 bits, because the Verilator shim garbles wider ports.
  assign {trim_units, mode, band, int_preset, rst_n, early, ref_clk} = in;

  // HOLD AND DIVIDER LOAD
  // Set with no reference edge, so the analog blocks start held and stay held while the reference
  // is absent; the divider's load falls on the same edge, so the divider restarts on it.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) hold <= 1'b1;
    else hold <= 1'b0;
  end

  // PRESET LOAD
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) cycle_count <= 6'd0;
    else if (cycle_count != HOLD_CYCLES) cycle_count <= cycle_count + 6'd1;
  end

  assign loaded = (cycle_count >= 6'd2);

  integral_path u_integral (
    .clk(ref_clk),
    .rst_n(rst_n),
    .enable(cycle_count == HOLD_CYCLES),
    .load(cycle_count < 6'd2),
    .preset_code(int_preset),
    .ki_acquire(KI_ACQUIRE),
    .ki_track(KI_TRACK),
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

  // Until the integral path has taken the preset, the preset goes out directly.
  assign trim_out = {1'b0, trim[30:0]};
  assign code_out = {loaded ? dac_units : preset_units[6:0],
                     loaded ? dac_binary : int_preset[6:0],
                     band, mode, hold, hold, 1'b1};

endmodule
