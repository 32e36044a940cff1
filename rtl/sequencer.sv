// Start-up, acquisition and mode-change sequencer of the loop.
module sequencer (
  input  logic       clk,
  input  logic       rst_n,               // reference-domain reset, follows the live flag
  input  logic       code_rst_n,          // rst_n alone, for the codes the ring runs on

  input  logic [1:0] mode_select,         // host field, not yet synchronised
  input  logic       retry,               // host toggle, not yet synchronised
  input  logic       search_bypass,
  input  logic       preset_enable,
  input  logic       duty_enable,
  input  logic [9:0] int_preset,
  input  logic [7:0] bias_settle,
  input  logic [7:0] phase_settle,

  input  logic       band_done,
  input  logic       residual_valid,
  input  logic [9:0] residual,            // chosen band's count in half counts
  input  logic       band_rail_error,
  input  logic       band_return,         // walk ended on the end band it began at, ring beyond it
  input  logic       at_rail,
  input  logic       end_rail,            // code past the lock window on an end band's outer side
  input  logic       tracking,
  input  logic       detect_lock,
  input  logic       detect_loss,
  input  logic       detect_slip,
  input  logic       window_walk,         // code held outside the lock window while tracking
  input  logic       duty_done,

  output logic       hold,
  output logic       load,
  output logic       lock,
  output logic [1:0] mode,
  output logic       band_start,
  output logic       band_walk,
  output logic       band_override_select,
  output logic       start_select,        // integral code taken from start_code
  output logic [9:0] start_code,
  output logic       int_enable,
  output logic       reacquire,
  output logic       lock_enable,
  output logic       duty_start,
  output logic [2:0] status_state,
  output logic       cal_error
);

  // The first eight states are the ones shown in STATUS. SWITCH and RELOAD are shown as
  // ALIGN and the band walk as SEARCH.
  typedef enum logic [3:0] {
    SETTLE  = 4'd0,
    SEARCH  = 4'd1,
    ALIGN   = 4'd2,
    PHASE   = 4'd3,
    ACQUIRE = 4'd4,
    TRACK   = 4'd5,
    LOCKED  = 4'd6,
    ERROR   = 4'd7,
    SWITCH  = 4'd8,
    RELOAD  = 4'd9,
    WALK    = 4'd10
  } state_t;

  typedef enum logic [1:0] {
    COLD,                                 // INT_PRESET or mid-code
    CENTRE                                // mid-code after a mode change, rail or slip
  } source_t;

  localparam logic [9:0] MID_CODE = 10'd512;
  localparam logic [9:0] CODE_LOW = 10'd64;     // lock window
  localparam logic [9:0] CODE_HIGH = 10'd959;
  localparam int HALF_COUNTS = 128;             // 64-cycle window in half counts

  state_t state;
  state_t next_state;
  source_t source;
  source_t next_source;
  logic [7:0] cycle_count;
  logic duty_ready;
  logic restart_search;
  logic adopt_mode;
  logic recover;                          // walk after a rail or slip
  logic next_recover;

  // MODE SYNCHRONISER
  // A new mode is acted on only after the synchronised value has held for two cycles, so a
  // write seen half-way through its bits never starts a mode change.
  // The first two flops have no reset, so the mode written during reset has passed them when
  // code_rst_n rises, and the first cycle adopts it without the compare. A reset value there read
  // as a stable mode 2, in which a start with no bias settle left SETTLE.
  logic [1:0] mode_meta;
  logic [1:0] mode_sync;
  logic [1:0] mode_last;
  logic first_cycle;                      // first cycle out of code reset
  logic mode_stable;
  logic mode_change;

  always_ff @(posedge clk) begin
    mode_meta <= mode_select;
    mode_sync <= mode_meta;
  end

  always_ff @(posedge clk or negedge code_rst_n) begin
    if (!code_rst_n) begin
      mode_last <= 2'd2;
      first_cycle <= 1'b1;
    end else begin
      mode_last <= mode_sync;
      first_cycle <= 1'b0;
    end
  end

  assign mode_stable = mode_sync == mode_last || first_cycle;
  assign mode_change = mode_stable && mode_sync != mode;

  // RETRY SYNCHRONISER
  logic [2:0] retry_sync;                 // two flops, then the previous value
  logic retry_write;

  always_ff @(posedge clk or negedge code_rst_n) begin
    if (!code_rst_n) retry_sync <= '0;
    else retry_sync <= {retry_sync[1:0], retry};
  end

  assign retry_write = retry_sync[2] != retry_sync[1];

  // NEXT STATE
  logic band_finished;
  logic running;
  logic duty_settled;

  assign band_finished = band_done && !band_start && !band_walk;
  assign running = state == ACQUIRE || state == TRACK || state == LOCKED;
  assign duty_settled = duty_ready || !duty_enable;

  always_comb begin
    next_state = state;
    next_source = source;
    next_recover = recover;
    restart_search = 1'b0;
    adopt_mode = 1'b0;
    reacquire = 1'b0;

    case (state)
      // The two reset synchronisers can release a cycle apart, so SETTLE waits for code_rst_n too.
      SETTLE: begin
        if (mode_stable) adopt_mode = 1'b1;
        if (cycle_count >= bias_settle && code_rst_n) begin
          if (search_bypass) next_state = ALIGN;
          else next_state = SEARCH;
          next_source = COLD;
        end
      end

      SEARCH: begin
        if (mode_change) begin
          adopt_mode = 1'b1;
          restart_search = 1'b1;
        end else if (band_finished) begin
          if (band_rail_error) next_state = ERROR;
          else next_state = ALIGN;
        end
      end

      ALIGN: begin
        if (phase_settle == 8'd0) next_state = ACQUIRE;
        else next_state = PHASE;
      end

      PHASE: begin
        if (mode_change) begin
          next_state = SWITCH;
          next_source = CENTRE;
          next_recover = 1'b0;
        end else if (cycle_count >= phase_settle) begin
          next_state = ACQUIRE;
        end
      end

      ACQUIRE, TRACK, LOCKED: begin
        // A mode change walks with the integral code at mid-code, as the search does, because a
        // kept code far from mid biases the band it ends on by its own offset.
        if (mode_change) begin
          next_state = SWITCH;
          next_source = CENTRE;
          next_recover = 1'b0;
        end else if (end_rail) begin
          next_state = ERROR;
        end else if (at_rail || detect_slip || window_walk) begin
          // A slip leaves the decisions balanced, so the code may never reach a rail, and the
          // band is walked as after one. A slip tells nothing of the ring's side, so at an end
          // band the walk's own count at mid-code decides whether the ring is out of reach.
          // A code held outside the lock window is walked the same way, and the walk's count at
          // mid-code takes the band towards the side that brings the code back.
          next_state = SWITCH;
          next_source = CENTRE;
          next_recover = 1'b1;
        end else if (state == ACQUIRE) begin
          if (tracking) next_state = TRACK;
        end else if (detect_loss) begin
          next_state = ACQUIRE;
          reacquire = 1'b1;
        end else if (state == LOCKED && !detect_lock) begin
          // Every fault comes with detect_loss, so lock fell with the code leaving the window
          next_state = TRACK;
        end else if (state == TRACK && detect_lock && duty_settled) begin
          next_state = LOCKED;
        end
      end

      // A write of another mode, or a retry (a write of the same mode or of en), searches again
      // from scratch. A retry that lands while a new mode is still settling searches in the old
      // mode, and SEARCH restarts in the new one when it is stable.
      ERROR: begin
        if (mode_change || retry_write) begin
          if (mode_stable) adopt_mode = 1'b1;
          next_state = SEARCH;
          next_source = COLD;
          restart_search = 1'b1;
        end
      end

      SWITCH: begin
        next_state = RELOAD;
        if (mode_stable) adopt_mode = 1'b1;
      end

      RELOAD: next_state = WALK;

      WALK: begin
        if (band_finished && (band_rail_error || (recover && band_return))) next_state = ERROR;
        else if (band_finished) next_state = ALIGN;
      end

      default: next_state = SETTLE;
    endcase
  end

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= SETTLE;
      source <= COLD;
      recover <= 1'b0;
      cycle_count <= '0;
    end else begin
      state <= next_state;
      source <= next_source;
      recover <= next_recover;
      if (next_state == PHASE && state != PHASE) cycle_count <= 8'd1;
      else if ((state == SETTLE || state == PHASE) && cycle_count != 8'hff)
        cycle_count <= cycle_count + 8'd1;
    end
  end

  // HOLD, LOAD AND LOCK
  // hold is set with no clock edge whenever rst_n falls, so the PFD, pump and V-to-I are held
  // as soon as the reference is lost. It falls on the edge that clears load, so the loop is
  // released on the reference edge that restarts the divider.
  // A walk from a running loop goes through SWITCH, which raises hold a cycle before STATUS
  // shows SEARCH. The reference edge that raises hold also sets the PFD's up flop, so the short
  // up pulse it gives falls ahead of the search.
  // A reference lost in the ALIGN or RELOAD cycle leaves load high and the feedback clock
  // stopped, so the live flag cannot fall. The load watch of ref_monitor resets this domain
  // instead, which clears load.
  logic hold_next;

  assign hold_next = next_state != PHASE && next_state != ACQUIRE && next_state != TRACK
                     && next_state != LOCKED;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold <= 1'b1;
      load <= 1'b0;
      lock <= 1'b0;
      status_state <= '0;
      cal_error <= 1'b0;
      band_start <= 1'b0;
      band_walk <= 1'b0;
      duty_start <= 1'b0;
      duty_ready <= 1'b0;
    end else begin
      hold <= hold_next;
      load <= next_state == ALIGN || next_state == RELOAD;
      lock <= next_state == LOCKED;
      status_state <= next_state == WALK ? 3'(SEARCH) : next_state[3] ? 3'(ALIGN) : next_state[2:0];
      cal_error <= next_state == ERROR;
      band_start <= next_state == SEARCH && (state != SEARCH || restart_search);
      band_walk <= next_state == WALK && state != WALK;
      duty_start <= next_state == ACQUIRE && state != ACQUIRE && duty_enable;
      if (duty_start) duty_ready <= 1'b0;
      else if (duty_done) duty_ready <= 1'b1;
    end
  end

  assign int_enable = running;
  assign lock_enable = state == TRACK || state == LOCKED;

  // CODES KEPT THROUGH A REFERENCE LOSS
  // These flops are reset by rst_n alone, so the ring keeps its mode, band and integral code
  // while the live flag holds the rest of the sequencer in reset.
  always_ff @(posedge clk or negedge code_rst_n) begin
    if (!code_rst_n) begin
      mode <= 2'd2;
      start_select <= 1'b1;
      band_override_select <= 1'b0;
    end else begin
      if (adopt_mode) mode <= mode_sync;
      start_select <= hold_next;
      if (band_start || band_walk) band_override_select <= 1'b0;
      else if (state == SETTLE) band_override_select <= search_bypass;
    end
  end

  // START CODE FROM THE SEARCH'S RESIDUAL
  // A half count is 1/128 of frequency, which the DAC's 0.12/512 of Iband a code moves in 34 to
  // 42 codes over K_f of 0.97 to 0.80. Taking 32 codes a half count starts acquisition at most a
  // few codes past the lock code and otherwise short of it on the same side, so a ring up to
  // about 10% off at an end band starts inside the proportional path's pull-in range.
  logic signed [10:0] residual_error;
  logic signed [16:0] counted_offset;
  logic [9:0] counted_code;

  assign residual_error = $signed(11'(HALF_COUNTS)) - $signed({1'b0, residual});
  assign counted_offset = $signed({7'd0, MID_CODE})
                          + $signed({{6{residual_error[10]}}, residual_error}) * 17'sd32;

  assign counted_code = counted_offset < $signed({7'd0, CODE_LOW}) ? CODE_LOW
                      : counted_offset > $signed({7'd0, CODE_HIGH}) ? CODE_HIGH
                      : counted_offset[9:0];

  assign start_code = source == COLD && preset_enable ? int_preset
                    : residual_valid ? counted_code : MID_CODE;

endmodule
