* VCO24 osc bench: code 4, vtune 0.6 V, steady oscillation from a drain kick
.include ../ip/vco.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only one of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* supply and controls
vdd vdd 0 {vdd}
iref iref 0 100u
rref iref 0 100k
cref iref 0 1p
ven en_drv 0 {vdd}
ren en_drv en 1k
vb2 b2_drv 0 {vdd}
vb1 b1_drv 0 0
vb0 b0_drv 0 0
rb2 b2_drv b2 1k
rb1 b1_drv b1 1k
rb0 b0_drv b0 1k
vtn vtune_drv 0 0.6
rtn vtune_drv vtune 10k

xdut vdd 0 iref en vtune b0 b1 b2 op on vco
cop op 0 50f
con on 0 50f

* differential drain kick, well inside the rails, so the coil sees no surge
.ic v(xdut.xcore.dp)=0.5 v(xdut.xcore.dn)=0.4

.option num_threads=1 method=gear reltol=1e-4
.control
* the kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so
* switch it to the linear temperature law (cta) that its model card already holds
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
save v(xdut.tp) v(xdut.tn) v(op) v(on) i(vdd) v(xdut.xcore.dp) v(xdut.xcore.dn)
tran 2p 50n
let isupply = -i(vdd)
wrdata osc.txt v(xdut.tp) v(xdut.tn) v(op) v(on) isupply v(xdut.xcore.dp) v(xdut.xcore.dn)
.endc
.end
