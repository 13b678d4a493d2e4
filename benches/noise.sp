noise.sp  input-referred noise current, 10 kHz to 117 MHz
* ------------------------------------------------------------------------------
* noise.sp  input-referred noise, gain control idle
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice
.include $ROOT/benches/la_input.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u

* the DC values set the operating point, the edges only matter in transient
Ven      en_src    0         DC {vdd}  PWL(0 0 1n {vdd})
Ren      en_src    en_bias   1k
Vpre     pre_src   0         DC 0      PWL(0 {vdd} 1n 0)
Rpre     pre_src   precharge 1k

* ------------------------------------------------------------------------------
* Photodiode, 0.6 pF, noise input
* ------------------------------------------------------------------------------

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p
Iph      cathode   in        DC 0 AC 1

* ------------------------------------------------------------------------------
* Circuit and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 in out ibias en_bias precharge rx_analog
Xla      out vdd 0 la_input

.control
set num_threads=1
op

* output noise from 10 kHz to 117 MHz, and the feedback resistor's part of it
noise v(out) Iph dec 40 10k 117meg 1
setplot noise1
let rf_density = onoise_n.xdut.xcore.xinput.xrf.nr1
let rf_integral = sqrt(integ(rf_density^2))
let rf_last = rf_integral[length(rf_integral) - 1]
set rf_rms = $&rf_last
setplot noise2
set out_rms = $&onoise_total

* transimpedance at 1 MHz, used to refer both to the input
ac lin 1 1e6 1e6
let tz_1m = mag(v(out))
let in_rms_na = $out_rms / tz_1m * 1e9
let rf_noise_na = $rf_rms / tz_1m * 1e9
if tz_1m > 0
  if in_rms_na > 0
    echo "in_rms_na = $&in_rms_na"
  end
  if rf_noise_na > 0
    echo "rf_noise_na = $&rf_noise_na"
  end
end
.endc

.end
