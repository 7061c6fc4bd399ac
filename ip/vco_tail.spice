* VCO24 tail mirror with a filtered gate, fast start, enable and vbp bias
.subckt vco_tail vdd iref en ts vbp vss

* reference, 4 fingers of 4u, same L as the tail for ratio tracking
* L 0.3u rather than 0.15u quarters the flicker that the mirror copies into the tail at 1 MHz
xmr x iref vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.56p ad=3.04p ps=26.28u pd=17.52u
* core PMOS replica at 1/9.4 size, puts the reference Vsd where the tail Vsd is
xms iref vbp x x sg13_lv_pmos w=8.5u l=0.13u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u

* gate filter, corner near 270 kHz
* Only 100 kOhm against 6 pF: 1.2 MOhm quiets the bias by another 6 dB at ff_cold, but the
* divider's benefit then falls below 2.5 dB, because most of it is the bias term. The 6 pF
* keeps the bypass's charge small on the gate when the fast start ends.
* folded in 14 strips as drawn, the model's effective length stays 193u
xrf iref vg vss rppd w=0.5u l=13.11u b=13 ps=0.18u
xcf vg vdd cap_cmim w=64u l=64u

* filter bypass, closed while en is low and through the fast start
* A transmission gate, since the gate sits from 0.41 V (ss_cold) to 0.76 V (ff_cold). It is sized
* for a resistance small against the reference's 1/gm (about 1.3k), which sets the final
* settling, and the dummies take back the channel charge that it leaves on the gate. The NMOS
* dummy is 10u rather than half of 16u, which held the tail's step at the opening to 0.7 %
* at ff_cold against 1.4 % at 6u.
xbyn iref fast vg vss sg13_lv_nmos w=16u l=0.13u ng=4 as=3.04p ad=4.24p ps=17.52u pd=25.84u
xbyp iref filtered vg vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=2.72p ps=8.76u pd=17.36u
xbydn vg filtered vg vss sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=3.4p ps=10.76u pd=21.36u
xbydp vg fast vg vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* boost diode, 12 times the reference at its current density
* For the first 15 ns after enable it is diode-connected on the gate with the resistor that
* sinks about 12 x 100 uA at tt, which pulls the 6 pF near its working voltage in a few ns.
* The density follows vg over the corners to about 10 mV, which the reference then settles.
* Its gate is switched off the filtered gate and parked at vdd afterwards, so that neither its
* gate leakage nor its drain step at the end of the boost reaches the gate.
xmbst bd bg vdd vdd sg13_lv_pmos w=192u l=0.3u ng=48 as=37.52p ad=36.48p ps=215.04u pd=210.24u
xbgn vg boost bg vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbgp vg boostb bg vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbgoff bg boost vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbsa vg boost bd vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.28p ad=3.48p ps=13.14u pd=21.74u
xrbst bd bm vss rppd w=4u l=5.8u b=0
xbsb bm boost vss vss sg13_lv_nmos w=12u l=0.13u ng=3 as=2.28p ad=3.48p ps=13.14u pd=21.74u

* fast-start timing on vdd, reset while en is low
xienn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xienp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xibn enbuf enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xibp enbuf enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* boost ends near 15 ns
* folded in 8 strips as drawn, the model's effective length stays 77u
xrd1 enbuf d1 vss rppd w=0.5u l=8.99u b=7 ps=0.18u
xcd1 d1 vss cap_cmim w=18u l=18u
xrs1 d1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* boost = en and not d1
xbon1 boost enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbon2 boost d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbop1 bs enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbop2 boost d1 bs vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbin boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbip boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bypass opens after the reference has settled the gate at the slowest corner
* folded in 32 strips as drawn, the model's effective length stays 473u
xrd2 enbuf d2 vss rppd w=0.5u l=14.08u b=31 ps=0.18u
xcd2 d2 vss cap_cmim w=18u l=18u
xrs2 d2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* three inverters square the delay's slow edge, so that the bypass and its dummies switch
* together; one inverter let the bypass open over nanoseconds and the tail creep by 1 %
xfan sharp1 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xfap sharp1 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n sharp2 sharp1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xs2p sharp2 sharp1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3n fast sharp2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3p fast sharp2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The last inverter drives the bypass PMOS and the NMOS dummy, 18u of gate and their wiring. At
* 0.5u/1u its edge lagged fast enough in the drawn tail to kick the tail by 1.5 % at tt.
xfin filtered fast vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xfip filtered fast vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* enable switch, pulls the tail and vbp mirror gates to vdd while en is low
xen vg en vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* holds ts at vss while en is low, so the core and tank start from a defined state
xtsoff ts enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail, 24x the reference, 96 fingers of 4u, 2.5 mA chosen with the divider bench
xmt ts vg vdd vdd sg13_lv_pmos w=384u l=0.3u ng=96 as=74.48p ad=72.96p ps=429.24u pd=420.48u

* vbp mirror, 1.5x the reference
xmb y vg vdd vdd sg13_lv_pmos w=24u l=0.3u ng=6 as=6.08p ad=4.56p ps=35.04u pd=26.28u
* core PMOS replica, keeps the vbp mirror Vsd near the tail Vsd
xmbr vbp vbp y y sg13_lv_pmos w=12.75u l=0.13u ng=3 as=3.06p ad=3.06p ps=9.94u pd=9.94u
* about 0.92k, sets vbp near 0.15 V at 160 uA
* The core's Cb pair couples the tank's rise at enable into vbp through the gate resistors, so
* vbp is kept low in impedance to let the PMOS gates settle in about 3 ns.
xrb vbp vss vss rppd w=1u l=3.3u b=0
* vbp decoupling, small to keep vbp settling short
xcb vbp vss cap_cmim w=14u l=14u

* ts decoupling, 4 pF shunts tail noise near twice the carrier
xcts ts vss cap_cmim w=52u l=52u

.ends
