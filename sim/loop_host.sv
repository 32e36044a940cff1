// Host side of the co-simulated loop deck: writes the deck's start codes into almquad_ctrl, then releases its reset.
`timescale 1ps / 1ps
module loop_host #(
  parameter logic [7:0] PHASE_SETTLE = 8'd11,   // proportional path alone while the preset phase error settles
  parameter logic [7:0] KI_ACQUIRE = 8'd64,     // one DAC LSB a cycle
  parameter logic [7:0] KI_TRACK = 8'd1         // 1/64 LSB as the register's reset value, halved down to from KI_ACQUIRE
) (
  input  logic [26:0] in,        // {trim_code[4:0], mode[1:0], band[4:0], int_preset[9:0], pclk, rst_n, fb, early, ref_clk}
  output logic [31:0] trim_out,  // {chop, trim[30:0]}
  output logic [23:0] code_out   // {int_units[6:0], int_binary[6:0], band[4:0], mode[1:0], load, hold, en}
);

  logic [4:0] trim_code;
  logic [1:0] mode;
  logic [4:0] band;
  logic [9:0] int_preset;
  logic pclk;
  logic rst_n;
  logic fb;
  logic early;
  logic ref_clk;

  // The deck sets the codes as constant inputs, because the d_cosim shim passes no plusargs.
  // Each vector stays within 32 bits, because the Verilator shim garbles wider ports.
  assign {trim_code, mode, band, int_preset, pclk, rst_n, fb, early, ref_clk} = in;

  // START REGISTERS
  localparam int WRITES = 6;

  logic [5:0] address [WRITES];
  logic [15:0] data [WRITES];

  assign address[0] = 6'h00;
  assign data[0] = {10'd0, 1'b0, 1'b1, 1'b1, mode, 1'b1};  // duty loop off, preset, no search, en
  assign address[1] = 6'h01;
  assign data[1] = {11'd0, band};
  assign address[2] = 6'h02;
  assign data[2] = {6'd0, int_preset};
  assign address[3] = 6'h03;
  assign data[3] = {KI_TRACK, KI_ACQUIRE};
  assign address[4] = 6'h04;
  assign data[4] = {PHASE_SETTLE, 8'd0};                  // no bias settle: the deck starts biased
  assign address[5] = 6'h05;
  assign data[5] = {11'd0, trim_code};

  // APB WRITES
  logic [2:0] index;
  logic psel;
  logic penable;
  logic written;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      index <= '0;
      psel <= 1'b0;
      penable <= 1'b0;
      written <= 1'b0;
    end else if (!written) begin
      if (!psel) begin
        psel <= 1'b1;
      end else if (!penable) begin
        penable <= 1'b1;
      end else begin
        psel <= 1'b0;
        penable <= 1'b0;
        if (index == 3'(WRITES - 1)) written <= 1'b1;
        else index <= index + 3'd1;
      end
    end
  end

  // LOGIC
  logic [15:0] prdata;
  logic pready;
  logic en;
  logic hold;
  logic load;
  logic [1:0] mode_out;
  logic [4:0] band_out;
  logic [6:0] int_binary;
  logic [6:0] int_units;
  logic [30:0] trim;
  logic chop;
  logic lock;

  // The reference and feedback domains leave reset only once the start codes are in.
  almquad_ctrl u_ctrl (
    .ref_clk(ref_clk),
    .fb_clk(fb),
    .rst_n(rst_n && written),
    .pclk(pclk),
    .presetn(rst_n),
    .psel(psel),
    .penable(penable),
    .pwrite(1'b1),
    .paddr(address[index]),
    .pwdata(data[index]),
    .prdata(prdata),
    .pready(pready),
    .early(early),
    .duty_high(1'b0),
    .en(en),
    .hold(hold),
    .load(load),
    .mode(mode_out),
    .band(band_out),
    .int_binary(int_binary),
    .int_units(int_units),
    .trim(trim),
    .chop(chop),
    .lock(lock)
  );

  assign trim_out = {chop, trim};
  assign code_out = {int_units, int_binary, band_out, mode_out, load, hold, en};

  logic unused;
  assign unused = ^{prdata, pready, lock};

endmodule
