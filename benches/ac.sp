ac.sp  transimpedance and bandwidth with the gain control idle
* ------------------------------------------------------------------------------
* ac.sp  transimpedance and bandwidth, gain control idle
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
* Photodiode, 0.6 pF, 1 A AC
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
save out
op
ac dec 40 100k 3G

* A failed meas keeps its old value, so each one starts from a marker.
* The bandwidth is read 3 dB below the midband level, the peak between 1 MHz
* and 100 MHz, because at ff_hot 1 MHz still lies on the coupling high-pass.
let tz_1m = -1e30
let tz_mid = -1e30
let bw = -1
let tz = db(v(out))
meas ac tz_1m find tz at=1e6
meas ac tz_mid max tz from=1e6 to=100e6
let tz_3db = tz_mid - 3
meas ac bw when tz=tz_3db fall=1 from=1e6

if tz_1m > -1e29
  echo "tz_dbohm = $&tz_1m"
end
if tz_mid > -1e29
  echo "tz_mid_dbohm = $&tz_mid"
  if bw > 0
    let bw_mhz = bw / 1e6
    echo "bw_mhz = $&bw_mhz"
  end
end

* response for the datasheet plot
set wr_singlescale
set wr_vecnames
wrdata ac.dat v(out)
.endc

.end
