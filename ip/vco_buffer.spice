* VCO24 tank buffer, two inverters per side, ip to op and in to on, both non-inverting
.subckt vco_buffer vdd en ip in op on vss

* enable inverter
* En low opens both self-bias paths and pulls both first gates low, so op and on park at vss.
* minimum size, it drives only the pull-downs and switch PMOS
xne en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* op side
* 216 fF, large against the inverter gate so little tank swing is lost
xcc_p ip gate_p cap_cmim w=12u l=12u
* 31 kOhm self-bias, high enough to keep tank loading low, still settles within a few ns
* Drawn in four strips of 14.455 um. The model's leff, (b+1) l + (2 weff / 1.85 + ps) b with
* weff = w + 6 nm, is 60.00 um, the same as one straight 60 um strip.
xrf_p mid_p fb_p vss rppd w=0.5u l=14.455u b=3 ps=0.18u
* Self-bias switch, a transmission gate on the gate side. An NMOS alone turned off over the top
* of the gate swing and held the gate 124 mV above the mean of mid at tt, against 8 mV here.
* PMOS twice the NMOS for an even on-resistance, both small against the 31 kOhm.
xswn_p fb_p en gate_p vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswp_p fb_p en_b gate_p vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the gate low while disabled, minimum size to add little junction capacitance at the gate
xpd_p gate_p en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 5u/7.5u, enough gain at ss_cold, wider raises the Miller part of Cin and its vdd dependence
xn1_p mid_p gate_p vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
xp1_p mid_p gate_p vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=6 as=1.8p ad=1.425p ps=12.88u pd=9.78u
* 10u/15u for full swing into 50 fF at ss, same Wp/Wn as the first stage to hold 50 % duty
xn2_p op mid_p vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
xp2_p op mid_p vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u

* on side
xcc_n in gate_n cap_cmim w=12u l=12u
xrf_n mid_n fb_n vss rppd w=0.5u l=14.455u b=3 ps=0.18u
xswn_n fb_n en gate_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswp_n fb_n en_b gate_n vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpd_n gate_n en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xn1_n mid_n gate_n vss vss sg13_lv_nmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u
xp1_n mid_n gate_n vdd vdd sg13_lv_pmos w=7.5u l=0.13u ng=6 as=1.8p ad=1.425p ps=12.88u pd=9.78u
xn2_n on mid_n vss vss sg13_lv_nmos w=10u l=0.13u ng=8 as=2.275p ad=1.9p ps=16.14u pd=13.04u
xp2_n on mid_n vdd vdd sg13_lv_pmos w=15u l=0.13u ng=10 as=3.3p ad=2.85p ps=22.4u pd=18.8u

.ends vco_buffer
