* ------------------------------------------------------------------------------
* rx_analog.spice  analog top of the savanna-rx front end
* ------------------------------------------------------------------------------

.include rx_core.spice
.include agc_amp.spice
.include gain_stage.spice
.include sf_buffer.spice
.include out_driver.spice
.include bias_gen.spice

.subckt rx_analog vdd vss in out ibias en_bias precharge slow

* bias
Xbias    ibias en_bias nbias pbias vdd vss bias_gen

* input stage, shunt and peak detector
Xcore    in tia_out vagc gp gn pkp pkn ref en_bias precharge slow pbias nbias vdd vss rx_core

* gain control amplifier
Xagc     pkp pkn ref in tia_out vagc en_bias precharge slow nbias vdd vss agc_amp

* signal path
Xgain    tia_out gp gn precharge slow nbias vdd vss gain_stage
Xbuffer  gp buf nbias vdd vss sf_buffer
Xdriver  buf out pbias vdd vss out_driver

* estimated wiring between blocks
Cwire_tia_out  tia_out vss 10f
Cwire_gp       gp      vss 8f
Cwire_buf      buf     vss 8f
Cwire_vagc     vagc    vss 10f
Cwire_in       in      vss 5f

.ends rx_analog
