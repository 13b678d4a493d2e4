* ------------------------------------------------------------------------------
* out_driver.spice  pMOS source follower driving out
* ------------------------------------------------------------------------------

.subckt out_driver buf out pbias vdd vss

* follower, well tied to its source
* Wide for a low Vsg, which keeps the source in saturation at the highest out.
XMfollow   vss       buf       out  out  sg13_lv_pmos w=400u l=0.2u  ng=80 ad=76p    as=77.5p  pd=430.4u ps=441u

* source, 48 fingers of 8u/1u
XMsource   out       pbias     vdd  vdd  sg13_lv_pmos w=384u l=1u    ng=48 ad=72.96p as=75.36p pd=402.24u ps=418.84u

* power-down hold, about 3 Mohm from vdd to vss through out
* Both followers are off in power-down, so this divider alone sets out. Its
* ratio of 0.762 lies in the middle of the enabled dark level over the corners
* (0.746 to 0.776 of vdd), and it loads out with only 0.54 Mohm when enabled.
XRholdtop  vdd       out       vss  rhigh w=0.5u l=242u  b=0
XRholdbot  out       vss       vss  rhigh w=0.5u l=773u  b=0

Cwire_out  out  vss  10f

.ends out_driver
