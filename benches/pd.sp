* ------------------------------------------------------------------------------
* pd.sp  power-down supply current with 2 mA p-p light
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* supplies, the limiting-amplifier model on its own
Vdd     vdd      0        {vdd}
Vpd     cathode  0        2.5
Vibsup  ibsup    0        2.5
Vla     vdd_la   0        {vdd}
Iib     ibsup    ibias    50u

* photodiode with 0 to 2 mA at 155.52 Mb/s alternating bits
Cpd     in       cathode  0.6p
Ipd     cathode  in       PULSE(0 2m 10n 0.5n 0.5n 5.93n 12.86n)

* controls held in power-down
Ven     en_src   0        0
Ren     en_src   en_bias  1k
Vpre    pre_src  0        {vdd}
Rpre    pre_src  precharge 1k

Xdut    vdd 0 in out ibias en_bias precharge rx_analog
Xla     out vdd_la 0 la_input

.control
set num_threads=1
save in vdd#branch
tran 0.1n 1u

let tend = time[length(time)-1]
if tend >= 1u
  meas tran idd avg vdd#branch from=0.5u to=1u
  meas tran vin_max max v(in) from=0 to=1u
  let idd_ua = -idd*1e6
  let vin_max_mv = vin_max*1000
  echo "idd_ua = $&idd_ua"
  echo "vin_max_mv = $&vin_max_mv"
end
.endc

.end
