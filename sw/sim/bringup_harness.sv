// Model of almquad with its APB driven by the C bring-up code through DPI-C.
`timescale 1ps / 1fs
module bringup_harness;

  localparam real REF_PERIOD = 20000.0;       // ps
  localparam real PCLK_PERIOD = 25000.0;      // ps
  localparam real WATCHDOG = 2.0e9;           // ps of simulated time for one case

  `include "model_top.svh"

  // HARNESS REQUESTS
  localparam int READ = 1;
  localparam int WRITE = 2;
  localparam int RESET = 3;
  localparam int DELAY = 4;
  localparam int SET = 5;
  localparam int GET = 6;
  localparam int FINISH = 7;

  // ITEMS
  localparam int F_POINT = 1;
  localparam int K_F = 2;
  localparam int DRIFT = 3;
  localparam int DUTY_OFFSET = 4;
  localparam int REFERENCE = 5;
  localparam int REF_DROP = 6;
  localparam int RECOVERY_DRIFT = 7;
  localparam int LOCK = 8;
  localparam int MODEL_FAILURES = 9;
  localparam int RING_FREQ = 10;
  localparam int ERRORS = 11;

  localparam int REFERENCE_RUNNING = 2;

  import "DPI-C" function void bridge_start(input string name);
  import "DPI-C" function int bridge_fetch(output int address, output int data, output real value);
  import "DPI-C" function void bridge_complete(input int result, input real value, input real now_us);

  // CLOCKS
  bit ref_run = 1'b0;
  int ref_drop = 0;
  int ref_edges = 0;

  always #(PCLK_PERIOD / 2.0) pclk = ~pclk;

  // A dropped edge leaves the reference low for the whole period
  always begin
    wait (ref_run);
    ref_edges++;
    if (ref_drop == 0 || ref_edges % ref_drop != 0) ref_clk = 1'b1;
    #(REF_PERIOD / 2.0);
    ref_clk = 1'b0;
    #(REF_PERIOD / 2.0);
  end

  initial begin
    #(WATCHDOG);
    $display("watchdog: %0.1f us of simulated time without the end of the case", WATCHDOG * 1.0e-6);
    $fatal(1, "bring-up case did not finish");
  end

  // CALIBRATION ERRORS
  // The first one can bring the ring back into reach.
  int errors = 0;
  logic error_last = 1'b0;
  bit recovery_armed = 1'b0;
  real recovery_drift = 0.0;

  always @(posedge ref_clk) begin
    if (dut.u_ctrl.cal_error && !error_last) begin
      errors++;
      if (recovery_armed) drift = recovery_drift;
      recovery_armed = 1'b0;
    end
    error_last = dut.u_ctrl.cal_error;
  end

  // ITEMS
  task automatic set_item(input int item, input real value);
    case (item)
      F_POINT: f_point = value;
      K_F: k_f = value;
      DRIFT: drift = value;
      DUTY_OFFSET: duty_offset = value;
      REFERENCE: begin
        ref_run = value == real'(REFERENCE_RUNNING);
        if (!ref_run) ref_clk = value != 0.0;
      end
      REF_DROP: ref_drop = int'(value);
      RECOVERY_DRIFT: begin
        recovery_drift = value;
        recovery_armed = 1'b1;
      end
      default: $fatal(1, "no settable item %0d", item);
    endcase
  endtask

  function automatic real get_item(input int item);
    case (item)
      LOCK: return real'(lock);
      MODEL_FAILURES: return real'(failures);
      RING_FREQ: return ring_freq;
      ERRORS: return real'(errors);
      default: $fatal(1, "no readable item %0d", item);
    endcase
    return 0.0;
  endfunction

  // REQUESTS
  // Both resets start asserted and the reference stopped low. presetn is released here, rst_n and
  // everything else is left to the C program.
  initial begin
    string name;
    int kind;
    int address;
    int data;
    real value;
    int result;
    real result_value;
    logic [15:0] word;

    if (!$value$plusargs("case=%s", name)) name = "list";
    #(10.0 * PCLK_PERIOD);
    presetn = 1'b1;
    bridge_start(name);

    forever begin
      @(posedge pclk);
      kind = bridge_fetch(address, data, value);
      result = 0;
      result_value = 0.0;
      case (kind)
        READ: begin
          apb_read(address[5:0], word);
          result = int'(word);
        end
        WRITE: apb_write(address[5:0], data[15:0]);
        RESET: rst_n = data == 0;
        DELAY: #(real'(data) * 1000.0);
        SET: set_item(address, value);
        GET: result_value = get_item(address);
        FINISH: begin
          if (data != 0) $fatal(0, "bring-up case %s failed", name);
          $finish;
        end
        default: $fatal(1, "unknown request %0d", kind);
      endcase
      bridge_complete(result, result_value, $realtime * 1.0e-6);
    end
  end

endmodule
