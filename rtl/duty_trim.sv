// Duty-cycle trim: chopped binary search of the trim code, then tracking of their mean.
module duty_trim #(
  parameter int DECISION = 16,            // reference cycles from a trim or chop change to the read
  parameter int TRACK_INTERVAL = 256      // burst to burst while tracking, more than 2 * DECISION
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        start,
  input  logic        duty_high,          // duty above 50 %
  input  logic [4:0]  manual_code,
  output logic [4:0]  trim_code,
  output logic [30:0] trim,               // thermometer, trim_code ones from bit 0
  output logic        chop,
  output logic [4:0]  code_chop0,
  output logic [4:0]  code_chop1,
  output logic        done,               // mean applied, stays high while tracking
  output logic        duty_error          // a chop code at 0 or 31
);

  localparam int GAP = TRACK_INTERVAL - 2 * DECISION;
  localparam int TIMER_BITS = $clog2(TRACK_INTERVAL);
  localparam logic [TIMER_BITS-1:0] DECISION_LOAD = TIMER_BITS'(DECISION - 1);
  localparam logic [TIMER_BITS-1:0] GAP_LOAD = TIMER_BITS'(GAP - 1);
  localparam logic [4:0] MID_CODE = 5'd16;
  localparam logic [4:0] RESET_CODE = 5'd15;

  typedef enum logic [2:0] {
    IDLE,
    SEARCH,
    TRACK_WAIT,
    BURST_CHOP0,
    BURST_CHOP1
  } state_t;

  state_t state, state_next;
  logic [4:0] test_bit, test_bit_next;    // one-hot bit under trial
  logic [TIMER_BITS-1:0] timer, timer_next;
  logic [4:0] code_next;
  logic chop_next;
  logic [4:0] code_chop0_next;
  logic [4:0] code_chop1_next;
  logic done_next;
  logic duty_error_next;
  logic decision_chop0, decision_chop0_next;  // duty_high at the end of a burst's chop state 0

  // CODE ARITHMETIC
  // The trim DAC raises the duty with the code, so a high decision must lower the code.
  function automatic logic [4:0] mean_code(input logic [4:0] a, input logic [4:0] b);
    return 5'(({1'b0, a} + {1'b0, b} + 6'd1) >> 1);
  endfunction

  function automatic logic [4:0] step_code(input logic [4:0] code, input logic high);
    if (high) return (code == 5'd0) ? code : code - 5'd1;
    return (code == 5'd31) ? code : code + 5'd1;
  endfunction

  function automatic logic at_end(input logic [4:0] code);
    return (code == 5'd0) || (code == 5'd31);
  endfunction

  logic timer_done;
  logic last_bit;
  logic [4:0] searched;

  assign timer_done = (timer == '0);
  assign last_bit = test_bit[0];
  assign searched = duty_high ? (trim_code & ~test_bit) : trim_code;

  // NEXT STATE
  always_comb begin
    state_next = state;
    test_bit_next = test_bit;
    timer_next = timer_done ? timer : timer - 1'b1;
    code_next = trim_code;
    chop_next = chop;
    code_chop0_next = code_chop0;
    code_chop1_next = code_chop1;
    done_next = done;
    duty_error_next = duty_error;
    decision_chop0_next = decision_chop0;

    if (!enable) begin
      state_next = IDLE;
      timer_next = '0;
      code_next = manual_code;
      chop_next = 1'b0;
      done_next = 1'b0;
      duty_error_next = 1'b0;
    end else if (start) begin
      state_next = SEARCH;
      test_bit_next = MID_CODE;
      timer_next = DECISION_LOAD;
      code_next = MID_CODE;
      chop_next = 1'b0;
      done_next = 1'b0;
      duty_error_next = 1'b0;
    end else if (timer_done) begin
      case (state)
        IDLE: code_next = manual_code;

        SEARCH: begin
          timer_next = DECISION_LOAD;
          if (!last_bit) begin
            test_bit_next = test_bit >> 1;
            code_next = searched | (test_bit >> 1);
          end else if (!chop) begin
            code_chop0_next = searched;
            test_bit_next = MID_CODE;
            code_next = MID_CODE;
            chop_next = 1'b1;
          end else begin
            code_chop1_next = searched;
            state_next = TRACK_WAIT;
            timer_next = GAP_LOAD;
            code_next = mean_code(code_chop0, searched);
            chop_next = 1'b0;
            done_next = 1'b1;
            duty_error_next = at_end(code_chop0) || at_end(searched);
          end
        end

        // The chop codes are never applied while tracking, because each sits one comparator offset
        // from 50%. A burst only flips the chop, and both codes step together when the two chop
        // states agree, so the mean holds while they disagree. Bursts run every 256 cycles to keep
        // the drift between two of them small beside the margin that the offset leaves.
        TRACK_WAIT: begin
          state_next = BURST_CHOP0;
          timer_next = DECISION_LOAD;
        end

        BURST_CHOP0: begin
          decision_chop0_next = duty_high;
          state_next = BURST_CHOP1;
          timer_next = DECISION_LOAD;
          chop_next = 1'b1;
        end

        BURST_CHOP1: begin
          if (decision_chop0 == duty_high) begin
            code_chop0_next = step_code(code_chop0, duty_high);
            code_chop1_next = step_code(code_chop1, duty_high);
          end
          state_next = TRACK_WAIT;
          timer_next = GAP_LOAD;
          code_next = mean_code(code_chop0_next, code_chop1_next);
          chop_next = 1'b0;
          duty_error_next = at_end(code_chop0_next) || at_end(code_chop1_next);
        end

        default: state_next = IDLE;
      endcase
    end
  end

  // REGISTERS
  // The thermometer word has its own flops so that every unit switches cleanly on the clock edge
  // instead of through a decoder that can glitch when the binary code changes.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      test_bit <= MID_CODE;
      timer <= '0;
      trim_code <= RESET_CODE;
      trim <= ~(31'h7fff_ffff << RESET_CODE);
      chop <= 1'b0;
      code_chop0 <= RESET_CODE;
      code_chop1 <= RESET_CODE;
      done <= 1'b0;
      duty_error <= 1'b0;
      decision_chop0 <= 1'b0;
    end else begin
      state <= state_next;
      test_bit <= test_bit_next;
      timer <= timer_next;
      trim_code <= code_next;
      trim <= ~(31'h7fff_ffff << code_next);
      chop <= chop_next;
      code_chop0 <= code_chop0_next;
      code_chop1 <= code_chop1_next;
      done <= done_next;
      duty_error <= duty_error_next;
      decision_chop0 <= decision_chop0_next;
    end
  end

endmodule
