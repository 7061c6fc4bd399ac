* VCO24 switched capacitor bank, 3 bit binary
.subckt vco_bank tp tn b0 b1 b2 vdd vss

* bias inverters
* minimum size, they only drive the unit bias resistors
xn0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xp2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit 0
xu0 tp tn bb0 vdd vss vco_bank_unit

* bit 1
xu1a tp tn bb1 vdd vss vco_bank_unit
xu1b tp tn bb1 vdd vss vco_bank_unit

* bit 2
xu2a tp tn bb2 vdd vss vco_bank_unit
xu2b tp tn bb2 vdd vss vco_bank_unit
xu2c tp tn bb2 vdd vss vco_bank_unit
xu2d tp tn bb2 vdd vss vco_bank_unit

* fixed tank capacitance
* trim element for the band centre, 1.09 pF differential, split antiparallel so both plates see both nodes
xcf1 tp tn cap_cmim w=19.05u l=19.05u
xcf2 tn tp cap_cmim w=19.05u l=19.05u
.ends

* One LSB, 62 fF differential step. The switch gate sits at vdd in both states and the
* unit is switched by pulling x and y to ground (on) or to vdd (off) through the bias
* resistors. Keeping Vgd at zero when off makes the overlap capacitance independent
* of vdd, which cuts the bank's supply pushing by about three.
.subckt vco_bank_unit tp tn bias vdd vss
* 156 fF each, sets the step together with the off capacitance
xcp tp x cap_cmim w=10.2u l=10.2u
xcn tn y cap_cmim w=10.2u l=10.2u
* 11 ohm on, unit Q 74 at tt and 48 at ss_hot
* Two halves of 3 fingers of 10 um. In each half x takes the outer diffusion at one end and
* the inner one next to it, y the other two, so x and y get the same diffusion area.
xma x vdd y vss sg13_lv_nmos w=30u l=0.13u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
xmb x vdd y vss sg13_lv_nmos w=30u l=0.13u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
* 78 kOhm keeps the off-state tank loss near 1 %, settles in about 50 ns
* Each resistor is one rppd of 14 strips folded under its MIM, as drawn. l is the PCell's
* strip length, which LVS reports for a bent rppd, and the model adds the 13 bends to it.
xrx x bias vss rppd w=0.5u l=10.3u b=13 ps=0.18u
xry y bias vss rppd w=0.5u l=10.3u b=13 ps=0.18u
.ends
