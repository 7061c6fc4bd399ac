* VCO24 core: complementary pair with series coupling and the Cb/Cg gate divider
.subckt vco_core ts tp tn vbp vss cg_side=5u cwire=10f

* NMOS pair, gates on the opposite tank node
* 64u in 4u fingers: 1 mA a side at Vgs near 0.56 V, gm/Id about 11
xmn1 dp tn vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=11.5p ad=10.9p ps=81.4u pd=77.4u
xmn2 dn tp vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=11.5p ad=10.9p ps=81.4u pd=77.4u

* PMOS pair, gates through the divider from the opposite drain
* 80u in 5u fingers: 1 mA a side at Vsg near 0.6 V with ts below 0.9 V
xmp1 dp gp ts ts sg13_lv_pmos w=80u l=0.13u ng=16 as=14.3p ad=13.6p ps=99.2u pd=92.8u
xmp2 dn gn ts ts sg13_lv_pmos w=80u l=0.13u ng=16 as=14.3p ad=13.6p ps=99.2u pd=92.8u

* series coupling, drain to tank
* 3 pF (22 Ohm at 2.44 GHz) against about 0.25 pF on each drain, so most of the drain
* current reaches the tank; 1 pF lost a third of the loop gain to the drain capacitance
xccpl1 dp tp cap_cmim w=44.7u l=44.7u
xccpl2 dn tn cap_cmim w=44.7u l=44.7u
* 160 Ohm gives the drains their DC path through the coil and damps the slow differential mode,
* yet across the 22 Ohm of Ccpl it adds only about 3 Ohm of series loss
xrdc1 dp tp vss rppd w=2u l=1u b=0
xrdc2 dn tn vss rppd w=2u l=1u b=0

* divider to the PMOS gates
* Cb 0.4 pF, DC block from the opposite drain
xcb1 dn gp cap_cmim w=16.3u l=16.3u
xcb2 dp gn cap_cmim w=16.3u l=16.3u
* Cg, 2 x 38 fF across the gates, plates crossed for symmetry, alpha near 0.65 with Cgs
* cg_side=0 gives the core with the divider removed, the reference of the divider benches
xcg1 gp gn cap_cmim w={cg_side} l={cg_side}
xcg2 gn gp cap_cmim w={cg_side} l={cg_side}

* PMOS gate bias from vbp
* 5 kOhm, gate high-pass near 40 MHz
xrb1 gp vbp vss rppd w=1u l=19.2u b=0
xrb2 gn vbp vss rppd w=1u l=19.2u b=0

* estimated drain wiring, cwire=0 once the core is drawn
xwdp dp vss cparasitic c={cwire}
xwdn dn vss cparasitic c={cwire}
.ends vco_core
