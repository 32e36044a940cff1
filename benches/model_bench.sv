`timescale 1ps / 1fs
module model_bench;

  localparam real REF_PERIOD = 20000.0;       // ps
  localparam real PCLK_PERIOD = 25000.0;      // ps
  localparam real TWO_PI = 6.283185307179586;
  localparam int LOCK_CYCLES = 2000;          // reference cycles allowed for lock
  localparam int HELD_CYCLES = 200;
  localparam int MEAN_CYCLES = 64;
  localparam int SETTLE_CYCLES = 200;         // at each modulation frequency
  localparam int RECORD_CYCLES = 16000;
  localparam int RELEASE_CYCLES = 100;        // step case: reference cycles allowed for the release

  // Every modulation frequency is a multiple of 25 kHz, the reference rate over 2000, so each
  // record holds a whole number of modulation periods.
  localparam int MODULATIONS = 16;
  real modulation_hz [MODULATIONS] = '{0.1e6, 0.25e6, 0.5e6, 0.75e6, 1.0e6, 1.25e6, 1.5e6, 2.0e6, 2.5e6,
                                       3.0e6, 3.5e6, 4.0e6, 5.0e6, 6.0e6, 9.0e6, 16.0e6};

  // CHECK RUN SETTINGS, AS THE LOOP BENCH'S HOST
  localparam logic [7:0] PHASE_SETTLE = 8'd1;
  localparam logic [7:0] SETTLE_PHASE = 8'd11;      // the settling run's host
  localparam logic [7:0] KI_ACQUIRE = 8'd64;
  localparam logic [7:0] KI_TRACK = 8'd1;
  localparam logic [4:0] TRIM_CODE = 5'd15;

  `include "model_top.svh"

  // PARAMETERS
  task automatic read_parameters();
    void'($value$plusargs("i_unit=%f", i_unit));
    void'($value$plusargs("band_base=%d", band_base));
    void'($value$plusargs("int_full_scale=%f", int_full_scale));
    void'($value$plusargs("int_step_error=%f", int_step_error));
    void'($value$plusargs("int_pole_hz=%f", int_pole_hz));
    void'($value$plusargs("band_share=%f", band_share));
    void'($value$plusargs("alpha=%f", alpha));
    void'($value$plusargs("vprop_fs=%f", vprop_fs));
    void'($value$plusargs("vbn_pole_hz=%f", vbn_pole_hz));
    void'($value$plusargs("band_pole_hz=%f", band_pole_hz));
    void'($value$plusargs("f_point=%f", f_point));
    void'($value$plusargs("i_point=%f", i_point));
    void'($value$plusargs("k_f=%f", k_f));
    void'($value$plusargs("replica_pole_hz=%f", replica_pole_hz));
    void'($value$plusargs("drift=%f", drift));
    void'($value$plusargs("ring_noise=%f", ring_noise));
    void'($value$plusargs("bias_start=%f", bias_start));
    void'($value$plusargs("fb_delay=%f", fb_delay));
    void'($value$plusargs("pfd_reset_delay=%f", pfd_reset_delay));
    void'($value$plusargs("i_up=%f", i_up));
    void'($value$plusargs("i_dn=%f", i_dn));
    void'($value$plusargs("r_filter=%f", r_filter));
    void'($value$plusargs("c_ripple=%f", c_ripple));
    void'($value$plusargs("vprop_ref=%f", vprop_ref));
    void'($value$plusargs("bb_offset=%f", bb_offset));
    void'($value$plusargs("bb_jitter=%f", bb_jitter));
    void'($value$plusargs("bb_seed=%d", bb_seed));
    void'($value$plusargs("bb_resolution=%f", bb_resolution));
    void'($value$plusargs("duty_offset=%f", duty_offset));
    void'($value$plusargs("trim_step=%f", trim_step));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("detector_tau1=%f", detector_tau1));
    void'($value$plusargs("detector_tau2=%f", detector_tau2));
    void'($value$plusargs("detector_offset=%f", detector_offset));
  endtask

  // CLOCKS
  // Rising reference edges come at ideal times one period apart, each moved by the shift of the
  // running case. Falling edges stay half a period after the ideal time.
  typedef enum {PLAIN, SINE, NOISE} reference_t;

  reference_t ref_mode = PLAIN;
  bit ref_run = 1'b0;
  real ref_start;                             // ps, first rising edge
  real t_ideal;                               // ps, ideal time of the last rising edge
  real t_ref;                                 // ps, last rising edge
  real modulation;                            // Hz
  real amplitude = 2.0;                       // ps
  int ref_edges = 0;

  real noise_y [$];                           // relative frequency of each reference cycle
  real noise_jitter [$];                      // s, delay of each rising edge
  int noise_index = 0;
  bit noise_running = 1'b0;
  event noise_finished;

  always #(PCLK_PERIOD / 2.0) pclk = ~pclk;

  task automatic wait_until(input real when);
    if (when > $realtime) #(when - $realtime);
  endtask

  always begin
    real t_next;
    real shift;
    real y;
    reference_t mode_now;

    wait (ref_run);
    t_next = ref_start;
    while (ref_run) begin
      mode_now = ref_mode;
      shift = 0.0;
      y = 0.0;
      if (mode_now == SINE) begin
        shift = amplitude * $sin(TWO_PI * modulation * t_next * 1.0e-12);
      end else if (mode_now == NOISE && noise_index < noise_y.size()) begin
        y = noise_y[noise_index];
        shift = noise_jitter[noise_index] * 1.0e12;
      end
      if (shift > REF_PERIOD / 4.0 || shift < -REF_PERIOD / 4.0)
        $fatal(1, "reference edge moved by %.1f ps, more than a quarter period", shift);

      // The noise of each cycle starts at its ideal time, whichever side of it the edge falls.
      if (shift < 0.0) begin
        wait_until(t_next + shift);
        ref_clk = 1'b1;
      end
      wait_until(t_next);
      if (mode_now == NOISE) begin
        ring_noise = y;
        noise_running = noise_index < noise_y.size();
        if (noise_running) begin
          noise_index++;
        end else begin
          ref_mode = PLAIN;
          -> noise_finished;
        end
      end
      if (!ref_clk) begin
        wait_until(t_next + shift);
        ref_clk = 1'b1;
      end

      t_ideal = t_next;
      wait_until(t_next + REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      t_next += REF_PERIOD;
    end
  end

  always @(posedge ref_clk) begin
    t_ref = $realtime;
    ref_edges++;
  end

  logic [4:0] forced_band;

  // EDGE PAIRS
  // Each rising reference edge is paired at the falling edge with the nearest rising fb edge
  // within half a period, and the error goes into a window of the last MEAN_CYCLES cycles.
  localparam int FB_HISTORY = 4;

  real t_fb [FB_HISTORY];                     // ps, newest first
  real error_ps;                              // fb less ref of the last pair
  bit paired;
  event pair_made;
  real error_window [MEAN_CYCLES];
  bit paired_window [MEAN_CYCLES];
  int code_window [MEAN_CYCLES];
  int window_index = 0;

  initial begin
    for (int i = 0; i < FB_HISTORY; i++) t_fb[i] = -1.0e30;
  end

  always @(posedge fb) begin
    for (int i = FB_HISTORY - 1; i > 0; i--) t_fb[i] = t_fb[i - 1];
    t_fb[0] = $realtime;
  end

  always @(negedge ref_clk) begin
    real best;
    best = REF_PERIOD / 2.0;
    paired = 1'b0;
    for (int i = 0; i < FB_HISTORY; i++) begin
      if ((t_fb[i] - t_ref < best) && (t_ref - t_fb[i] < best)) begin
        best = t_fb[i] > t_ref ? t_fb[i] - t_ref : t_ref - t_fb[i];
        error_ps = t_fb[i] - t_ref;
        paired = 1'b1;
      end
    end
    error_window[window_index] = error_ps;
    paired_window[window_index] = paired;
    code_window[window_index] = int'(int_code);
    window_index = (window_index + 1) % MEAN_CYCLES;
    -> pair_made;
  end

  // LOCK WATCH
  bit lock_seen = 1'b0;
  int lock_drops = 0;

  always @(posedge ref_clk) begin
    if (lock) lock_seen = 1'b1;
    else if (lock_seen) lock_drops++;
  end


  function automatic logic [1:0] mode_field(input int ratio);
    return ratio == 8 ? 2'd0 : ratio == 10 ? 2'd1 : 2'd2;
  endfunction

  // POWER-ON
  // Both resets are asserted with the reference stopped, the mode is written while the sequencer
  // is held, and the first reference edge comes start_delay after the release of rst_n.
  real release_time;

  task automatic power_on(input int ratio, input real start_delay);
    rst_n = 1'b0;
    presetn = 1'b0;
    #(11.0 * REF_PERIOD);
    presetn = 1'b1;
    apb_write(ADDR_CTRL, {10'd0, 1'b1, 1'b0, 1'b0, mode_field(ratio), 1'b1});   // duty search, mode, en
    #(REF_PERIOD);
    rst_n = 1'b1;
    release_time = $realtime;
    ref_start = $realtime + start_delay;
    ref_run = 1'b1;
  endtask

  // Lock within LOCK_CYCLES of the release, in us, or -1
  task automatic wait_lock(output real lock_us);
    while (!lock && ref_edges < LOCK_CYCLES) @(posedge ref_clk or posedge lock);
    lock_us = lock ? ($realtime - release_time) * 1.0e-6 : -1.0;
  endtask

  task automatic lock_at_start(input int ratio, output real lock_us);
    power_on(ratio, 0.3 * REF_PERIOD);
    wait_lock(lock_us);
    $display("lock_us = %.3f", lock_us);
    repeat (HELD_CYCLES) @(posedge ref_clk);
  endtask

  // LOCK POINT
  // Means over the last MEAN_CYCLES compared edges, HELD_CYCLES after lock
  task automatic lock_point(input real lock_us);
    real error_sum;
    real code_sum;
    int pairs;

    repeat (HELD_CYCLES) @(posedge ref_clk);
    @(pair_made);

    error_sum = 0.0;
    code_sum = 0.0;
    pairs = 0;
    for (int i = 0; i < MEAN_CYCLES; i++) begin
      if (paired_window[i]) begin
        error_sum += error_window[i];
        pairs++;
      end
      code_sum += real'(code_window[i]);
    end
    $display("lock_us = %.3f", lock_us);
    $display("band = %0d", band);
    $display("trim = %0d", trim_code);
    $display("lock_drops = %0d", lock_drops);
    $display("code_mean = %.3f", code_sum / MEAN_CYCLES);
    // A cycle with no fb edge near the reference leaves no static phase to give.
    if (pairs == MEAN_CYCLES) $display("static_phase_ps = %.3f", error_sum / MEAN_CYCLES);
    else $display("static_phase_ps = nan");
  endtask

  // COLD START
  task automatic coldstart_case(input int ratio);
    real phase;
    real lock_us;

    phase = 0.0;
    void'($value$plusargs("phase=%f", phase));
    if (phase < 0.0 || phase > 1.0) $fatal(1, "phase %f is outside 0 to 1", phase);
    power_on(ratio, phase * REF_PERIOD);
    wait_lock(lock_us);
    lock_point(lock_us);
  endtask

  // PRESET START
  // Band and integral code written as the loop bench's hosts write them, with no band search and no
  // bias settle; the band reaches its DAC from time zero. Leaves the logic just out of reset.
  task automatic preset_start(input int ratio, input int band_code, input int start_code,
                              input logic [7:0] phase_settle);
    bias_start = 0.0;
    forced_band = 5'(band_code);
    force dut.u_band_dac.code = forced_band;
    rst_n = 1'b0;
    presetn = 1'b0;
    #(REF_PERIOD);
    presetn = 1'b1;
    apb_write(ADDR_CTRL, {10'd0, 1'b0, 1'b1, 1'b1, mode_field(ratio), 1'b1});   // preset, no search, en
    apb_write(ADDR_BAND, {11'd0, 5'(band_code)});
    apb_write(ADDR_INT_PRESET, {6'd0, 10'(start_code)});
    apb_write(ADDR_KI, {KI_TRACK, KI_ACQUIRE});
    apb_write(ADDR_TIMING, {phase_settle, 8'd0});
    apb_write(ADDR_TRIM, {11'd0, TRIM_CODE});
    #(REF_PERIOD);
    rst_n = 1'b1;
  endtask

  // PRESET LOCK
  // The loop bench's settling run in the model. A lock that walks off the band prints the band it
  // ends in, which the caller must check.
  task automatic preset_case(input int ratio);
    int band_code;
    int start_code;
    real lock_us;

    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 31)
      $fatal(1, "preset needs +band=<0..31>");
    if (!$value$plusargs("code=%d", start_code) || start_code < 0 || start_code > 1023)
      $fatal(1, "preset needs +code=<0..1023>");

    preset_start(ratio, band_code, start_code, SETTLE_PHASE);
    release_time = $realtime;
    ref_start = $realtime + 0.3 * REF_PERIOD;
    ref_run = 1'b1;
    wait_lock(lock_us);
    // The divider can take the reset mode at its release, so the ratio is checked on the ring
    if (lock_us >= 0.0 && (ring_freq < 0.99e12 * ratio / REF_PERIOD || ring_freq > 1.01e12 * ratio / REF_PERIOD))
      $fatal(1, "locked with the ring at %.4g Hz, not at N = %0d times the reference", ring_freq, ratio);
    lock_point(lock_us);
  endtask

  // TRANSFER
  task automatic transfer_case(input int ratio);
    string path;
    int record;
    real lock_us;
    int drops;

    void'($value$plusargs("pm_ps=%f", amplitude));
    if (!$value$plusargs("record=%s", path)) $fatal(1, "transfer needs +record=<path>");
    record = $fopen(path, "w");
    if (record == 0) $fatal(1, "cannot write %s", path);

    lock_at_start(ratio, lock_us);
    if (lock_us < 0.0) return;
    drops = lock_drops;
    for (int m = 0; m < MODULATIONS; m++) begin
      modulation = modulation_hz[m];
      ref_mode = SINE;
      repeat (SETTLE_CYCLES) @(posedge ref_clk);
      repeat (RECORD_CYCLES) begin
        @(pair_made);
        if (paired) $fdisplay(record, "%.1f %.4f %.4f %.4f", modulation, t_ref, t_ref + error_ps, t_ideal);
      end
    end
    $fclose(record);
    $display("lock_drops = %0d", lock_drops - drops);
  endtask

  // NOISE
  logic [9:0] frozen_code;
  int edge_file = 0;
  int ring_rises = 0;

  always @(posedge dut.u_ring.clk_i) begin
    if (noise_running && edge_file != 0) begin
      if (ring_rises % 4 == 0) $fdisplay(edge_file, "%.4f", $realtime);
      ring_rises++;
    end
  end

  task automatic noise_case(input int ratio);
    string path;
    int file;
    int fields;
    int edge_output;
    int freeze;
    real y;
    real jitter;
    real lock_us;
    int drops;

    if (!$value$plusargs("noise_file=%s", path)) $fatal(1, "noise needs +noise_file=<path>");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot read %s", path);
    while (!$feof(file)) begin
      fields = $fscanf(file, "%f %f\n", y, jitter);
      if (fields == -1) break;
      if (fields != 2) $fatal(1, "%s: line %0d is not <y> <ref_jitter_s>", path, noise_y.size() + 1);
      noise_y.push_back(y);
      noise_jitter.push_back(jitter);
    end
    $fclose(file);
    if (noise_y.size() == 0) $fatal(1, "%s holds no noise", path);

    edge_output = 0;
    if ($value$plusargs("edges=%s", path)) begin
      edge_output = $fopen(path, "w");
      if (edge_output == 0) $fatal(1, "cannot write %s", path);
    end
    freeze = 0;
    void'($value$plusargs("freeze=%d", freeze));

    lock_at_start(ratio, lock_us);
    if (lock_us < 0.0) return;

    // The accumulator is held through its enable, so it takes no step that the model's
    // accumulator check would count, and the code register is held against the sigma-delta.
    if (freeze != 0) begin
      frozen_code = dut.u_ctrl.u_integral_path.code;
      force dut.u_ctrl.u_integral_path.enable = 1'b0;
      force dut.u_ctrl.u_integral_path.code = frozen_code;
    end
    edge_file = edge_output;
    drops = lock_drops;
    noise_index = 0;
    ref_mode = NOISE;
    @(noise_finished);
    edge_file = 0;
    if (edge_output != 0) $fclose(edge_output);
    $display("noise_cycles = %0d", noise_index);
    $display("lock_drops = %0d", lock_drops - drops);
  endtask

  // DRIFT
  task automatic drift_case(input int ratio);
    real shift;
    int ramp;
    real lock_us;
    int drops;
    int rails;
    int lowest;
    int highest;

    if (!$value$plusargs("drift_end=%f", shift)) $fatal(1, "drift needs +drift_end=<fraction>");
    ramp = 20000;
    void'($value$plusargs("ramp_cycles=%d", ramp));
    if (ramp < 1) $fatal(1, "ramp_cycles must be 1 or more");

    lock_at_start(ratio, lock_us);
    if (lock_us < 0.0) return;
    drops = 0;
    rails = 0;
    lowest = 1023;
    highest = 0;
    for (int cycle = 1; cycle <= ramp + 500; cycle++) begin
      @(posedge ref_clk);
      if (cycle <= ramp) drift = shift * real'(cycle) / real'(ramp);
      if (!lock) drops++;
      if (dut.u_ctrl.at_rail) rails++;
      if (int'(int_code) < lowest) lowest = int'(int_code);
      if (int'(int_code) > highest) highest = int'(int_code);
    end
    $display("drift_drops = %0d", drops);
    $display("rail_cycles = %0d", rails);
    $display("code_min = %0d", lowest);
    $display("code_max = %0d", highest);
  endtask

  // PHASE STEP
  // The loop bench's check run in the model. The codes are written as its host writes them, the
  // band reaches its DAC from time zero as the deck's static sources give it, and the reference
  // runs until the edge that releases hold and load. The first compared edge then comes lag_ps
  // before the fb edge that the release makes, predicted from the ring edge that takes the
  // release, because the reference edge must come first. Each compared edge prints its phase
  // error and the integral DAC's code just ahead of it.
  real t_load_taken;                          // ps, ring edge that took the last load release

  always @(negedge dut.u_divider.load_sync) t_load_taken = $realtime;

  task automatic step_case(input int ratio);
    int band_code;
    int start_code;
    int cycles;
    real lag;
    real t_first;
    int waited;
    int dac_code;

    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 31)
      $fatal(1, "step needs +band=<0..31>");
    if (!$value$plusargs("code=%d", start_code) || start_code < 0 || start_code > 1023)
      $fatal(1, "step needs +code=<0..1023>");
    if (!$value$plusargs("lag_ps=%f", lag)) $fatal(1, "step needs +lag_ps=<ps>");
    cycles = 10;
    void'($value$plusargs("cycles=%d", cycles));

    preset_start(ratio, band_code, start_code, PHASE_SETTLE);

    // RELEASE
    waited = 0;
    do begin
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      waited++;
    end while (hold && waited < RELEASE_CYCLES);
    if (hold) $fatal(1, "hold still high %0d reference cycles after reset", RELEASE_CYCLES);
    if (t_load_taken < t_ref) $fatal(1, "no ring edge took the load release");
    if (mode != mode_field(ratio)) $fatal(1, "the divider was released in mode %0d, not in the mode written", mode);

    // COMPARED EDGES
    t_first = t_load_taken + real'(ratio - 1) * 1.0e12 / ring_freq + fb_delay * 1.0e12 - lag;
    if (t_first <= $realtime) $fatal(1, "lag of %.1f ps puts the first compared edge before the release", lag);
    for (int k = 0; k <= cycles; k++) begin
      wait_until(t_first + real'(k) * REF_PERIOD);
      dac_code = $countones(dut.dac_units) * 128 + int'(dut.dac_binary);
      ref_clk = 1'b1;
      #(REF_PERIOD / 2.0);
      ref_clk = 1'b0;
      @(pair_made);
      if (!paired) $fatal(1, "compared edge %0d has no fb edge within half a period", k);
      $display("step %0d %.4f %0d", k, error_ps, dac_code);
    end
  endtask

  // CASES
  initial begin
    string name;
    int ratio;

    read_parameters();
    if (!$value$plusargs("case=%s", name)) $fatal(1, "no +case=<coldstart|preset|transfer|noise|step|drift>");
    if (!$value$plusargs("ratio=%d", ratio) || (ratio != 8 && ratio != 10 && ratio != 12))
      $fatal(1, "+ratio must be 8, 10 or 12");

    case (name)
      "coldstart": coldstart_case(ratio);
      "transfer": transfer_case(ratio);
      "noise": noise_case(ratio);
      "step": step_case(ratio);
      "preset": preset_case(ratio);
      "drift": drift_case(ratio);
      default: $fatal(1, "unknown case %s", name);
    endcase

    $display("failures = %0d", failures);
    $display("done");
    // The run ends through the simulation context, because $finish would print its own lines after done.
    $c("Verilated::threadContextp()->quiet(true);");
    $c("Verilated::threadContextp()->gotFinish(true);");
  end

endmodule
