* ------------------------------------------------------------------------------
* wake.sp  wake-up from enable to ready, dark and lit
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include seq_harness.spice
.include la_input.spice
.include $ROOT/build/stim/light_wake.spice

* For hand runs only. The sign-off tool drops this line and supplies the kit
* cells that the harness instantiates.
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------

Vdd      vdd      0        {vdd}
Vpd      cathode  0        2.5
Vibsup   ibsup    0        2.5
Iib      ibsup    ibias    50u

* ------------------------------------------------------------------------------
* Clock, enable and light
* ------------------------------------------------------------------------------

* 19.44 MHz, sampled by the sequencer on its falling edge
Vclk     clk_src  0        PULSE(0 {vdd} 20n 1n 1n 24.72n 51.44n)
Rclk     clk_src  clk      50

* Both cases share one transient because Icarus can't be restarted inside one
* ngspice run. The first enable is in the dark, and the light comes on in the
* power-down before the second. Each enable edge lands 5 ns after a falling
* clock edge, the slowest phase short of a setup race.
Ven      en_src   0        PWL(0 0  513.5n 0  514.5n {vdd}  5.7u {vdd}  5.701u 0
+                              6.8922u 0  6.8932u {vdd})
Ren      en_src   en       50

* The 2 mA step comes 0.1 us before the dark case ends, after it has been
* measured even with a 2 us wake-up, so the input clamps see it while enabled
* and then through the entry into power-down. From 5.9 us the photodiode
* carries 1 mA p-p PRBS7, which the peak loop sees from the lit enable on.
Istep    cathode  in       PWL(0 0  5.6u 0  5.601u 2m  5.9u 2m  5.901u 0)
Xpd      in       cathode  light_wake

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xseq     en clk en_bias precharge slow ready vdd 0 seq_harness
Xla      out vdd 0 la_input

* ------------------------------------------------------------------------------
* Measurement
* ------------------------------------------------------------------------------

.control
set num_threads=1
save v(vdd) v(en) v(ready) v(out) v(in) xdut.vagc xdut.pkp xdut.pkn xdut.ref

* reltol=1e-3 in place of the project's 1e-4 kept every printed figure at tt
* within the tolerances of the README's section "CPU time".
option reltol=1e-3

tran 2n 11.9u

* A measure that fails leaves its sentinel behind, and no figure is printed.
let pattern = 127 / 155.52e6
let late    = 3e-6
meas tran supply find v(vdd) at=100n
let mid = supply / 2

let en_dark = -1
let ready_dark = -1
let en_light = -1
let ready_light = -1
let ready_low_dark = -1
let ready_low_light = -1
meas tran en_dark when v(en)=mid rise=1
meas tran ready_dark when v(ready)=mid rise=1
meas tran en_light when v(en)=mid rise=1 td=6u
meas tran ready_light when v(ready)=mid rise=1 td=6u
meas tran ready_low_dark find v(ready) at=500n
meas tran ready_low_light find v(ready) at=6.85u

* Output DC level as the mean over one whole PRBS7 pattern, the one ending
* at ready and the one ending 3 us later. The dark case uses the same windows.
let valid_dark = en_dark gt 0 and ready_dark gt en_dark + pattern and ready_dark + late lt 5.6e-6
let valid_dark = valid_dark and ready_low_dark ge 0 and ready_low_dark lt mid
let valid_light = en_light gt 0 and ready_light gt en_light and ready_light + late lt 11.9e-6
let valid_light = valid_light and ready_low_light ge 0 and ready_low_light lt mid

if valid_dark
  let from_ready = ready_dark - pattern
  let from_final = ready_dark + late - pattern
  let to_final = ready_dark + late
  let out_ready_dark = -1
  let out_final_dark = -1
  meas tran out_ready_dark avg v(out) from=$&from_ready to=$&ready_dark
  meas tran out_final_dark avg v(out) from=$&from_final to=$&to_final
  if out_ready_dark gt 0 and out_final_dark gt 0
    let wake_dark_us = (ready_dark - en_dark) / 1e-6
    let ready_error_dark_mv = abs(out_ready_dark - out_final_dark) / 1e-3
    echo "wake_dark_us = $&wake_dark_us"
    echo "ready_error_dark_mv = $&ready_error_dark_mv"
  end
end

if valid_light
  let from_ready = ready_light - pattern
  let from_final = ready_light + late - pattern
  let to_final = ready_light + late
  let out_ready_light = -1
  let out_final_light = -1
  meas tran out_ready_light avg v(out) from=$&from_ready to=$&ready_light
  meas tran out_final_light avg v(out) from=$&from_final to=$&to_final
  if out_ready_light gt 0 and out_final_light gt 0
    let wake_light_us = (ready_light - en_light) / 1e-6
    let ready_error_light_mv = abs(out_ready_light - out_final_light) / 1e-3
    echo "wake_light_us = $&wake_light_us"
    echo "ready_error_light_mv = $&ready_error_light_mv"
  end
end

* gain control in the dark, 3 us after ready
let vagc_dark = -1
let pk_ref_dark = -1
meas tran vagc_dark find v(xdut.vagc) at=5.25u
let pk_ref = (v(xdut.pkp) + v(xdut.pkn)) / 2 - v(xdut.ref)
meas tran pk_ref_dark find pk_ref at=5.25u
if vagc_dark gt -1 and pk_ref_dark gt -1
  let vagc_dark_mv = vagc_dark / 1e-3
  let pk_ref_dark_mv = pk_ref_dark / 1e-3
  echo "vagc_dark_mv = $&vagc_dark_mv"
  echo "pk_ref_dark_mv = $&pk_ref_dark_mv"
end

* input voltage over the 2 mA step while enabled, in power-down under light
* and over the lit enable
let vin_step = -1
let vin_pd = -1
let vin_enable = -1
meas tran vin_step max v(in) from=5.6u to=5.7u
meas tran vin_pd max v(in) from=5.7u to=6.89u
meas tran vin_enable max v(in) from=6.89u to=9.5u
if vin_step gt 0 and vin_pd gt 0 and vin_enable gt 0
  let vin_step_mv = vin_step / 1e-3
  let vin_pd_mv = vin_pd / 1e-3
  let vin_enable_mv = vin_enable / 1e-3
  let vin_max_mv = vin_step_mv
  if vin_pd_mv gt vin_max_mv
    let vin_max_mv = vin_pd_mv
  end
  if vin_enable_mv gt vin_max_mv
    let vin_max_mv = vin_enable_mv
  end
  echo "vin_step_mv = $&vin_step_mv"
  echo "vin_pd_mv = $&vin_pd_mv"
  echo "vin_enable_mv = $&vin_enable_mv"
  echo "vin_max_mv = $&vin_max_mv"
end

* worst of the two cases
if valid_dark and valid_light
  if out_ready_dark gt 0 and out_final_dark gt 0 and out_ready_light gt 0 and out_final_light gt 0
    let wake_us = wake_dark_us
    if wake_light_us gt wake_us
      let wake_us = wake_light_us
    end
    let ready_error_mv = ready_error_dark_mv
    if ready_error_light_mv gt ready_error_mv
      let ready_error_mv = ready_error_light_mv
    end
    echo "wake_us = $&wake_us"
    echo "ready_error_mv = $&ready_error_mv"
  end
end

* waves for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(ready) v(out) v(xdut.vagc)
.endc

.end
