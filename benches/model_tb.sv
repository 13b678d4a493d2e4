// -----------------------------------------------------------------------------
// model_tb.sv  file-driven testbench of the real-number model
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module model_tb;

  localparam int  MAX_POINTS  = 1000000;
  localparam int  MAX_EVENTS  = 4096;
  localparam int  MAX_WINDOWS = 4096;
  localparam real STEP_NS     = 0.1;

  // The limiting-amplifier model compares out with its own 4 us low-pass,
  // which starts from the level of out in power-down.
  localparam real LA_TAU_NS   = 4000.0;

  // ---------------------------------------------------------------------------
  // Stimulus, controls and recording windows
  // ---------------------------------------------------------------------------

  real light_time   [0:MAX_POINTS-1];
  real light_value  [0:MAX_POINTS-1];
  real event_time   [0:MAX_EVENTS-1];
  int  event_bias   [0:MAX_EVENTS-1];
  int  event_charge [0:MAX_EVENTS-1];
  int  event_gear   [0:MAX_EVENTS-1];
  int  window_tag   [0:MAX_WINDOWS-1];
  real window_start [0:MAX_WINDOWS-1];
  real window_stop  [0:MAX_WINDOWS-1];
  int  window_every [0:MAX_WINDOWS-1];
  int  light_count;
  int  event_count;
  int  window_count;
  real end_time;

  real  light;
  logic en_bias;
  logic precharge;
  logic slow;
  real  out;
  real  vagc;
  real  tia_out;
  real  la_ref;

  rx_model dut (
    .in_current (light),
    .en_bias    (en_bias),
    .precharge  (precharge),
    .slow       (slow),
    .out        (out),
    .vagc       (vagc),
    .tia_out    (tia_out)
  );

  // ---------------------------------------------------------------------------
  // File reading
  // ---------------------------------------------------------------------------

  string path;
  int    handle;
  int    samples;

  task automatic open_or_die(input string option, input string mode, output int file);
    if (!$value$plusargs({option, "=%s"}, path)) begin
      $display("model_tb: +%s=FILE missing", option);
      $fatal(1);
    end
    file = $fopen(path, mode);
    if (file == 0) begin
      $display("model_tb: cannot open %s", path);
      $fatal(1);
    end
  endtask

  initial begin
    int  fields;
    real t, v;
    int  a, b, c, g;
    real s, e;

    open_or_die("stimulus", "r", handle);
    light_count = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%f %f\n", t, v);
      if (fields == 2) begin
        if (light_count >= MAX_POINTS) begin
          $display("model_tb: stimulus longer than %0d points", MAX_POINTS);
          $fatal(1);
        end
        light_time[light_count]  = t;
        light_value[light_count] = v;
        light_count++;
      end else if (fields != -1) begin
        $display("model_tb: unreadable stimulus line after point %0d", light_count);
        $fatal(1);
      end
    end
    $fclose(handle);

    open_or_die("events", "r", handle);
    event_count = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%f %d %d %d\n", t, a, b, g);
      if (fields == 4 && event_count < MAX_EVENTS) begin
        event_time[event_count]   = t;
        event_bias[event_count]   = a;
        event_charge[event_count] = b;
        event_gear[event_count]   = g;
        event_count++;
      end else if (fields != -1) begin
        $display("model_tb: unreadable event line after event %0d", event_count);
        $fatal(1);
      end
    end
    $fclose(handle);

    open_or_die("windows", "r", handle);
    window_count = 0;
    while (!$feof(handle)) begin
      fields = $fscanf(handle, "%d %f %f %d\n", a, s, e, c);
      if (fields == 4 && window_count < MAX_WINDOWS && c > 0) begin
        window_tag[window_count]   = a;
        window_start[window_count] = s;
        window_stop[window_count]  = e;
        window_every[window_count] = c;
        window_count++;
      end else if (fields != -1) begin
        $display("model_tb: unreadable window line after window %0d", window_count);
        $fatal(1);
      end
    end
    $fclose(handle);

    if (light_count < 2 || event_count < 1 || window_count < 1) begin
      $display("model_tb: stimulus, events and windows must not be empty");
      $fatal(1);
    end
    if (!$value$plusargs("end=%f", end_time)) begin
      $display("model_tb: +end=NS missing");
      $fatal(1);
    end
    open_or_die("samples", "w", samples);
  end

  // ---------------------------------------------------------------------------
  // Time step
  // ---------------------------------------------------------------------------

  int  point;
  int  next_event;
  int  window;
  int  count;
  real now;
  real share;

  initial begin
    light      = 0.0;
    en_bias    = 1'b0;
    precharge  = 1'b1;
    slow       = 1'b0;
    la_ref     = 0.0;
    point      = 0;
    next_event = 0;
    window     = 0;
    count      = 0;
    #(STEP_NS / 2);

    forever begin
      #(STEP_NS);
      now = $realtime;

      // light, linear between points
      while (point < light_count - 2 && light_time[point + 1] <= now)
        point++;
      if (now <= light_time[0])
        light = light_value[0];
      else if (now >= light_time[light_count - 1])
        light = light_value[light_count - 1];
      else begin
        share = (now - light_time[point]) / (light_time[point + 1] - light_time[point]);
        light = light_value[point] + share * (light_value[point + 1] - light_value[point]);
      end

      // controls
      while (next_event < event_count && event_time[next_event] <= now) begin
        en_bias   = event_bias[next_event] != 0;
        precharge = event_charge[next_event] != 0;
        slow      = event_gear[next_event] != 0;
        next_event++;
      end

      // limiting-amplifier reference
      if (en_bias !== 1'b1)
        la_ref = out;
      else
        la_ref += (out - la_ref) * (STEP_NS / LA_TAU_NS);

      // recording
      while (window < window_count && now > window_stop[window]) begin
        window++;
        count = 0;
      end
      if (window < window_count && now >= window_start[window]) begin
        if (count % window_every[window] == 0)
          $fwrite(samples, "%0d %.4f %.6f %.6f %.6f\n", window_tag[window], now, out, vagc, out - la_ref);
        count++;
      end

      if (now >= end_time) begin
        $fclose(samples);
        $finish;
      end
    end
  end

endmodule
