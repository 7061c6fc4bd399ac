* VCO24 core: complementary pair with series coupling and the Cb/Cg gate divider
.subckt vco_core ts tp tn vbp vss

* NMOS pair, gates on the opposite tank node
* 64u in 4u fingers: 1 mA a side at Vgs near 0.56 V, gm/Id about 11
xmn1 dp tn vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=11.5p ad=10.9p ps=81.4u pd=77.4u
xmn2 dn tp vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=11.5p ad=10.9p ps=81.4u pd=77.4u

* PMOS pair, gates through the divider from the opposite drain
* 80u in 5u fingers: 1 mA a side at Vsg near 0.6 V with ts below 0.9 V
xmp1 dp gp ts ts sg13_lv_pmos w=80u l=0.13u ng=16 as=14.3p ad=13.6p ps=99.2u pd=92.8u
xmp2 dn gn ts ts sg13_lv_pmos w=80u l=0.13u ng=16 as=14.3p ad=13.6p ps=99.2u pd=92.8u

* dummy end fingers of the drawn pairs, every terminal on the source net
* Magic extracts them, so they are listed here, tied off exactly as drawn
xmn_dummy1 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.76p ad=1.36p ps=4.38u pd=8.68u
xmn_dummy2 vss vss vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=0.76p ad=1.36p ps=4.38u pd=8.68u
xmp_dummy1 ts ts ts ts sg13_lv_pmos w=5u l=0.13u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u
xmp_dummy2 ts ts ts ts sg13_lv_pmos w=5u l=0.13u ng=1 as=0.95p ad=1.7p ps=5.38u pd=10.68u

* series coupling, drain to tank
* 3 pF (22 Ohm at 2.44 GHz) against about 0.25 pF on each drain, so most of the drain
* current reaches the tank; 1 pF lost a third of the loop gain to the drain capacitance
xccpl1 dp tp cap_cmim w=44.7u l=44.7u
xccpl2 dn tn cap_cmim w=44.7u l=44.7u
* 94 Ohm gives the drains their DC path through the coil and keeps the slow differential mode of
* the plain core damped (1/(alpha gmp) is about 100 Ohm at ff_cold_wcs); across the 22 Ohm of
* Ccpl it adds about 5 Ohm of series loss
xrdc1 dp tp vss rppd w=3.5u l=1u b=0
xrdc2 dn tn vss rppd w=3.5u l=1u b=0

* divider to the PMOS gates
* Cb 1.35 pF, nine times the PMOS gate load, so the core without Cg has alpha 0.9
xcb1 dn gp cap_cmim w=30u l=30u
xcb2 dp gn cap_cmim w=30u l=30u
* Cg, 2 x 38 fF across the gates, plates crossed for symmetry, alpha 0.82
* chosen with the divider bench, see Design failures
xcg1 gp gn cap_cmim w=5u l=5u
xcg2 gn gp cap_cmim w=5u l=5u

* PMOS gate bias from vbp
* 1.5 kOhm keeps the gate bias settling near 2 ns with the large Cb, gate high-pass near 75 MHz
xrb1 gp vbp vss rppd w=1u l=5.8u b=0
xrb2 gn vbp vss rppd w=1u l=5.8u b=0

.ends vco_core
