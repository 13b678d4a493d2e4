* ------------------------------------------------------------------------------
* agc_peak.spice  peak and reference followers of the gain control
* ------------------------------------------------------------------------------

.subckt agc_peak gp pk ref precharge nbias vdd vss

* ------------------------------------------------------------------------------
* Mean of gp
* ------------------------------------------------------------------------------

* The reference is the mean of gp over about 0.4 us, so an offset held by the
* coupling capacitors moves peak and reference together.
* about 195 kohm and 2 pF
XRcm  gp cm vss rhigh w=0.5u l=60u b=0
XCcm  cm vss cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Follower pair, common-centroid
* ------------------------------------------------------------------------------

* Single followers keep pk and ref near 0.5 V at ss_cold, so the bleed sinks
* stay saturated at every corner. They are 1u long so that the pair matches
* within the common-centroid group.
* Each follower is two 2u halves, placed ABBA in the layout.
XMpk_a vdd gp pk  vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpk_b vdd gp pk  vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf_a vdd cm ref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf_b vdd cm ref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold capacitors, 2 pF each
XChpk pk  vss cap_cmim w=36.5u l=36.5u
XChrf ref vss cap_cmim w=36.5u l=36.5u

* matched bleed sinks near 100 nA, by length from nbias
* In regulation pk droops 50 mV/us, 2.3 mV over a run of seven equal bits.
XMbpk pk  nbias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbrf ref nbias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Acquisition timer
* ------------------------------------------------------------------------------

* After precharge falls, a 1.3 uA sink (0.4u/1.5u from nbias) ramps the 2 pF
* timer capacitor down for about 0.8 us. The followers bleed faster until it
* crosses the inverter threshold. Inverters and switches are minimum.
XMtinv_p prech_n   precharge vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtinv_n prech_n   precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMtset   timer     prech_n   vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMtrun   timer     nbias     tsink vss sg13_lv_nmos w=0.4u l=1.5u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMtgate  tsink     prech_n   vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XCtimer  timer     vss       cap_cmim w=36.5u l=36.5u
XMacq1_p acquire_n timer     vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq1_n acquire_n timer     vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMacq2_p acquire   acquire_n vdd vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq2_n acquire   acquire_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* acquisition bleed, about 0.6 uA on each side from 0.4u/3.3u sinks
XMapk_s  pk  acquire apk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMapk    apk nbias   vss vss sg13_lv_nmos w=0.4u l=3.3u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMarf_s  ref acquire arf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMarf    arf nbias   vss vss sg13_lv_nmos w=0.4u l=3.3u  ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Fast release
* ------------------------------------------------------------------------------

* The comparator trips where pk - ref equals the drop across Roff at half the
* tail current, and then bleeds pk with 2 uA. The pair is nMOS for the
* follower levels, and its output is a current compared with a 2.5 uA sink,
* so fout falls to vss below the trip and the switch is really off. A 5 uA
* tail and Roff of about 12 kohm put the trip near 30 mV, about twice the
* threshold of the gain control.
XMftail  ftail nbias vss   vss sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfa     fa    pk    fsrc  vss sg13_lv_nmos w=8u   l=0.5u  ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XRoff    fsrc  ftail vss   rppd w=1u l=46u b=0
XMfb     vdd   ref   ftail vss sg13_lv_nmos w=8u   l=0.5u  ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMfla    fa    fa    vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMflb    fout  fa    vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMfhalf  fout  nbias vss   vss sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfsw    pk    fout  frel  vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfrel   frel  nbias vss   vss sg13_lv_nmos w=0.4u l=1u    ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* The switch equalises the two hold capacitors, and two 5 uA sinks pull both
* below their operating level during precharge. The followers then charge them
* within a few bits of release, rather than the bleed taking a microsecond to
* bring them down from the power-down level.
XMpre    pk  precharge ref vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMppk_s  pk  precharge ppk vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMppk    ppk nbias     vss vss sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMprf_s  ref precharge prf vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMprf    prf nbias     vss vss sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends agc_peak
