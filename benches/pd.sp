* ------------------------------------------------------------------------------
* pd.sp  power-down current and output level
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice
.include ../ip/por.spice
.include $ROOT/build/rtl/rx_sequencer_cells.spice

* For hand runs only. The sign-off tool drops this line and supplies the kit
* cells that the synthesised sequencer and its interface instantiate.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

* The sequencer and its interface cells have a supply of their own, so their
* share of the power-down current can be read apart from the analog.
Vdd      vdd      0        {vdd}
Vseq     vdd_seq  0        {vdd}
Vpd      cathode  0        2.5
Vibsup   ibsup    0        2.5
Vla      vdd_la   0        {vdd}
Iib      ibsup    ibias    50u

* power-on reset of the macro, on the sequencer's supply
Xpor     vdd_seq  0        rst_n    por

* ------------------------------------------------------------------------------
* Clock, enable and light
* ------------------------------------------------------------------------------

* 19.44 MHz, running through power-down and sampled on its falling edge
Vclk     clk_src  0        PULSE(0 {vdd} 20n 1n 1n 24.72n 51.44n)
Rclk     clk_src  clk      50

* Power-down from the operating point to 1.1 us, then enabled in the dark.
* The enable edge lands halfway between two falling clock edges.
Ven      en_src   0        PWL(0 0 1.1u 0 1.101u {vdd})
Ren      en_src   en       50

* photodiode, 0 to 2 mA at 155.52 Mb/s alternating bits for 1 us, then dark
Cpd      in       cathode  0.6p
Ipd      cathode  in       PULSE(0 2m 10n 0.5n 0.5n 5.93n 12.86n 77)

* ------------------------------------------------------------------------------
* Step guards
* ------------------------------------------------------------------------------

* These sources carry no signal and are stacked in series on one load. Every
* corner of a PWL or PULSE source is a breakpoint, and ngspice holds the first
* step after a breakpoint to a tenth of the gap to the next one. A 0.5 ns cap
* over the whole run stopped with timestep too small on a rising clock edge
* while the sequencer counted, so the cells get fine steps on every clock edge.
* Under light the figures average spiky supply currents, which need the 0.1 ns
* corners on the clock ramps and the corners after each light edge to stay
* within 0.3 % of a 0.1 ns cap over the whole run.

* corners every 0.5 ns for 4 ns after each clock edge, whole run
Vstep_clock   step1  0      PWL(0 0  20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0 24n 0
+                               46.22n 0 46.72n 0 47.22n 0 47.72n 0 48.22n 0 48.72n 0 49.22n 0
+                               49.72n 0  51.44n 0) r=0

* corners every 0.1 ns across the clock ramps, 21 periods to the enable
Vstep_rise1   step2  step1  PULSE(0 0 20.1n  0.1n 0.1n 0.1n 51.44n 21)
Vstep_rise2   step3  step2  PULSE(0 0 20.6n  0.1n 0.1n 0.1n 51.44n 21)
Vstep_rise3   step4  step3  PULSE(0 0 21.1n  0.1n 0.1n 0.1n 51.44n 21)
Vstep_fall1   step5  step4  PULSE(0 0 45.82n 0.1n 0.1n 0.1n 51.44n 21)
Vstep_fall2   step6  step5  PULSE(0 0 46.32n 0.1n 0.1n 0.1n 51.44n 21)
Vstep_fall3   step7  step6  PULSE(0 0 46.82n 0.1n 0.1n 0.1n 51.44n 21)

* corners 0.1 to 3.2 ns after each light edge, as long as the light lasts
Vstep_light1  step8  step7  PULSE(0 0 10.1n  0.1n 0.1n 6.33n 12.86n 77)
Vstep_light2  step9  step8  PULSE(0 0 10.6n  0.1n 0.4n 0.2n  12.86n 77)
Vstep_light3  step10 step9  PULSE(0 0 12.1n  1.6n 0.1n 3.33n 12.86n 77)
Vstep_light4  step11 step10 PULSE(0 0 17.33n 0.4n 1.6n 0.8n  12.86n 77)

* corners every 0.5 ns for 4 ns after the enable edge
Vstep_enable  step12 step11 PWL(0 0 1101.5n 0 1102n 0 1102.5n 0 1103n 0 1103.5n 0 1104n 0
+                               1104.5n 0 1105n 0)
Rstep         step12 0      1k

* ------------------------------------------------------------------------------
* Sequencer in kit cells
* ------------------------------------------------------------------------------

* same interface cells as the co-simulated sequencer of the other benches
Xclk_inv    clk_n      clk            vdd_seq 0  sg13g2_inv_1
Xen_buf     en_in      en             vdd_seq 0  sg13g2_buf_1
Xseq        clk_n en_in rst_n en_bias_int precharge_int slow_int ready_int vdd_seq 0  rx_sequencer_cells
Xbias_buf   en_bias    en_bias_int    vdd_seq 0  sg13g2_buf_2
Xpre_buf    precharge  precharge_int  vdd_seq 0  sg13g2_buf_2
Xslow_buf   slow       slow_int       vdd_seq 0  sg13g2_buf_1
Xready_buf  ready      ready_int      vdd_seq 0  sg13g2_buf_1

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd_la 0 la_input

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) in out precharge ready vdd#branch vseq#branch

* reltol=5e-4 in place of the project's 1e-4 kept every printed figure at
* ff_hot within the tolerances of the README's section "CPU time" (idd_seq_ua
* +1.8 %, idd_ua +0.45 %, levels and times unchanged); 1e-3 moved idd_seq_ua
* by 2.1 %.
option reltol=5e-4

* The step cap is 1 ns. The guards above hold it near 0.1 ns where the
* kit cells switch and the light steps.
tran 0.1n 5.6u 0 1n

* Power-down figures over ten clock periods under light. The enabled dark
* level is taken 3 us after precharge falls.
let tend = time[length(time)-1]
meas tran supply find v(vdd) at=100n
let mid = supply / 2
let release = -1
let ready_rise = -1
meas tran release when v(precharge)=mid fall=1 td=1.1u
meas tran ready_rise when v(ready)=mid rise=1 td=1.1u

if tend >= 5.6u and release gt 1.1u and release lt 2.5u and ready_rise gt release
  let dark_from = release + 2.9u
  let dark_to = release + 3u
  meas tran idd_analog avg vdd#branch from=0.5u to=1.0144u
  meas tran idd_seq avg vseq#branch from=0.5u to=1.0144u
  meas tran vin_max max v(in) from=0 to=1.1u
  meas tran vout_pd avg v(out) from=0.5u to=1u
  meas tran vout_dark avg v(out) from=$&dark_from to=$&dark_to
  let idd_ua = -(idd_analog + idd_seq)*1e6
  let idd_seq_ua = -idd_seq*1e6
  let idd_analog_ua = -idd_analog*1e6
  let vin_max_mv = vin_max*1000
  let vout_pd_mv = vout_pd*1000
  let vout_dark_mv = vout_dark*1000
  let vout_pd_error_mv = vout_pd_mv - vout_dark_mv
  let release_us = (release - 1.1u)/1e-6
  let ready_us = (ready_rise - 1.1u)/1e-6
  echo "idd_ua = $&idd_ua"
  echo "idd_analog_ua = $&idd_analog_ua"
  echo "idd_seq_ua = $&idd_seq_ua"
  echo "vin_max_mv = $&vin_max_mv"
  echo "vout_pd_mv = $&vout_pd_mv"
  echo "vout_dark_mv = $&vout_dark_mv"
  echo "vout_pd_error_mv = $&vout_pd_error_mv"
  echo "release_us = $&release_us"
  echo "ready_us = $&ready_us"
end
.endc

.end
