// Bang-bang integral path: accumulator, first-order sigma-delta and integral DAC code.
module integral_path #(
  parameter int CODE_BITS = 10,
  parameter int FRAC_BITS = 6,
  // Runs of the tracking limit cycle reached 22 cycles at 1/32 LSB (R31). A run of 32 is taken as
  // an offset that the tracking step is not taking up, and Ki then doubles every 4 cycles, twice
  // at most, which takes up about 6 LSB from the tracking step of 1/64 LSB before the loss-of-lock
  // run of 128. The run after a boosted one doubles once at most, because at four times the step
  // the overshoot over the loop's delay of about 10 cycles is more than the tracking step takes up
  // in 32 cycles, and the two runs would go on hunting.
  parameter int BOOST_RUN = 32,
  parameter int BOOST_STEP = 4,
  parameter int BOOST_DOUBLINGS = 2
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 enable,       // accumulate early/late decisions
  input  logic                 load,         // take preset_code, fraction cleared
  input  logic                 reacquire,    // step back to ki_acquire, accumulator kept
  input  logic [CODE_BITS-1:0] preset_code,
  input  logic [7:0]           ki_acquire,   // first step, in 1/64 of a DAC LSB
  input  logic [7:0]           ki_track,     // last step, reached by halving
  input  logic                 early,        // feedback rose before the reference
  output logic [CODE_BITS-1:0] code,
  output logic [6:0]           dac_binary,   // code[6:0]
  output logic [6:0]           dac_units,    // code[9:7] as thermometer units
  output logic [7:0]           ki,
  output logic                 tracking,     // ki at ki_track or boosted from it
  output logic                 at_rail
);

  localparam int ACC_BITS = CODE_BITS + FRAC_BITS;
  localparam logic [ACC_BITS-1:0] ACC_MAX = '1;
  localparam logic [CODE_BITS-1:0] MID_CODE = {1'b1, {(CODE_BITS - 1){1'b0}}};

  logic [ACC_BITS-1:0] acc;
  logic [FRAC_BITS-1:0] residue;
  logic [ACC_BITS:0] acc_up;
  logic [ACC_BITS:0] acc_down;
  logic [FRAC_BITS:0] residue_sum;
  logic [CODE_BITS-1:0] acc_integer;
  logic [CODE_BITS:0] code_next;

  // GAIN SCHEDULE
  // The step halves at each change of sign of early, so the code converges quickly and then hunts
  // with the tracking step alone. After a loss of lock the step goes back to ki_acquire, because
  // halving alone would leave the loop to reacquire at the tracking step.
  // A long one-sided run while tracking raises the step, and the next change of sign returns it
  // to ki_track.
  localparam logic [7:0] BOOST_FIRST = 8'(BOOST_RUN);
  localparam logic [7:0] BOOST_EVERY = 8'(BOOST_STEP);

  logic early_last;
  logic decided;
  logic boosted;                    // ki raised above ki_track by a long run
  logic rebound;                    // the run follows a boosted one
  logic [7:0] run;                  // decisions of one sign in a row, early_last included
  logic [7:0] run_next;
  logic [7:0] ki_half;
  logic [7:0] ki_double;
  logic [15:0] ki_boost_limit;
  logic [7:0] ki_ceiling;           // the lower of ki_acquire and the boost limit
  logic turned;
  logic raise;

  assign ki_half = (ki >> 1) < ki_track ? ki_track : ki >> 1;
  assign ki_boost_limit = {8'd0, ki_track} << (rebound ? BOOST_DOUBLINGS - 1 : BOOST_DOUBLINGS);
  assign ki_ceiling = ki_boost_limit > {8'd0, ki_acquire} ? ki_acquire : ki_boost_limit[7:0];
  assign ki_double = {1'b0, ki} << 1 > {1'b0, ki_ceiling} ? ki_ceiling : ki << 1;

  assign turned = decided && early != early_last;
  assign run_next = !decided || turned ? 8'd1 : run == 8'hff ? run : run + 8'd1;
  assign raise = tracking && ki < ki_ceiling && run_next >= BOOST_FIRST
                 && (run_next - BOOST_FIRST) % BOOST_EVERY == 8'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ki <= '0;
      early_last <= 1'b0;
      decided <= 1'b0;
      boosted <= 1'b0;
      rebound <= 1'b0;
      run <= '0;
    end else if (load) begin
      ki <= ki_acquire;
      decided <= 1'b0;
      boosted <= 1'b0;
      rebound <= 1'b0;
      run <= '0;
    end else begin
      if (enable) begin
        early_last <= early;
        decided <= 1'b1;
        run <= run_next;
      end

      if (reacquire) begin
        ki <= ki_acquire;
        boosted <= 1'b0;
        rebound <= 1'b0;
      end else if (enable && turned) begin
        ki <= boosted ? ki_track : ki_half;
        boosted <= 1'b0;
        rebound <= boosted;
      end else if (enable && raise) begin
        ki <= ki_double;
        boosted <= 1'b1;
      end
    end
  end

  assign tracking = (ki == ki_track) || boosted;

  // ACCUMULATOR
  assign acc_up = {1'b0, acc} + {{(ACC_BITS - 7){1'b0}}, ki};
  assign acc_down = {1'b0, acc} - {{(ACC_BITS - 7){1'b0}}, ki};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      acc <= {MID_CODE, {FRAC_BITS{1'b0}}};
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
      code <= MID_CODE;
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

  assign dac_units = ~(7'h7f << code[9:7]);

  assign at_rail = (acc_integer == '0) || (acc_integer == '1);

endmodule
