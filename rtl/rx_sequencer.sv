// -----------------------------------------------------------------------------
// rx_sequencer.sv  power-up sequencer of the receiver front end
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module rx_sequencer (
  input  logic clk,
  input  logic en,
  input  logic rst_n,
  output logic en_bias,
  output logic precharge,
  output logic slow,
  output logic ready
);

  // ---------------------------------------------------------------------------
  // Sequence counts
  // ---------------------------------------------------------------------------

  // The gain control acquires through its overload path while precharge holds
  // the coupling shorted, so precharge lasts 20 counts. The peak loop then
  // trims in its fast gear for 12 counts, and slow selects the regulation gear
  // three counts before ready, so the step of the gear shift has settled when
  // ready rises.
  localparam int unsigned RELEASE_COUNT = 20;
  localparam int unsigned GEAR_COUNT    = 32;
  localparam int unsigned READY_COUNT   = 35;
  localparam int unsigned COUNT_WIDTH   = 6;

  // ---------------------------------------------------------------------------
  // Clear and clock gate
  // ---------------------------------------------------------------------------

  // run clears every flip-flop while low and stops their clock in the gate.
  logic run;
  logic clk_gated;

  assign run = en && rst_n;

  // The gate's latch takes run unsynchronised. A rise of run close to the
  // rising clock edge can cut the first gated pulse short. Only en_meta has
  // D unequal to Q on that edge, and it is the synchroniser's first stage.
  // A fall of run clears every flip-flop at once, so a short last pulse is
  // harmless too.
  sg13g2_slgcp_1 clock_gate (
    .GCLK (clk_gated),
    .GATE (run),
    .CLK  (clk),
    .SCE  (1'b0)
  );

  // ---------------------------------------------------------------------------
  // Enable synchroniser
  // ---------------------------------------------------------------------------

  logic en_meta;
  logic en_sync;

  always_ff @(posedge clk_gated or negedge run) begin
    if (!run) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= 1'b1;
      en_sync <= en_meta;
    end
  end

  // ---------------------------------------------------------------------------
  // Wake-up counter
  // ---------------------------------------------------------------------------

  logic [COUNT_WIDTH-1:0] count;
  logic [COUNT_WIDTH-1:0] count_next;

  // Saturates at the ready count. The compare is a less-than, so a count
  // that ever stands above it is held and never wraps through zero.
  always_comb begin
    count_next = count;
    if (en_sync && count < COUNT_WIDTH'(READY_COUNT))
      count_next = count + 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Counter and output flags
  // ---------------------------------------------------------------------------

  // The flags are registered from the next count, so no decode glitch reaches
  // the analog.
  logic precharge_flag;
  logic slow_flag;
  logic ready_flag;

  always_ff @(posedge clk_gated or negedge run) begin
    if (!run) begin
      count          <= '0;
      precharge_flag <= 1'b1;
      slow_flag      <= 1'b0;
      ready_flag     <= 1'b0;
    end else begin
      count          <= count_next;
      precharge_flag <= count_next < COUNT_WIDTH'(RELEASE_COUNT);
      slow_flag      <= count_next >= COUNT_WIDTH'(GEAR_COUNT);
      ready_flag     <= count_next >= COUNT_WIDTH'(READY_COUNT);
    end
  end

  // ---------------------------------------------------------------------------
  // Power-down gating
  // ---------------------------------------------------------------------------

  // en gates every output directly, so the power-down state holds before the
  // first clock edge. Precharge is asserted in power-down to hold the gain
  // control and its hold capacitors at idle. The bias is enabled at count 0,
  // straight from the synchroniser. Power-down leaves the gain control in its
  // fast gear, ready for the next acquisition.
  assign en_bias   = en && en_sync;
  assign precharge = !en || precharge_flag;
  assign slow      = en && slow_flag;
  assign ready     = en && ready_flag;

endmodule
