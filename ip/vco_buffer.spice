* VCO24 tank buffer, two inverters per side, ip to op and in to on, both non-inverting
.subckt vco_buffer vdd ip in op on vss

* op side
* 216 fF, large against the inverter gate so little tank swing is lost
xcc_p ip gate_p cap_cmim w=12u l=12u
* 31 kOhm self-bias, high enough to keep tank loading low, still settles within a few ns
xrf_p mid_p gate_p vss rppd w=0.5u l=60u b=0
* 5u/7.5u, enough gain at ss_cold, wider raises the Miller part of Cin and its vdd dependence
xn1_p mid_p gate_p vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
xp1_p mid_p gate_p vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=6 as=1.8p ad=1.425p ps=12.88u pd=9.78u
* 10u/15u for full swing into 50 fF at ss, same Wp/Wn as the first stage to hold 50 % duty
xn2_p op mid_p vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
xp2_p op mid_p vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u

* on side
xcc_n in gate_n cap_cmim w=12u l=12u
xrf_n mid_n gate_n vss rppd w=0.5u l=60u b=0
xn1_n mid_n gate_n vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
xp1_n mid_n gate_n vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=6 as=1.8p ad=1.425p ps=12.88u pd=9.78u
xn2_n on mid_n vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
xp2_n on mid_n vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u

.ends vco_buffer
