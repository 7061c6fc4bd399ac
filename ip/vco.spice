* VCO24 top level with estimated loads of the wiring between blocks
.subckt vco vdd vss iref en vtune b0 b1 b2 op on

xtail vdd iref en ts vbp vss vco_tail
xcore ts tp tn vbp vss vco_core
xcoil tp tn vco_coil
xvar tp tn vtune vss vco_varactor
xbank tp tn b0 b1 b2 vdd vss vco_bank
xbuf vdd en tp tn op on vss vco_buffer

* wiring estimates
* tank nets run from the core to the coil, varactor, bank and buffer
xwtp tp vss cparasitic c=30f
xwtn tn vss cparasitic c=30f
* ts runs from the tail to the core
xwts ts vss cparasitic c=20f
.ends vco
