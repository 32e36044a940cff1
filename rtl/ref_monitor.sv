// Reference activity monitor clocked by the feedback clock.
module ref_monitor #(
  parameter int DEAD_CYCLES = 16,
  // pclk edges with load seen high that mean the reference stopped while load held the dividers.
  // load lasts one reference period, so with two edges of synchroniser any pclk up to 700 MHz
  // never gets there with the reference running.
  parameter int LOAD_EDGES = 16
) (
  input  logic ref_clk,
  input  logic fb_clk,
  input  logic pclk,
  input  logic rst_n,               // power-on reset only
  input  logic clear_dead,          // toggle from the host domain
  input  logic load,                // dividers held, feedback clock stopped
  output logic live,
  output logic load_stalled,        // reference lost while load was high
  output logic ref_dead
);

  localparam int COUNT_BITS = $clog2(DEAD_CYCLES + 1);
  localparam logic [COUNT_BITS-1:0] DEAD_COUNT = COUNT_BITS'(DEAD_CYCLES);

  // REFERENCE DIVIDE BY 4
  // Reset by rst_n alone and never by the live flag, so it keeps toggling while the reference
  // domain is held in reset. Every state of the counter is in its cycle, so a release close to a
  // reference edge needs no synchroniser.
  logic [1:0] ref_count;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) ref_count <= '0;
    else ref_count <= ref_count + 2'd1;
  end

  // FEEDBACK-DOMAIN RESET RELEASE
  logic [1:0] fb_reset_sync;
  logic fb_rst_n;

  always_ff @(posedge fb_clk or negedge rst_n) begin
    if (!rst_n) fb_reset_sync <= '0;
    else fb_reset_sync <= {fb_reset_sync[0], 1'b1};
  end

  assign fb_rst_n = fb_reset_sync[1];

  // SYNCHRONISERS
  logic [2:0] ref_sync;             // two flops, then the previous value
  logic [2:0] clear_sync;
  logic ref_changed;
  logic clear_request;

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      ref_sync <= '0;
      clear_sync <= '0;
    end else begin
      ref_sync <= {ref_sync[1:0], ref_count[1]};
      clear_sync <= {clear_sync[1:0], clear_dead};
    end
  end

  assign ref_changed = ref_sync[2] != ref_sync[1];
  assign clear_request = clear_sync[2] != clear_sync[1];

  // LIVE FLAG
  // live clears the reference domain's reset synchroniser, and through it sets hold, with no clock
  // edge. It must therefore come straight from this flop, never from a decode, and past the flop it
  // meets only rst_n and load_stalled in the AND ahead of that synchroniser.
  logic [COUNT_BITS-1:0] idle_count;
  logic going_dead;

  assign going_dead = !ref_changed && (idle_count == DEAD_COUNT - 1'b1);

  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      idle_count <= '0;
      live <= 1'b1;
    end else if (ref_changed) begin
      idle_count <= '0;
      live <= 1'b1;
    end else if (idle_count != DEAD_COUNT) begin
      idle_count <= idle_count + 1'b1;
      if (going_dead) live <= 1'b0;
    end
  end

  // LOAD WATCH
  // With load high the dividers stop, so a reference lost in that cycle leaves the feedback clock,
  // and this monitor with it, stopped. The host clock times load out instead. load_stalled resets
  // the reference domain as the live flag does, which clears load, and the feedback clock then
  // runs for the live flag to fall. The watch needs pclk running, and does nothing while it is not.
  localparam int WATCH_BITS = $clog2(LOAD_EDGES + 1);
  localparam logic [WATCH_BITS-1:0] WATCH_LAST = WATCH_BITS'(LOAD_EDGES - 1);

  logic [1:0] host_reset_sync;
  logic host_rst_n;
  logic [1:0] load_sync;
  logic [WATCH_BITS-1:0] load_edges;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) host_reset_sync <= '0;
    else host_reset_sync <= {host_reset_sync[0], 1'b1};
  end

  assign host_rst_n = host_reset_sync[1];

  always_ff @(posedge pclk or negedge host_rst_n) begin
    if (!host_rst_n) begin
      load_sync <= '0;
      load_edges <= '0;
      load_stalled <= 1'b0;
    end else begin
      load_sync <= {load_sync[0], load};
      if (!load_sync[1]) begin
        load_edges <= '0;
        load_stalled <= 1'b0;
      end else if (load_edges == WATCH_LAST) begin
        load_stalled <= 1'b1;
      end else begin
        load_edges <= load_edges + 1'b1;
      end
    end
  end

  // STICKY DEAD FLAG
  // Held set while the reference is still dead, so a clear during the loss does not hide it.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) ref_dead <= 1'b0;
    else if (going_dead || !live) ref_dead <= 1'b1;
    else if (clear_request) ref_dead <= 1'b0;
  end

endmodule
