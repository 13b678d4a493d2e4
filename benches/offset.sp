* ------------------------------------------------------------------------------
* offset.sp  dark output level after wake-up
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* supplies
Vdd     vdd      0        {vdd}
Vpd     cathode  0        2.5
Vibsup  ibsup    0        2.5
Iib     ibsup    ibias    50u

* photodiode, dark
Cpd     in       cathode  0.6p

* controls, precharge released 0.4 us after enable
Ven     en_src   0        PWL(0 0 20n 0 21n {vdd})
Ren     en_src   en_bias  1k
Vpre    pre_src  0        PWL(0 {vdd} 420n {vdd} 421n 0)
Rpre    pre_src  precharge 1k
Vslow   slow_src 0        PWL(0 0 1.04u 0 1.041u {vdd})
Rslow   slow_src slow     1k

Xdut    vdd 0 in out ibias en_bias precharge slow rx_analog
Xla     out vdd 0 la_input

.control
set num_threads=1
save out xdut.vagc

* reltol=1e-3 in place of the project's 1e-4 left vout_dark_mv of all 30
* samples unchanged to 1 uV and moved vagc_dark_mv by at most 0.7 uV (tt).
option reltol=1e-3

tran 1n 3.5u

* The gain-stage coupling settles with 0.5 us, so the level is read 3 us
* after the precharge ends. vagc is read over the same window, because a
* sample whose gain control closes in the dark would pass on out alone.
let tend = time[length(time)-1]
if tend >= 3.5u
  meas tran vout_dark avg v(out) from=3.4u to=3.5u
  meas tran vagc_dark avg v(xdut.vagc) from=3.4u to=3.5u
  let vout_dark_mv = vout_dark*1000
  let vagc_dark_mv = vagc_dark*1000
  echo "vout_dark_mv = $&vout_dark_mv"
  echo "vagc_dark_mv = $&vagc_dark_mv"
end
.endc

.end
