* ------------------------------------------------------------------------------
* out_driver.spice  pMOS source follower driving out
* ------------------------------------------------------------------------------

.subckt out_driver buf out pbias vdd vss

* follower, well tied to its source
* Wide for a low Vsg, which keeps the source in saturation at the highest out.
XMfollow   vss       buf       out  out  sg13_lv_pmos w=400u l=0.2u  ng=80 ad=76p    as=77.5p  pd=430.4u ps=441u

* source, 48 fingers of 8u/1u
XMsource   out       pbias     vdd  vdd  sg13_lv_pmos w=384u l=1u    ng=48 ad=72.96p as=75.36p pd=402.24u ps=418.84u

Cwire_out  out  vss  10f

.ends out_driver
