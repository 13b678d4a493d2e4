* ------------------------------------------------------------------------------
* agc_step.sp  gain-control response to a 6 dB light step
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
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

* Three macros share one transient. Icarus runs once in a deck, so the
* controls come from sources with the sequencer's timing: enable at 0.1 us,
* precharge released at count 8 of the 51.44 ns clock.
Ven      en_src    0         PWL(0 0 100n 0 101n {vdd})
Vpre     pre_src   0         PWL(0 {vdd} 614n {vdd} 615n 0)

* ------------------------------------------------------------------------------
* Macros at 10 uA, 100 uA and 1 mA p-p, each stepped to twice that
* ------------------------------------------------------------------------------

Iib10    ibsup     ibias10   50u
Ren10    en_src    en10      1k
Rpre10   pre_src   pre10     1k
Xdut10   vdd 0 in10 out10 ibias10 en10 pre10 rx_analog
Xla10    out10 vdd 0 la_input
Xpd10    in10 cathode light_step_10u

Iib100   ibsup     ibias100  50u
Ren100   en_src    en100     1k
Rpre100  pre_src   pre100    1k
Xdut100  vdd 0 in100 out100 ibias100 en100 pre100 rx_analog
Xla100   out100 vdd 0 la_input
Xpd100   in100 cathode light_step_100u

Iib1m    ibsup     ibias1m   50u
Ren1m    en_src    en1m      1k
Rpre1m   pre_src   pre1m     1k
Xdut1m   vdd 0 in1m out1m ibias1m en1m pre1m rx_analog
Xla1m    out1m vdd 0 la_input
Xpd1m    in1m cathode light_step_1m

.control
set num_threads=1
save xdut10.vagc xdut100.vagc xdut1m.vagc
tran 100p 6.58u
set wr_singlescale
set wr_vecnames
wrdata agc_step.dat v(xdut10.vagc) v(xdut100.vagc) v(xdut1m.vagc)
.endc

.end
