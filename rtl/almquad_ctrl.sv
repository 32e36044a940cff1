// Logic top of almquad: registers, sequencer, band search, integral path and duty trim.
module almquad_ctrl (
  input  logic        ref_clk,
  input  logic        fb_clk,
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,          // word index
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,
  input  logic        early,          // retimed on the falling reference edge
  input  logic        duty_high,
  output logic        en,
  output logic        hold,
  output logic        load,
  output logic [1:0]  mode,
  output logic [4:0]  band,
  output logic [6:0]  int_binary,
  output logic [6:0]  int_units,
  output logic [30:0] trim,
  output logic        chop,
  output logic        lock
);

  // CONFIGURATION AND STATUS
  logic [1:0] mode_select;
  logic search_bypass;
  logic preset_enable;
  logic duty_enable;
  logic [4:0] band_override;
  logic [9:0] int_preset;
  logic [7:0] ki_acquire;
  logic [7:0] ki_track;
  logic [7:0] bias_settle;
  logic [7:0] phase_settle;
  logic [4:0] manual_trim;
  logic [7:0] loss_run;
  logic [7:0] lock_cycles;
  logic clear_dead;
  logic retry;
  logic ref_dead;
  logic cal_error;
  logic at_rail_status;
  logic duty_error;
  logic [2:0] status_state;
  logic [9:0] int_code;
  logic [4:0] trim_code;
  logic [4:0] code_chop0;
  logic [4:0] code_chop1;

  regs u_regs (
    .pclk(pclk),
    .presetn(presetn),
    .psel(psel),
    .penable(penable),
    .pwrite(pwrite),
    .paddr(paddr),
    .pwdata(pwdata),
    .prdata(prdata),
    .pready(pready),
    .en(en),
    .mode(mode_select),
    .search_bypass(search_bypass),
    .preset_enable(preset_enable),
    .duty_enable(duty_enable),
    .band_override(band_override),
    .int_preset(int_preset),
    .ki_acquire(ki_acquire),
    .ki_track(ki_track),
    .bias_settle(bias_settle),
    .phase_settle(phase_settle),
    .manual_trim(manual_trim),
    .loss_run(loss_run),
    .lock_cycles(lock_cycles),
    .clear_dead(clear_dead),
    .retry(retry),
    .status_lock(lock),
    .status_ref_dead(ref_dead),
    .status_cal_error(cal_error),
    .status_at_rail(at_rail_status),
    .status_duty_error(duty_error),
    .status_state(status_state),
    .status_band(band),
    .status_int_code(int_code),
    .status_trim_code(trim_code),
    .status_code_chop0(code_chop0),
    .status_code_chop1(code_chop1)
  );

  // REFERENCE MONITOR
  logic live;
  logic load_stalled;

  ref_monitor u_ref_monitor (
    .ref_clk(ref_clk),
    .fb_clk(fb_clk),
    .pclk(pclk),
    .rst_n(rst_n),
    .clear_dead(clear_dead),
    .load(load),
    .live(live),
    .load_stalled(load_stalled),
    .ref_dead(ref_dead)
  );

  // RESET SYNCHRONISERS
  // ref_rst_n also follows the live flag and the load watch, and clears the reference domain
  // with no reference edge. code_rst_n follows rst_n alone and resets the mode, band and integral
  // code, so the ring keeps its frequency while the reference is dead.
  logic ref_reset_source_n;
  logic [1:0] ref_reset_sync;
  logic [1:0] code_reset_sync;
  logic [1:0] fb_reset_sync;
  logic ref_rst_n;
  logic code_rst_n;
  logic fb_rst_n;

  // Each input of this AND is a pin or a flop output, so its output falls only when an input does.
  // A high pulse needs two inputs moving in opposite directions at once, and it cannot release the
  // domain, because ref_rst_n rises only after two reference edges with the clear high. Keep any
  // other term out of this gate.
  assign ref_reset_source_n = rst_n & live & ~load_stalled;

  always_ff @(posedge ref_clk or negedge ref_reset_source_n) begin
    if (!ref_reset_source_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) code_reset_sync <= '0;
    else code_reset_sync <= {code_reset_sync[0], 1'b1};
  end

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) fb_reset_sync <= '0;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  assign ref_rst_n = ref_reset_sync[1];
  assign code_rst_n = code_reset_sync[1];
  assign fb_rst_n = fb_reset_sync[1];

  // SEQUENCER
  logic band_done;
  logic residual_valid;
  logic [9:0] residual;
  logic band_rail_error;
  logic band_return;
  logic at_rail;
  logic end_rail;
  logic tracking;
  logic detect_lock;
  logic detect_loss;
  logic detect_slip;
  logic window_walk;
  logic duty_done;
  logic band_start;
  logic band_walk;
  logic band_override_select;
  logic start_select;
  logic [9:0] start_code;
  logic int_enable;
  logic reacquire;
  logic lock_enable;
  logic duty_start;

  sequencer u_sequencer (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .code_rst_n(code_rst_n),
    .mode_select(mode_select),
    .retry(retry),
    .search_bypass(search_bypass),
    .preset_enable(preset_enable),
    .duty_enable(duty_enable),
    .int_preset(int_preset),
    .bias_settle(bias_settle),
    .phase_settle(phase_settle),
    .band_done(band_done),
    .residual_valid(residual_valid),
    .residual(residual),
    .band_rail_error(band_rail_error),
    .band_return(band_return),
    .at_rail(at_rail),
    .end_rail(end_rail),
    .tracking(tracking),
    .detect_lock(detect_lock),
    .detect_loss(detect_loss),
    .detect_slip(detect_slip),
    .window_walk(window_walk),
    .duty_done(duty_done),
    .hold(hold),
    .load(load),
    .lock(lock),
    .mode(mode),
    .band_start(band_start),
    .band_walk(band_walk),
    .band_override_select(band_override_select),
    .start_select(start_select),
    .start_code(start_code),
    .int_enable(int_enable),
    .reacquire(reacquire),
    .lock_enable(lock_enable),
    .duty_start(duty_start),
    .status_state(status_state),
    .cal_error(cal_error)
  );

  // BAND SEARCH
  // Reset by code_rst_n, so the band survives a reference loss. A search cut short by the
  // loss may finish once the reference returns, while the sequencer is still in SETTLE, and
  // the start of the next search overrides it.
  logic [4:0] search_band;
  /* verilator lint_off UNUSEDSIGNAL */
  logic band_busy;                    // the sequencer waits for done instead
  logic [8:0] band_count;             // debug only, not in the register map
  /* verilator lint_on UNUSEDSIGNAL */

  band_search u_band_search (
    .ref_clk(ref_clk),
    .ref_rst_n(code_rst_n),
    .fb_clk(fb_clk),
    .fb_rst_n(fb_rst_n),
    .start(band_start),
    .walk(band_walk),
    .band_in(band),
    .early(early),
    .mode(mode),
    .band(search_band),
    .busy(band_busy),
    .done(band_done),
    .rail_error(band_rail_error),
    .end_return(band_return),
    .residual_valid(residual_valid),
    .residual(residual),
    .count(band_count)
  );

  // BAND is read without a synchroniser. It is static while search_bypass is set.
  assign band = band_override_select ? band_override : search_band;

  // INTEGRAL PATH
  logic [9:0] integral_code;
  logic [6:0] integral_binary;
  logic [6:0] integral_units;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] integral_ki;            // not in the register map
  /* verilator lint_on UNUSEDSIGNAL */

  integral_path u_integral_path (
    .clk(ref_clk),
    .rst_n(code_rst_n),
    .enable(int_enable),
    .load(start_select),
    .reacquire(reacquire),
    .preset_code(start_code),
    .ki_acquire(ki_acquire),
    .ki_track(ki_track),
    .early(early),
    .code(integral_code),
    .dac_binary(integral_binary),
    .dac_units(integral_units),
    .ki(integral_ki),
    .tracking(tracking),
    .at_rail(at_rail)
  );

  // INTEGRAL CODE OUTPUT
  // The start code goes out directly while it is selected, so INT_PRESET reaches the DAC
  // before the first reference edge. The integral path takes the same code on every edge
  // of that time, so its own code continues from it at the release edge.
  assign int_code = start_select ? start_code : integral_code;
  assign int_binary = start_select ? start_code[6:0] : integral_binary;
  assign int_units = start_select ? ~(7'h7f << start_code[9:7]) : integral_units;

  // CODE PAST THE LOCK WINDOW AT AN END BAND
  // In band 0 below the lock window, or in band 31 above it, no band is left to walk to. The code
  // can settle there inside the DAC's range, where lock is never declared, so once tracking it
  // counts as a rail does.
  localparam logic [9:0] WINDOW_LOW = 10'd64;
  localparam logic [9:0] WINDOW_HIGH = 10'd959;

  assign end_rail = (at_rail || lock_enable)
                    && ((band == 5'd0 && integral_code < WINDOW_LOW)
                        || (band == 5'd31 && integral_code > WINDOW_HIGH));

  // A flop ahead of the status synchroniser, because at_rail is decoded from the accumulator.
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) at_rail_status <= 1'b0;
    else at_rail_status <= at_rail;
  end

  // LOCK DETECTION
  lock_detect u_lock_detect (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .fb_clk(fb_clk),
    .fb_rst_n(fb_rst_n),
    .enable(lock_enable),
    .early(early),
    .code(int_code),
    .at_rail(at_rail),
    .lock_cycles(lock_cycles),
    .loss_run(loss_run),
    .lock(detect_lock),
    .loss(detect_loss),
    .slipped(detect_slip),
    .window_walk(window_walk)
  );

  // DUTY TRIM
  duty_trim u_duty_trim (
    .clk(ref_clk),
    .rst_n(ref_rst_n),
    .enable(duty_enable),
    .start(duty_start),
    .duty_high(duty_high),
    .manual_code(manual_trim),
    .trim_code(trim_code),
    .trim(trim),
    .chop(chop),
    .code_chop0(code_chop0),
    .code_chop1(code_chop1),
    .done(duty_done),
    .duty_error(duty_error)
  );

endmodule
