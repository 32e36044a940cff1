`timescale 1ns / 1ps
module logic_reset;

  localparam real PCLK_HALF = 5.0;
  localparam real REF_HALF = 10.0;
  localparam real FB_HALF = 8.0;
  localparam int EDGES = 8;
  localparam int DEAD_FB_CYCLES = 40;     // well past the monitor's 16 cycles
  localparam int LAST_ADDRESS = 11;

  logic ref_clk = 1'b0;
  logic fb_clk = 1'b0;
  logic rst_n;
  logic pclk = 1'b0;
  logic presetn;
  logic psel = 1'b0;
  logic penable = 1'b0;
  logic pwrite = 1'b0;
  logic [5:0] paddr = '0;
  logic [15:0] pwdata = '0;
  logic early = 1'b0;
  logic duty_high = 1'b0;

  logic [15:0] prdata;
  logic pready;
  logic en;
  logic hold;
  logic load;
  logic [1:0] mode;
  logic [4:0] band;
  logic [6:0] int_binary;
  logic [6:0] int_units;
  logic [30:0] trim;
  logic chop;
  logic lock;

  almquad_ctrl dut (.*);

  always #(PCLK_HALF) pclk = ~pclk;

  // UNKNOWN COUNT
  function automatic int tally(input string stage, input string name, input logic [63:0] value,
                               input int width);
    int count = 0;
    for (int i = 0; i < width; i++) begin
      if ($isunknown(value[i])) count++;
    end
    if (count > 0) $display("%s: %s has %0d unknown bits", stage, name, count);
    return count;
  endfunction

  function automatic int output_unknowns(input string stage);
    return tally(stage, "prdata", 64'(prdata), 16) + tally(stage, "pready", 64'(pready), 1)
         + tally(stage, "en", 64'(en), 1) + tally(stage, "hold", 64'(hold), 1)
         + tally(stage, "load", 64'(load), 1) + tally(stage, "mode", 64'(mode), 2)
         + tally(stage, "band", 64'(band), 5) + tally(stage, "int_binary", 64'(int_binary), 7)
         + tally(stage, "int_units", 64'(int_units), 7) + tally(stage, "trim", 64'(trim), 31)
         + tally(stage, "chop", 64'(chop), 1) + tally(stage, "lock", 64'(lock), 1);
  endfunction

  // APB READ OF EVERY ADDRESS
  // Each register's read data is an output too, so a field left unknown by reset is counted here.
  task automatic read_unknowns(input string stage, inout int total);
    for (int address = 0; address <= LAST_ADDRESS; address++) begin
      @(posedge pclk);
      psel <= 1'b1;
      paddr <= 6'(address);
      @(posedge pclk);
      penable <= 1'b1;
      #1;
      total += tally(stage, $sformatf("read of 0x%02h", 6'(address)), 64'(prdata), 16);
      @(posedge pclk);
      psel <= 1'b0;
      penable <= 1'b0;
      paddr <= '0;
    end
  endtask

  task automatic count_stage(input string stage, inout int total);
    int stage_count;
    stage_count = output_unknowns(stage);
    read_unknowns(stage, stage_count);
    $display("%-28s unknown bits %0d", stage, stage_count);
    total += stage_count;
  endtask

  int unknowns = 0;

  initial begin
    // RESET WITH BOTH CLOCKS DEAD
    // Both resets start unknown and fall at 10 ns, because a level set at time zero gives the
    // asynchronous resets no edge.
    #10;
    rst_n = 1'b0;
    presetn = 1'b0;
    #90;
    rst_n = 1'b1;
    presetn = 1'b1;
    #400;
    count_stage("dead ref and fb", unknowns);

    // A FEW EDGES OF EACH CLOCK
    fork
      repeat (EDGES) begin
        #(REF_HALF) ref_clk = 1'b1;
        #(REF_HALF) ref_clk = 1'b0;
      end
      begin
        #3;
        repeat (EDGES) begin
          #(FB_HALF) fb_clk = 1'b1;
          #(FB_HALF) fb_clk = 1'b0;
        end
      end
    join
    #50;
    count_stage("after ref and fb edges", unknowns);

    // REFERENCE STOPPED HIGH WITH FB RUNNING
    // The live flag falls and resets the reference domain with no reference edge.
    #(REF_HALF) ref_clk = 1'b1;
    repeat (DEAD_FB_CYCLES) begin
      #(FB_HALF) fb_clk = 1'b1;
      #(FB_HALF) fb_clk = 1'b0;
    end
    #50;
    count_stage("ref stopped high", unknowns);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
