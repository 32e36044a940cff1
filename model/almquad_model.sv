// Real-number model of almquad: the logic top closed through models of every analog block.
`timescale 1ps / 1fs
// Model processes read clocks and analog nets in their bodies, which this style check takes for
// mixed synchronous and asynchronous resets.
/* verilator lint_off SYNCASYNCNET */
module almquad_model (
  input  logic        ref_clk,
  input  logic        rst_n,

  // APB
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  output logic        lock,

  // OBSERVATION
  output logic        clk_out,
  output logic        fb,
  output logic        early,
  output logic        up,
  output logic        dn,
  output logic        hold,
  output logic        load,
  output logic [1:0]  mode,
  output logic [4:0]  band,
  output logic [9:0]  int_code,
  output logic [4:0]  trim_code,
  output real         vprop,           // V
  output real         ring_freq,       // Hz

  // BAND DAC
  input  real         i_unit,          // A
  input  int          band_base,

  // INTEGRAL DAC
  input  real         int_full_scale,  // current at code 1024 less that at code 512, over iband
  input  real         int_step_error,  // LSB at each segment boundary
  input  real         int_pole_hz,

  // V-TO-I
  input  real         band_share,      // static tail current over iband
  input  real         alpha,           // proportional current at full scale over iband
  input  real         vprop_fs,        // V
  input  real         vbn_pole_hz,
  input  real         band_pole_hz,

  // RING
  input  real         f_point,         // Hz
  input  real         i_point,         // A
  input  real         k_f,
  input  real         replica_pole_hz,
  input  real         drift,
  input  real         ring_noise,
  input  real         bias_start,      // s

  // DIVIDER
  input  real         fb_delay,        // s

  // PFD AND CHARGE PUMP
  input  real         pfd_reset_delay, // s
  input  real         i_up,            // A
  input  real         i_dn,            // A
  input  real         r_filter,        // Ohm
  input  real         c_ripple,        // F
  input  real         vprop_ref,       // V

  // SAMPLER
  input  real         bb_offset,       // s
  input  real         bb_jitter,       // s rms
  input  int          bb_seed,
  input  real         bb_resolution,   // s

  // OUTPUT BUFFER AND DUTY DETECTOR
  input  real         duty_offset,
  input  real         trim_step,
  input  real         vdd,             // V
  input  real         detector_tau1,   // s
  input  real         detector_tau2,   // s
  input  real         detector_offset, // V
  input  real         detector_reference,
  input  real         duty_mean_offset,

  // ASSERTION FAILURES
  output int          search_pump_failures,
  output int          ki_step_failures,
  output int          period_failures,
  output int          hold_failures,
  output int          failures
);

  // LOGIC
  logic en;
  logic duty_high;
  logic chop;
  logic [6:0] int_binary;
  logic [6:0] int_units;
  logic [30:0] trim;

  almquad_ctrl u_ctrl (
    .ref_clk(ref_clk),
    .fb_clk(fb),
    .rst_n(rst_n),
    .pclk(pclk),
    .presetn(presetn),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .early(early),
    .duty_high(duty_high),
    .en(en),
    .hold(hold),
    .load(load),
    .mode(mode),
    .band(band),
    .int_binary(int_binary),
    .int_units(int_units),
    .trim(trim),
    .chop(chop),
    .lock(lock)
  );

  assign int_code = 10'($countones(int_units)) * 10'd128 + {3'd0, int_binary};
  assign trim_code = 5'($countones(trim));

  // CODE REGISTERS
  // The integral DAC takes the code on the falling reference edge, half a period after the logic,
  // as the flip-flops beside the transistor DAC do. They have no reset and start at mid-code.
  logic [6:0] dac_binary = 7'd0;
  logic [6:0] dac_units = 7'b0001111;

  always @(negedge ref_clk) begin
    dac_binary <= int_binary;
    dac_units <= int_units;
  end

  // TAIL CURRENT
  logic ring_clk;
  real iband;
  real iint;
  real itail;

  band_dac u_band_dac (
    .code(band),
    .i_unit(i_unit),
    .base(band_base),
    .iband(iband)
  );

  int_dac u_int_dac (
    .binary(dac_binary),
    .units(dac_units),
    .hold(hold),
    .tick(ring_clk),
    .iband(iband),
    .full_scale(int_full_scale),
    .step_error(int_step_error),
    .pole_hz(int_pole_hz),
    .iint(iint)
  );

  vtoi u_vtoi (
    .hold(hold),
    .tick(ring_clk),
    .iband(iband),
    .iint(iint),
    .vprop(vprop),
    .vprop_ref(vprop_ref),
    .band_share(band_share),
    .alpha(alpha),
    .vprop_fs(vprop_fs),
    .vbn_pole_hz(vbn_pole_hz),
    .band_pole_hz(band_pole_hz),
    .itail(itail)
  );

  // OSCILLATOR AND DIVIDER
  ring u_ring (
    .en(en),
    .itail(itail),
    .f_point(f_point),
    .i_point(i_point),
    .k_f(k_f),
    .replica_pole_hz(replica_pole_hz),
    .drift(drift),
    .ring_noise(ring_noise),
    .bias_start(bias_start),
    .clk_i(ring_clk),
    .freq(ring_freq)
  );

  divider u_divider (
    .clk_i(ring_clk),
    .load(load),
    .mode(mode),
    .fb_delay(fb_delay),
    .fb(fb)
  );

  // PHASE DETECTORS
  pfd_cp u_pfd_cp (
    .ref_clk(ref_clk),
    .fb(fb),
    .hold(hold),
    .tick(ring_clk),
    .reset_delay(pfd_reset_delay),
    .i_up(i_up),
    .i_dn(i_dn),
    .r_filter(r_filter),
    .c_ripple(c_ripple),
    .vprop_ref(vprop_ref),
    .up(up),
    .dn(dn),
    .vprop(vprop)
  );

  bb_sampler u_bb_sampler (
    .ref_clk(ref_clk),
    .fb(fb),
    .offset(bb_offset),
    .jitter(bb_jitter),
    .seed(bb_seed),
    .resolution(bb_resolution),
    .early(early)
  );

  // OUTPUT PATH
  out_buffer u_out_buffer (
    .clk_i(ring_clk),
    .freq(ring_freq),
    .trim(trim),
    .duty_offset(duty_offset),
    .trim_step(trim_step),
    .clk_out(clk_out)
  );

  duty_detector u_duty_detector (
    .clk_out(clk_out),
    .ref_clk(ref_clk),
    .chop(chop),
    .vdd(vdd),
    .tau1(detector_tau1),
    .tau2(detector_tau2),
    .offset(detector_offset),
    .reference(detector_reference),
    .mean_offset(duty_mean_offset),
    .duty_high(duty_high)
  );

  // ASSERTIONS
  // Each failure is counted and printed, and the simulation goes on.
  assign failures = search_pump_failures + ki_step_failures + period_failures + hold_failures;

  initial begin
    search_pump_failures = 0;
    ki_step_failures = 0;
    period_failures = 0;
    hold_failures = 0;
  end

  // No pump pulse in a band search
  // The sequencer shows every band count window (search and walk) as SEARCH in STATUS.
  localparam logic [2:0] STATUS_SEARCH = 3'd1;

  always @(posedge up or posedge dn) begin
    if (u_ctrl.status_state == STATUS_SEARCH) begin
      search_pump_failures <= search_pump_failures + 1;
      $display("%0t ps: pump pulse (up %b, dn %b) during band search", $time, up, dn);
    end
  end

  // Accumulator step while tracking
  // The step is predicted before the reference edge updates the integral path and checked at the
  // next edge. A reset in between clears enable, so a prediction is checked only while enable holds.
  localparam int ACC_BITS = 16;

  logic [ACC_BITS-1:0] acc_expected;
  logic step_pending;

  initial step_pending = 1'b0;

  always @(posedge ref_clk) begin
    logic [ACC_BITS:0] acc_next;

    if (step_pending && u_ctrl.u_integral_path.enable && u_ctrl.u_integral_path.acc != acc_expected) begin
      ki_step_failures <= ki_step_failures + 1;
      $display("%0t ps: accumulator %0d, expected %0d", $time, u_ctrl.u_integral_path.acc,
               acc_expected);
    end

    acc_next = u_ctrl.u_integral_path.early
             ? {1'b0, u_ctrl.u_integral_path.acc} - {9'd0, u_ctrl.u_integral_path.ki}
             : {1'b0, u_ctrl.u_integral_path.acc} + {9'd0, u_ctrl.u_integral_path.ki};
    step_pending <= u_ctrl.u_integral_path.enable && !u_ctrl.u_integral_path.load
                    && u_ctrl.u_integral_path.tracking && !acc_next[ACC_BITS];
    acc_expected <= acc_next[ACC_BITS-1:0];
  end

  // Shortest clk_out period in lock
  // clk_out may only be as fast as the faster of the mode in use and the one before it, less 8%.
  // The one before is forgotten when lock rises in the new mode.
  real t_ref_rise;
  real ref_period;                // ps
  real ref_period_before;         // ps
  real t_out_rise;
  logic [1:0] mode_in_use;
  logic [1:0] mode_before;
  logic lock_last;

  function automatic int ratio(input logic [1:0] value);
    return value == 2'd0 ? 8 : value == 2'd1 ? 10 : 12;
  endfunction

  initial begin
    mode_in_use = 2'd2;
    mode_before = 2'd2;
    lock_last = 1'b0;
  end

  always @(posedge ref_clk) begin
    ref_period <= $realtime - t_ref_rise;
    ref_period_before <= ref_period;
    t_ref_rise <= $realtime;
  end

  always @(posedge ref_clk) begin
    if (mode != mode_in_use) begin
      mode_before <= mode_in_use;
      mode_in_use <= mode;
    end else if (lock && !lock_last) begin
      mode_before <= mode;
    end
    lock_last <= lock;
  end

  always @(posedge clk_out) begin
    int n_fast;
    real shortest;

    n_fast = ratio(mode) > ratio(mode_before) ? ratio(mode) : ratio(mode_before);

    // A reference that skips an edge doubles one period, so the shorter of the last two sets the limit
    shortest = 0.92 * (ref_period < ref_period_before ? ref_period : ref_period_before) / real'(2 * n_fast);
    if (lock && $realtime - t_out_rise < shortest) begin
      period_failures <= period_failures + 1;
      $display("%0t ps: clk_out period %.1f ps in lock, shortest allowed %.1f ps", $time,
               $realtime - t_out_rise, shortest);
    end
    t_out_rise <= $realtime;
  end

  // Hold after the reference is lost
  // live falls on a feedback edge, so hold must be high by the next one. A fall is counted only
  // after live has been seen high with rst_n released, because the flags start unknown.
  logic live_last;

  initial live_last = 1'b0;

  always @(posedge fb) begin
    if (rst_n && live_last && !u_ctrl.live && !hold) begin
      hold_failures <= hold_failures + 1;
      $display("%0t ps: hold low one feedback cycle after the reference was lost", $time);
    end
    live_last <= u_ctrl.live;
  end

endmodule
