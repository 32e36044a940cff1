// APB register block for configuration and status in the pclk domain.
module regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,              // word index
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  output logic        en,
  output logic [1:0]  mode,
  output logic        search_bypass,
  output logic        preset_enable,
  output logic        duty_enable,
  output logic [4:0]  band_override,
  output logic [9:0]  int_preset,
  output logic [7:0]  ki_acquire,
  output logic [7:0]  ki_track,
  output logic [7:0]  bias_settle,
  output logic [7:0]  phase_settle,
  output logic [4:0]  manual_trim,
  output logic [7:0]  loss_run,
  output logic [7:0]  lock_cycles,
  output logic        clear_dead,         // toggles on each write of 1 to STATUS[1]
  output logic        retry,              // toggles on each write of CTRL with en set

  input  logic        status_lock,
  input  logic        status_ref_dead,
  input  logic        status_cal_error,
  input  logic        status_at_rail,
  input  logic        status_duty_error,
  input  logic [2:0]  status_state,
  input  logic [4:0]  status_band,
  input  logic [9:0]  status_int_code,
  input  logic [4:0]  status_trim_code,
  input  logic [4:0]  status_code_chop0,
  input  logic [4:0]  status_code_chop1
);

  localparam logic [5:0] ADDR_CTRL        = 6'h00;
  localparam logic [5:0] ADDR_BAND        = 6'h01;
  localparam logic [5:0] ADDR_INT_PRESET  = 6'h02;
  localparam logic [5:0] ADDR_KI          = 6'h03;
  localparam logic [5:0] ADDR_TIMING      = 6'h04;
  localparam logic [5:0] ADDR_TRIM        = 6'h05;
  localparam logic [5:0] ADDR_LOCK_CFG    = 6'h06;
  localparam logic [5:0] ADDR_STATUS      = 6'h08;
  localparam logic [5:0] ADDR_INT_CODE    = 6'h09;
  localparam logic [5:0] ADDR_TRIM_STATUS = 6'h0A;

  localparam int STATUS_BITS = 38;

  assign pready = 1'b1;

  // CONFIGURATION REGISTERS
  // The reference domain reads these fields without a synchroniser. They are written only while
  // the sequencer is idle or held in reset, and mode is synchronised again by the sequencer.
  logic write_enable;

  assign write_enable = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      en <= 1'b1;
      mode <= 2'd2;
      search_bypass <= 1'b0;
      preset_enable <= 1'b0;
      duty_enable <= 1'b1;
      band_override <= 5'd16;
      int_preset <= 10'd512;
      ki_acquire <= 8'd64;
      ki_track <= 8'd1;
      bias_settle <= 8'd140;
      phase_settle <= 8'd11;
      manual_trim <= 5'd15;
      loss_run <= 8'd128;
      lock_cycles <= 8'd64;
    end else if (write_enable) begin
      case (paddr)
        ADDR_CTRL: begin
          en <= pwdata[0];
          mode <= pwdata[2:1];
          search_bypass <= pwdata[3];
          preset_enable <= pwdata[4];
          duty_enable <= pwdata[5];
        end
        ADDR_BAND: band_override <= pwdata[4:0];
        ADDR_INT_PRESET: int_preset <= pwdata[9:0];
        ADDR_KI: {ki_track, ki_acquire} <= pwdata;
        ADDR_TIMING: {phase_settle, bias_settle} <= pwdata;
        ADDR_TRIM: manual_trim <= pwdata[4:0];
        ADDR_LOCK_CFG: {lock_cycles, loss_run} <= pwdata;
        default: ;
      endcase
    end
  end

  // REF_DEAD CLEAR
  // A toggle rather than a pulse, because ref_monitor samples it in the feedback domain.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      clear_dead <= 1'b0;
    end else if (write_enable && paddr == ADDR_STATUS && pwdata[1]) begin
      clear_dead <= ~clear_dead;
    end
  end

  // CALIBRATION RETRY
  // A toggle as for the clear, because the sequencer samples it in the reference domain. It
  // only acts in the calibration error state, so a write of CTRL at any other time is harmless.
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      retry <= 1'b0;
    end else if (write_enable && paddr == ADDR_CTRL && pwdata[0]) begin
      retry <= ~retry;
    end
  end

  // STATUS SYNCHRONISERS
  // Two flops a bit, with no handshake. The fields are quasi-static, so a multi-bit field read
  // while it changes may show a mix of its old and new bits.
  logic [STATUS_BITS-1:0] status_async;
  logic [STATUS_BITS-1:0] status_meta;
  logic [STATUS_BITS-1:0] status_sync;

  assign status_async = {status_code_chop1, status_code_chop0, status_trim_code, status_int_code,
                         status_band, status_state, status_duty_error, status_at_rail,
                         status_cal_error, status_ref_dead, status_lock};

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      status_meta <= '0;
      status_sync <= '0;
    end else begin
      status_meta <= status_async;
      status_sync <= status_meta;
    end
  end

  // READ MUX
  logic [15:0] status_word;
  logic [15:0] int_code_word;
  logic [15:0] trim_status_word;

  assign status_word = {3'd0, status_sync[12:0]};
  assign int_code_word = {6'd0, status_sync[22:13]};
  assign trim_status_word = {1'b0, status_sync[37:23]};

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (paddr)
        ADDR_CTRL: prdata = {10'd0, duty_enable, preset_enable, search_bypass, mode, en};
        ADDR_BAND: prdata = {11'd0, band_override};
        ADDR_INT_PRESET: prdata = {6'd0, int_preset};
        ADDR_KI: prdata = {ki_track, ki_acquire};
        ADDR_TIMING: prdata = {phase_settle, bias_settle};
        ADDR_TRIM: prdata = {11'd0, manual_trim};
        ADDR_LOCK_CFG: prdata = {lock_cycles, loss_run};
        ADDR_STATUS: prdata = status_word;
        ADDR_INT_CODE: prdata = int_code_word;
        ADDR_TRIM_STATUS: prdata = trim_status_word;
        default: ;
      endcase
    end
  end

endmodule
