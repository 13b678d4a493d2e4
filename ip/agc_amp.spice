* ------------------------------------------------------------------------------
* agc_amp.spice  threshold integrator and overload path for vagc
* ------------------------------------------------------------------------------

.subckt agc_amp pkp pkn ref in tia_out vagc en_bias precharge slow nbias vdd vss

* ------------------------------------------------------------------------------
* Threshold pair
* ------------------------------------------------------------------------------

* The pair is nMOS because the single followers put the peaks and ref between
* about 0.53 V (ss_cold) and 0.86 V (ff_hot), above the range of a pMOS pair.
* Side A is split between pkp and pkn, each half with its own Rthr, so it
* takes their mean. The threshold is the drop across each Rthr at a quarter of
* the tail, so the pair balances with the mean of the peaks about 40 mV above
* ref.
* 10 uA tail, the 2u/1u unit of nbias
XMtail  tail   nbias  vss    vss  sg13_lv_nmos w=2u  l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Every input device is split 1:9 by fingers. The one-finger part always
* drives the integrator. The nine-finger part drives it in the fast gear and
* is switched to vdd in the slow gear and in precharge, so those take a tenth
* of the pair's current with the threshold, set by the balance of the two
* sides, where it was. The split sits in the drains, because a cascode
* splitter left the pair or the cascodes short of headroom at ff_hot or tt.
* weak inversion, so the tail keeps its headroom at ss_cold with ref near 0.53 V
XMqap   stage1 pkp    thp    vss  sg13_lv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqapd  da     pkp    thp    vss  sg13_lv_nmos w=9u  l=0.5u ng=9 ad=1.53p as=1.87p pd=6.12u ps=8.2u
XMqan   stage1 pkn    thn    vss  sg13_lv_nmos w=1u  l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMqand  da     pkn    thn    vss  sg13_lv_nmos w=9u  l=0.5u ng=9 ad=1.53p as=1.87p pd=6.12u ps=8.2u
* about 15 kohm each, 38 mV at 2.5 uA
XRthp   thp    tail   vss    rppd w=0.5u l=29u b=0
XRthn   thn    tail   vss    rppd w=0.5u l=29u b=0
XMqb    mirror ref    tail   vss  sg13_lv_nmos w=2u  l=0.5u ng=2 ad=0.34p as=0.68p pd=0.68u ps=3.36u
XMqbd   db     ref    tail   vss  sg13_lv_nmos w=18u l=0.5u ng=18 ad=3.06p as=3.23p pd=12.24u ps=14.32u

* ------------------------------------------------------------------------------
* Gear
* ------------------------------------------------------------------------------

* The pMOS switches carry the nine-finger current to stage1 and mirror in
* the fast gear and to vdd in the slow gear. They are 0.5u long, because the
* off current of a 0.13u switch at ff_hot is a share of the slow gear's own.
* The overload path enters stage1 directly and is not geared.
* The two that carry it to stage1 and mirror are 8u wide: at ss_cold those
* nodes sit near 0.63 V, so a switch with its gate at vss is in weak
* inversion, and at 2u it dropped 0.45 V, pushed the nine-finger devices into
* triode and put the fast gear's balance at 6 mV against 44 mV in the slow
* gear (DC sweep, stage1 held at its servo level).
XMsad   stage1 seff   da     vdd  sg13_lv_pmos w=8u  l=0.5u  ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMsav   vdd    slow_n da     vdd  sg13_lv_pmos w=2u  l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsbd   mirror seff   db     vdd  sg13_lv_pmos w=8u  l=0.5u  ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMsbv   vdd    slow_n db     vdd  sg13_lv_pmos w=2u  l=0.5u  ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* The pair also runs at a tenth during precharge. At full strength it pulled
* against the overload path in a cycle of about 0.45 us, and the coupling
* capacitors caught tia_out wherever the cycle stood at the release.
* slow_n = NOR(slow, precharge) and seff its inverse, minimum logic
XMsnor_p1 snor   slow      vdd  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsnor_p2 slow_n precharge snor vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMsnor_n1 slow_n slow      vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMsnor_n2 slow_n precharge vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMseff_p  seff   slow_n    vdd  vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMseff_n  seff   slow_n    vss  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------------------

* wide, so the drains sit high enough to keep the pair saturated at ff_hot
XMla    mirror mirror vdd    vdd  sg13_lv_pmos w=8u  l=1u   ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMlb    stage1 mirror vdd    vdd  sg13_lv_pmos w=8u  l=1u   ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u

* ------------------------------------------------------------------------------
* Output stage and integrator
* ------------------------------------------------------------------------------

* pMOS output at half the mirror's current density, wide for its 10 uA so that
* vagc reaches its ceiling with little further travel of stage1 at ss_cold
XMout  vagc   stage1 vdd vdd sg13_lv_pmos w=32u l=1u ng=8 ad=5.44p as=6.8p pd=2.72u ps=11.4u
* 10 uA sink
XMsrc  vagc   nbias  vss vss sg13_lv_nmos w=2u  l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* Miller integrator of 5 pF with a zero near 0.25 us (Rzero about 51 kohm)
XCint  vagc   zero   cap_cmim w=57.7u l=57.7u
XRzero zero   zmid   vss rhigh w=0.5u l=7.8u b=0
XRzero2 zmid  stage1 vss rhigh w=0.5u l=7.8u b=0

* The fast gear shorts the half of Rzero at stage1. The zero's share of vagc
* falls with the integrator current at the shift, and at ss_cold the fast
* gear still carries several uA there at light levels near the overload trip,
* so the whole Rzero stepped vagc down by up to 0.23 V. The gate pair is a
* transmission gate, because the half sits near 0.6 V at ss_cold and near
* 0.9 V at ff_hot. The pMOS carries the short at ss_cold with a few kohm,
* small beside the 25 kohm half, and the nMOS takes over where stage1 is low.
XMzsn  zmid   slow_n stage1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMzsp  zmid   seff   stage1 vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Overload path
* ------------------------------------------------------------------------------

* The path compares the DC drop across the feedback, the low-passed difference
* of in and tia_out, with a trip set by Rtrip, and sinks a bounded current
* from stage1 only while the drop is above the trip. The drop is zero in the
* dark and 80 to 120 mV in regulation at 1 and 2 mA p-p, and it grows to
* several hundred mV once the input stage leaves its range, because in stays
* at the Vgs of M1. During precharge, while the coupling of the gain stage is
* still shorted, the path acquires vagc at a 30 mV trip. At the middle and
* high levels that is below the regulated drop, so vagc leaves precharge
* above its final value and the peak loop trims it down in the fast gear; at
* the lightest regulated levels the path lifts vagc only part of the way to
* the shunt's threshold and the slow gear finishes the climb. At a 63 mV trip the
* path left vagc in the dead band below the shunt's threshold at 20 to 35 uA
* p-p at ss_cold, where the fast gear could not lift it to about 1.03 V
* before the shift.

* drop low-pass, 80 kohm and 2 pF for 160 ns, longer than a run of seven bits
XRlpin  in      in_lp  vss  rppd w=0.5u l=158u b=0
XClpin  in_lp   vss    cap_cmim w=36.5u l=36.5u
XRlp    tia_out tia_lp vss  rppd w=0.5u l=158u b=0
XClp    tia_lp  vss    cap_cmim w=36.5u l=36.5u

* About 27 kohm beside each low-pass resistor during precharge, 40 ns, so the
* acquisition settles inside precharge instead of overshooting to the ceiling.
* The 2u/0.13u switches add a few kohm at most, small beside the 27 kohm.
XRlpinf in      lpinf  vss  rppd w=0.5u l=52u b=0
XMlpins lpinf   precharge in_lp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRlpf   tia_out lpf    vss  rppd w=0.5u l=52u b=0
XMlps   lpf     precharge tia_lp vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* trip pair, 10 uA tail
* Rtrip of about 6 kohm puts the balance at 30 mV of drop during precharge.
* From the release on a further 31.5 kohm in series lifts the trip to
* about 190 mV, above the regulated drop at 2 mA p-p (105 to 120 mV at
* ff_hot), so after acquisition the path acts only when the input stage
* leaves its range and the peak loop alone trims vagc in both gears. A run of
* 72 ones at 1 mA p-p lifts the drop to about 150 mV at ff_hot, where a
* trip near 175 mV let the rectifier leak enough to raise vagc by 20 mV over
* the run and close the decision at its end. The tail
* and the rectifier are the same in both cases, so after the release the path
* keeps its full 40 uA. in sits 0.4 to 0.6 V above vss, which leaves the tail
* 0.18 V at ss_cold in regulation.
XMotail otail   nbias  vss   vss  sg13_lv_nmos w=2u  l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoa    oa      in_lp  osrc  vss  sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u
XRtrip2 osrc    omid   vss   rppd w=1u l=122u b=0
XMoshort osrc   precharge omid vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XRtrip  omid    otail  vss   rppd w=1u l=23.3u b=0
XMob    vdd     tia_lp otail vss  sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u

* rectifier
* The trip side's current is mirrored against a 5 uA sink, half the tail, and
* only the excess reaches the diode. Below the trip ox falls near vss and the
* path adds nothing to the threshold pair. The diode and its 1:8 mirror are
* narrow and 8u long, because in the slow gear the pair drives stage1 with a
* few hundred nA, and the subthreshold current of a 2u long mirror with ox at
* 34 mV below the trip moved the balance by 11 mV at ff_hot.
XModa   oa      oa     vdd   vdd  sg13_lv_pmos w=4u   l=1u   ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMomir  ox      oa     vdd   vdd  sg13_lv_pmos w=4u   l=1u   ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMofix  ox      nbias  vss   vss  sg13_lv_nmos w=1u   l=1u   ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMorect ox      ox     vss   vss  sg13_lv_nmos w=0.5u l=8u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* 1:8 into stage1, at most 40 uA, 8 V/us on vagc
* The current enters the integrator beside the threshold pair, so the
* overload loop has the same zero and stays linear near its trip. With the
* 30 mV trip a 1:4 pull during precharge left vagc below the shunt's
* threshold at the shift from 17 to 19 uA p-p at ss_cold.
XMopull  stage1  ox      vss     vss  sg13_lv_nmos w=4u   l=8u    ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* ------------------------------------------------------------------------------
* Power-down hold
* ------------------------------------------------------------------------------

* Nothing holds vagc during precharge. In the dark the threshold pair, at a
* tenth there, sees the peaks equal to ref and keeps vagc at vss, and with
* light the overload path lifts it.
* enable_n from a minimum inverter
XMeinv_p enable_n en_bias  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMeinv_n enable_n en_bias  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold   vagc     enable_n vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoff    stage1   en_bias  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends agc_amp
