* ------------------------------------------------------------------------------
* power.sp  supply power, enabled and dark
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* supplies, the limiting-amplifier model on its own
Vdd     vdd      0        {vdd}
Vpd     cathode  0        2.5
Vibsup  ibsup    0        2.5
Vla     vdd_la   0        {vdd}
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
Xla     out vdd_la 0 la_input

.control
set num_threads=1
save vdd vdd#branch
tran 1n 2.5u

let tend = time[length(time)-1]
if tend >= 2.5u
  let supply_power = -v(vdd)*vdd#branch
  meas tran pdd avg supply_power from=2u to=2.5u
  let pdd_mw = pdd*1000
  echo "pdd_mw = $&pdd_mw"
end
.endc

.end
