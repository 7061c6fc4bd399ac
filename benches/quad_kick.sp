* VCO24 quad_kick bench: the quadrature pair kicked in the wrong sense at enable, code 4, vtune
* 0.6 V; the coupling must turn it round
.include ../ip/vco_quad.spice
.include ../ip/vco_qcouple.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only some of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* supply and controls, a reference sink for each tail, off until en rises at 5 ns
vdd vdd 0 {vdd}
irefa irefa 0 pwl(0 0 5n 0 5.1n 100u)
rrefa irefa 0 100k
crefa irefa 0 1p
irefb irefb 0 pwl(0 0 5n 0 5.1n 100u)
rrefb irefb 0 100k
crefb irefb 0 1p
ven en_drv 0 pwl(0 0 5n 0 5.1n {vdd})
ren en_drv en 1k
vb2 b2_drv 0 {vdd}
vb1 b1_drv 0 0
vb0 b0_drv 0 0
rb2 b2_drv b2 1k
rb1 b1_drv b1 1k
rb0 b0_drv b0 1k
vtn vtune_drv 0 0.6
rtn vtune_drv vtune 10k

xdut vdd 0 irefa irefb en vtune b0 b1 b2 opa ona opb onb vco_quad
copa opa 0 50f
cona ona 0 50f
copb opb 0 50f
conb onb 0 50f

* the wrong-sense kick: a differential current into each tank at 2.44 GHz from 6 ns, B's a
* quarter period ahead of A's, 2 mA decaying with 5 ns, so that B leads A when the kick ends
ikicka xdut.tna xdut.tpa dc 0 sin(0 2m 2.44g 6n 2e8 0)
ikickb xdut.tnb xdut.tpb dc 0 sin(0 2m 2.44g 6n 2e8 90)

.option num_threads=1 method=gear reltol=1e-4
.control
altermod xdut.xvara.xv1:dsubw tlevc=1
altermod xdut.xvara.xv2:dsubw tlevc=1
altermod xdut.xvara.xv3:dsubw tlevc=1
altermod xdut.xvarb.xv1:dsubw tlevc=1
altermod xdut.xvarb.xv2:dsubw tlevc=1
altermod xdut.xvarb.xv3:dsubw tlevc=1
save v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
tran 10p 200n
wrdata quad_kick.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
.endc
.end
