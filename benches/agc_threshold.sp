* ------------------------------------------------------------------------------
* agc_threshold.sp  threshold of the gain-control amplifier alone
* ------------------------------------------------------------------------------

.include ../ip/bias_gen.spice
.include ../ip/agc_amp.spice

* bias from its own supply, gain control enabled and released
Vdd     vdd     0       {vdd}
Vibsup  ibsup   0       2.5
Iib     ibsup   ibias   50u
Ven     en      0       {vdd}
Vpre    pre     0       0

* pk swept against ref at the level the followers hold at tt
Vpk     pk      0       0.45
Vref    ref     0       0.45
Vtia    tia     0       0.45
Cload   vagc    0       2p

Xbias   ibias en nbias pbias vdd 0 bias_gen
Xamp    pk ref tia vagc pre en pbias nbias vdd 0 agc_amp

.control
set num_threads=1
dc Vpk 0.44 0.50 0.0002

* vagc crosses mid-supply where pk - ref equals the threshold
let mid = {vdd} / 2
let crossing = -1
meas dc crossing when v(vagc)=mid
if crossing gt 0
  let thr_mv = (crossing - 0.45) / 1e-3
  echo "thr_mv = $&thr_mv"
end
.endc

.end
