* ------------------------------------------------------------------------------
* eye100u.sp  100 uA p-p PRBS7 eye from enable through acquisition
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include seq_harness.spice
.include la_input.spice
.include $ROOT/build/stim/light_100ua.spice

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
Xpd     in cathode light_100ua

.control
set num_threads=1
save out xdut.vagc ready xla.outp xla.outn

* reltol=5e-4 in place of the project's 1e-4 kept every printed figure at the
* four corners within the tolerances of the README's section "CPU time"
* (PWD at most 0.22 points lower); 1e-3 moved the re-centred PWD further.
option reltol=5e-4

* The step is capped at 300 ps, because at tt eye100u gave 78.48 mV p-p, 0 errors
* and 6.868 % PWD with it against 78.54 mV, 0 errors and 6.913 % at 100 ps.
tran 100p 6.58u 0 300p
set wr_singlescale
set wr_vecnames
wrdata eye100u.dat v(out) v(xdut.vagc) v(xla.outp) v(xla.outn) v(ready)
.endc

.end
