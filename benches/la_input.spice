* ------------------------------------------------------------------------------
* la_input.spice  limiting-amplifier input model, the load of out
* ------------------------------------------------------------------------------

.subckt la_input in vdd vss

* route from the macro to the amplifier
Cwire_in   in        vss       50f

* reference, low-passed with 4 us
XRref      in        ref       vss  rhigh w=0.5u l=338u  b=0
XCref      ref       vss       cap_cmim w=51.6u l=51.6u

* input pair with its own resistor tail
XMinp      outn      in        tail vss  sg13_lv_nmos w=10u  l=0.13u ng=2  ad=1.9p  as=3.4p  pd=10.76u ps=21.36u
XMref      outp      ref       tail vss  sg13_lv_nmos w=10u  l=0.13u ng=2  ad=1.9p  as=3.4p  pd=10.76u ps=21.36u
XRtail     tail      vss       vss  rppd  w=2u   l=18u   b=0
XRloadn    vdd       outn      vss  rppd  w=2u   l=15u   b=0
XRloadp    vdd       outp      vss  rppd  w=2u   l=15u   b=0

.ends la_input
