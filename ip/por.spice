* ------------------------------------------------------------------------------
* por.spice  power-on reset for the sequencer
* ------------------------------------------------------------------------------

.subckt por vdd vss rst_n

* ------------------------------------------------------------------------------
* Level sense
* ------------------------------------------------------------------------------

* sense follows vdd one pMOS threshold down, so it stays near vss until vdd
* passes about 0.3 V and the detector can't act at lower supplies. The branch
* draws about 2 uA, and only until release, when rst_n opens the switch.
XMsw     top    rst_n  vdd   vdd  sg13_lv_pmos w=1u    l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdio    top    sense  sense vdd  sg13_lv_pmos w=1u    l=0.5u  ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRsense  sense  vss    vss   rhigh w=0.5u l=100u b=0

* ------------------------------------------------------------------------------
* Detector and latch
* ------------------------------------------------------------------------------

* Two long devices in series leak little while vdd is low, so the pull-up
* holds trip high there even at ff_hot.
XMdet_a  trip   sense  mid   vss  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMdet_b  mid    sense  vss   vss  sg13_lv_nmos w=1u    l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* The pull-up is wide so that it wins at low supply, and the resistor limits
* it to about 2 uA at the trip, which sets the release level with the
* detector. It turns off once good is high, so no current flows after release.
XMpull   pull   good   vdd   vdd  sg13_lv_pmos w=4u    l=0.5u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRpull   pull   trip   vss   rhigh w=0.5u l=150u b=0

* keeper, holds trip low after release against the pull-up's leakage
XMkeep   trip   good   vss   vss  sg13_lv_nmos w=0.15u l=4u    ng=1 ad=0.05p as=0.05p pd=0.97u ps=0.97u

* Skewed towards good low, so the latch starts armed.
XMgood_n good   trip   vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgood_p good   trip   vdd   vdd  sg13_lv_pmos w=0.3u  l=0.3u  ng=1 ad=0.1p  as=0.1p  pd=1.28u ps=1.28u

* Hold the armed state through a fast ramp, about 100 fF each.
XCtrip   vdd    trip   cap_cmim w=8u l=8u
XCgood   good   vss    cap_cmim w=8u l=8u

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

* Both stages are skewed towards rst_n low, which keeps rst_n below 30 mV at
* 0.1 V supply. rst_b falls only once good is at about 70 % of vdd, where the
* pull-up is off and the keeper on. With an even first stage, rst_n opened the
* sense switch while the latch was still undecided, and rst_n chattered five
* times on the 100 us ramp.
XMrstb_n rst_b  good   vss   vss  sg13_lv_nmos w=0.15u l=2u    ng=1 ad=0.05p as=0.05p pd=0.97u ps=0.97u
XMrstb_p rst_b  good   vdd   vdd  sg13_lv_pmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrst_n  rst_n  rst_b  vss   vss  sg13_lv_nmos w=1u    l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMrst_p  rst_n  rst_b  vdd   vdd  sg13_lv_pmos w=0.5u  l=0.5u  ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends por
