core.sp  bandwidth of the core alone, gain control idle
* ------------------------------------------------------------------------------
* core.sp  bandwidth of rx_core into the gain stage, gain control idle
* ------------------------------------------------------------------------------

.include ../ip/rx_analog.spice

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd      vdd       0         {vdd}
Vibsup   ibsup     0         2.5
Iib      ibsup     ibias     50u
Ven      en_bias   0         {vdd}
Vpre     precharge 0         0
Vslow    slow      0         {vdd}

* vagc held at the bottom of its range, which leaves both shunts off
Vagc     vagc      0         0

* ------------------------------------------------------------------------------
* Photodiode, 0.6 pF, 1 A AC
* ------------------------------------------------------------------------------

Vcath    cathode   0         2.5
Cpd      in        cathode   0.6p
Iph      cathode   in        DC 0 AC 1

* ------------------------------------------------------------------------------
* Bias, core and load
* ------------------------------------------------------------------------------

Xbias    ibias en_bias nbias pbias vdd 0 bias_gen
Xdut     in tia_out vagc gp gn pkp pkn ref en_bias precharge slow pbias nbias vdd 0 rx_core
Xgain    tia_out gp gn precharge slow nbias vdd 0 gain_stage

.control
set num_threads=1
save tia_out
op
ac dec 40 100k 3G

* The midband level is read at 20 MHz, well below the roll-off. A failed
* meas keeps its old value, so each one starts from a marker.
let tz_mid = -1e30
let bw = -1
let tz = db(v(tia_out))
meas ac tz_mid find tz at=20e6
let tz_3db = tz_mid - 3
meas ac bw when tz=tz_3db fall=1 from=20e6

if tz_mid > -1e29
  echo "tz_mid_dbohm = $&tz_mid"
end
if bw > 0
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
end
.endc

.end
