* ------------------------------------------------------------------------------
* tia_input.spice  cascode input stage with feedback resistor
* ------------------------------------------------------------------------------

.subckt tia_input in tia_out vagc en_bias pbias nbias vdd vss

* ------------------------------------------------------------------------------
* Gain path
* ------------------------------------------------------------------------------

* M1 width puts in near 0.57 V; M2 matches its Vgs to save headroom
XM1   casc in      vss vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=20.4p as=22.1p pd=8.16u ps=18.84u
XM2   tia_out vcas casc vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=13.6p as=15.3p pd=5.44u ps=16.12u

* M3 carries 1 mA and RL the rest, about 0.65 mA. RL sets the open-loop gain
* near 12. M3 is kept narrow with a large overdrive, because its gate-drain
* capacitance is multiplied by the mirror ratio below a few MHz.
XM3   tia_out pgate vdd vdd sg13_lv_pmos w=70u l=0.3u ng=14 ad=11.9p as=13.6p pd=4.76u ps=15.44u
XRL   rl_top tia_out vss rppd w=8u l=28u b=0

* RL's switch. Without it RL and Rf draw 140 uA from vdd into the clamped input
* in power-down. About 70 ohm on, so RL is 2 um shorter than alone.
XMrl  rl_top clamp_on vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=2.72u ps=22.04u

* feedback resistor, 7.5 kohm
XRf   tia_out in vss rppd w=2u l=57.8u b=0

* ------------------------------------------------------------------------------
* Load bias
* ------------------------------------------------------------------------------

* local 1:35 mirror at l=0.3u, 30 uA from nbias into the diode
* Cpg of about 2 pF holds pgate against M3's gate-drain coupling, and the
* power-down switch is minimum.
XMb3  pgate nbias vss vss sg13_lv_nmos w=6u l=1u ng=3 ad=1.36p as=1.36p pd=1.36u ps=5.36u
XMd3  pgate pgate vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XCpg  vdd pgate cap_cmim w=36u l=36u
XMoff pgate en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------

* vcas is a 1:100 replica of M1 plus 0.25 V, which keeps M1 out of triode
* 20 uA from pbias through Rcb of about 12.5 kohm gives the 0.25 V, and Ccas of
* 1.35 pF filters vcas.
XMcb  vcas pbias vdd vdd sg13_lv_pmos w=16u l=1u ng=2 ad=2.72p as=5.44p pd=0.68u ps=17.36u
XRcb  vcas vrep vss rppd w=1u l=48u b=0
XMrep vrep vrep vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
XCcas vcas vss cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* Load shunt
* ------------------------------------------------------------------------------

* The switch has its source on vss, so it closes well before the main shunt
* and brings the open-loop gain down to about 3 first. The resistor sits on the
* drain side, which keeps the switch in triode. Rls is about 0.5 kohm, and the
* 20u switch is well below that when closed.
XRls  tia_out lsh vss rppd w=4u l=7.5u b=0
XMls  lsh vagc vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u

* ------------------------------------------------------------------------------
* Input clamps
* ------------------------------------------------------------------------------

* Power-down clamp. It also stays on until vcas is up, because the diode
* below needs M2 to carry strong light present at enable. The NAND is minimum,
* with a weak 0.3u/1u pMOS on vcas. The 20u clamp holds in near 0.13 V with
* 2 mA of light.
XMna1 clamp_on en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMna2 clamp_on vcas vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMna3 clamp_on en_bias nand vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMna4 nand vcas vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMpd  in clamp_on vss vss sg13_lv_nmos w=20u l=0.3u ng=4 ad=3.4p as=5.1p pd=1.36u ps=12.04u

* Diode from in to tia_out. It has no bias in the dark, and it carries strong
* light into M1 while vagc is still held idle, so in stays below about 1.1 V.
* 10u keeps the peak near 1.1 V on a step to 2 mA.
XMcl  in in tia_out vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.7p as=3.4p pd=0.68u ps=11.36u

.ends tia_input
