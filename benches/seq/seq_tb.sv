// -----------------------------------------------------------------------------
// seq_tb.sv  self-checking testbench of the sequencer and model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module seq_tb;

  localparam real PERIOD_NS     = 51.44;
  localparam real BIT_NS        = 1.0e3 / 155.52;
  localparam real PATTERN_NS    = 127 * BIT_NS;
  localparam real SAMPLE_NS     = 0.5;
  localparam int  RELEASE_COUNT = 20;
  localparam int  GEAR_COUNT    = 32;
  localparam int  READY_COUNT   = 35;
  localparam int  SYNC_EDGES    = 2;
  localparam real SETTLED_MV    = 20.0;
  localparam real LATE_NS       = 3000.0;
  localparam int  SEED          = 1;

  // ---------------------------------------------------------------------------
  // Sequencer and model
  // ---------------------------------------------------------------------------

  logic clk = 1'b0;
  logic clock_on = 1'b1;
  logic en;
  logic rst_n;
  logic en_bias;
  logic precharge;
  logic slow;
  logic ready;
  real  light = 0.0;
  real  out;
  real  vagc;
  real  tia_out;

  rx_sequencer dut (
    .clk       (clk),
    .en        (en),
    .rst_n     (rst_n),
    .en_bias   (en_bias),
    .precharge (precharge),
    .slow      (slow),
    .ready     (ready)
  );

  rx_model model (
    .in_current (light),
    .en_bias    (en_bias),
    .precharge  (precharge),
    .slow       (slow),
    .out        (out),
    .vagc       (vagc),
    .tia_out    (tia_out)
  );

  // A stopped clock rests low.
  always begin
    #(PERIOD_NS / 2);
    if (clock_on || clk)
      clk = !clk;
  end

  // ---------------------------------------------------------------------------
  // Expected outputs
  // ---------------------------------------------------------------------------

  // Rising clock edges since the sequencer was last enabled. en_bias follows
  // the synchroniser's second edge, which is count 0.
  int  edges = 0;
  bit  checking = 1'b0;
  int  failures = 0;
  int  checks = 0;

  always @(posedge clk or negedge en or negedge rst_n) begin
    if (en !== 1'b1 || rst_n !== 1'b1)
      edges <= 0;
    else
      edges <= edges + 1;
  end

  function automatic void fail(input string what);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, what);
  endfunction

  task automatic compare(input string where);
    bit enabled;
    int count;
    bit bias_expected;
    bit precharge_expected;
    bit slow_expected;
    bit ready_expected;

    enabled            = en === 1'b1 && rst_n === 1'b1;
    count              = edges - SYNC_EDGES;
    bias_expected      = enabled && count >= 0;
    precharge_expected = !(enabled && count >= RELEASE_COUNT);
    slow_expected      = enabled && count >= GEAR_COUNT;
    ready_expected     = enabled && count >= READY_COUNT;
    checks++;

    if (en_bias !== bias_expected || precharge !== precharge_expected || slow !== slow_expected ||
        ready !== ready_expected)
      fail($sformatf("%s: count %0d, en %b rst_n %b, outputs %b%b%b%b, expected %b%b%b%b", where,
                     count, en, rst_n, en_bias, precharge, slow, ready,
                     bias_expected, precharge_expected, slow_expected, ready_expected));
    if (enabled && dut.count !== 6'(count < 0 ? 0 : (count > READY_COUNT ? READY_COUNT : count)))
      fail($sformatf("%s: counter %0d at count %0d", where, dut.count, count));
  endtask

  always @(posedge clk) begin
    #1;
    if (checking) compare("clock edge");
  end

  always @(en or rst_n) begin
    #0.5;
    if (checking) compare("enable change");
  end

  // ---------------------------------------------------------------------------
  // Stimulus helpers
  // ---------------------------------------------------------------------------

  // Moves to a quarter period after a rising edge, away from any edge.
  task automatic mid_period();
    @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  task automatic wait_count(input int count);
    while (edges - SYNC_EDGES < count) @(posedge clk);
    #(PERIOD_NS / 4);
  endtask

  task automatic power_down(input real periods);
    en = 1'b0;
    #(periods * PERIOD_NS);
  endtask

  // ---------------------------------------------------------------------------
  // Output level against the model
  // ---------------------------------------------------------------------------

  bit  prbs_on = 1'b0;
  logic [6:0] prbs = 7'h7f;
  real light_low = 0.0;
  real light_high = 0.0;

  always begin
    #(BIT_NS);
    if (prbs_on) begin
      prbs  = {prbs[5:0], prbs[6] ^ prbs[5]};
      light = prbs[0] ? light_high : light_low;
    end
  end

  real trace[$];
  real trace_start;
  bit  tracing = 1'b0;

  always begin
    #(SAMPLE_NS);
    if (tracing) trace.push_back(out);
  end

  function automatic real pattern_mean(input real end_ns);
    int  last;
    int  first;
    real sum;
    last  = $rtoi((end_ns - trace_start) / SAMPLE_NS);
    first = last - $rtoi(PATTERN_NS / SAMPLE_NS) + 1;
    if (first < 0 || last >= trace.size()) begin
      fail($sformatf("pattern mean outside the trace, %0.1f ns", end_ns));
      return 0.0;
    end
    sum = 0.0;
    for (int i = first; i <= last; i++) sum += trace[i];
    return sum / (last - first + 1);
  endfunction

  // Enables in the given light and compares the pattern mean of out at ready
  // with that 3 us later.
  task automatic settle_case(input string name, input real low_a, input real high_a);
    real ready_ns;
    real at_ready;
    real at_late;
    real error_mv;
    real lowest;
    real highest;

    power_down(40);
    light_low  = low_a;
    light_high = high_a;
    light      = low_a;
    prbs_on    = high_a != low_a;
    #(2000.0);

    trace.delete();
    trace_start = $realtime;
    tracing     = 1'b1;
    mid_period();
    en = 1'b1;
    @(posedge ready);
    ready_ns = $realtime;
    #(LATE_NS + 10.0);
    tracing = 1'b0;

    at_ready = pattern_mean(ready_ns);
    at_late  = pattern_mean(ready_ns + LATE_NS);
    error_mv = (at_ready - at_late) * 1e3;
    if (error_mv < 0.0) error_mv = -error_mv;
    $display("ready_error_%s_mv = %0.4f", name, error_mv);
    if (error_mv > SETTLED_MV)
      fail($sformatf("%s: out %0.2f mV from its final level at ready", name, error_mv));

    // The model must be live for the comparison to mean anything.
    lowest  = trace[0];
    highest = trace[0];
    foreach (trace[i]) begin
      if (trace[i] < lowest)  lowest  = trace[i];
      if (trace[i] > highest) highest = trace[i];
    end
    if (highest - lowest < 0.01)
      fail($sformatf("%s: out moved only %0.2f mV", name, (highest - lowest) * 1e3));

    prbs_on = 1'b0;
    light   = 0.0;
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  int unsigned seed = SEED;
  logic [5:0] stray_counts[2] = '{6'd40, 6'd63};
  real low_time;
  real high_time;

  initial begin
    void'($urandom(seed));

    // en high from power-up: rst_n unknown while vdd rises, then held low by
    // the por for 300 ns
    en = 1'b1;
    #1;
    rst_n = 1'b0;
    checking = 1'b1;
    #(300.0);
    compare("power-up reset");
    rst_n = 1'b1;
    wait_count(READY_COUNT + 20);

    // A count above the ready count is held, never wrapped.
    checking = 1'b0;
    foreach (stray_counts[i]) begin
      force dut.count = stray_counts[i];
      @(posedge clk);
      #1;
      release dut.count;
      repeat (70) begin
        @(posedge clk);
        #1;
        if (dut.count !== stray_counts[i] || ready !== 1'b1 || slow !== 1'b1 || precharge !== 1'b0)
          fail($sformatf("count %0d held: counter %0d, precharge %b slow %b ready %b",
                         stray_counts[i], dut.count, precharge, slow, ready));
      end
    end
    power_down(3);
    checking = 1'b1;

    // en dropped at every count
    for (int count = 0; count <= READY_COUNT + 8; count++) begin
      mid_period();
      en = 1'b1;
      wait_count(count);
      #(10.0);
      power_down(3);
    end

    // en raised and dropped at random phases
    for (int i = 0; i < 60; i++) begin
      low_time  = 10.0 + $urandom_range(400000) * 1e-3;
      high_time = $urandom_range(2400000) * 1e-3;
      #(low_time);
      en = 1'b1;
      #(high_time);
      en = 1'b0;
    end
    power_down(3);

    // clock stopped in mid-sequence, then restarted
    mid_period();
    en = 1'b1;
    wait_count(12);
    clock_on = 1'b0;
    repeat (40) begin
      #(50.0);
      compare("clock stopped");
    end
    clock_on = 1'b1;
    wait_count(READY_COUNT + 4);

    // en raised with no clock: the macro stays powered down
    power_down(3);
    clock_on = 1'b0;
    #(PERIOD_NS);
    en = 1'b1;
    repeat (60) begin
      #(50.0);
      compare("no clock");
    end
    clock_on = 1'b1;
    wait_count(READY_COUNT + 4);

    // output level at ready, dark and at 1 mA p-p
    settle_case("dark", 0.0, 0.0);
    settle_case("light", 0.1e-3, 1.1e-3);

    if (checks < 1000)
      fail($sformatf("only %0d comparisons were made", checks));
    $display("comparisons = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
