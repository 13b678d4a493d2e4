* ------------------------------------------------------------------------------
* pd.sp  power-down current and output level
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* supplies, the limiting-amplifier model on its own
Vdd     vdd      0        {vdd}
Vpd     cathode  0        2.5
Vibsup  ibsup    0        2.5
Vla     vdd_la   0        {vdd}
Iib     ibsup    ibias    50u

* photodiode, 0 to 2 mA at 155.52 Mb/s alternating bits for 1 us, then dark
Cpd     in       cathode  0.6p
Ipd     cathode  in       PULSE(0 2m 10n 0.5n 0.5n 5.93n 12.86n 77)

* Power-down from the operating point to 1.1 us, then a short enabled dark
* phase for the level that out must hold. Precharge is released 0.4 us after
* enable as in the offset bench.
Ven     en_src   0        PWL(0 0 1.1u 0 1.101u {vdd})
Ren     en_src   en_bias  1k
Vpre    pre_src  0        PWL(0 {vdd} 1.5u {vdd} 1.501u 0)
Rpre    pre_src  precharge 1k

Xdut    vdd 0 in out ibias en_bias precharge rx_analog
Xla     out vdd_la 0 la_input

.control
set num_threads=1
save in out vdd#branch
tran 0.5n 4.5u

* power-down figures from the light, the enabled level 3 us after precharge
let tend = time[length(time)-1]
if tend >= 4.5u
  meas tran idd avg vdd#branch from=0.5u to=1u
  meas tran vin_max max v(in) from=0 to=1.1u
  meas tran vout_pd avg v(out) from=0.5u to=1u
  meas tran vout_dark avg v(out) from=4.4u to=4.5u
  let idd_ua = -idd*1e6
  let vin_max_mv = vin_max*1000
  let vout_pd_mv = vout_pd*1000
  let vout_dark_mv = vout_dark*1000
  let vout_pd_error_mv = vout_pd_mv - vout_dark_mv
  echo "idd_ua = $&idd_ua"
  echo "vin_max_mv = $&vin_max_mv"
  echo "vout_pd_mv = $&vout_pd_mv"
  echo "vout_dark_mv = $&vout_dark_mv"
  echo "vout_pd_error_mv = $&vout_pd_error_mv"
end
.endc

.end
