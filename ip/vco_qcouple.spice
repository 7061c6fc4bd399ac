* VCO24 quadrature coupling, direct from A to B and crossed from B to A
.subckt vco_qcouple tpa tna tpb tnb vbn vss

* core A, crossed: drain on tpa, gate from tpb
* 48u, 3/4 of the core's NMOS at the same gate bias. A pair kicked into the wrong sense stayed
* there with 24u at every lag tried, and 48u leaves less phase error between mismatched tanks.
xmca tpa gpa vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.77p ad=8.18p ps=62.1u pd=58.1u
xmcb tna gna vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.77p ad=8.18p ps=62.1u pd=58.1u

* core B, direct: drain on tpb, gate from tna
xmcc tpb gpb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.77p ad=8.18p ps=62.1u pd=58.1u
xmcd tnb gnb vss vss sg13_lv_nmos w=48u l=0.13u ng=12 as=8.77p ad=8.18p ps=62.1u pd=58.1u

* lag networks, series rppd into the gate through a DC-blocking MIM
* About 1.5 kOhm against the 48u gate lags by roughly 70 degrees, estimated from the gate's
* capacitance. The lag picks B lagging A and pulls the pair above the tank's resonance, which
* offsets the block's load on the tanks. A wrong-sense start stayed wrong with 1 kOhm at
* ss_cold_bcs, where the rppd is lowest, and with 0.3 kOhm at tt. More lag takes the top of the
* band at ss_hot closer to 2.48 GHz.
xrsa tpb sa vss rppd w=1u l=5.4u b=0
xcsa sa gpa cap_cmim w=18u l=18u
xrsb tnb sb vss rppd w=1u l=5.4u b=0
xcsb sb gna cap_cmim w=18u l=18u
xrsc tna sc vss rppd w=1u l=5.4u b=0
xcsc sc gpb cap_cmim w=18u l=18u
xrsd tpa sd vss rppd w=1u l=5.4u b=0
xcsd sd gnb cap_cmim w=18u l=18u

* gate bias from vbn, 20 kOhm, high-pass near 16 MHz
xrba gpa vbn vss rppd w=0.5u l=38u b=0
xrbb gna vbn vss rppd w=0.5u l=38u b=0
xrbc gpb vbn vss rppd w=0.5u l=38u b=0
xrbd gnb vbn vss rppd w=0.5u l=38u b=0

* vbn, the common mode of the four tank nodes
* That is the cores' own NMOS gate bias. 4 x 20 kOhm into 0.6 pF follows the tanks within about
* 3 ns, and the gates then settle to it through 20 kOhm in about 11 ns.
xrva tpa vbn vss rppd w=0.5u l=38u b=0
xrvb tna vbn vss rppd w=0.5u l=38u b=0
xrvc tpb vbn vss rppd w=0.5u l=38u b=0
xrvd tnb vbn vss rppd w=0.5u l=38u b=0
xcvn vbn vss cap_cmim w=20u l=20u

.ends vco_qcouple
