// -----------------------------------------------------------------------------
// seq_reset_tb.sv  unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_reset_tb;

  localparam real PERIOD_NS = 51.44;
  localparam int  CASES     = 4;
  localparam real RESET_NS  = 300.0;
  localparam real END_NS    = 5000.0;

  // ---------------------------------------------------------------------------
  // One sequencer a power-up case
  // ---------------------------------------------------------------------------

  // 0  en high from time 0, clock running
  // 1  en high from time 0, clock starting 2 us after release
  // 2  en low from time 0, raised 1 us after release
  // 3  en unknown until release, then high
  logic [CASES-1:0] clk;
  logic [CASES-1:0] en;
  logic [CASES-1:0] rst_n;
  logic [CASES-1:0] en_bias;
  logic [CASES-1:0] precharge;
  logic [CASES-1:0] slow;
  logic [CASES-1:0] ready;

  for (genvar i = 0; i < CASES; i++) begin : power_up
    rx_sequencer dut (
      .clk       (clk[i]),
      .en        (en[i]),
      .rst_n     (rst_n[i]),
      .en_bias   (en_bias[i]),
      .precharge (precharge[i]),
      .slow      (slow[i]),
      .ready     (ready[i])
    );
  end

  logic clock = 1'b0;
  logic late_clock = 1'b0;

  always #(PERIOD_NS / 2) clock = !clock;
  always @(clock) if ($realtime > RESET_NS + 2000.0) late_clock = clock;

  assign clk = {clock, clock, late_clock, clock};

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // rst_n is unknown while vdd rises and is then held low by the por.
  initial begin
    en = 4'bx011;
    #1;
    rst_n = '0;
    #(RESET_NS);
    rst_n = '1;
    en[3] = 1'b1;
    #(1000.0);
    en[2] = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Unknown outputs
  // ---------------------------------------------------------------------------

  int unknowns = 0;
  int samples = 0;

  initial begin
    #2;
    while ($realtime < END_NS) begin
      for (int i = 0; i < CASES; i++) begin
        samples++;
        if ((^{en_bias[i], precharge[i], slow[i], ready[i]}) === 1'bx) begin
          if (unknowns < 20)
            $display("unknown output in case %0d at %0.3f ns: %b%b%b%b", i, $realtime,
                     en_bias[i], precharge[i], slow[i], ready[i]);
          unknowns++;
        end
      end
      #(1.0);
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);

    // Every case must have reached ready, or the sampling saw too little.
    if (ready !== '1) begin
      $display("not every case reached ready: %b", ready);
      $fatal(1);
    end
    $finish;
  end

endmodule
