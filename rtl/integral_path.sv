// Bang-bang integral path: accumulator, first-order sigma-delta and integral DAC code.
module integral_path #(
  parameter int CODE_BITS = 10,
  parameter int FRAC_BITS = 6
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,       // accumulate early/late decisions
  input  logic                 load,         // take preset_code, fraction cleared
  input  logic [CODE_BITS-1:0] preset_code,
  input  logic [7:0]           ki_acquire,   // first step, in 1/64 of a DAC LSB
  input  logic [7:0]           ki_track,     // last step, reached by halving
  input  logic                 early,        // feedback rose before the reference
  output logic [CODE_BITS-1:0] code,
  output logic [6:0]           dac_binary,   // code[6:0]
  output logic [6:0]           dac_units,    // code[9:7] as thermometer units
  output logic [7:0]           ki,
  output logic                 at_rail
);

  localparam int ACC_BITS = CODE_BITS + FRAC_BITS;
  localparam logic [ACC_BITS-1:0] ACC_MAX = '1;

  logic [ACC_BITS-1:0] acc;
  logic [FRAC_BITS-1:0] residue;
  logic [ACC_BITS:0] acc_up;
  logic [ACC_BITS:0] acc_down;
  logic [FRAC_BITS:0] residue_sum;
  logic [CODE_BITS-1:0] acc_integer;
  logic [CODE_BITS:0] code_next;

  // GAIN SCHEDULE
  // The step halves at each change of sign of early, so the code converges quickly and then hunts
  // with the tracking step alone.
  logic early_last;
  logic decided;
  logic [7:0] ki_half;

  assign ki_half = (ki >> 1) < ki_track ? ki_track : ki >> 1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ki <= '0;
      early_last <= 1'b0;
      decided <= 1'b0;
    end else if (load) begin
      ki <= ki_acquire;
      decided <= 1'b0;
    end else if (enable) begin
      early_last <= early;
      decided <= 1'b1;
      if (decided && early != early_last) ki <= ki_half;
    end
  end

  // ACCUMULATOR
  assign acc_up = {1'b0, acc} + {{(ACC_BITS - 7){1'b0}}, ki};
  assign acc_down = {1'b0, acc} - {{(ACC_BITS - 7){1'b0}}, ki};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= '0;
    end else if (load) begin
      acc <= {preset_code, {FRAC_BITS{1'b0}}};
    end else if (enable) begin
      if (early) begin
        acc <= acc_down[ACC_BITS] ? '0 : acc_down[ACC_BITS-1:0];
      end else begin
        acc <= acc_up[ACC_BITS] ? ACC_MAX : acc_up[ACC_BITS-1:0];
      end
    end
  end

  // FIRST-ORDER SIGMA-DELTA ON THE FRACTION
  assign residue_sum = {1'b0, residue} + {1'b0, acc[FRAC_BITS-1:0]};
  assign acc_integer = acc[ACC_BITS-1:FRAC_BITS];
  assign code_next = {1'b0, acc_integer} + {{CODE_BITS{1'b0}}, residue_sum[FRAC_BITS]};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue <= '0;
      code <= '0;
    end else if (load) begin
      residue <= '0;
      code <= preset_code;
    end else begin
      residue <= residue_sum[FRAC_BITS-1:0];
      code <= code_next[CODE_BITS] ? '1 : code_next[CODE_BITS-1:0];
    end
  end

  // DAC CODING
  assign dac_binary = code[6:0];

  logic [7:0] unit_mask;

  assign unit_mask = (8'd1 << code[9:7]) - 8'd1;
  assign dac_units = unit_mask[6:0];

  assign at_rail = (acc_integer == '0) || (acc_integer == '1);

endmodule
