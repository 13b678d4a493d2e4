* ------------------------------------------------------------------------------
* rx_core.spice  input stage, gain-control shunt and peak detector
* ------------------------------------------------------------------------------

.include tia_input.spice
.include agc_peak.spice

.subckt rx_core in tia_out vagc gp gn pkp pkn ref en_bias precharge slow pbias nbias vdd vss

Xinput in tia_out vagc en_bias pbias nbias vdd vss tia_input
Xpeak  gp gn pkp pkn ref precharge slow nbias vdd vss agc_peak

* Main shunt across Rf. W/L 1230 carries 1.2 mA in saturation at ss_cold
* with its gate at the top of the vagc range.
XMshunt in vagc tia_out vss sg13_lv_nmos w=160u l=0.13u ng=32 ad=27.2p as=28.9p pd=10.88u ps=21.56u

* 6 pF, because the shunt's gate capacitance couples the data at tia_out into
* vagc, 10 mV p-p at 1 mA p-p with 2 pF. The shunt overlaps would also bridge
* in and tia_out through vagc and cost bandwidth.
XCvagc  vagc vss cap_cmim w=63.2u l=63.2u

.ends rx_core
