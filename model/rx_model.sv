// -----------------------------------------------------------------------------
// rx_model.sv  real-number model of the savanna-rx front end
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef RX_MODEL_PARAMS
`define RX_MODEL_PARAMS "rx_model_tt.svh"
`endif

module rx_model (
  input  real  in_current,
  input  logic en_bias,
  input  logic precharge,
  input  logic slow,
  output real  out,
  output real  vagc,
  output real  tia_out
);

  // ---------------------------------------------------------------------------
  // Corner parameters and block tables
  // ---------------------------------------------------------------------------

  `include `RX_MODEL_PARAMS

  localparam real STEP_NS = 0.1;

  // ---------------------------------------------------------------------------
  // Table look-up
  // ---------------------------------------------------------------------------

  // Bilinear in vagc and DC current on the core grid, tia_out and in. Both
  // axes are uniform, and points beyond the grid take its edge.
  task automatic core_lookup(input real control, input real current, output real tia, output real level_in);
    real x, y, fx, fy;
    int  ix, iy, k;
    x = control / CORE_VAGC_STEP;
    y = current / CORE_CURRENT_STEP;
    if (x < 0.0) x = 0.0;
    if (y < 0.0) y = 0.0;
    if (x > CORE_VAGC_COUNT - 1) x = CORE_VAGC_COUNT - 1;
    if (y > CORE_CURRENT_COUNT - 1) y = CORE_CURRENT_COUNT - 1;
    ix = $rtoi(x);
    iy = $rtoi(y);
    if (ix > CORE_VAGC_COUNT - 2) ix = CORE_VAGC_COUNT - 2;
    if (iy > CORE_CURRENT_COUNT - 2) iy = CORE_CURRENT_COUNT - 2;
    fx = x - ix;
    fy = y - iy;
    k = ix * CORE_CURRENT_COUNT + iy;
    tia = (1.0 - fx) * ((1.0 - fy) * core_tia[k] + fy * core_tia[k + 1])
          + fx * ((1.0 - fy) * core_tia[k + CORE_CURRENT_COUNT] + fy * core_tia[k + CORE_CURRENT_COUNT + 1]);
    level_in = (1.0 - fx) * ((1.0 - fy) * core_in[k] + fy * core_in[k + 1])
               + fx * ((1.0 - fy) * core_in[k + CORE_CURRENT_COUNT] + fy * core_in[k + CORE_CURRENT_COUNT + 1]);
  endtask

  // Pole pair of the core on its coarser grid, frequency in Hz and Q
  task automatic pole_lookup(input real control, input real current, output real frequency, output real quality);
    real x, y, fx, fy;
    int  ix, iy, k;
    x = control / POLE_VAGC_STEP;
    y = current / POLE_CURRENT_STEP;
    if (x < 0.0) x = 0.0;
    if (y < 0.0) y = 0.0;
    if (x > POLE_VAGC_COUNT - 1) x = POLE_VAGC_COUNT - 1;
    if (y > POLE_CURRENT_COUNT - 1) y = POLE_CURRENT_COUNT - 1;
    ix = $rtoi(x);
    iy = $rtoi(y);
    if (ix > POLE_VAGC_COUNT - 2) ix = POLE_VAGC_COUNT - 2;
    if (iy > POLE_CURRENT_COUNT - 2) iy = POLE_CURRENT_COUNT - 2;
    fx = x - ix;
    fy = y - iy;
    k = ix * POLE_CURRENT_COUNT + iy;
    quality = (1.0 - fx) * ((1.0 - fy) * pole_quality[k] + fy * pole_quality[k + 1])
              + fx * ((1.0 - fy) * pole_quality[k + POLE_CURRENT_COUNT] + fy * pole_quality[k + POLE_CURRENT_COUNT + 1]);
    frequency = (1.0 - fx) * ((1.0 - fy) * pole_frequency[k] + fy * pole_frequency[k + 1])
                + fx * ((1.0 - fy) * pole_frequency[k + POLE_CURRENT_COUNT] + fy * pole_frequency[k + POLE_CURRENT_COUNT + 1]);
  endtask

  // Later stages against the differential input of the pair, uniform axis
  task automatic later_lookup(input real drive, output real gp, output real gn, output real level_out);
    real x, f;
    int  i;
    x = (drive - LATER_DRIVE_FIRST) / LATER_DRIVE_STEP;
    if (x < 0.0) x = 0.0;
    if (x > LATER_COUNT - 1) x = LATER_COUNT - 1;
    i = $rtoi(x);
    if (i > LATER_COUNT - 2) i = LATER_COUNT - 2;
    f = x - i;
    gp        = (1.0 - f) * later_gp[i] + f * later_gp[i + 1];
    gn        = (1.0 - f) * later_gn[i] + f * later_gn[i + 1];
    level_out = (1.0 - f) * later_out[i] + f * later_out[i + 1];
  endtask

  // Later stages at the bit rate, each swing scaled about its level at zero
  // drive. The rests are read once the parameter file has filled the tables,
  // which its own initial block does at time zero.
  real gp_rest;
  real gn_rest;
  real out_rest;

  initial begin
    #(0.01 * STEP_NS);
    later_lookup(0.0, gp_rest, gn_rest, out_rest);
  end

  // Rate of vagc from the threshold pair in a gear, against pk - ref, in V/ns,
  // uniform axis
  function automatic real detector_rate(input real difference, input int gear);
    real x, f;
    int  i;
    x = (difference - DETECTOR_FIRST) / DETECTOR_STEP;
    if (x < 0.0) x = 0.0;
    if (x > DETECTOR_COUNT - 1) x = DETECTOR_COUNT - 1;
    i = $rtoi(x);
    if (i > DETECTOR_COUNT - 2) i = DETECTOR_COUNT - 2;
    f = x - i;
    return 1e-3 * ((1.0 - f) * detector_slope[gear][i] + f * detector_slope[gear][i + 1]);
  endfunction

  // Rate of vagc from the overload path, against the low-passed drop, in V/ns.
  // trip 0 is the low trip of precharge and 1 the trip after it. The two
  // tables of a trip are taken at two levels of in and interpolated between.
  function automatic real overload_rate(input real drop, input real level, input int trip);
    int  i, side;
    real rates [0:1];
    real share;
    share = (level - OVERLOAD_IN_LOW) / (OVERLOAD_IN_HIGH - OVERLOAD_IN_LOW);
    if (share < 0.0) share = 0.0;
    if (share > 1.0) share = 1.0;
    for (side = 0; side < 2; side++) begin
      if (drop <= overload_drop[0])
        rates[side] = overload_slope[trip][side][0];
      else if (drop >= overload_drop[OVERLOAD_COUNT - 1])
        rates[side] = overload_slope[trip][side][OVERLOAD_COUNT - 1];
      else begin
        i = 1;
        while (drop >= overload_drop[i]) i++;
        rates[side] = overload_slope[trip][side][i - 1]
                      + (overload_slope[trip][side][i] - overload_slope[trip][side][i - 1])
                      * (drop - overload_drop[i - 1]) / (overload_drop[i] - overload_drop[i - 1]);
      end
    end
    return 1e-3 * (rates[0] + share * (rates[1] - rates[0]));
  endfunction

  // A source follower on a hold capacitor: its subthreshold current grows
  // exponentially with the gate drive, against a bleed and any extra sink.
  // The step is bounded so the follower never passes its gate.
  function automatic real follow(input real level, input real gate, input real extra_v_per_us);
    real change;
    real argument;
    argument = (gate - level) / FOLLOWER_SLOPE;
    if (argument > 30.0) argument = 30.0;
    change = 1e-3 * STEP_NS * (BLEED_V_PER_US * ($exp(argument) - 1.0) - extra_v_per_us);
    if (change > 0.0 && level + change > gate)
      return gate;
    return level + change;
  endfunction

  function automatic real smoothing(input real tau_ns);
    return 1.0 - $exp(-STEP_NS / tau_ns);
  endfunction

  real wake_share;
  real precharge_share;
  real coupling_share;
  real coupling_fast_share;
  real later_share;
  real common_share;
  real overload_share;
  real overload_precharge_share;

  initial begin
    wake_share      = smoothing(WAKE_TAU_NS);
    precharge_share = smoothing(PRECHARGE_TAU_NS);
    coupling_share  = smoothing(COUPLING_TAU_NS);
    coupling_fast_share = smoothing(COUPLING_FAST_TAU_NS);
    later_share     = smoothing(LATER_TAU_NS);
    common_share    = smoothing(COMMON_TAU_NS);
    overload_share  = smoothing(OVERLOAD_TAU_NS);
    overload_precharge_share = smoothing(OVERLOAD_PRECHARGE_TAU_NS);
  end

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  real bias_level;
  real core_current;
  real core_speed;
  real natural;
  real in_level;
  real tia_level;
  real coupling_level;
  real pair_drive;
  real gp_level;
  real gn_level;
  real out_level;
  real common;
  real peak_p;
  real peak_n;
  real reference;
  real difference;
  real sink;
  int  gear;
  int  pair_gear;
  int  trip;
  bit  kick_due;
  real drop_filtered;
  real in_filtered;
  real integrator;
  real rate;
  real zero_tau;
  real pole_frequency_now;
  real pole_quality_now;

  initial begin
    bias_level       = 0.0;
    core_current     = 0.0;
    core_speed       = 0.0;
    natural          = 0.0;
    in_level         = 0.0;
    tia_level        = 0.0;
    coupling_level   = 0.0;
    pair_drive       = 0.0;
    gp_level         = LATER_GP_DARK;
    gn_level         = LATER_GP_DARK;
    out_level        = OUT_POWER_DOWN;
    common           = LATER_GP_DARK;
    peak_p           = LATER_GP_DARK;
    peak_n           = LATER_GP_DARK;
    reference        = LATER_GP_DARK;
    difference       = 0.0;
    sink             = 0.0;
    gear             = 0;
    pair_gear        = 0;
    trip             = 0;
    kick_due         = 1'b0;
    drop_filtered    = 0.0;
    in_filtered      = 0.0;
    integrator       = 0.0;
    rate             = 0.0;
    out              = OUT_POWER_DOWN;
    vagc             = 0.0;
    tia_out          = 0.0;
  end

  // ---------------------------------------------------------------------------
  // Time step
  // ---------------------------------------------------------------------------

  always #(STEP_NS) begin

    // bias start
    if (en_bias === 1'b1)
      bias_level += (1.0 - bias_level) * wake_share;
    else
      bias_level = 0.0;

    // input stage, a pole pair on the current, static map on the grid
    // The damping is taken implicitly, which keeps the step stable up to the
    // highest frequency of the table.
    pole_lookup(vagc, core_current, pole_frequency_now, pole_quality_now);
    natural = 2.0 * 3.141592653589793e-9 * pole_frequency_now;
    core_speed = (core_speed + STEP_NS * natural * natural * (in_current - core_current))
                 / (1.0 + STEP_NS * natural / pole_quality_now);
    core_current += STEP_NS * core_speed;
    core_lookup(vagc, core_current, tia_level, in_level);
    tia_level = bias_level * tia_level;
    in_level  = bias_level * in_level;

    // coupling high-pass, shorted in precharge and shortened in the fast gear
    if (precharge === 1'b1)
      coupling_level += (tia_level - coupling_level) * precharge_share;
    else if (slow !== 1'b1)
      coupling_level += (tia_level - coupling_level) * coupling_fast_share;
    else
      coupling_level += (tia_level - coupling_level) * coupling_share;

    // pair, followers and the later poles
    pair_drive += (COUPLING_DIVIDER * (tia_level - coupling_level) - pair_drive) * later_share;
    later_lookup(pair_drive, gp_level, gn_level, out_level);
    gp_level  = gp_rest + LATER_GP_SHARE * (gp_level - gp_rest);
    gn_level  = gn_rest + LATER_GN_SHARE * (gn_level - gn_rest);
    out_level = out_rest + LATER_OUT_SHARE * (out_level - out_rest);
    out_level = OUT_POWER_DOWN + bias_level * (out_level - OUT_POWER_DOWN);

    // followers of the peaks of gp and gn, and of their common mode
    // The holds sit at their gates in power-down, where their sinks are off,
    // and at the preset below the common mode in precharge. The end of
    // precharge kicks both peaks up.
    gear = (slow === 1'b1) ? 1 : 0;
    // The threshold pair runs at a tenth in precharge as in the slow gear,
    // while the holds follow slow alone.
    pair_gear = (slow === 1'b1 || precharge === 1'b1) ? 1 : 0;
    trip = (precharge === 1'b1) ? 0 : 1;
    common += (0.5 * (gp_level + gn_level) - common) * common_share;
    if (en_bias !== 1'b1) begin
      peak_p    = gp_level;
      peak_n    = gn_level;
      reference = common;
    end else if (precharge === 1'b1) begin
      reference = common - PRESET_DROP;
      peak_p    = reference;
      peak_n    = reference;
      kick_due  = 1'b1;
    end else begin
      if (kick_due) begin
        peak_p  += PEAK_KICK;
        peak_n  += PEAK_KICK;
        kick_due = 1'b0;
      end
      sink = (gear == 0) ? ACQUIRE_DROOP_V_PER_US : 0.0;
      reference = follow(reference, common, sink);
      if (gear == 0 && 0.5 * (peak_p + peak_n) - reference > FAST_TRIP)
        sink += FAST_DROOP_V_PER_US;
      peak_p = follow(peak_p, gp_level, sink);
      peak_n = follow(peak_n, gn_level, sink);
    end
    difference = 0.5 * (peak_p + peak_n) - reference;

    // overload drop across the feedback, its low-pass shortened in precharge
    if (precharge === 1'b1) begin
      drop_filtered += ((in_level - tia_level) - drop_filtered) * overload_precharge_share;
      in_filtered   += (in_level - in_filtered) * overload_precharge_share;
    end else begin
      drop_filtered += ((in_level - tia_level) - drop_filtered) * overload_share;
      in_filtered   += (in_level - in_filtered) * overload_share;
    end

    // integrator with its zero
    if (en_bias === 1'b1) begin
      rate = detector_rate(difference, pair_gear) + overload_rate(drop_filtered, in_filtered, trip);
      integrator += rate * STEP_NS;
      if (integrator < 0.0) integrator = 0.0;
      if (integrator > VAGC_CEILING) integrator = VAGC_CEILING;
      // the fast gear shorts half of Rzero
      zero_tau = (gear == 0 && precharge !== 1'b1) ? ZERO_FAST_TAU_NS : ZERO_TAU_NS;
      vagc = integrator + zero_tau * rate;
      if (vagc < 0.0) vagc = 0.0;
      if (vagc > VAGC_CEILING) vagc = VAGC_CEILING;
    end else begin
      rate       = 0.0;
      integrator = 0.0;
      vagc       = 0.0;
    end

    tia_out = tia_level;
    out     = out_level;
  end

endmodule
