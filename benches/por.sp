* ------------------------------------------------------------------------------
* por.sp  power-on reset on a fast and a slow supply ramp
* ------------------------------------------------------------------------------

.include ../ip/por.spice

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Each reset has its own supply, so both ramps share one transient and each
* static current is read from its own source.
Vfast    vdd_fast  0  PWL(0 0  1u {vdd})
Vslow    vdd_slow  0  PWL(0 0  100u {vdd})

* ------------------------------------------------------------------------------
* Resets and load
* ------------------------------------------------------------------------------

* The load is about that of the sequencer's reset pins and wire.
Xfast    vdd_fast  0  rst_fast  por
Xslow    vdd_slow  0  rst_slow  por
Cfast    rst_fast  0  10f
Cslow    rst_slow  0  10f

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd_fast) v(vdd_slow) v(rst_fast) v(rst_slow) i(vfast) i(vslow)
tran 100n 300u

* A measure that fails leaves its sentinel behind, and no figure is printed.
* low_mv is the highest rst_n while vdd is under 0.6 V. rst_n counts as
* released once it crosses half of vdd after vdd has passed 0.3 V, because
* near 0 V both are a few tens of mV and a crossing there means nothing.
meas tran supply find v(vdd_slow) at=299u
let t_low_fast = 0.6 / supply * 1e-6
let t_low_slow = 0.6 / supply * 100e-6
let t_arm_fast = 0.3 / supply * 1e-6
let t_arm_slow = 0.3 / supply * 100e-6

let half_fast = v(rst_fast) - v(vdd_fast) / 2
let half_slow = v(rst_slow) - v(vdd_slow) / 2
let share_fast = v(rst_fast) / (v(vdd_fast) + 1e-3)
let share_slow = v(rst_slow) / (v(vdd_slow) + 1e-3)

let low_fast = -1
let low_slow = -1
let t_rel_fast = -1
let t_rel_slow = -1
let idd_fast = 1
let idd_slow = 1
meas tran low_fast max v(rst_fast) from=0 to=$&t_low_fast
meas tran low_slow max v(rst_slow) from=0 to=$&t_low_slow
meas tran t_rel_fast when half_fast=0 rise=1 td=$&t_arm_fast
meas tran t_rel_slow when half_slow=0 rise=1 td=$&t_arm_slow
meas tran idd_fast avg i(vfast) from=250u to=300u
meas tran idd_slow avg i(vslow) from=250u to=300u

* least share of vdd on rst_n from 0.1 us after release to the end
let valid = low_fast ge 0 and low_slow ge 0 and t_rel_fast gt 0 and t_rel_slow gt 0
let valid = valid and idd_fast le 0 and idd_slow le 0
if valid
  let rel_fast = -1
  let rel_slow = -1
  let high_fast = -1
  let high_slow = -1
  let from_fast = t_rel_fast + 0.1e-6
  let from_slow = t_rel_slow + 0.1e-6
  meas tran rel_fast find v(vdd_fast) at=$&t_rel_fast
  meas tran rel_slow find v(vdd_slow) at=$&t_rel_slow
  meas tran high_fast min share_fast from=$&from_fast to=300u
  meas tran high_slow min share_slow from=$&from_slow to=300u
  if rel_fast gt 0 and rel_slow gt 0 and high_fast gt 0 and high_slow gt 0
    let release_fast_v = rel_fast
    let release_slow_v = rel_slow
    let release_v = rel_fast
    let release_min_v = rel_slow
    if rel_slow gt release_v
      let release_v = rel_slow
      let release_min_v = rel_fast
    end
    let low_mv = low_fast / 1e-3
    if low_slow gt low_fast
      let low_mv = low_slow / 1e-3
    end
    let high_pct = high_fast * 100
    if high_slow lt high_fast
      let high_pct = high_slow * 100
    end
    let idd_fast_na = -idd_fast / 1e-9
    let idd_slow_na = -idd_slow / 1e-9
    let idd_na = idd_fast_na
    if idd_slow_na gt idd_na
      let idd_na = idd_slow_na
    end
    echo "release_fast_v = $&release_fast_v"
    echo "release_slow_v = $&release_slow_v"
    echo "release_v = $&release_v"
    echo "release_min_v = $&release_min_v"
    echo "low_mv = $&low_mv"
    echo "high_pct = $&high_pct"
    echo "idd_na = $&idd_na"
  end
end
.endc

.end
