  // REGISTERS
  localparam logic [5:0] ADDR_CTRL = 6'h00;
  localparam logic [5:0] ADDR_BAND = 6'h01;
  localparam logic [5:0] ADDR_INT_PRESET = 6'h02;
  localparam logic [5:0] ADDR_KI = 6'h03;
  localparam logic [5:0] ADDR_TIMING = 6'h04;
  localparam logic [5:0] ADDR_TRIM = 6'h05;
  localparam logic [5:0] ADDR_STATUS = 6'h08;

  // NOMINAL MODEL
  localparam real RING_F0 = 300.0e6;          // Hz, band 0 at mid-code, near the ring bench's 270 MHz lowest at code 0
  localparam real UNIT = 1.8e-6;              // band_dac bench, 21.9 uA at code 0
  localparam int BASE = 12;
  localparam real PUMP = 40.0e-6;

  // MODEL CONNECTIONS
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic pclk = 1'b0;
  logic presetn = 1'b0;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [5:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic [15:0] prdata;
  logic pready;
  logic lock;

  logic clk_out;
  logic fb;
  logic early;
  logic up;
  logic dn;
  logic hold;
  logic load;
  logic [1:0] mode;
  logic [4:0] band;
  logic [9:0] int_code;
  logic [4:0] trim_code;
  real vprop;
  real ring_freq;

  real i_unit = UNIT;
  int band_base = BASE;
  real int_full_scale = 0.12;                 // +-12% of Iband
  real int_step_error = 1.0;                  // about the int_dac bench's worst step
  real int_pole_hz = 3.0e6;
  real band_share = 1.0;
  real alpha = 0.1;                           // +-10% of Iband
  real vprop_fs = 0.2;                        // with the pump and resistor, fc near 1.3 MHz
  real vbn_pole_hz = 15.0e6;
  real band_pole_hz = 50.0e3;
  real f_point = RING_F0;
  real i_point = UNIT * BASE;
  real k_f = 0.86;
  real replica_pole_hz = 13.6e6;
  real drift = 0.0;
  real ring_noise = 0.0;
  real bias_start = 0.0;
  real fb_delay = 0.0;
  real pfd_reset_delay = 150.0e-12;
  real i_up = PUMP;
  real i_dn = PUMP;
  real r_filter = 10.0e3;
  real c_ripple = 1.5e-12;                    // ripple pole 10.6 MHz
  real vprop_ref = 0.9;
  real bb_offset = 0.0;
  real bb_jitter = 8.0e-12;
  int bb_seed = 17;                           // fixed sampler seed
  real bb_resolution = 100.0e-12;             // sampler bench, 63 to 108 ps
  real duty_offset = 0.0;
  real trim_step = 0.0046;                    // duty bench at tt, 1.2 GHz, codes 16 to 24
  real vdd = 1.8;
  real detector_tau1 = 40.0e-9;               // about 300 ns a decision
  real detector_tau2 = 30.0e-9;
  real detector_offset = 0.0;
  real detector_reference = 0.496;
  localparam real TYPICAL_MEAN_OFFSET = 0.003;  // duty at vdd/2 less the mean, duty bench at tt
  real duty_mean_offset = TYPICAL_MEAN_OFFSET;

  int search_pump_failures;
  int ki_step_failures;
  int period_failures;
  int hold_failures;
  int failures;

  almquad_model dut (.*);

  // APB
  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b1;
    paddr <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel <= 1'b0;
    penable <= 1'b0;
    pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(posedge pclk);
    psel <= 1'b1;
    pwrite <= 1'b0;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    data = prdata;
    psel <= 1'b0;
    penable <= 1'b0;
  endtask
