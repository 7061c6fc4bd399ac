* Lumped differential coil, 2.0 nH, Q 12 at 2.44 GHz and 27 C
.subckt vco_coil tp tn
* split halves keep the model symmetric about the centre line
lcoil1 tp mid1 1n
* top-metal aluminium, 3.5e-3/K, so Q falls when hot
rcoil mid1 mid2 2.55 tc1=3.5e-3
lcoil2 mid2 tn 1n
.ends vco_coil
