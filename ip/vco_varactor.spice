* VCO24 tuning varactor
.subckt vco_varactor tp tn vtune vss
* longest L for the widest C ratio, three copies give 1.3 LSB of range at ss_hot
xv1 tp vtune tn vss sg13_hv_svaricap w=6.8u l=0.8u Nx=10
xv2 tp vtune tn vss sg13_hv_svaricap w=6.8u l=0.8u Nx=10
xv3 tp vtune tn vss sg13_hv_svaricap w=6.8u l=0.8u Nx=10
.ends
