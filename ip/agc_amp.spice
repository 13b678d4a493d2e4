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
* the tail, so the pair balances with the mean of the peaks about 50 mV above
* ref.
* 10 uA tail, the 2u/1u unit of nbias
XMtail  tail   nbias  vss    vss  sg13_lv_nmos w=2u  l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* weak inversion, so the tail keeps its headroom at ss_cold with ref near 0.53 V
XMqap   da     pkp    thp    vss  sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.68u ps=11.36u
XMqan   da     pkn    thn    vss  sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.7p as=3.4p pd=0.68u ps=11.36u
* about 15 kohm each, 38 mV at 2.5 uA
XRthp   thp    tail   vss    rppd w=0.5u l=29u b=0
XRthn   thn    tail   vss    rppd w=0.5u l=29u b=0
XMqb    db     ref    tail   vss  sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u

* ------------------------------------------------------------------------------
* Gear
* ------------------------------------------------------------------------------

* Each side's current splits 1:9 between a cascode to the integrator and a
* cascode to vdd. In the fast gear the dump cascodes are off and the pair's
* whole current reaches stage1. In the slow gear a tenth does, so the peak loop
* is ten times slower, while the threshold, set by the balance of the two
* sides, stays where it was. The overload path enters stage1 directly and is
* not geared. The pair also runs at a tenth during precharge, when the peaks
* are held at ref and say nothing, so it barely pulls against the overload
* path there and its zero resistor adds no step to vagc at the release.
XMca    stage1 vcs    da     vss  sg13_lv_nmos w=4u  l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcad   vdd    gear   da     vss  sg13_lv_nmos w=36u l=0.5u ng=9 ad=6.8p as=6.8p pd=3.4u ps=3.4u
XMcb    mirror vcs    db     vss  sg13_lv_nmos w=4u  l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMcbd   vdd    gear   db     vss  sg13_lv_nmos w=36u l=0.5u ng=9 ad=6.8p as=6.8p pd=3.4u ps=3.4u

* cascode gate about 0.15 V below vdd, 10 uA through about 15 kohm
XRcs    vdd    vcs    vss    rppd w=1u  l=57.5u b=0
XMcs    vcs    nbias  vss    vss  sg13_lv_nmos w=2u  l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* gear gate, vss in the fast gear and vcs otherwise, minimum devices
XMnor_p1 nor_mid slow    vdd     vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnor_p2 fast    precharge nor_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMnor_n1 fast    slow    vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMnor_n2 fast    precharge vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMgear_p gear    fast    vcs     vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMgear_n gear    fast    vss     vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Mirror
* ------------------------------------------------------------------------------

* wide, so the drains sit high enough to keep the cascodes saturated at
* ff_hot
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
XRzero zero   stage1 vss rhigh w=0.5u l=15.6u b=0

* ------------------------------------------------------------------------------
* Overload path
* ------------------------------------------------------------------------------

* The path compares the DC drop across the feedback, the low-passed difference
* of in and tia_out, with a trip of about 56 mV set by Rtrip, and sinks a
* bounded current from stage1 only while the drop is above the trip. The drop
* is zero in the dark and 56 to 69 mV in regulation at 1 mA p-p (105 mV at
* ss_cold, where vagc sits at its ceiling), and it grows to several hundred mV
* once the input stage leaves its range, because in stays at the Vgs of M1.
* The path therefore acquires vagc during precharge, while the coupling of the
* gain stage is still shorted, and the threshold pair only trims after release.
* During precharge the pair pushes vagc down with pk equal to ref, so the two
* settle at a drop above the trip. The trip sits at the low end of the
* regulated drop, because a 64 mV trip left vagc short of its final value at
* release and the output level 20.1 mV from final at ready at tt.

* drop low-pass, 80 kohm and 2 pF for 160 ns, longer than a run of seven bits
XRlpin  in      in_lp  vss  rppd w=0.5u l=158u b=0
XClpin  in_lp   vss    cap_cmim w=36.5u l=36.5u
XRlp    tia_out tia_lp vss  rppd w=0.5u l=158u b=0
XClp    tia_lp  vss    cap_cmim w=36.5u l=36.5u

* trip pair, 10 uA tail
* Rtrip of about 11.1 kohm puts the balance at 56 mV of drop. in sits 0.4 to
* 0.6 V above vss, which leaves the tail 0.18 V at ss_cold in regulation.
XMotail otail   nbias  vss   vss  sg13_lv_nmos w=2u  l=1u   ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoa    oa      in_lp  osrc  vss  sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u
XRtrip  osrc    otail  vss   rppd w=1u l=43u b=0
XMob    vdd     tia_lp otail vss  sg13_lv_nmos w=20u l=0.5u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u

* rectifier
* The trip side's current is mirrored against a 5 uA sink, half the tail, and
* only the excess reaches the diode. Below the trip ox falls near vss and the
* path adds nothing to the threshold pair. The diode and its 1:8 mirror are
* narrow and 2u long, because at ff_hot the subthreshold current of a 2u/1u
* pair at that ox level lowered the threshold to 7.5 mV and the trip to 29 mV.
XModa   oa      oa     vdd   vdd  sg13_lv_pmos w=4u   l=1u   ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMomir  ox      oa     vdd   vdd  sg13_lv_pmos w=4u   l=1u   ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMofix  ox      nbias  vss   vss  sg13_lv_nmos w=1u   l=1u   ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* trip after precharge
* From the release on a further 4 uA sink lifts the share of the tail that the
* trip side must exceed to 9 uA, which moves the trip to 160 to 190 mV, above
* the regulated drop at 2 mA p-p (105 to 120 mV at ff_hot). After
* acquisition the path then acts only when the input stage leaves its range,
* and the peak loop alone trims vagc in both gears.
XMofix2 ox      nbias  ofs   vss  sg13_lv_nmos w=0.8u l=1u   ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
XMofsw  ofs     pre_n  vss   vss  sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpinv_p pre_n  precharge vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpinv_n pre_n  precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMorect ox      ox     vss   vss  sg13_lv_nmos w=0.5u l=2u   ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* 1:8 into stage1, so at most 40 uA, 8 V/us on vagc
* The current enters the integrator beside the threshold pair, so the
* overload loop has the same zero and stays linear near its trip.
XMopull stage1  ox     vss   vss  sg13_lv_nmos w=4u   l=2u   ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u

* ------------------------------------------------------------------------------
* Power-down hold
* ------------------------------------------------------------------------------

* Nothing holds vagc during precharge. In the dark the threshold pair sees pk
* equal to ref and keeps vagc at vss, and with light the overload path lifts it.
XMeinv_p enable_n en_bias  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMeinv_n enable_n en_bias  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMhold   vagc     enable_n vss vss sg13_lv_nmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoff    stage1   en_bias  vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends agc_amp
