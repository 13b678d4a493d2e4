* ------------------------------------------------------------------------------
* agc_amp.spice  threshold integrator and overload path for vagc
* ------------------------------------------------------------------------------

.subckt agc_amp pk ref tia_out vagc precharge en_bias pbias nbias vdd vss

* ------------------------------------------------------------------------------
* Threshold pair
* ------------------------------------------------------------------------------

* The threshold is the drop across Rthr at half the tail current, so the pair
* balances with pk above ref by that much. The tail is 20 uA from pbias, the
* pair runs in weak inversion for its gain, Rthr of about 2 kohm gives 25 mV
* with the pair's own imbalance, and the mirror is 1u long for its matching.
XMtail tail pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=0.68u ps=17.36u
XMqa   stage1 pk tail vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XRthr  tail thsrc vss rppd w=1u l=7.5u b=0
XMqb   mirror ref thsrc vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
XMla   mirror mirror vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMlb   stage1 mirror vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u

* ------------------------------------------------------------------------------
* Output stage and integrator
* ------------------------------------------------------------------------------

* nMOS output at the mirror's current density, so the pair balances at the
* threshold with no systematic offset at any corner
XMout  vagc stage1 vss vss sg13_lv_nmos w=8u l=1u ng=2 ad=1.36p as=2.72p pd=0.68u ps=9.36u
* The 20 uA source is what Mout carries at the mirror's density.
XMsrc  vagc pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=0.68u ps=17.36u

* Miller integrator of 5 pF with a zero near 0.25 us (Rzero about 51 kohm)
* The zero cancels the slow decay of the hold capacitor in the loop. At 1 pF
* vagc hunts within a pattern at 1 mA, and 2 pF already adds drift at tt.
XCint  vagc zero cap_cmim w=57.7u l=57.7u
XRzero zero stage1 vss rhigh w=0.5u l=15.6u b=0

* ------------------------------------------------------------------------------
* Overload path
* ------------------------------------------------------------------------------

* tia_out low-passed over 180 ns, longer than a run of seven bits
XRlp   tia_out tia_lp vss rhigh w=0.5u l=94u b=0
XClp   tia_lp vss cap_cmim w=20u l=20u

* Mdet trips near 1 uA, where its gate sits about 0.25 V below the Vgs of M1
* in the input stage. Mdetp is the 1 uA reference, a 0.8u/1u copy of pbias.
XMdet  overload tia_lp vss vss sg13_lv_nmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=0.68u ps=5.36u
XMdetp overload pbias vdd vdd sg13_lv_pmos w=0.8u l=1u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u

* pull stage1 down with 30 uA, above the most the pair can push
* Mplim sets the 30 uA from nbias; the two switches are short and 2u wide so
* they drop little of it.
XMpull stage1 overload pull1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMpgat pull1 prech_n pull2 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMplim pull2 nbias vss vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.36p as=1.36p pd=1.36u ps=5.36u

* ------------------------------------------------------------------------------
* Idle hold
* ------------------------------------------------------------------------------

* minimum inverters; the holds are 2u wide, so vagc reaches ground within
* about 20 ns, and the stage1 pull-ups are minimum
XMpinv_p prech_n precharge vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpinv_n prech_n precharge vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMeinv_p enable_n en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMeinv_n enable_n en_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

XMhold1 vagc precharge vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMhold2 vagc enable_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMoff   stage1 en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMoffp  stage1 prech_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends agc_amp
