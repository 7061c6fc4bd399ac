* VCO24 startup bench: enable at 5 ns, started by tank noise only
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
ven en_drv 0 pulse(0 {vdd} 5n 100p 100p 1 2)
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

* tank noise, one gaussian source a side, 10 ps samples from enable on
* trrandom gives its first sample at the operating point too, which pulled the floating tank
* of the disabled VCO to -0.8 V at ss_cold, so the sources start with en at 5 ns.
.param noise_rms=1e-6
inoisep 0 xdut.tp dc 0 trrandom(2 10p 5n {noise_rms} 0)
inoisen 0 xdut.tn dc 0 trrandom(2 10p 5n {noise_rms} 0)
vprobe probe 0 dc 0 ac 1
rprobe probe xdut.tp 1g

.option num_threads=1 method=gear reltol=1e-4
.control
* the kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so
* switch it to the linear temperature law (cta) that its model card already holds
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
* size the noise from the tank's own density at the band centre, tail off at t = 0
ac lin 1 2.44g 2.44g
let zin = mag(v(xdut.tp) - v(xdut.tn)) * 1g
noise v(xdut.tp, xdut.tn) vprobe lin 1 2.44g 2.44g
setplot noise1
let density = onoise_spectrum
* two independent sources, one a side, share the density; 10 ps samples
let rms = density / ac1.zin / 2 / sqrt(10p)
echo "tank noise density $&density V/rtHz, source rms $&rms A"
alterparam noise_rms = $&rms
reset
save v(xdut.tp) v(xdut.tn)
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
tran 5p 210n
wrdata startup.txt v(xdut.tp) v(xdut.tn)
.endc
.end
