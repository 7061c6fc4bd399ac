* VCO24 quad_startup bench: the quadrature pair from tank noise at enable, code 4, vtune 0.6 V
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

* tank noise, one gaussian source on each tank node, 10 ps samples from enable on, sized below
* from the tank's own density; trrandom repeats with the run's seed
.param noise_rms=1e-6
inoisepa 0 xdut.tpa dc 0 trrandom(2 10p 5n {noise_rms} 0)
inoisena 0 xdut.tna dc 0 trrandom(2 10p 5n {noise_rms} 0)
inoisepb 0 xdut.tpb dc 0 trrandom(2 10p 5n {noise_rms} 0)
inoisenb 0 xdut.tnb dc 0 trrandom(2 10p 5n {noise_rms} 0)

* probe for the tank's impedance at the band centre, for the noise's size
vprobe probe 0 dc 0 ac 1
rprobe probe xdut.tpa 1g

.option num_threads=1 method=gear reltol=1e-4
.control
altermod xdut.xvara.xv1:dsubw tlevc=1
altermod xdut.xvara.xv2:dsubw tlevc=1
altermod xdut.xvara.xv3:dsubw tlevc=1
altermod xdut.xvarb.xv1:dsubw tlevc=1
altermod xdut.xvarb.xv2:dsubw tlevc=1
altermod xdut.xvarb.xv3:dsubw tlevc=1
* size the noise from core A's tank density at the band centre, tails off at t = 0
ac lin 1 2.44g 2.44g
let zin = mag(v(xdut.tpa) - v(xdut.tna)) * 1g
noise v(xdut.tpa, xdut.tna) vprobe lin 1 2.44g 2.44g
setplot noise1
let density = onoise_spectrum
* two independent sources a tank share the density; 10 ps samples
let rms = density / ac1.zin / 2 / sqrt(10p)
echo "tank noise density $&density V/rtHz, source rms $&rms A"
alterparam noise_rms = $&rms
reset
altermod xdut.xvara.xv1:dsubw tlevc=1
altermod xdut.xvara.xv2:dsubw tlevc=1
altermod xdut.xvara.xv3:dsubw tlevc=1
altermod xdut.xvarb.xv1:dsubw tlevc=1
altermod xdut.xvarb.xv2:dsubw tlevc=1
altermod xdut.xvarb.xv3:dsubw tlevc=1
save v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
tran 5p 100n
wrdata quad_noise.txt v(xdut.tpa) v(xdut.tna) v(xdut.tpb) v(xdut.tnb)
.endc
.end
