* VCO24 tail mirror, enable and vbp bias
.subckt vco_tail vdd iref en ts vbp vss

* reference, 4 fingers of 4u, same L as the tail for ratio tracking
* L 0.3u rather than 0.15u quarters the flicker that the mirror copies into the tail at 1 MHz,
* the largest phase-noise term at ff_cold
xmr x iref vdd vdd sg13_lv_pmos w=16u l=0.3u ng=4 as=4.56p ad=3.04p ps=26.28u pd=17.52u
* core PMOS replica at 1/9.4 size, puts the reference Vsd where the tail Vsd is
xms iref vbp x x sg13_lv_pmos w=8.5u l=0.13u ng=2 as=2.89p ad=1.615p ps=18.36u pd=9.26u

* gate filter, 1.5k limits the disable current below the reference current
xrf iref vg vss rppd w=1u l=5.8u b=0
* small top-up to the tail gate capacitance
xcf vg vdd cap_cmim w=6u l=6u

* enable switch, pulls the tail and vbp mirror gates to vdd while en is low
xen vg en vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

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
