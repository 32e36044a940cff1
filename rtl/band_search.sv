// Band code search by counting feedback edges against reference windows.
module band_search #(
  parameter int WINDOW = 64,        // reference cycles a window, also the target count
  // Walk steps need only the sign of the error. A count of 16 resolves 6%, so the short windows
  // stop up to two codes short of the target and full windows finish the walk.
  parameter int WALK_WINDOW = 16,
  parameter int GUARD = 6,          // settling cycles after each band change
  // Codes 64 to 959 of the lock window give 0.895 to 1.105 of Iband (+-12% about mid-code), which
  // moves the ring by 0.898 to 1.102 at the highest K_f of 0.97 (ff_cold). A mid-code count at
  // band 0 beyond 64 / 0.898 = 71.3, or at band 31 below 64 / 1.102 = 58.1, is out of reach once
  // the count's own error of one is added.
  parameter int FAST_LIMIT = 73,    // count at band 0 that flags a rail
  parameter int SLOW_LIMIT = 57     // count at band 31 that flags a rail
) (
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       start,         // successive approximation from scratch
  input  logic       walk,          // one code at a time from band_in
  input  logic [4:0] band_in,
  input  logic       early,         // sampler decision, retimed on the falling reference edge
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [1:0] mode,          // N only sets the ring frequency, the count target is the same
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [4:0] band,
  output logic       busy,
  output logic       done,
  output logic       rail_error,
  output logic       end_return,    // walk ended on the end band it began at, ring beyond it
  output logic       residual_valid,
  output logic [9:0] residual,      // chosen band's count in half counts, from the last search or walk
  output logic [8:0] count
);

  localparam logic [8:0] TARGET = 9'(WINDOW);
  localparam logic [8:0] FAST_RAIL = 9'(FAST_LIMIT);
  localparam logic [8:0] SLOW_RAIL = 9'(SLOW_LIMIT);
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

  // RESIDUAL PHASE AT THE WINDOW ENDS
  // A count of edges is short of the phase moved in the window by the feedback's phase at its
  // start less that at its end, anything from -1 to 1 count. The sampler tells which half of
  // its period the feedback was in at each end, so twice the count plus the start decision less
  // the end decision gives the phase moved in half counts, to within half a count unless a
  // feedback edge falls on an end, where the count and the sampler may disagree and that end is
  // off by up to three quarters of a count. edges lags the reference by two cycles and early by
  // one, so early is delayed once more to match.
  logic early_last;
  logic start_high;
  logic [9:0] fine;

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) early_last <= 1'b0;
    else early_last <= early;
  end

  // CANDIDATE SELECTION
  // The lower candidate is code_low and the upper one is code_low + 1, compared in half counts.
  // A single valid candidate is taken as it is.
  localparam logic [9:0] FINE_TARGET = 10'(2 * WINDOW);

  logic [4:0] code_low;
  logic [8:0] count_low;
  logic [8:0] count_high;
  logic [9:0] fine_low;
  logic [9:0] fine_high;
  logic low_valid;
  logic high_valid;
  logic [9:0] error_low;
  logic [9:0] error_high;
  logic pick_high;
  logic [4:0] chosen_band;
  logic [8:0] chosen_count;
  logic [9:0] chosen_fine;

  assign error_low = fine_low >= FINE_TARGET ? fine_low - FINE_TARGET : FINE_TARGET - fine_low;
  assign error_high = fine_high >= FINE_TARGET ? fine_high - FINE_TARGET : FINE_TARGET - fine_high;
  assign pick_high = high_valid && (!low_valid || error_high < error_low);
  assign chosen_band = pick_high ? code_low + 5'd1 : code_low;
  assign chosen_count = pick_high ? count_high : count_low;
  assign chosen_fine = pick_high ? fine_high : fine_low;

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
  logic [4:0] walk_from;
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
      fine <= '0;
      fine_low <= '0;
      fine_high <= '0;
      start_high <= 1'b0;
      low_valid <= 1'b0;
      high_valid <= 1'b0;
      done <= 1'b0;
      rail_error <= 1'b0;
      end_return <= 1'b0;
      walk_from <= '0;
      residual_valid <= 1'b0;
      residual <= '0;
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
        end_return <= 1'b0;
        residual_valid <= 1'b0;
      end else if (walk) begin
        state <= SETTLING;
        band <= band_in;
        walk_from <= band_in;
        walking <= 1'b1;
        walk_short <= 1'b1;
        walk_heading <= 1'b0;
        trial_bit <= '0;
        timer <= '0;
        low_valid <= 1'b0;
        high_valid <= 1'b0;
        rail_error <= 1'b0;
        end_return <= 1'b0;
        residual_valid <= 1'b0;
      end else begin
        case (state)
          SETTLING: begin
            timer <= timer + 7'd1;
            if (timer == GUARD_LAST) begin
              state <= COUNTING;
              timer <= '0;
              edges_start <= edges;
              start_high <= early_last;
            end
          end

          COUNTING: begin
            timer <= timer + 7'd1;
            if (timer == (walk_short ? WALK_WINDOW_LAST : WINDOW_LAST)) begin
              state <= DECIDE;
              count <= edges - edges_start;
              fine <= {edges - edges_start, 1'b0} + 10'(start_high) - 10'(early_last);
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
                start_high <= early_last;
              end
            end else if (walking) begin
              // Walk: the first full window sets the direction, and the walk stops at the first
              // window on the other side of the target or at an end code.
              if (!low_valid && !high_valid) walk_up <= slow;
              if (!slow && !fast) begin
                code_low <= band;
                count_low <= count;
                fine_low <= fine;
                low_valid <= 1'b1;
                high_valid <= 1'b0;
                state <= FINISH;
              end else if (low_valid && walk_up && !slow) begin
                count_high <= count;
                fine_high <= fine;
                high_valid <= 1'b1;
                state <= FINISH;
              end else if (high_valid && !walk_up && !fast) begin
                code_low <= band;
                count_low <= count;
                fine_low <= fine;
                low_valid <= 1'b1;
                state <= FINISH;
              end else if (slow) begin
                code_low <= band;
                count_low <= count;
                fine_low <= fine;
                low_valid <= 1'b1;
                high_valid <= 1'b0;
                if (band == 5'd31) state <= FINISH;
              end else begin
                code_low <= band;
                count_high <= count;
                fine_high <= fine;
                high_valid <= 1'b1;
                low_valid <= 1'b0;
                if (band == 5'd0) begin
                  count_low <= count;
                  fine_low <= fine;
                  low_valid <= 1'b1;
                  high_valid <= 1'b0;
                  state <= FINISH;
                end
              end
            end else if (trial_bit != '0) begin
              trial_bit <= trial_bit >> 1;
              // The last fast trial is always code_low + 1 once the steps are done, so its
              // count serves as the upper candidate and no window is spent on it again.
              if (!fast) begin
                code_low <= band;
                count_low <= count;
                fine_low <= fine;
                low_valid <= 1'b1;
              end else begin
                count_high <= count;
                fine_high <= fine;
                high_valid <= 1'b1;
              end
            end else if (band == code_low) begin
              count_low <= count;
              fine_low <= fine;
              low_valid <= 1'b1;
            end else begin
              count_high <= count;
              fine_high <= fine;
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
            residual <= chosen_fine;
            residual_valid <= 1'b1;
            rail_error <= (chosen_band == 5'd0 && chosen_count >= FAST_RAIL)
                          || (chosen_band == 5'd31 && chosen_count <= SLOW_RAIL);
            end_return <= walking && chosen_band == walk_from
                          && ((chosen_band == 5'd0 && chosen_count > TARGET)
                              || (chosen_band == 5'd31 && chosen_count < TARGET));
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
