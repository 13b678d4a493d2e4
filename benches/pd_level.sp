* ------------------------------------------------------------------------------
* pd_level.sp  out in power-down against its enabled dark level
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd     vdd      0        {vdd}
Vpd     cathode  0        2.5
Vibsup  ibsup    0        2.5
Vla     vdd_la   0        {vdd}
Iib     ibsup    ibias    50u

* photodiode, dark
Cpd     in       cathode  0.6p

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------

* Power-down from the operating point to 0.3 us, then enabled at the times
* the sequencer gives after en (precharge falls 1.128 us and slow rises
* 1.745 us after it).
Ven     en_src   0        PWL(0 0 300n 0 301n {vdd})
Ren     en_src   en_bias  1k
Vpre    pre_src  0        PWL(0 {vdd} 1428n {vdd} 1429n 0)
Rpre    pre_src  precharge 1k
Vslow   slow_src 0        PWL(0 0 2045n 0 2046n {vdd})
Rslow   slow_src slow     1k

Xdut    vdd 0 in out ibias en_bias precharge slow rx_analog
Xla     out vdd_la 0 la_input

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
save out
tran 1n 4.43u

* The dark level is read 3 us after the precharge ends, as in pd.
let tend = time[length(time)-1]
if tend >= 4.42u
  meas tran vout_pd avg v(out) from=200n to=300n
  meas tran vout_dark avg v(out) from=4.33u to=4.43u
  let vout_pd_mv = vout_pd*1000
  let vout_dark_mv = vout_dark*1000
  let vout_pd_error_mv = vout_pd_mv - vout_dark_mv
  echo "vout_pd_mv = $&vout_pd_mv"
  echo "vout_dark_mv = $&vout_dark_mv"
  echo "vout_pd_error_mv = $&vout_pd_error_mv"
end
.endc

.end
