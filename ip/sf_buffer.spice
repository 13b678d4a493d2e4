* ------------------------------------------------------------------------------
* sf_buffer.spice  nMOS source follower on gp
* ------------------------------------------------------------------------------

.subckt sf_buffer gp buf nbias vdd vss

* follower, l=0.3u to keep the length spread out of its offset
XMfollow   vdd       gp        buf  vss  sg13_lv_nmos w=80u  l=0.3u  ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u

* sink, 40 fingers of 2u/1u
* The 0.4 mA sets the follower's Vgs so that out stays 0.15 V below VDD at
* ss_cold and buf above 0.18 V at the lowest gp.
XMsink     buf       nbias     vss  vss  sg13_lv_nmos w=80u  l=1u    ng=40 ad=15.2p as=15.8p pd=95.2u  ps=99.8u

* power-down pull-up, about 300 kohm
* With nbias at vss both follower and sink are off, so buf would float. Holding
* it at vdd keeps the output pMOS off against the hold on out. Enabled it adds
* 2 uA to the 0.4 mA sink.
XRpull     vdd       buf       vss  rhigh w=0.5u l=101u  b=0

.ends sf_buffer
