* ------------------------------------------------------------------------------
* agc_step.sp  gain-control response to a 6 dB light step
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include seq_harness.spice
.include la_input.spice
.include $ROOT/build/stim/light_step_10u.spice
.include $ROOT/build/stim/light_step_100u.spice
.include $ROOT/build/stim/light_step_1m.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vpd      cathode   0         2.5
Vibsup   ibsup     0         2.5

* Three macros share one transient and one sequencer, because Icarus runs
* once in a deck. Its kit buffers drive the three loads.
Vclk     clk_src   0         PULSE(0 {vdd} 5n 1n 1n 24.72n 51.44n)
Rclk     clk_src   clk       50
Ven      en_src    0         PWL(0 0 100n 0 101n {vdd})
Ren      en_src    en        50
Xseq     en clk en_bias precharge slow ready vdd 0 seq_harness

* ------------------------------------------------------------------------------
* Macros at 10 uA, 100 uA and 1 mA p-p, each stepped to twice that
* ------------------------------------------------------------------------------

Iib10    ibsup     ibias10   50u
Xdut10   vdd 0 in10 out10 ibias10 en_bias precharge slow rx_analog
Xla10    out10 vdd 0 la_input
Xpd10    in10 cathode light_step_10u

Iib100   ibsup     ibias100  50u
Xdut100  vdd 0 in100 out100 ibias100 en_bias precharge slow rx_analog
Xla100   out100 vdd 0 la_input
Xpd100   in100 cathode light_step_100u

Iib1m    ibsup     ibias1m   50u
Xdut1m   vdd 0 in1m out1m ibias1m en_bias precharge slow rx_analog
Xla1m    out1m vdd 0 la_input
Xpd1m    in1m cathode light_step_1m

.control
set num_threads=1
save xdut10.vagc xdut100.vagc xdut1m.vagc
* The step is capped at 300 ps, because at tt agcstep gave 31.81 % overshoot,
* 1.582 us settling and 366.9 mV drift with it against 31.81 %, 1.582 us and
* 366.7 mV at 100 ps.
tran 100p 6.58u 0 300p
set wr_singlescale
set wr_vecnames
wrdata agc_step.dat v(xdut10.vagc) v(xdut100.vagc) v(xdut1m.vagc)
.endc

.end
