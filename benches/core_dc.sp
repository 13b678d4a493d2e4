core_dc.sp  DC sweep of the core with the gain control at its ceiling
* ------------------------------------------------------------------------------
* core_dc.sp  saturated shunt swing of the core, vagc at its ceiling
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include $ROOT/benches/la_input.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u
Ven      en_src    0         DC {vdd}
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0
Rpre     pre_src   precharge 1k
Vslow    slow_src  0         DC {vdd}
Rslow    slow_src  slow      1k

* ------------------------------------------------------------------------------
* Photodiode and forced gain control
* ------------------------------------------------------------------------------

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p
Iph      cathode   in        DC 0

* vagc is forced 60 mV below vdd, the lowest top of its range, through 1 ohm
* so that agc_amp's own output cannot move it
Vforce   force     0         DC {vdd - 0.06}
Rforce   force     xdut.vagc 1

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input

* ------------------------------------------------------------------------------
* Sweep over the photocurrent of 1 mA p-p at 11 dB extinction
* ------------------------------------------------------------------------------

.control
set num_threads=1
save in xdut.tia_out
dc Iph 86u 1.086m 10u

let tia_zero = -1
let tia_one = -1
let tia_low = -1
let in_high = -1
meas dc tia_zero find v(xdut.tia_out) at=86u
meas dc tia_one find v(xdut.tia_out) at=1.086m
meas dc tia_low min v(xdut.tia_out)
meas dc in_high max v(in)
if tia_zero gt 0 and tia_one gt 0 and tia_low gt 0 and in_high gt 0
  let tia_swing_mv = abs(tia_zero - tia_one) / 1e-3
  let tia_low_mv = tia_low / 1e-3
  let in_high_mv = in_high / 1e-3
  echo "tia_swing_mv = $&tia_swing_mv"
  echo "tia_low_mv = $&tia_low_mv"
  echo "in_high_mv = $&in_high_mv"
end
.endc

.end
