* ------------------------------------------------------------------------------
* cid.sp  decision errors in and after 72-bit runs
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include seq_harness.spice
.include la_input.spice
.include $ROOT/build/stim/light_cid_5u.spice
.include $ROOT/build/stim/light_cid_1m.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vpd      cathode   0         2.5
Vibsup   ibsup     0         2.5

* Two macros share one transient and one sequencer, because Icarus runs once
* in a deck. Light is present before en rises.
Vclk     clk_src   0         PULSE(0 {vdd} 5n 1n 1n 24.72n 51.44n)
Rclk     clk_src   clk       50
Ven      en_src    0         PWL(0 0 100n 0 101n {vdd})
Ren      en_src    en        50
Xseq     en clk en_bias precharge slow ready vdd 0 seq_harness

* ------------------------------------------------------------------------------
* Macros at 5 uA and 1 mA p-p
* ------------------------------------------------------------------------------

Iib5u    ibsup     ibias5u   50u
Xdut5u   vdd 0 in5u out5u ibias5u en_bias precharge slow rx_analog
Xla5u    out5u vdd 0 la_input
Xpd5u    in5u cathode light_cid_5u

Iib1m    ibsup     ibias1m   50u
Xdut1m   vdd 0 in1m out1m ibias1m en_bias precharge slow rx_analog
Xla1m    out1m vdd 0 la_input
Xpd1m    in1m cathode light_cid_1m

.control
set num_threads=1
save ready xla5u.outp xla5u.outn xla1m.outp xla1m.outn

* reltol=1e-3 in place of the project's 1e-4 kept every printed figure at tt
* within the tolerances of the README's section "CPU time".
option reltol=1e-3

* The step is capped at 300 ps as in the eye benches, where no error count
* changed against 100 ps.
tran 100p 5.87u 0 300p
set wr_singlescale
set wr_vecnames
wrdata cid.dat v(ready) v(xla5u.outp) v(xla5u.outn) v(xla1m.outp) v(xla1m.outn)
.endc

.end
