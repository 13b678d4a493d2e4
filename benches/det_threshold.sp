det_threshold.sp  threshold of the gain-control detector at its operating point
* ------------------------------------------------------------------------------
* det_threshold.sp  detector threshold referred to gp, in the dark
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

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input

* The peaks are free while Rforce is open, and forced together through 1 ohm
* for the sweep
Vforce   force     0         DC 0
Rforcep  force     xdut.pkp  1e12
Rforcen  force     xdut.pkn  1e12

* ------------------------------------------------------------------------------
* Follower offset, then the amplifier's trip
* ------------------------------------------------------------------------------

* In the dark gp, gn and their common mode are one level, so the mean of the
* peaks less ref is the offset of the follower triple. With both peaks forced,
* vagc crosses mid-supply where the peaks less ref equal
* the amplifier's threshold. The detector's threshold referred to gp is the
* amplifier's threshold less the follower offset.
.control
set num_threads=1
op
let pk_dark = (v(xdut.pkp) + v(xdut.pkn)) / 2
let ref_dark = v(xdut.ref)
let follower = (pk_dark - ref_dark) / 1e-3
let low = ref_dark - 0.03
let high = ref_dark + 0.12
set pk_dark_v = $&pk_dark
set follower_v = $&follower
set low_v = $&low
set high_v = $&high

* The vectors above belong to the operating point's plot, so the sweep's plot
* reads them through variables.
alter @rforcep[resistance] = 1
alter @rforcen[resistance] = 1
alter @vforce[dc] = $low_v
dc Vforce $low_v $high_v 0.0002

let mid = {vdd} / 2
let trip = -1
let ref_trip = -1
meas dc trip when v(xdut.vagc)=mid cross=1
if trip gt 0
  meas dc ref_trip find v(xdut.ref) at=$&trip
end
if trip gt 0 and ref_trip gt 0
  let amp_mv = (trip - ref_trip) / 1e-3
  let follower_mv = $follower_v
  let det_thr_mv = amp_mv - follower_mv
  let pk_dark_mv = $pk_dark_v / 1e-3
  echo "pk_dark_mv = $&pk_dark_mv"
  echo "follower_mv = $&follower_mv"
  echo "amp_thr_mv = $&amp_mv"
  echo "det_thr_mv = $&det_thr_mv"
end
.endc

.end
