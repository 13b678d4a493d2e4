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
Vslow    slow_src  0         DC {vdd}
Rslow    slow_src  slow      1k

* ------------------------------------------------------------------------------
* Photodiode, 0.6 pF, noise input
* ------------------------------------------------------------------------------

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p
Iph      cathode   in        DC 0 AC 1

* ------------------------------------------------------------------------------
* Circuit and load
* ------------------------------------------------------------------------------

Xdut     vdd 0 in out ibias en_bias precharge slow rx_analog
Xla      out vdd 0 la_input

.control
set num_threads=1
op

* output noise from 10 kHz to 117 MHz
* The drawn core's devices are renumbered on extraction, so Rf's own share
* can no longer be read here by name.
noise v(out) Iph dec 40 10k 117meg
setplot noise2
set out_rms = $&onoise_total

* transimpedance at 1 MHz, used to refer both to the input
ac lin 1 1e6 1e6
let tz_1m = mag(v(out))
let in_rms_na = $out_rms / tz_1m * 1e9
if tz_1m > 0
  if in_rms_na > 0
    echo "in_rms_na = $&in_rms_na"
  end
end
.endc

.end
