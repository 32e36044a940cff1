`timescale 1ps / 1fs
module logic_bench;

  localparam real F_REF = 50.0e6;
  localparam real REF_PERIOD = 20000.0;       // ps
  localparam real PCLK_PERIOD = 25000.0;      // ps
  localparam real LOCK_LIMIT = 20.0e6;        // ps, cold start and every relock
  localparam int LOCK_LIMIT_CYCLES = 1000;
  localparam int HELD_CYCLES = 100;           // lock watched after it rises
  localparam int SEED = 17;
  localparam real WATCHDOG = 20.0e9;          // ps of simulated time for the whole bench

  // Count windows of the band search are 64 reference cycles, so a count is within one of the
  // true count and the chosen band may be up to two counts worse than the best one.
  localparam real BAND_TOLERANCE = 2.0 / 64.0;

  // STATUS FIELDS
  localparam logic [2:0] STATE_SETTLE = 3'd0;
  localparam logic [2:0] STATE_SEARCH = 3'd1;
  localparam logic [2:0] STATE_ERROR = 3'd7;

  `include "model_top.svh"

  // PARAMETER SETS
  // Each set takes every parameter to the same end of its range.
  localparam int NOMINAL = 0;
  localparam int LOW = 1;
  localparam int HIGH = 2;

  string set_name [3] = '{"nominal", "low", "high"};
  // ring bench fmax at ss_hot and ff_cold against tt, about 15% either way
  real ring_scale [3] = '{1.0, 0.85, 1.15};
  // ring bench K_f at tt, ss_hot and ff_cold
  real gain [3] = '{0.86, 0.80, 0.97};
  // pump current over corners and bias mismatch
  real pump_scale [3] = '{1.0, 0.8, 1.2};
  // twice the 3-sigma sampler offset of the static phase budget
  real sampler_offset [3] = '{0.0, -10.0e-12, 10.0e-12};
  // the noise bench's two ends of sampler jitter
  real sampler_jitter [3] = '{8.0e-12, 5.0e-12, 12.0e-12};
  // the duty bench's comparator offset stimulus
  real comparator_offset [3] = '{0.0, -25.0e-3, 25.0e-3};

  // ring bench drift at the lock codes from -40 to 125 C, worst corner (ss_hot)
  localparam real DRIFT = 0.0641;
  // duty offsets near the ends of the trim range, 31 steps of the buffer's 0.46% at tt
  localparam real DUTY_END = 0.065;
  // half a trim step, the chopped detector's 0.2% and 0.2% of drift inside the dead band
  localparam real DUTY_BUDGET = 0.53;
  localparam real BUFFER_STEP = 0.0083;            // duty bench at ss_hot, 1.2 GHz, codes 8 to 16
  // four times the comparator offset's 2.6 mV sigma in its design probe at tt, above the
  // duty_detector_offset deck's worst band of 2.99 mV
  localparam real DETECTOR_OFFSET = 10.4e-3;
  // above the most that clk_out's duty at vdd/2 lies above its mean in the duty bench, 0.47%
  localparam real MEAN_OFFSET = 0.0055;
  localparam int TRACK_CYCLES = 2 * 1024 + 64;     // tracking watched after the search
  localparam real FREQUENCY_STEP = 0.04;
  localparam real SLIP_STEP = 0.15;                // beyond the integral range of +-12%
  // ring errors at an end band between the lock window's reach and the search's rail count
  real END_ERRORS [3] = '{0.105, 0.11, 0.12};
  localparam real REACH_ERROR = 0.09;


  // CLOCKS
  real ref_delay = 0.0;                       // ps from a start request to the first edge
  bit ref_run = 1'b0;
  int ref_edges = 0;
  int fb_edges = 0;

  always #(PCLK_PERIOD / 2.0) pclk = ~pclk;

  always begin
    wait (ref_run);
    #(ref_delay);
    while (ref_run) begin
      ref_clk = ~ref_clk;
      #(REF_PERIOD / 2.0);
    end
  end

  always @(posedge ref_clk) ref_edges++;
  always @(posedge fb) fb_edges++;

  // cycles with the integral code at a rail, cleared at the start of each case
  int rail_cycles = 0;

  always @(posedge ref_clk) begin
    if (dut.u_ctrl.at_rail) rail_cycles++;
  end

  initial begin
    #(WATCHDOG);
    $display("watchdog: %0.1f us of simulated time without reaching the end", WATCHDOG * 1.0e-6);
    $fatal(1, "logic bench did not finish");
  end

  // CLK_OUT PERIOD AND DUTY
  real out_rise = 0.0;
  real out_fall = 0.0;
  real shortest = 1.0e9;                      // ps, since the last reset_period
  real high_sum = 0.0;
  real period_sum = 0.0;

  // Duty of each clk_out cycle while watch_cycles is set
  bit watch_cycles = 1'b0;
  int outside_cycles = 0;
  real worst_duty = 50.0;                     // %, farthest from 50%

  always @(posedge clk_out) begin
    real period;
    real cycle_duty;
    period = $realtime - out_rise;
    if (period < shortest) shortest = period;
    if (watch_cycles) begin
      cycle_duty = 100.0 * (out_fall - out_rise) / period;
      if (cycle_duty < 48.5 || cycle_duty > 51.5) outside_cycles++;
      if ((cycle_duty > 50.0 ? cycle_duty - 50.0 : 50.0 - cycle_duty)
          > (worst_duty > 50.0 ? worst_duty - 50.0 : 50.0 - worst_duty)) worst_duty = cycle_duty;
    end
    high_sum += out_fall - out_rise;
    period_sum += period;
    out_rise = $realtime;
  end

  always @(negedge clk_out) out_fall = $realtime;

  task automatic reset_period();
    @(posedge clk_out);
    shortest = 1.0e9;
  endtask

  // REFERENCE CONTROL
  // A stop takes effect on the next edge to the given level, and the reference stays there.
  task automatic start_reference(input real delay);
    ref_delay = delay;
    ref_run = 1'b1;
    #(delay);
  endtask

  task automatic stop_reference(input logic level, output real stop_time);
    if (level) @(posedge ref_clk);
    else @(negedge ref_clk);
    ref_run = 1'b0;
    stop_time = $realtime;
  endtask

  function automatic logic [15:0] ctrl_word(input int ratio);
    logic [1:0] field;
    field = ratio == 8 ? 2'd0 : ratio == 10 ? 2'd1 : 2'd2;
    return {10'd0, 1'b1, 1'b0, 1'b0, field, 1'b1};   // duty_enable, mode, en
  endfunction

  // CHECKS AND CASE LINES
  int total_failures = 0;
  int case_failures = 0;
  int model_start = 0;
  string case_name;

  task automatic begin_case(input string name);
    case_name = name;
    case_failures = 0;
    model_start = failures;
    rail_cycles = 0;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      case_failures++;
      $display("  %s: %s", case_name, what);
    end
  endtask

  task automatic end_case(input string conditions, input string figures);
    int model_failures;
    model_failures = failures - model_start;
    case_failures += model_failures;
    total_failures += case_failures;
    $display("case %-16s %-28s %-4s failures=%0d model=%0d %s", case_name, conditions,
             case_failures == 0 ? "pass" : "FAIL", case_failures, model_failures, figures);
  endtask

  // MODEL SETTINGS
  task automatic apply_set(input int set);
    f_point = RING_F0 * ring_scale[set];
    k_f = gain[set];
    i_up = PUMP * pump_scale[set];
    i_dn = PUMP * pump_scale[set];
    bb_offset = sampler_offset[set];
    bb_jitter = sampler_jitter[set];
    detector_offset = comparator_offset[set];
    duty_offset = 0.0;
    duty_mean_offset = TYPICAL_MEAN_OFFSET;
    drift = 0.0;
  endtask

  function automatic real band_frequency(input int code);
    return f_point * $pow(band_share * i_unit * real'(band_base + code) / i_point, k_f) * (1.0 + drift);
  endfunction

  function automatic real band_error(input int code, input int ratio);
    real error;
    error = band_frequency(code) / (real'(ratio) * F_REF) - 1.0;
    return error < 0.0 ? -error : error;
  endfunction

  // Ring frequency at band 0, so that the target of N falls given_error below band code + 1
  function automatic real edge_point(input int code, input int ratio, input real given_error);
    return real'(ratio) * F_REF * (1.0 + given_error)
           / $pow(real'(band_base + code + 1) / real'(band_base), k_f);
  endfunction

  task automatic check_band(input int ratio);
    real best;
    best = 1.0;
    for (int code = 0; code < 32; code++) begin
      if (band_error(code, ratio) < best) best = band_error(code, ratio);
    end
    check(band_error(int'(band), ratio) <= best + BAND_TOLERANCE,
          $sformatf("band %0d is %.2f%% off the target, best band %.2f%%", band,
                    100.0 * band_error(int'(band), ratio), 100.0 * best));
  endtask

  // POWER-ON
  // Both resets are asserted with the reference stopped, the mode is written while the
  // sequencer is held, and the reference starts after start_delay from the release of rst_n.
  // A negative delay leaves it dead at dead_level.
  real release_time;

  task automatic power_on(input int ratio, input real start_delay, input logic dead_level = 1'b0);
    rst_n = 1'b0;
    presetn = 1'b0;
    ref_run = 1'b0;
    #(REF_PERIOD);
    ref_clk = start_delay < 0.0 ? dead_level : 1'b0;
    #(10.0 * REF_PERIOD);
    presetn = 1'b1;
    apb_write(ADDR_CTRL, ctrl_word(ratio));
    #(REF_PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;
    if (start_delay >= 0.0) start_reference(start_delay);
  endtask

  // LOCK WAITS
  task automatic wait_lock(input int cycles, output real lock_time);
    int start;
    start = ref_edges;
    while (!lock && ref_edges - start < cycles) @(posedge ref_clk or posedge lock);
    lock_time = lock ? $realtime : -1.0;
  endtask

  task automatic watch_lock(input int cycles, output int drops);
    drops = 0;
    repeat (cycles) begin
      @(posedge ref_clk);
      if (!lock) drops++;
    end
  endtask

  // Lock within the limit from start_time, then held
  task automatic lock_from(input real start_time, output real lock_us);
    real lock_time;
    int drops;
    wait_lock(LOCK_LIMIT_CYCLES, lock_time);
    lock_us = lock_time < 0.0 ? -1.0 : (lock_time - start_time) * 1.0e-6;
    check(lock_time >= 0.0 && lock_time - start_time <= LOCK_LIMIT,
          $sformatf("no lock within %.0f us", LOCK_LIMIT * 1.0e-6));
    if (lock_time >= 0.0) begin
      watch_lock(HELD_CYCLES, drops);
      check(drops == 0, $sformatf("lock low for %0d cycles after it rose", drops));
    end
  endtask

  // COLD START
  task automatic cold_start(input int ratio, input real start_delay, output real lock_us);
    power_on(ratio, start_delay);
    lock_from(release_time, lock_us);
  endtask

  task automatic cold_start_case(input int ratio, input int set, input int phase);
    real lock_us;
    begin_case("cold_start");
    apply_set(set);
    cold_start(ratio, REF_PERIOD * (real'(phase) + 0.3) / 4.0, lock_us);
    check_band(ratio);
    end_case($sformatf("N=%0d %s phase=%0d", ratio, set_name[set], phase),
             $sformatf("lock_us=%.2f band=%0d code=%0d", lock_us, band, int_code));
  endtask

  // PRESET START WITH NO BIAS SETTLE
  // Band and integral code written as the loop bench's host writes them, with the bias settle at 0,
  // so SETTLE leaves on its first cycle. The mode taken by the divider when load falls must be the
  // one written during reset.
  localparam int RELEASE_CYCLES = 20;

  task automatic preset_start_case(input int ratio);
    int best_code;
    int start;
    logic [1:0] written;
    logic [1:0] released;
    real lock_us;

    begin_case("cold_start");
    apply_set(NOMINAL);
    best_code = 0;
    for (int code = 1; code < 32; code++) begin
      if (band_error(code, ratio) < band_error(best_code, ratio)) best_code = code;
    end
    written = ratio == 8 ? 2'd0 : ratio == 10 ? 2'd1 : 2'd2;

    rst_n = 1'b0;
    presetn = 1'b0;
    ref_run = 1'b0;
    #(REF_PERIOD);
    ref_clk = 1'b0;
    #(10.0 * REF_PERIOD);
    presetn = 1'b1;
    apb_write(ADDR_CTRL, {10'd0, 1'b1, 1'b1, 1'b1, written, 1'b1});   // duty, preset, no search, mode, en
    apb_write(ADDR_BAND, {11'd0, 5'(best_code)});
    apb_write(ADDR_TIMING, {8'd11, 8'd0});
    #(REF_PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;
    start_reference(0.3 * REF_PERIOD);

    start = ref_edges;
    while (!load && ref_edges - start < RELEASE_CYCLES) @(posedge ref_clk);
    while (load && ref_edges - start < RELEASE_CYCLES) @(posedge ref_clk or negedge load);
    released = mode;
    check(ref_edges - start < RELEASE_CYCLES,
          $sformatf("load did not rise and fall within %0d reference cycles", RELEASE_CYCLES));
    check(released == written, $sformatf("the divider was released in mode %0d, not in mode %0d as written",
                                         released, written));

    lock_from(release_time, lock_us);
    check_band(ratio);
    end_case($sformatf("N=%0d nominal preset settle=0", ratio),
             $sformatf("lock_us=%.2f first_mode=%0d band=%0d code=%0d", lock_us, released, band, int_code));
  endtask

  // MODE CHANGE
  task automatic mode_change_case(input int from_ratio, input int to_ratio, input int set);
    real write_time;
    real lock_us;
    real limit;
    int start;
    int fall_cycles;
    int fast_ratio;

    begin_case("mode_change");
    fast_ratio = from_ratio > to_ratio ? from_ratio : to_ratio;
    limit = 0.92 * REF_PERIOD / real'(2 * fast_ratio);
    reset_period();
    apb_write(ADDR_CTRL, ctrl_word(to_ratio));
    write_time = $realtime;

    start = ref_edges;
    while (lock && ref_edges - start < 50) @(posedge ref_clk);
    fall_cycles = ref_edges - start;
    check(fall_cycles <= 8, $sformatf("lock fell %0d reference cycles after the write", fall_cycles));

    lock_from(write_time, lock_us);
    check(shortest >= limit, $sformatf("clk_out period %.1f ps, shortest allowed %.1f ps", shortest, limit));
    check_band(to_ratio);
    end_case($sformatf("N=%0d to N=%0d %s", from_ratio, to_ratio, set_name[set]),
             $sformatf("fall_cycles=%0d lock_us=%.2f shortest_ps=%.1f band=%0d", fall_cycles, lock_us,
                       shortest, band));
  endtask

  // REFERENCE STARTING LATE
  task automatic late_reference_case();
    real lock_us;
    int hold_low;
    begin_case("late_reference");
    apply_set(NOMINAL);
    power_on(12, -1.0);
    hold_low = 0;
    repeat (1000) begin
      #(1.0e6);
      if (!hold || lock) hold_low++;
    end
    check(hold_low == 0, $sformatf("hold low or lock high at %0d of 1000 points while the reference was dead",
                                   hold_low));
    start_reference(0.0);
    lock_from($realtime, lock_us);
    check_band(12);
    end_case("N=12 nominal 1 ms late", $sformatf("lock_us=%.2f band=%0d", lock_us, band));
  endtask

  // REFERENCE LOST AFTER LOCK
  // The reference returns at a random phase, and the sequencer must pass through a band search
  // before any locked state.
  task automatic return_and_relock(output real return_delay, output real lock_us);
    real return_time;
    int start;
    int order_errors;
    bit searched;

    return_delay = real'($urandom_range(0, 19999));
    start_reference(return_delay);
    return_time = $realtime;
    order_errors = 0;
    searched = 1'b0;
    start = ref_edges;
    while (!lock && ref_edges - start < LOCK_LIMIT_CYCLES) begin
      @(posedge ref_clk);
      if (dut.u_ctrl.status_state == STATE_SEARCH && dut.u_ctrl.band_start) searched = 1'b1;
      if (!searched && dut.u_ctrl.status_state != STATE_SETTLE && dut.u_ctrl.status_state != STATE_SEARCH)
        order_errors++;
    end
    check(searched && order_errors == 0,
          $sformatf("no band search before the loop restarted (%0d cycles out of order)", order_errors));
    lock_from(return_time, lock_us);
  endtask

  task automatic reference_loss_case(input int ratio, input logic level);
    real lock_us;
    real stop_time;
    real return_delay;
    int start;
    int fall_fb;

    begin_case("reference_loss");
    apply_set(NOMINAL);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);

    stop_reference(level, stop_time);
    start = fb_edges;
    while (lock && fb_edges - start < 200) @(posedge fb or negedge lock);
    fall_fb = fb_edges - start;
    #1;
    check(!lock && fall_fb <= 22, $sformatf("lock fell %0d feedback cycles after the stop", fall_fb));
    check(hold, "hold low when lock fell");

    #(2.0e6 - ($realtime - stop_time));
    return_and_relock(return_delay, lock_us);
    check_band(ratio);
    end_case($sformatf("N=%0d nominal stopped %s", ratio, level ? "high" : "low"),
             $sformatf("fall_fb_cycles=%0d return_ps=%.0f lock_us=%.2f", fall_fb, return_delay, lock_us));
  endtask

  // REFERENCE LOST WHILE LOAD HOLDS THE DIVIDERS
  // The reference stops in the cycle that raises load, at the divider release after the search
  // (ALIGN) or at the reload of a mode change (RELOAD), high on the edge that raised load or low on
  // the falling edge after it. ref_dead must come within the time that the reference stays
  // stopped in the reference-loss case.
  localparam real STOP_TIME = 2.0e6;          // ps

  task automatic load_stop_case(input int ratio, input bit reload, input logic level);
    real lock_us;
    real stop_time;
    real dead_us;
    real return_delay;

    begin_case("load_stop");
    apply_set(NOMINAL);
    if (reload) begin
      cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
      apb_write(ADDR_CTRL, ctrl_word(ratio == 12 ? 8 : 12));
    end else begin
      power_on(ratio, 0.3 * REF_PERIOD);
    end

    @(posedge load);
    if (!level) @(negedge ref_clk);
    ref_run = 1'b0;
    stop_time = $realtime;

    dead_us = -1.0;
    while (dead_us < 0.0 && $realtime - stop_time < STOP_TIME) begin
      #(1000.0);
      if (dut.u_ctrl.ref_dead) dead_us = ($realtime - stop_time) * 1.0e-6;
    end
    check(dead_us >= 0.0, $sformatf("ref_dead not set within %.1f us of the stop", STOP_TIME * 1.0e-6));
    check(!load && hold && !lock,
          $sformatf("load %b, hold %b, lock %b with the reference stopped", load, hold, lock));

    #(STOP_TIME - ($realtime - stop_time));
    return_and_relock(return_delay, lock_us);
    end_case($sformatf("N=%0d nominal %s stopped %s", ratio, reload ? "RELOAD" : "ALIGN",
                       level ? "high" : "low"),
             $sformatf("ref_dead_us=%.2f return_ps=%.0f lock_us=%.2f", dead_us, return_delay, lock_us));
  endtask

  // REFERENCE DEAD FROM RESET
  task automatic dead_reference_case(input logic level);
    logic [15:0] status;
    real found_us;
    begin_case("dead_reference");
    apply_set(NOMINAL);
    power_on(12, -1.0, level);
    found_us = -1.0;
    repeat (20) begin
      #(250.0e3);
      apb_read(ADDR_STATUS, status);
      if (found_us < 0.0 && status[1]) begin
        found_us = ($realtime - release_time) * 1.0e-6;
        check(!status[0] && !lock, "lock high with ref_dead set");
      end
    end
    check(found_us >= 0.0, "ref_dead not set within 5 us");
    end_case($sformatf("N=12 nominal held %s", level ? "high" : "low"), $sformatf("ref_dead_us=%.2f", found_us));
  endtask

  // TARGET AT A BAND EDGE
  // The ring is scaled so that the next code up runs 1.7% fast, more than one count, so the
  // successive approximation keeps the code below and only the last window finds the nearer one.
  task automatic band_edge_case(input int ratio, input int code);
    real lock_us;
    begin_case("band_edge");
    apply_set(NOMINAL);
    f_point = edge_point(code, ratio, 0.017);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
    check(rail_cycles == 0, $sformatf("integral code at a rail for %0d cycles", rail_cycles));
    check_band(ratio);
    end_case($sformatf("N=%0d nominal below band %0d", ratio, code + 1),
             $sformatf("lock_us=%.2f band=%0d code=%0d", lock_us, band, int_code));
  endtask

  // CALIBRATION THAT CANNOT SUCCEED
  // The ring is then brought back to its nominal range and the host retries, by a write of the
  // same mode or by en written low and high again, and the loop must lock with no reset.
  task automatic retry_calibration(input int ratio, input bit toggle_en, output real retry_us,
                                   output real clear_us);
    logic [15:0] status;
    real write_time;
    if (toggle_en) begin
      apb_write(ADDR_CTRL, ctrl_word(ratio) & ~16'd1);
      #(1.0e6);
    end
    apb_write(ADDR_CTRL, ctrl_word(ratio));
    write_time = $realtime;
    clear_us = -1.0;
    repeat (40) begin
      apb_read(ADDR_STATUS, status);
      if (clear_us < 0.0 && !status[2]) clear_us = ($realtime - write_time) * 1.0e-6;
    end
    check(clear_us >= 0.0, "cal_error still set 40 reads after the retry");
    lock_from(write_time, retry_us);
  endtask

  task automatic cal_error_case(input int ratio, input real scale, input bit toggle_en);
    logic [15:0] status;
    real error_us;
    real retry_us;
    real clear_us;
    int lock_seen;
    string write_name;
    begin_case("cal_error");
    write_name = toggle_en ? "en" : "mode";
    apply_set(NOMINAL);
    f_point = RING_F0 * scale;
    power_on(ratio, 0.3 * REF_PERIOD);
    error_us = -1.0;
    lock_seen = 0;
    repeat (20) begin
      #(1.0e6);
      if (lock) lock_seen++;
      apb_read(ADDR_STATUS, status);
      if (error_us < 0.0 && status[2] && status[7:5] == STATE_ERROR)
        error_us = ($realtime - release_time) * 1.0e-6;
    end
    check(error_us >= 0.0, "cal_error not set within 20 us");
    check(lock_seen == 0 && !status[0], "lock high with the ring out of range");

    f_point = RING_F0;
    retry_calibration(ratio, toggle_en, retry_us, clear_us);
    check_band(ratio);
    end_case($sformatf("N=%0d ring x%.2f retry %s", ratio, scale, write_name),
             $sformatf("cal_error_us=%.2f retry_lock_us=%.2f clear_us=%.2f band=%0d", error_us, retry_us,
                       clear_us, band));
  endtask

  // RING JUST OUT OF REACH AT AN END BAND
  // The ring at band 0 (N = 8) runs fast, or at band 31 (N = 12) slow, by the given error at
  // mid-code. The lock window of codes 64 to 959 reaches about 0.12 * 448/512 * K_f of frequency,
  // so with K_f = 0.86 every error here is out of reach and no count of 64 cycles can tell it.
  function automatic real end_point(input int code, input int ratio, input real given_error);
    return real'(ratio) * F_REF * (1.0 + given_error) / $pow(real'(band_base + code) / real'(band_base), k_f);
  endfunction

  task automatic end_band_case(input int ratio, input int code, input real given_error);
    logic [15:0] status;
    real error_us;
    int lock_seen;
    int walks;
    begin_case("cal_error");
    apply_set(NOMINAL);
    f_point = end_point(code, ratio, given_error);
    power_on(ratio, 0.3 * REF_PERIOD);
    error_us = -1.0;
    lock_seen = 0;
    walks = 0;
    repeat (20) begin
      repeat (50) begin
        @(posedge ref_clk);
        if (lock) lock_seen++;
        if (dut.u_ctrl.band_walk) walks++;
      end
      apb_read(ADDR_STATUS, status);
      if (error_us < 0.0 && status[2] && status[7:5] == STATE_ERROR)
        error_us = ($realtime - release_time) * 1.0e-6;
    end
    check(error_us >= 0.0 && error_us <= LOCK_LIMIT * 1.0e-6, "cal_error not set within 20 us");
    check(lock_seen == 0 && !status[0],
          $sformatf("lock high for %0d cycles with the ring out of reach", lock_seen));
    end_case($sformatf("N=%0d band %0d %.1f%%", ratio, code, 100.0 * given_error),
             $sformatf("cal_error_us=%.2f band=%0d walks=%0d", error_us, band, walks));
  endtask

  // RING JUST IN REACH AT AN END BAND
  // At the highest K_f the lock window reaches about 10.2% of frequency, so 9% still locks.
  task automatic end_band_reach_case(input int ratio, input int code, input real given_error);
    real lock_us;
    logic [15:0] status;
    begin_case("cal_reach");
    apply_set(NOMINAL);
    k_f = gain[HIGH];
    f_point = end_point(code, ratio, given_error);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
    apb_read(ADDR_STATUS, status);
    check(!status[2], "cal_error set with the ring in reach");
    check(int'(band) == code, $sformatf("band %0d, not the end band %0d", band, code));
    end_case($sformatf("N=%0d band %0d %.1f%% K_f %.2f", ratio, code, 100.0 * given_error, k_f),
             $sformatf("lock_us=%.2f band=%0d code=%0d", lock_us, band, int_code));
  endtask

  // DUTY SEARCH AND TRACKING
  // The search is judged on the mean duty of 256 cycles after lock, and tracking on every cycle's
  // own duty through the bursts that follow.
  task automatic duty_start(input int set, input real offset, input real step, input real comparator,
                            input real mean_offset, output real design_step, output real lock_us);
    begin_case("duty");
    apply_set(set);
    duty_offset = offset;
    detector_offset = comparator;
    duty_mean_offset = mean_offset;
    design_step = trim_step;
    trim_step = step;
    cold_start(12, 0.3 * REF_PERIOD, lock_us);
  endtask

  task automatic duty_case(input int set, input real offset, input real step);
    real lock_us;
    real duty;
    real design_step;
    int bursts;                               // ended inside the watch
    logic chop_before;
    logic [15:0] status;
    duty_start(set, offset, step, comparator_offset[set], TYPICAL_MEAN_OFFSET, design_step, lock_us);
    @(posedge clk_out);
    high_sum = 0.0;
    period_sum = 0.0;
    repeat (256) @(posedge clk_out);
    duty = 100.0 * high_sum / period_sum;
    apb_read(ADDR_STATUS, status);
    check(duty >= 48.5 && duty <= 51.5, $sformatf("duty %.2f%% after the search", duty));
    check(duty >= 50.0 - DUTY_BUDGET && duty <= 50.0 + DUTY_BUDGET,
          $sformatf("duty %.2f%% outside the after-trim budget of %.2f%%", duty, DUTY_BUDGET));
    check(!status[4], "duty_error set");

    // tracking
    outside_cycles = 0;
    worst_duty = 50.0;
    bursts = 0;
    chop_before = dut.chop;
    @(posedge clk_out);
    watch_cycles = 1'b1;
    repeat (TRACK_CYCLES) begin
      @(posedge ref_clk);
      if (chop_before && !dut.chop) bursts++;
      chop_before = dut.chop;
    end
    watch_cycles = 1'b0;
    check(outside_cycles == 0, $sformatf("%0d clk_out cycles outside 48.5 to 51.5%% while tracking, worst %.2f%%",
                                         outside_cycles, worst_duty));
    trim_step = design_step;
    end_case($sformatf("N=12 offset %.1f%% comparator %.0f mV step %.2f%%", 100.0 * offset,
                       1.0e3 * detector_offset, 100.0 * step),
             $sformatf("lock_us=%.2f trim=%0d duty_pct=%.2f bursts=%0d track_worst_pct=%.2f", lock_us, trim_code,
                       duty, bursts, worst_duty));
  endtask

  // DUTY DRIFT WHILE TRACKING
  // The duty moves by shift after the search, over the ring drift case's ramp, and then holds.
  // Tracking holds the code while the chop states disagree, so the duty may drift up to one
  // comparator offset from the detector's centre before a burst steps it back, and every cycle must
  // stay in the row. The centre lies at the reference plus the mean offset, here the largest.
  localparam int DUTY_DRIFT_CYCLES = 20000;

  task automatic duty_drift_case(input real comparator, input real shift);
    real lock_us;
    real design_step;
    int start_code;
    logic [15:0] status;
    duty_start(NOMINAL, 0.0, BUFFER_STEP, comparator, MEAN_OFFSET, design_step, lock_us);
    start_code = trim_code;
    outside_cycles = 0;
    worst_duty = 50.0;
    @(posedge clk_out);
    watch_cycles = 1'b1;
    for (int cycle = 1; cycle <= DUTY_DRIFT_CYCLES; cycle++) begin
      @(posedge ref_clk);
      duty_offset = shift * cycle / DUTY_DRIFT_CYCLES;
    end
    repeat (TRACK_CYCLES) @(posedge ref_clk);
    watch_cycles = 1'b0;
    apb_read(ADDR_STATUS, status);
    check(outside_cycles == 0, $sformatf("%0d clk_out cycles outside 48.5 to 51.5%% while the duty drifts, worst %.2f%%",
                                         outside_cycles, worst_duty));
    check(shift > 0.0 ? int'(trim_code) < start_code : int'(trim_code) > start_code,
          $sformatf("trim code %0d after the drift, %0d after the search", trim_code, start_code));
    check(!status[4], "duty_error set");
    trim_step = design_step;
    end_case($sformatf("N=12 drift %.1f%% comparator %.1f mV step %.2f%%", 100.0 * shift,
                       1.0e3 * detector_offset, 100.0 * BUFFER_STEP),
             $sformatf("lock_us=%.2f trim=%0d from %0d track_worst_pct=%.2f", lock_us, trim_code, start_code,
                       worst_duty));
  endtask

  // DRIFT AFTER LOCK
  // The ramp takes 20000 reference cycles, about 0.016% a microsecond, which is as fast as the
  // tracking step of 1/64 LSB a cycle moves the ring on its own, so the loop must follow it
  // without losing lock.
  localparam int DRIFT_CYCLES = 20000;
  localparam int DRIFT_HOLD_CYCLES = 500;

  task automatic drift_case(input int ratio, input real shift);
    real lock_us;
    int drops;
    int lowest;
    int highest;
    begin_case("drift");
    apply_set(NOMINAL);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
    drops = 0;
    rail_cycles = 0;
    lowest = 1023;
    highest = 0;
    for (int cycle = 1; cycle <= DRIFT_CYCLES + DRIFT_HOLD_CYCLES; cycle++) begin
      @(posedge ref_clk);
      if (cycle <= DRIFT_CYCLES) drift = shift * real'(cycle) / real'(DRIFT_CYCLES);
      if (!lock) drops++;
      if (int'(int_code) < lowest) lowest = int'(int_code);
      if (int'(int_code) > highest) highest = int'(int_code);
    end
    check(drops == 0, $sformatf("lock low for %0d cycles", drops));
    check(rail_cycles == 0, $sformatf("integral code at a rail for %0d cycles", rail_cycles));
    end_case($sformatf("N=%0d nominal drift %.2f%%", ratio, 100.0 * shift),
             $sformatf("lock_us=%.2f code=%0d..%0d", lock_us, lowest, highest));
  endtask

  // DRIFT OUT OF THE LOCK WINDOW
  // The ring drifts at the rate of the ramps above until the code that holds it on frequency in
  // the band it locked in is target_code. The drift is found from the mean code in lock and the
  // integral DAC's current at each code, its segment steps included.
  localparam int MEAN_CYCLES = 256;
  localparam int WINDOW_LOW = 64;
  localparam int WINDOW_HIGH = 959;
  localparam int AFTER_RAMP_CYCLES = 2000;

  function automatic real dac_share(input real code);
    real units;
    units = $floor(code / 128.0);
    return 1.0 + int_full_scale * (units * (128.0 + int_step_error) + code - 128.0 * units - 512.0) / 512.0;
  endfunction

  task automatic mean_code(output real mean);
    mean = 0.0;
    repeat (MEAN_CYCLES) begin
      @(posedge ref_clk);
      mean += real'(int_code) / real'(MEAN_CYCLES);
    end
  endtask

  function automatic real drift_to(input real from_code, input int target_code);
    return (1.0 + drift) * $pow(dac_share(from_code) / dac_share(real'(target_code)), k_f) - 1.0;
  endfunction

  function automatic bit outside_window(input int code);
    return code < WINDOW_LOW || code > WINDOW_HIGH;
  endfunction

  // A middle band: lock must hold while the code is inside the window, and once the code stays
  // outside it the band must walk towards the side that brings the code back and lock return.
  task automatic drift_walk_case(input int ratio, input int target_code);
    real lock_us;
    real relock_us;
    real start_code;
    real shift;
    real from_drift;
    int ramp_cycles;
    int first_band;
    int peak;
    int out_cycle;
    int drop_cycle;
    int walk_cycle;
    int relock_cycle;
    int end_code;
    bit up;
    begin_case("drift_walk");
    apply_set(NOMINAL);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
    mean_code(start_code);
    first_band = int'(band);
    up = target_code > WINDOW_HIGH;
    from_drift = drift;
    shift = drift_to(start_code, target_code);
    ramp_cycles = int'($ceil((shift < 0.0 ? -shift : shift) / DRIFT * real'(DRIFT_CYCLES)));
    rail_cycles = 0;
    peak = int'(int_code);
    out_cycle = -1;
    drop_cycle = -1;
    walk_cycle = -1;
    relock_cycle = -1;
    for (int cycle = 1; cycle <= ramp_cycles + AFTER_RAMP_CYCLES; cycle++) begin
      @(posedge ref_clk);
      if (cycle <= ramp_cycles) drift = from_drift + shift * real'(cycle) / real'(ramp_cycles);
      if (walk_cycle < 0 && int'(band) == first_band)
        peak = up ? (int'(int_code) > peak ? int'(int_code) : peak) : (int'(int_code) < peak ? int'(int_code) : peak);
      if (out_cycle < 0 && outside_window(int'(int_code))) out_cycle = cycle;
      if (drop_cycle < 0 && !lock) drop_cycle = cycle;
      if (walk_cycle < 0 && dut.u_ctrl.band_walk) walk_cycle = cycle;
      if (drop_cycle >= 0 && relock_cycle < 0 && lock) relock_cycle = cycle;
    end
    end_code = int'(int_code);
    relock_us = relock_cycle < 0 ? -1.0 : real'(relock_cycle - drop_cycle) * REF_PERIOD * 1.0e-6;

    check(out_cycle >= 0, $sformatf("code never left the window, highest %0d", peak));
    check(drop_cycle >= out_cycle, $sformatf("lock fell at cycle %0d, before the code left the window at %0d",
                                             drop_cycle, out_cycle));
    check(walk_cycle >= 0, "no band walk");
    check(up ? int'(band) > first_band : int'(band) < first_band,
          $sformatf("band %0d after the walk from band %0d", band, first_band));
    check(rail_cycles == 0, $sformatf("integral code at a rail for %0d cycles", rail_cycles));
    check(relock_cycle >= 0 && relock_us <= LOCK_LIMIT * 1.0e-6,
          $sformatf("no lock within %.0f us of the drop", LOCK_LIMIT * 1.0e-6));
    check(lock && !outside_window(end_code) && !dut.u_ctrl.cal_error,
          $sformatf("lock %b, code %0d, cal_error %b at the end", lock, end_code, dut.u_ctrl.cal_error));
    end_case($sformatf("N=%0d nominal drift %.2f%% to code %0d", ratio, 100.0 * shift, target_code),
             $sformatf("code=%.0f..%0d walk_cycles=%0d band=%0d..%0d relock_us=%.2f end_code=%0d", start_code,
                       peak, walk_cycle - out_cycle, first_band, band, relock_us, end_code));
  endtask

  // An end band: with no band left on that side, the code past the window raises cal_error with
  // lock low, and a retry after the ring is brought back locks in the same band.
  task automatic drift_end_case(input int ratio, input int code, input real given_error, input int target_code);
    logic [15:0] status;
    real lock_us;
    real retry_us;
    real clear_us;
    real start_code;
    real shift;
    int ramp_cycles;
    int peak;
    int error_cycle;
    int lock_errors;
    bit up;
    begin_case("drift_end");
    apply_set(NOMINAL);
    f_point = end_point(code, ratio, given_error);
    cold_start(ratio, 0.3 * REF_PERIOD, lock_us);
    check(int'(band) == code, $sformatf("locked in band %0d, not the end band %0d", band, code));
    mean_code(start_code);
    up = target_code > WINDOW_HIGH;
    shift = drift_to(start_code, target_code);
    ramp_cycles = int'($ceil((shift < 0.0 ? -shift : shift) / DRIFT * real'(DRIFT_CYCLES)));
    peak = int'(int_code);
    error_cycle = -1;
    lock_errors = 0;
    for (int cycle = 1; cycle <= ramp_cycles + AFTER_RAMP_CYCLES && error_cycle < 0; cycle++) begin
      @(posedge ref_clk);
      if (cycle <= ramp_cycles) drift = shift * real'(cycle) / real'(ramp_cycles);
      peak = up ? (int'(int_code) > peak ? int'(int_code) : peak) : (int'(int_code) < peak ? int'(int_code) : peak);
      if (dut.u_ctrl.cal_error) error_cycle = cycle;
    end
    repeat (4) begin
      apb_read(ADDR_STATUS, status);
      if (lock || status[0]) lock_errors++;
    end
    check(error_cycle >= 0 && status[2] && status[7:5] == STATE_ERROR,
          $sformatf("no cal_error with the code at %0d in band %0d", peak, band));
    check(lock_errors == 0, "lock high in the error state");
    check(int'(band) == code, $sformatf("band %0d at the error, not the end band %0d", band, code));

    drift = 0.0;
    retry_calibration(ratio, 1'b0, retry_us, clear_us);
    check(int'(band) == code && !outside_window(int'(int_code)),
          $sformatf("relocked in band %0d at code %0d", band, int_code));
    end_case($sformatf("N=%0d band %0d drift %.2f%% to code %0d", ratio, code, 100.0 * shift, target_code),
             $sformatf("code=%.0f..%0d error_cycle=%0d retry_lock_us=%.2f band=%0d code=%0d", start_code, peak,
                       error_cycle, retry_us, band, int_code));
  endtask

  // ONE-SIDED RUNS OF EARLY
  // The sampler output is forced with runs of up to 30 cycles of one sign, past the 22-cycle
  // runs of the tracking limit cycle, and each value is applied on the falling reference edge
  // where the sampler retimes it. With paired set, each late run repeats the length of the early
  // run before it, as the limit cycle's runs do in lock, so the forced decisions sum to zero.
  // Without it the lengths are drawn independently and their excess moves the integral code.
  localparam int FORCED_CYCLES = 1000;

  task automatic early_runs_case(input bit paired);
    real lock_us;
    int drops;
    int longest;
    int cycle;
    int run;
    logic value;
    begin_case("early_runs");
    apply_set(NOMINAL);
    cold_start(12, 0.3 * REF_PERIOD, lock_us);
    drops = 0;
    longest = 0;
    cycle = 0;
    value = 1'b0;
    while (cycle < FORCED_CYCLES || (paired && value)) begin
      if (!paired || !value) run = cycle < 60 ? 30 : $urandom_range(1, 30);
      if (run > longest) longest = run;
      value = ~value;
      repeat (run) begin
        @(negedge ref_clk);
        if (value) force dut.early = 1'b1;
        else force dut.early = 1'b0;
        @(posedge ref_clk);
        if (!lock) drops++;
        cycle++;
      end
    end
    @(negedge ref_clk);
    release dut.early;
    watch_lock(HELD_CYCLES, run);
    drops += run;
    check(drops == 0, $sformatf("lock low for %0d cycles with runs up to %0d", drops, longest));
    end_case($sformatf("N=12 nominal forced early %s", paired ? "paired" : "unpaired"),
             $sformatf("cycles=%0d longest_run=%0d", cycle, longest));
  endtask

  // FREQUENCY RAMP IN LOCK
  // The ring moves by the slip step over RAMP_CYCLES, far faster than the tracking step follows,
  // so lock must fall before any clk_out period in lock is too short, and come back after a walk.
  localparam int RAMP_CYCLES = 100;

  task automatic frequency_ramp_case(input real step);
    real lock_us;
    real start_time;
    int start;
    int loss_cycles;
    begin_case("frequency_ramp");
    apply_set(NOMINAL);
    cold_start(12, 0.3 * REF_PERIOD, lock_us);
    start_time = $realtime;
    start = ref_edges;
    loss_cycles = -1;
    for (int cycle = 1; cycle <= RAMP_CYCLES; cycle++) begin
      @(posedge ref_clk);
      drift = step * real'(cycle) / real'(RAMP_CYCLES);
      if (!lock && loss_cycles < 0) loss_cycles = ref_edges - start;
    end
    while (lock && ref_edges - start < LOCK_LIMIT_CYCLES) @(posedge ref_clk);
    if (loss_cycles < 0) loss_cycles = ref_edges - start;
    check(!lock, "lock held through the frequency ramp");
    lock_from(start_time, lock_us);
    end_case($sformatf("N=12 nominal ramp %.0f%% in %0d cycles", 100.0 * step, RAMP_CYCLES),
             $sformatf("loss_cycles=%0d relock_us=%.2f band=%0d", loss_cycles, lock_us, band));
  endtask

  // FREQUENCY STEP IN LOCK
  // A step beyond the integral range makes the loop slip cycles, and lock must fall on the slip
  // or the rail and return after a walk of the band. Ki is checked after the smaller step only,
  // because the larger one reloads the integral path at the end of its walk.
  task automatic frequency_step_case(input real step);
    real lock_us;
    real step_time;
    int start;
    int loss_cycles;
    int ki_cycles;
    begin_case("frequency_step");
    apply_set(NOMINAL);
    cold_start(12, 0.3 * REF_PERIOD, lock_us);
    @(posedge ref_clk);
    drift = step;
    step_time = $realtime;
    start = ref_edges;
    while (lock && ref_edges - start < LOCK_LIMIT_CYCLES) @(posedge ref_clk);
    loss_cycles = ref_edges - start;
    check(!lock, "lock held through the frequency step");

    ki_cycles = 0;
    if (step < int_full_scale) begin
      start = ref_edges;
      while (dut.u_ctrl.u_integral_path.ki != dut.u_ctrl.ki_acquire && ref_edges - start < 4) @(posedge ref_clk);
      ki_cycles = ref_edges - start;
      check(dut.u_ctrl.u_integral_path.ki == dut.u_ctrl.ki_acquire,
            $sformatf("ki %0d four cycles after the loss, ki_acquire %0d", dut.u_ctrl.u_integral_path.ki,
                      dut.u_ctrl.ki_acquire));
    end
    lock_from(step_time, lock_us);
    end_case($sformatf("N=12 nominal step %.0f%%", 100.0 * step),
             $sformatf("loss_cycles=%0d ki_cycles=%0d relock_us=%.2f", loss_cycles, ki_cycles, lock_us));
  endtask

  // CASES
  initial begin
    int ratios [3] = '{8, 10, 12};
    int chain [7] = '{8, 10, 12, 8, 12, 10, 8};
    real lock_us;

    void'($urandom(SEED));

    foreach (ratios[i]) begin
      for (int set = 0; set < 3; set++) begin
        for (int phase = 0; phase < 4; phase++) cold_start_case(ratios[i], set, phase);
      end
    end

    // every change between two modes, in one chain from a cold start for each parameter set
    for (int set = 0; set < 3; set++) begin
      begin_case("mode_start");
      apply_set(set);
      cold_start(chain[0], 0.3 * REF_PERIOD, lock_us);
      end_case($sformatf("N=8 %s", set_name[set]), $sformatf("lock_us=%.2f", lock_us));
      for (int i = 1; i < 7; i++) mode_change_case(chain[i - 1], chain[i], set);
    end

    late_reference_case();
    foreach (ratios[i]) begin
      reference_loss_case(ratios[i], 1'b1);
      reference_loss_case(ratios[i], 1'b0);
    end
    dead_reference_case(1'b0);
    dead_reference_case(1'b1);
    load_stop_case(12, 1'b0, 1'b1);
    load_stop_case(8, 1'b0, 1'b0);
    load_stop_case(12, 1'b1, 1'b1);
    load_stop_case(8, 1'b1, 1'b0);

    foreach (ratios[i]) begin
      for (int code = 0; code <= 8; code++) band_edge_case(ratios[i], code);
    end

    cal_error_case(12, 0.45, 1'b0);
    cal_error_case(8, 1.6, 1'b1);
    foreach (END_ERRORS[i]) begin
      end_band_case(8, 0, END_ERRORS[i]);
      end_band_case(12, 31, -END_ERRORS[i]);
    end
    end_band_reach_case(8, 0, REACH_ERROR);
    end_band_reach_case(12, 31, -REACH_ERROR);

    // the model's design step, then the buffer's own
    duty_case(NOMINAL, DUTY_END, trim_step);
    duty_case(NOMINAL, -DUTY_END, trim_step);
    duty_case(LOW, 0.0, trim_step);
    duty_case(HIGH, 0.0, trim_step);
    duty_case(LOW, 0.0, BUFFER_STEP);
    duty_case(HIGH, 0.0, BUFFER_STEP);
    duty_drift_case(-DETECTOR_OFFSET, 0.025);
    duty_drift_case(DETECTOR_OFFSET, -0.025);

    drift_case(12, -DRIFT);
    drift_case(12, DRIFT);
    drift_case(8, -DRIFT);
    drift_case(8, DRIFT);
    drift_walk_case(10, 980);
    drift_walk_case(10, 44);
    drift_end_case(12, 31, -0.06, 970);
    drift_end_case(8, 0, 0.06, 54);

    early_runs_case(1'b0);
    early_runs_case(1'b1);
    frequency_step_case(FREQUENCY_STEP);
    frequency_step_case(SLIP_STEP);
    frequency_ramp_case(SLIP_STEP);
    frequency_ramp_case(-SLIP_STEP);

    preset_start_case(8);
    preset_start_case(10);

    $display("failures = %0d", total_failures);
    $finish;
  end

endmodule
