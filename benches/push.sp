* VCO24 push bench: code 4, vtune 0.6 V, the same VCO run on 1.14 V and then on 1.26 V
.include ../ip/vco.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only one of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* supply and controls, first at 1.14 V
vdd vdd 0 1.14
iref iref 0 100u
rref iref 0 100k
cref iref 0 1p
ven en_drv 0 1.14
ren en_drv en 1k
vb2 b2_drv 0 1.14
rb2 b2_drv b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
vtn vtune_drv 0 0.6
rtn vtune_drv vtune 10k

xdut vdd 0 iref en vtune b0 b1 b2 op on vco
cop op 0 50f
con on 0 50f

.ic v(xdut.xcore.dp)=0.5 v(xdut.xcore.dn)=0.4

.option num_threads=1 method=gear reltol=1e-4
.control
* the kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so
* switch it to the linear temperature law (cta) that its model card already holds
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
save v(xdut.tp) v(xdut.tn)
tran 2p 50n
wrdata push_low.txt v(xdut.tp) v(xdut.tn)

* One copy run twice keeps its mismatch sample, where two copies would draw two samples and
* read their frequency difference as pushing.
alter vdd dc = 1.26
alter ven dc = 1.26
alter vb2 dc = 1.26
tran 2p 50n
wrdata push_high.txt v(xdut.tp) v(xdut.tn)
.endc
.end
