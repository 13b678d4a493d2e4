* ------------------------------------------------------------------------------
* eye15u5s16.sp  15.5 uA p-p PRBS7 eye, PRBS seed 16, from enable through acquisition
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include seq_harness.spice
.include la_input.spice
.include $ROOT/build/stim/light_15u5_s16.spice

* supplies
Vdd     vdd     0       {vdd}
Vpd     cathode 0       2.5
Vibsup  ibsup   0       2.5
Iib     ibsup   ibias   50u

* clock and enable, light present before en rises
Vclk    clk_src 0       PULSE(0 {vdd} 5n 1n 1n 24.72n 51.44n)
Rclk    clk_src clk     50
Ven     en_src  0       PWL(0 0 100n 0 101n {vdd})
Ren     en_src  en      50

Xdut    vdd 0 in out ibias en_bias precharge slow rx_analog
Xseq    en clk en_bias precharge slow ready vdd 0 seq_harness
* The model's reference starts from the level that out holds in a long
* power-down, because en is low at the operating point.
Xla     out vdd 0 la_input
Xpd     in cathode light_15u5_s16

.control
set num_threads=1
save out xdut.vagc ready xla.outp xla.outn

* the step cap of the other eye benches
tran 100p 6.58u 0 300p
set wr_singlescale
set wr_vecnames
wrdata eye15u5s16.dat v(out) v(xdut.vagc) v(xla.outp) v(xla.outn) v(ready)
.endc

.end
