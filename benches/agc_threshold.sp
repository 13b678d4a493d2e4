* ------------------------------------------------------------------------------
* agc_threshold.sp  threshold of the gain-control amplifier at its own level
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include la_input.spice

* ------------------------------------------------------------------------------
* Macro, dark and enabled, for the detector's operating point
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vpd      cathode   0         2.5
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u
Ven      en        0         {vdd}
Vpre     pre       0         0
Cpd      in        cathode   0.6p

Xdut     vdd 0 in out ibias en pre rx_analog
Xla      out vdd 0 la_input

* ------------------------------------------------------------------------------
* Amplifier alone, with its own bias
* ------------------------------------------------------------------------------

Iib2     ibsup     ibias2    50u
Vpk      pk        0         0.45
Vref     ref       0         0.45
Vtia     tia       0         0.45
Cload    vagc      0         2p

Xbias    ibias2 en nbias pbias vdd 0 bias_gen
Xamp     pk ref tia vagc pre en pbias nbias vdd 0 agc_amp

.control
set num_threads=1
op

* pk, ref and tia_out of the macro, read by name
let pk_op = v(xdut.pk)
let ref_op = v(xdut.ref)
let tia_op = v(xdut.tia_out)
let pk_mv = pk_op / 1e-3
let ref_mv = ref_op / 1e-3
echo "pk_mv = $&pk_mv"
echo "ref_mv = $&ref_mv"
alter vref dc = ref_op
alter vtia dc = tia_op

* The dc run starts a plot of its own, so ref is carried over as a string.
set ref_level = "$&ref_op"
let from = ref_op - 0.01
let to = ref_op + 0.05
dc Vpk $&from $&to 0.0002

* vagc crosses mid-supply where pk - ref equals the threshold
let mid = {vdd} / 2
let crossing = -1
meas dc crossing when v(vagc)=mid
if crossing gt 0
  let thr_mv = (crossing - $ref_level) / 1e-3
  echo "thr_mv = $&thr_mv"
end
.endc

.end
