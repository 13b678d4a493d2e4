* ------------------------------------------------------------------------------
* gain_stage.spice  AC-coupled nMOS pair with rppd loads
* ------------------------------------------------------------------------------

.subckt gain_stage tia_out gp gn precharge slow nbias vdd vss

* ------------------------------------------------------------------------------
* Coupling network
* ------------------------------------------------------------------------------

* coupling capacitors, 5 pF
* Larger than 3 pF because the pair's gate capacitance divides the signal, and
* because the bias resistor noise falls with the capacitance at a fixed 0.5 us.
XCsig      tia_out   gate_sig  cap_cmim w=57.7u l=57.7u
XCref      gate_ref  vss       cap_cmim w=57.7u l=57.7u

* bias resistors, 100 kohm for 0.5 us
* rppd rather than rhigh, because rhigh would stretch the time constant to
* 0.8 us at ss_cold and shrink it to 0.36 us at ff_hot, and any move of
* tia_out left after release decays at this rate.
XRsig      gate_sig  vrep      vss  rppd  w=0.5u l=197u b=0
XRref      gate_ref  vrep      vss  rppd  w=0.5u l=197u b=0

* fast coupling
* In the fast gear about 25 kohm beside each bias resistor shortens the
* high-pass to 0.1 us by RC (136 ns from tia_out to out in AC at tt, against
* 580 ns in the slow gear, model bench, extracted core). The offset that the capacitors catch at the
* release, from the bits they hold and from the trim of vagc after it, then
* decays before ready instead of over 0.5 us. The slow gear opens the
* switches, so long runs see the full 0.5 us. The transmission gates are the
* precharge shorts' own, because the gates sit near vrep, about 0.56 to
* 0.75 V over the corners, where one polarity alone is weak.
XRfsig     gate_sig  fsig      vss  rppd  w=0.5u l=49u   b=0
XRfref     gate_ref  fref      vss  rppd  w=0.5u l=49u   b=0
XMfsigsn   fsig      slow_n    vrep vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfsigsp   fsig      slow      vrep vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfrefsn   fref      slow_n    vrep vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfrefsp   fref      slow      vrep vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* gear inverter, minimum
XMslowinvn slow_n    slow      vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMslowinvp slow_n    slow      vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* precharge shorts
* Each short has about 8 kohm in series, 40 ns with the coupling capacitor, so
* the capacitor is left holding the mean of tia_out over several bits when the
* short opens, not the level of the bit at that instant. The switches are then
* minimum.
XRpsig     gate_sig  psig      vss  rhigh w=0.5u l=2.5u b=0
XRpref     gate_ref  pref      vss  rhigh w=0.5u l=2.5u b=0
XMsigsn    psig      short     vrep vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsigsp    psig      short_n   vrep vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrefsn    pref      short     vrep vss  sg13_lv_nmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrefsp    pref      short_n   vrep vdd  sg13_lv_pmos w=2u   l=0.13u ng=1  ad=0.68p as=0.68p pd=4.68u ps=4.68u

* short control, minimum inverters
XMinv1n    short_n   precharge vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinv1p    short_n   precharge vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMinv2n    short     short_n   vss  vss  sg13_lv_nmos w=0.5u l=0.13u ng=1  ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMinv2p    short     short_n   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u ng=1  ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Gate bias replica
* ------------------------------------------------------------------------------

* The replica device runs at the pair's current density above 0.25 V, so the
* tail keeps its headroom as the threshold moves. Its 110 uA, a local 1:10
* pMOS mirror, also charges both coupling capacitors within the precharge.
* The 10 uA sink and 8u/1u diode feed the 80u mirror, and Rsrc of about
* 2.5 kohm lifts the replica about 0.27 V at 110 uA.
XMrsink    rdiode    nbias     vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u   ps=4.68u
XMrdiode   rdiode    rdiode    vdd  vdd  sg13_lv_pmos w=8u   l=1u    ng=1  ad=2.72p as=2.72p pd=16.68u  ps=16.68u
XMrmirror  vrep      rdiode    vdd  vdd  sg13_lv_pmos w=80u  l=1u    ng=10 ad=15.2p as=17.6p pd=83.8u   ps=100.4u
XMreplica  vrep      vrep      rsrc vss  sg13_lv_nmos w=110u l=0.3u  ng=22 ad=20.9p as=22.4p pd=118.36u ps=128.96u
XRsrc      rsrc      vss       vss  rppd  w=2u   l=19u   b=0

* ------------------------------------------------------------------------------
* Pair
* ------------------------------------------------------------------------------

* pair at gm/Id near 22, l=0.3u because the length spread doubles the
* threshold mismatch at 0.2u
XMsig      dsig      gate_sig  tail vss  sg13_lv_nmos w=300u l=0.3u  ng=60 ad=57p   as=58.5p pd=322.8u  ps=333.4u
XMref      dref      gate_ref  tail vss  sg13_lv_nmos w=300u l=0.3u  ng=60 ad=57p   as=58.5p pd=322.8u  ps=333.4u

* tail, 60 fingers of 2u/1u
XMtail     tail      nbias     vss  vss  sg13_lv_nmos w=120u l=1u    ng=60 ad=22.8p as=23.4p pd=142.8u  ps=147.4u

* cascodes
* The pair's output resistance is only about four times the load, which holds
* the gain near 1.8 without them.
XMcassig   gp        vcas      dsig vss  sg13_lv_nmos w=80u  l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u  ps=96.68u
XMcasref   gn        vcas      dref vss  sg13_lv_nmos w=80u  l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u  ps=96.68u

* cascode gate about 0.12 V below VDD, 10 uA through about 12 kohm, floats to VDD
* in power-down
XRcas      vdd       vcas      vss  rppd  w=1u   l=45u   b=0
XMcassink  vcas      nbias     vss  vss  sg13_lv_nmos w=2u   l=1u    ng=1  ad=0.68p as=0.68p pd=4.68u   ps=4.68u

* loads, 0.29 V drop
XRloadp    vdd       gp        vss  rppd  w=4u   l=14.7u b=0
XRloadn    vdd       gn        vss  rppd  w=4u   l=14.7u b=0

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

Cwire_gate_sig  gate_sig  vss  15f
Cwire_gate_ref  gate_ref  vss  15f
Cwire_vrep      vrep      vss  10f
Cwire_tail      tail      vss  10f
Cwire_dsig      dsig      vss  5f
Cwire_dref      dref      vss  5f
Cwire_vcas      vcas      vss  10f
Cwire_gn        gn        vss  8f

.ends gain_stage
