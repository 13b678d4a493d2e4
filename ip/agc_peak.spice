* ------------------------------------------------------------------------------
* agc_peak.spice  amplitude detector of the gain control
* ------------------------------------------------------------------------------

.subckt agc_peak gp gn pkp pkn ref precharge slow nbias vdd vss

* ------------------------------------------------------------------------------
* Common mode of gp and gn
* ------------------------------------------------------------------------------

* about 97 kohm and 2 pF
XRcmp  gp cm vss rhigh w=0.5u l=60u b=0
XRcmn  gn cm vss rhigh w=0.5u l=60u b=0
XCcm   cm vss cap_cmim w=36.5u l=36.5u

* ------------------------------------------------------------------------------
* Follower triple, common-centroid
* ------------------------------------------------------------------------------

* pkp holds the peak of gp and pkn the peak of gn, both against ref on the
* common mode. Their mean over ref is half the differential amplitude, which
* neither the density of ones nor an offset held by the coupling capacitors
* moves. Each follower is two 2u halves, placed ABCCBA in the layout, 1u long
* so that the three match within the group.
XMpp_a vdd gp pkp vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpp_b vdd gp pkp vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpn_a vdd gn pkn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpn_b vdd gn pkn vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf_a vdd cm ref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMrf_b vdd cm ref vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* hold capacitors, 2 pF each
XChpp pkp vss cap_cmim w=36.5u l=36.5u
XChpn pkn vss cap_cmim w=36.5u l=36.5u
XChrf ref vss cap_cmim w=36.5u l=36.5u

* matched bleed sinks near 100 nA, by length from nbias
* A peak droops 50 mV/us while its side is low, 2.3 mV over seven equal bits.
XMbpp pkp nbias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbpn pkn nbias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMbrf ref nbias vss vss sg13_lv_nmos w=0.3u l=30u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* ------------------------------------------------------------------------------
* Acquisition bleed
* ------------------------------------------------------------------------------

* While the loop acquires, each hold droops about eight times faster, near
* 0.4 V/us, so the held peaks follow the swing down as vagc rises. With the
* regulation bleed alone they stayed above the threshold for as long as their
* excess took to droop, and the fast gear carried vagc past its level. The
* three sinks match, so the shift moves the holds together. The sinks'
* gates are switched rather than their drains, to keep switches off the holds.
* 0.3u/3u carries about 0.72 uA against 0.10 uA for the 0.3u/30u bleed (DC, tt)
XMabpp pkp nacq vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMabpn pkn nacq vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMabrf ref nacq vss vss sg13_lv_nmos w=0.3u l=3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* nacq is nbias in the fast gear and vss in the slow gear, minimum devices
XMainv_p slow_n slow   vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMainv_n slow_n slow   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMacq_n  nacq   slow_n nbias vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq_p  nacq   slow   nbias vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMacq_o  nacq   slow   vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* ------------------------------------------------------------------------------
* Fast release
* ------------------------------------------------------------------------------

* The comparator trips where the mean of pkp and pkn exceeds ref by the drop
* across Roff at half the tail, about twice the threshold of agc_amp, and then
* bleeds both peaks with 2 uA each. Its output is a current compared with a
* 2.5 uA sink, so fout falls to vss below the trip. The slow gear holds fout
* at vss, so the release acts during acquisition only.
XMftail  ftail nbias vss   vss sg13_lv_nmos w=1u   l=1u    ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMfa_p   fa    pkp   fsrc  vss sg13_lv_nmos w=4u   l=0.5u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMfa_n   fa    pkn   fsrc  vss sg13_lv_nmos w=4u   l=0.5u  ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* about 40 kohm, 100 mV at 2.5 uA
XRoff    fsrc  ftail vss   rppd w=0.5u l=77u b=0
XMfb     vdd   ref   ftail vss sg13_lv_nmos w=8u   l=0.5u  ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMfla    fa    fa    vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMflb    fout  fa    vdd   vdd sg13_lv_pmos w=8u   l=1u    ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMfhalf  fout  nbias vss   vss sg13_lv_nmos w=0.5u l=1u    ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfoff   fout  slow  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfsw_p  pkp   fout  frp   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfrel_p frp   nbias vss   vss sg13_lv_nmos w=0.4u l=1u    ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
XMfsw_n  pkn   fout  frn   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMfrel_n frn   nbias vss   vss sg13_lv_nmos w=0.4u l=1u    ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u

* ------------------------------------------------------------------------------
* Precharge
* ------------------------------------------------------------------------------

* During precharge the three holds are tied to pset, the source of a follower
* fifty times a hold follower. Its 6u/2u sink runs it at a few times the
* bleed's current density, so pset sits a little below where every follower
* settles at the regulation bleed. The followers then charge the holds the
* last few mV quickly after release, which a hold left above its level would
* leave to the bleed. The acquisition bleed runs the followers denser than
* pset, so after release it brings the holds down to them at about 0.4 V/us.
* Its 15 uA brings the holds down from the power-down level within
* 0.1 us. The narrow bleeds carry up to seven times more current than their
* W/L says, against the sink, so the sink is sized from simulation.
XMset    vdd   cm        pset  vss sg13_lv_nmos w=200u l=1u   ng=25 ad=34p as=35.36p pd=216.32u ps=224.48u
XMsetsw  pset  precharge sset  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMsetb   sset  nbias     vss   vss sg13_lv_nmos w=6u   l=2u   ng=1  ad=2.04p as=2.04p pd=12.68u ps=12.68u

* transmission gates, because pset lies near 0.5 V at ss_cold and near 0.8 V
* at ff_hot, where one polarity alone is weak; pre_n from a minimum inverter
XMpinv_p pre_n precharge vdd   vdd sg13_lv_pmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpinv_n pre_n precharge vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMpre_p  pkp   precharge pset  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpre_n  pkn   precharge pset  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpre_r  ref   precharge pset  vss sg13_lv_nmos w=1u   l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMprp_p  pkp   pre_n     pset  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMprp_n  pkn   pre_n     pset  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMprp_r  ref   pre_n     pset  vdd sg13_lv_pmos w=2u   l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* release kick
* About 100 fF from pre_n lifts both peaks near the threshold of agc_amp above
* ref as precharge ends, so the peak loop starts near its balance and the peaks
* settle from there, rather than from ref with the pair fully unbalanced.
XCkp     pkp   pre_n     cap_cmim w=8.2u l=8.2u
XCkn     pkn   pre_n     cap_cmim w=8.2u l=8.2u

.ends agc_peak
