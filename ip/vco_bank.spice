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
* trim element for the band centre, 1.23 pF differential, split antiparallel so both plates see both nodes
xcf1 tp tn cap_cmim w=20.2u l=20.2u
xcf2 tn tp cap_cmim w=20.2u l=20.2u
.ends

* One LSB, 62 fF differential step. The switch gate sits at vdd in both states and the
* unit is switched by pulling x and y to ground (on) or to vdd (off) through the bias
* resistors. Keeping Vgd at zero when off makes the overlap capacitance independent
* of vdd, which cuts the bank's supply pushing by about three.
.subckt vco_bank_unit tp tn bias vdd vss
* 156 fF each, sets the step together with the off capacitance
xcp tp x cap_cmim w=10.2u l=10.2u
xcn tn y cap_cmim w=10.2u l=10.2u
* 11 ohm on, unit Q 74 at tt and 48 at ss_hot, 2 um fingers
* Two halves of 15 fingers, so that x and y each get 8 diffusions a half and the layout
* of x can be the mirror image of y.
xma x vdd y vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u
xmb x vdd y vss sg13_lv_nmos w=30u l=0.13u ng=15 as=6p ad=6p ps=38u pd=38u
* 78 kOhm keeps the off-state tank loss near 1 %, settles in about 50 ns
* Each 150 um resistor is 15 series segments of 10 um, folded under its MIM, as drawn.
xrx1 x rx1 vss rppd w=0.5u l=10u b=0
xrx2 rx1 rx2 vss rppd w=0.5u l=10u b=0
xrx3 rx2 rx3 vss rppd w=0.5u l=10u b=0
xrx4 rx3 rx4 vss rppd w=0.5u l=10u b=0
xrx5 rx4 rx5 vss rppd w=0.5u l=10u b=0
xrx6 rx5 rx6 vss rppd w=0.5u l=10u b=0
xrx7 rx6 rx7 vss rppd w=0.5u l=10u b=0
xrx8 rx7 rx8 vss rppd w=0.5u l=10u b=0
xrx9 rx8 rx9 vss rppd w=0.5u l=10u b=0
xrx10 rx9 rx10 vss rppd w=0.5u l=10u b=0
xrx11 rx10 rx11 vss rppd w=0.5u l=10u b=0
xrx12 rx11 rx12 vss rppd w=0.5u l=10u b=0
xrx13 rx12 rx13 vss rppd w=0.5u l=10u b=0
xrx14 rx13 rx14 vss rppd w=0.5u l=10u b=0
xrx15 rx14 bias vss rppd w=0.5u l=10u b=0
xry1 y ry1 vss rppd w=0.5u l=10u b=0
xry2 ry1 ry2 vss rppd w=0.5u l=10u b=0
xry3 ry2 ry3 vss rppd w=0.5u l=10u b=0
xry4 ry3 ry4 vss rppd w=0.5u l=10u b=0
xry5 ry4 ry5 vss rppd w=0.5u l=10u b=0
xry6 ry5 ry6 vss rppd w=0.5u l=10u b=0
xry7 ry6 ry7 vss rppd w=0.5u l=10u b=0
xry8 ry7 ry8 vss rppd w=0.5u l=10u b=0
xry9 ry8 ry9 vss rppd w=0.5u l=10u b=0
xry10 ry9 ry10 vss rppd w=0.5u l=10u b=0
xry11 ry10 ry11 vss rppd w=0.5u l=10u b=0
xry12 ry11 ry12 vss rppd w=0.5u l=10u b=0
xry13 ry12 ry13 vss rppd w=0.5u l=10u b=0
xry14 ry13 ry14 vss rppd w=0.5u l=10u b=0
xry15 ry14 bias vss rppd w=0.5u l=10u b=0
.ends
