* VCO24 quad_edges bench: the pair at the two ends of the band, code 7 at vtune 0.2 V and code 0
* at vtune vdd - 0.2 V, each held from the operating point and started by a kick on core A
.include ../ip/vco_quad.spice
.include ../ip/vco_qcouple.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only some of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* supply and controls, a reference sink for each tail; code and vtune are set for each run below
vdd vdd 0 {vdd}
irefa irefa 0 100u
rrefa irefa 0 100k
crefa irefa 0 1p
irefb irefb 0 100u
rrefb irefb 0 100k
crefb irefb 0 1p
ven en_drv 0 {vdd}
ren en_drv en 1k
.param code_bit=1 vtune_dc=0.2
vb2 b2_drv 0 {code_bit*vdd}
vb1 b1_drv 0 {code_bit*vdd}
vb0 b0_drv 0 {code_bit*vdd}
rb2 b2_drv b2 1k
rb1 b1_drv b1 1k
rb0 b0_drv b0 1k
vtn vtune_drv 0 {vtune_dc}
rtn vtune_drv vtune 10k

xdut vdd 0 irefa irefb en vtune b0 b1 b2 opa ona opb onb vco_quad
copa opa 0 50f
cona ona 0 50f
copb opb 0 50f
conb onb 0 50f

* differential kick on core A's drains only, so that the coupling alone sets B's phase
.ic v(xdut.xcorea.dp)=0.5 v(xdut.xcorea.dn)=0.4

.option num_threads=1 method=gear reltol=1e-4
.control
let vtune_high = @vdd[dc] - 0.2
* code 7, lowest vtune: the low end of the band
altermod xdut.xvara.xv1:dsubw tlevc=1
altermod xdut.xvara.xv2:dsubw tlevc=1
altermod xdut.xvara.xv3:dsubw tlevc=1
altermod xdut.xvarb.xv1:dsubw tlevc=1
altermod xdut.xvarb.xv2:dsubw tlevc=1
altermod xdut.xvarb.xv3:dsubw tlevc=1
save v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
tran 2p 50n
wrdata quad_low.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
* code 0, highest vtune: the high end of the band
alterparam code_bit = 0
alterparam vtune_dc = $&vtune_high
reset
altermod xdut.xvara.xv1:dsubw tlevc=1
altermod xdut.xvara.xv2:dsubw tlevc=1
altermod xdut.xvara.xv3:dsubw tlevc=1
altermod xdut.xvarb.xv1:dsubw tlevc=1
altermod xdut.xvarb.xv2:dsubw tlevc=1
altermod xdut.xvarb.xv3:dsubw tlevc=1
save v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
tran 2p 50n
wrdata quad_high.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
.endc
.end
