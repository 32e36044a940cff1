// Lock and loss-of-lock detection on the bang-bang decisions, the integral code and cycle slips.
module lock_detect #(
  parameter logic [9:0] CODE_LOW = 10'd64,
  parameter logic [9:0] CODE_HIGH = 10'd959,
  // After acquisition the code stayed one LSB or more past its settled value for up to 130
  // tracking cycles, and two LSB or more for up to 57 (logic bench starts). A code that left the
  // window near its edge may therefore take those 130 cycles and then lock_cycles (64 at reset) to
  // lock again, which 256 covers with room. The locked limit cycle's one-sided runs of about 30
  // cycles move the code by only half an LSB.
  parameter int WINDOW_CYCLES = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       enable,        // sequencer in TRACK or LOCKED
  input  logic       early,
  input  logic [9:0] code,
  input  logic       at_rail,
  input  logic [7:0] lock_cycles,
  input  logic [7:0] loss_run,      // one-sided run of early that drops lock
  output logic       lock,
  output logic       loss,          // one cycle at the onset of a fault
  output logic       slipped,
  output logic       window_walk    // code out of the window and no lock for WINDOW_CYCLES
);

  logic early_last;
  logic [7:0] run;                  // current run of one sign, 0 before the first decision
  logic [7:0] run_next;
  logic changed;
  logic [7:0] good_count;
  logic [7:0] good_next;
  logic both_seen;
  logic in_window;
  logic fault;
  logic fault_last;
  logic slip;

  // FEEDBACK EDGE TOGGLE
  logic fb_toggle;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) fb_toggle <= 1'b0;
    else fb_toggle <= ~fb_toggle;
  end

  // CYCLE SLIP
  // fb_toggle crosses into the reference domain through two flops on the falling reference edge,
  // half a period from the feedback edge in lock. Two equal samples in a row mean a reference
  // period with no feedback edge or with two.
  logic [2:0] toggle_sync;          // two flops, then the previous value

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) toggle_sync <= '0;
    else toggle_sync <= {toggle_sync[1:0], fb_toggle};
  end

  // The divider stops while load is high, and fb_toggle waits two feedback edges after reset, so
  // samples taken across a release or a reset can compare equal. A slip therefore counts only
  // after SLIP_ARM cycles of enable, well past the three samples that a comparison spans.
  localparam logic [2:0] SLIP_ARM = 3'd7;
  logic [2:0] armed_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) armed_count <= '0;
    else if (!enable) armed_count <= '0;
    else if (armed_count != SLIP_ARM) armed_count <= armed_count + 3'd1;
  end

  assign slip = armed_count == SLIP_ARM && toggle_sync[2] == toggle_sync[1];

  // RUN OF ONE SIGN
  assign changed = (run != 8'd0) && (early != early_last);

  always_comb begin
    if (run == 8'd0 || changed) run_next = 8'd1;
    else if (run == 8'hff) run_next = run;
    else run_next = run + 8'd1;
  end

  // FAULTS
  // A code outside the window holds lock low but is no fault, so Ki stays at the tracking step
  // while the ring is on frequency.
  assign in_window = (code >= CODE_LOW) && (code <= CODE_HIGH);
  assign fault = enable && (run_next >= loss_run || at_rail || slip);

  // GOOD CYCLES
  assign good_next = (good_count == 8'hff) ? good_count : good_count + 8'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_last <= 1'b0;
      run <= '0;
      good_count <= '0;
      both_seen <= 1'b0;
      fault_last <= 1'b0;
      loss <= 1'b0;
      slipped <= 1'b0;
      lock <= 1'b0;
    end else begin
      fault_last <= fault;
      loss <= fault && !fault_last;
      slipped <= enable && slip;

      if (!enable) begin
        run <= '0;
        good_count <= '0;
        both_seen <= 1'b0;
        lock <= 1'b0;
      end else begin
        early_last <= early;
        run <= run_next;
        if (fault || !in_window) begin
          good_count <= '0;
          both_seen <= 1'b0;
          lock <= 1'b0;
        end else begin
          good_count <= good_next;
          both_seen <= both_seen || changed;
          // A constant early never locks, even when lock_cycles is shorter than loss_run.
          if (good_next >= lock_cycles && (both_seen || changed)) lock <= 1'b1;
        end
      end
    end
  end

  // CODE OUTSIDE THE LOCK WINDOW
  // The count starts with the code outside the window and runs until lock returns, not until the
  // code is back inside, because the sigma-delta dithers a code at the edge in and out every few
  // cycles and such a code would never lock nor walk.
  localparam logic [8:0] WINDOW_LAST = 9'(WINDOW_CYCLES);
  logic [8:0] outside_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) outside_count <= '0;
    else if (!enable || lock) outside_count <= '0;
    else if ((outside_count != '0 || !in_window) && outside_count != WINDOW_LAST)
      outside_count <= outside_count + 9'd1;
  end

  assign window_walk = outside_count == WINDOW_LAST;

endmodule
