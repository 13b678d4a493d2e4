* ------------------------------------------------------------------------------
* agc_peak.spice  peak and reference followers of the gain control
* ------------------------------------------------------------------------------

.subckt agc_peak gp pk ref precharge nbias vdd vss

* ------------------------------------------------------------------------------
* Mean of gp
* ------------------------------------------------------------------------------

* The reference is the mean of gp over about 0.4 us. The common mode of gp and
* gn would move against gp whenever the coupling capacitors hold an offset, as
* they do while the tia_out level ramps, and the loop would then creep for
* several us.
* about 195 kohm and 2 pF
XRcm  gp cm vss rhigh w=0.5u l=60u b=0
XCcm  cm vss cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Follower pair, common-centroid
* ------------------------------------------------------------------------------

* Each follower is two stacked devices, so pk and ref sit about 0.6 V below
* gp, inside the input range of the threshold amplifier. They are 1u long so
* that the pair matches within the common-centroid group.
XMpk1  vdd gp    pkmid vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpk2  pkmid pkmid pk  vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf1  vdd cm    refmid vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf2  refmid refmid ref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold capacitors, 2 pF each, so the bleed droops 150 mV/us
XChpk  pk  vss cap_cmim w=36.5u l=36.5u
XChrf  ref vss cap_cmim w=36.5u l=36.5u

* Matched bleed sinks near 300 nA, by length from nbias
* The peak must droop as fast as the level of gp moves while the loop
* acquires, or the loop takes several us to follow it.
XMbpk  pk  nbias vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbrf  ref nbias vss vss sg13_lv_nmos w=0.3u l=10u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Acquisition timer
* ------------------------------------------------------------------------------

* After precharge falls, a 1.3 uA sink (0.4u/1.5u from nbias) ramps the 2 pF
* timer capacitor down for about 0.9 us. The followers bleed faster until it
* crosses the inverter threshold. Inverters and switches are minimum.
XMtinv_p prech_n precharge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtinv_n prech_n precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtset   timer prech_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtrun   timer nbias tsink vss sg13_lv_nmos w=0.4u l=1.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMtgate  tsink prech_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCtimer  timer vss cap_cmim w=36.5u l=36.5u
XMacq1_p acquire_n timer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq1_n acquire_n timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMacq2_p acquire acquire_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq2_n acquire acquire_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* acquisition bleed, about 0.6 uA on each side from 0.4u/3.3u sinks
XMapk_s  pk  acquire apk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMapk    apk nbias vss vss sg13_lv_nmos w=0.4u l=3.3u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMarf_s  ref acquire arf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMarf    arf nbias vss vss sg13_lv_nmos w=0.4u l=3.3u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Fast release
* ------------------------------------------------------------------------------

* The comparator trips where pk - ref equals the drop across Roff at half the
* tail current, and then bleeds pk with 2 uA. A 2.5 uA reference feeds a 5 uA
* tail, and Roff of about 16 kohm puts the trip near 47 mV, twice the loop's
* threshold. The 0.4u/1u sink sets the 2 uA bleed.
XMfsink  fdiode nbias vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfdiode fdiode fdiode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMftail  ftail fdiode vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMfa     fa pk ftail vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XRoff    ftail fsrc vss rhigh w=0.5u l=5u b=0
XMfb     fout ref fsrc vdd sg13_lv_pmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMfla    fa fa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMflb    fout fa vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMfsw    pk fout frel vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfrel   frel nbias vss vss sg13_lv_nmos w=0.4u l=1u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* minimum switch, it only has to equalise the two hold capacitors

XMpre    pk precharge ref vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends agc_peak
