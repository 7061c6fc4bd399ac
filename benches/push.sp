* VCO24 push bench: code 4, vtune 0.6 V, one copy on 1.14 V and one on 1.26 V
.include ../ip/vco.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only one of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* two supplies, each copy with its own reference and controls
vdd_low vdd_low 0 1.14
vdd_high vdd_high 0 1.26

iref_low iref_low 0 100u
rref_low iref_low 0 100k
cref_low iref_low 0 1p
ven_low en_low_drv 0 1.14
ren_low en_low_drv en_low 1k
vb2_low b2_low_drv 0 1.14
rb2_low b2_low_drv b2_low 1k
rb1_low 0 b1_low 1k
rb0_low 0 b0_low 1k
xlow vdd_low 0 iref_low en_low vtune_low b0_low b1_low b2_low op_low on_low vco
cop_low op_low 0 50f
con_low on_low 0 50f

iref_high iref_high 0 100u
rref_high iref_high 0 100k
cref_high iref_high 0 1p
ven_high en_high_drv 0 1.26
ren_high en_high_drv en_high 1k
vb2_high b2_high_drv 0 1.26
rb2_high b2_high_drv b2_high 1k
rb1_high 0 b1_high 1k
rb0_high 0 b0_high 1k
xhigh vdd_high 0 iref_high en_high vtune_high b0_high b1_high b2_high op_high on_high vco
cop_high op_high 0 50f
con_high on_high 0 50f

vtn vtune_drv 0 0.6
rtn_low vtune_drv vtune_low 10k
rtn_high vtune_drv vtune_high 10k

.ic v(xlow.xcore.dp)=0.5 v(xlow.xcore.dn)=0.4 v(xhigh.xcore.dp)=0.5 v(xhigh.xcore.dn)=0.4

.option num_threads=1 method=gear reltol=1e-4
.control
* the kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so
* switch it to the linear temperature law (cta) that its model card already holds
altermod xlow.xvar.xv1:dsubw tlevc=1
altermod xlow.xvar.xv2:dsubw tlevc=1
altermod xlow.xvar.xv3:dsubw tlevc=1
altermod xhigh.xvar.xv1:dsubw tlevc=1
altermod xhigh.xvar.xv2:dsubw tlevc=1
altermod xhigh.xvar.xv3:dsubw tlevc=1
save v(xlow.tp) v(xlow.tn) v(xhigh.tp) v(xhigh.tn)
tran 2p 50n
wrdata push.txt v(xlow.tp) v(xlow.tn) v(xhigh.tp) v(xhigh.tn)
.endc
.end
