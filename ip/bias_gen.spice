* ------------------------------------------------------------------------------
* bias_gen.spice  nbias and pbias from ibias, with power-down
* ------------------------------------------------------------------------------

.subckt bias_gen ibias en_bias nbias pbias vdd vss

* ibias diode, five 2u/1u fingers for 50 uA
* It stays connected in power-down, so ibias always returns to vss.
XMdiode    ibias     ibias     vss   vss  sg13_lv_nmos w=10u  l=1u    ng=5  ad=2.2p  as=2.2p  pd=14.2u ps=14.2u

* nbias pass gate, sized to charge the nbias line in 30 ns
XMpassn    ibias     en_bias   nbias vss  sg13_lv_nmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpassp    ibias     en_bias_n nbias vdd  sg13_lv_pmos w=4u   l=0.13u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u

* pbias diode, 15 fingers each
* The 150 uA settles the pbias line, about 15 pF of gates, within 0.1 us.
XMsink     pbias     nbias     vss   vss  sg13_lv_nmos w=30u  l=1u    ng=15 ad=6p    as=6p    pd=38u   ps=38u
XMpdiode   pbias     pbias     vdd   vdd  sg13_lv_pmos w=120u l=1u    ng=15 ad=24p   as=24p   pd=134u  ps=134u

* power-down clamps, minimum width
XMclampn   nbias     en_bias_n vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMclampp   pbias     en_bias   vdd   vdd  sg13_lv_pmos w=4u   l=0.13u ng=1  ad=1.36p as=1.36p pd=8.68u ps=8.68u

* enable inverter, minimum
XMinvn     en_bias_n en_bias   vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinvp     en_bias_n en_bias   vdd   vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

Cwire_nbias  nbias  vss  20f
Cwire_pbias  pbias  vss  20f

.ends bias_gen
