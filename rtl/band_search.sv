// Band code search by counting feedback edges against reference windows.
module band_search #(
  parameter int WINDOW = 64,        // reference cycles a window, also the target count
  // Walk steps need only the sign of the error. A count of 16 resolves 6%, so the short windows
  // stop up to two codes short of the target and full windows finish the walk.
  parameter int WALK_WINDOW = 16,
  parameter int GUARD = 6,          // settling cycles after each band change
  parameter int RANGE = 7           // counts the integral path can still pull from a rail band
) (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       start,         // successive approximation from scratch
  input  logic       walk,          // one code at a time from band_in
  input  logic [4:0] band_in,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [1:0] mode,          // N only sets the ring frequency, the count target is the same
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [4:0] band,
  output logic       busy,
  output logic       done,
  output logic       rail_error,
  output logic [8:0] count
);

  localparam logic [8:0] TARGET = 9'(WINDOW);
  localparam logic [8:0] FAST_LIMIT = 9'(WINDOW + RANGE);
  localparam logic [8:0] SLOW_LIMIT = 9'(WINDOW - RANGE);
  localparam logic [6:0] GUARD_LAST = 7'(GUARD - 1);
  localparam logic [6:0] WINDOW_LAST = 7'(WINDOW - 1);
  localparam logic [8:0] WALK_TARGET = 9'(WALK_WINDOW);
  localparam logic [6:0] WALK_WINDOW_LAST = 7'(WALK_WINDOW - 1);

  // FEEDBACK EDGE COUNTER
  logic [8:0] fb_count;
  logic [8:0] fb_count_next;
  logic [8:0] fb_gray;

  assign fb_count_next = fb_count + 9'd1;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      fb_count <= '0;
      fb_gray <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray <= fb_count_next ^ (fb_count_next >> 1);
    end
  end

  // GRAY CODE CROSSING
  logic [8:0] gray_meta;
  logic [8:0] gray_sync;
  logic [8:0] edges;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= fb_gray;
      gray_sync <= gray_meta;
    end
  end

  always_comb begin
    for (int i = 0; i < 9; i++) edges[i] = ^(gray_sync >> i);
  end

  // CANDIDATE SELECTION
  // The lower candidate is code_low and the upper one is code_low + 1. A single valid
  // candidate is taken as it is.
  logic [4:0] code_low;
  logic [8:0] count_low;
  logic [8:0] count_high;
  logic low_valid;
  logic high_valid;
  logic [8:0] error_low;
  logic [8:0] error_high;
  logic pick_high;
  logic [4:0] chosen_band;
  logic [8:0] chosen_count;

  assign error_low = count_low >= TARGET ? count_low - TARGET : TARGET - count_low;
  assign error_high = count_high >= TARGET ? count_high - TARGET : TARGET - count_high;
  assign pick_high = high_valid && (!low_valid || error_high < error_low);
  assign chosen_band = pick_high ? code_low + 5'd1 : code_low;
  assign chosen_count = pick_high ? count_high : count_low;

  // SEARCH STATE MACHINE
  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    COUNTING,
    DECIDE,
    PLAN,
    FINISH,
    RELEASE
  } search_state_t;

  search_state_t state;
  logic walking;
  logic walk_up;
  logic walk_short;                 // walk steps on short windows
  logic walk_heading;               // walk_up set by a short window
  logic [4:0] trial_bit;            // one-hot bit under trial, 0 once the five steps are done
  logic [6:0] timer;
  logic [8:0] edges_start;
  logic slow;
  logic fast;

  assign slow = count < TARGET;
  assign fast = count > TARGET;

  // SHORT WALK WINDOWS
  // A step needs a count at least one away from the target, so the ring is truly on that side and
  // the walk never passes the first code beyond the target.
  logic short_slow;
  logic short_fast;
  logic short_step;

  assign short_slow = count < WALK_TARGET && band != 5'd31;
  assign short_fast = count > WALK_TARGET && band != 5'd0;
  assign short_step = walk_heading ? (walk_up ? short_slow : short_fast) : short_slow || short_fast;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      state <= IDLE;
      band <= '0;
      walking <= 1'b0;
      walk_up <= 1'b0;
      walk_short <= 1'b0;
      walk_heading <= 1'b0;
      trial_bit <= '0;
      timer <= '0;
      edges_start <= '0;
      count <= '0;
      code_low <= '0;
      count_low <= '0;
      count_high <= '0;
      low_valid <= 1'b0;
      high_valid <= 1'b0;
      done <= 1'b0;
      rail_error <= 1'b0;
    end else begin
      done <= 1'b0;

      if (start) begin
        state <= SETTLING;
        band <= 5'd16;
        walking <= 1'b0;
        walk_short <= 1'b0;
        trial_bit <= 5'b10000;
        timer <= '0;
        code_low <= '0;
        low_valid <= 1'b0;
        high_valid <= 1'b0;
        rail_error <= 1'b0;
      end else if (walk) begin
        state <= SETTLING;
        band <= band_in;
        walking <= 1'b1;
        walk_short <= 1'b1;
        walk_heading <= 1'b0;
        trial_bit <= '0;
        timer <= '0;
        low_valid <= 1'b0;
        high_valid <= 1'b0;
        rail_error <= 1'b0;
      end else begin
        case (state)
          SETTLING: begin
            timer <= timer + 7'd1;
            if (timer == GUARD_LAST) begin
              state <= COUNTING;
              timer <= '0;
              edges_start <= edges;
            end
          end

          COUNTING: begin
            timer <= timer + 7'd1;
            if (timer == (walk_short ? WALK_WINDOW_LAST : WINDOW_LAST)) begin
              state <= DECIDE;
              count <= edges - edges_start;
            end
          end

          // SUCCESSIVE APPROXIMATION STEP
          DECIDE: begin
            state <= PLAN;
            if (walk_short) begin
              // The band has not moved when the short windows stop, so the full window at the
              // same code starts at once.
              if (!walk_heading) walk_up <= count < WALK_TARGET;
              walk_heading <= 1'b1;
              if (!short_step) begin
                walk_short <= 1'b0;
                state <= COUNTING;
                timer <= '0;
                edges_start <= edges;
              end
            end else if (walking) begin
              // Walk: the first full window sets the direction, and the walk stops at the first
              // window on the other side of the target or at an end code.
              if (!low_valid && !high_valid) walk_up <= slow;
              if (!slow && !fast) begin
                code_low <= band;
                count_low <= count;
                low_valid <= 1'b1;
                high_valid <= 1'b0;
                state <= FINISH;
              end else if (low_valid && walk_up && !slow) begin
                count_high <= count;
                high_valid <= 1'b1;
                state <= FINISH;
              end else if (high_valid && !walk_up && !fast) begin
                code_low <= band;
                count_low <= count;
                low_valid <= 1'b1;
                state <= FINISH;
              end else if (slow) begin
                code_low <= band;
                count_low <= count;
                low_valid <= 1'b1;
                high_valid <= 1'b0;
                if (band == 5'd31) state <= FINISH;
              end else begin
                code_low <= band;
                count_high <= count;
                high_valid <= 1'b1;
                low_valid <= 1'b0;
                if (band == 5'd0) begin
                  count_low <= count;
                  low_valid <= 1'b1;
                  high_valid <= 1'b0;
                  state <= FINISH;
                end
              end
            end else if (trial_bit != '0) begin
              trial_bit <= trial_bit >> 1;
              if (!fast) begin
                code_low <= band;
                count_low <= count;
                low_valid <= 1'b1;
              end else if (trial_bit == 5'b00001) begin
                count_high <= count;
                high_valid <= 1'b1;
              end
            end else if (band == code_low) begin
              count_low <= count;
              low_valid <= 1'b1;
            end else begin
              count_high <= count;
              high_valid <= 1'b1;
            end
          end

          // NEXT TRIAL
          PLAN: begin
            state <= SETTLING;
            timer <= '0;
            if (walking) begin
              band <= walk_up ? band + 5'd1 : band - 5'd1;
              if (!walk_up) code_low <= band - 5'd1;
            end else if (trial_bit != '0) begin
              band <= code_low | trial_bit;
            end else if (!low_valid) begin
              band <= code_low;
            end else if (!high_valid && code_low != 5'd31) begin
              band <= code_low + 5'd1;
            end else begin
              state <= FINISH;
            end
          end

          FINISH: begin
            state <= RELEASE;
            timer <= '0;
            band <= chosen_band;
            count <= chosen_count;
            rail_error <= (chosen_band == 5'd0 && chosen_count > FAST_LIMIT)
                          || (chosen_band == 5'd31 && chosen_count < SLOW_LIMIT);
          end

          // The chosen band may differ from the last one counted, so the guard time is given
          // again before the sequencer releases hold.
          RELEASE: begin
            timer <= timer + 7'd1;
            if (timer == GUARD_LAST) begin
              state <= IDLE;
              done <= 1'b1;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

  assign busy = state != IDLE;

endmodule
