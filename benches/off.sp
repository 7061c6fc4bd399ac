* VCO24 off bench: code 4, vtune 0.6 V, running until en and the reference go low at 20 ns
.include ../ip/vco.spice
.include ../ip/vco_coil.spice
* every leaf, for the configurations that list only one of them
.include ../ip/vco_tail.spice
.include ../ip/vco_core.spice
.include ../ip/vco_varactor.spice
.include ../ip/vco_bank.spice
.include ../ip/vco_buffer.spice

* supply and controls
* The reference sink goes off with en, its 100 kOhm output resistance included. While en is
* low the tail's enable switch holds iref within 25 mV of vdd through the gate filter, so a
* fixed 100 kOhm would draw 12 uA from vdd.
vdd vdd 0 {vdd}
ven en_drv 0 pulse({vdd} 0 20n 100p 100p 1 2)
iref iref 0 pulse(100u 0 20n 100p 100p 1 2)
bref iref 0 i = v(iref) * v(en_drv) / (1e5 * {vdd})
cref iref 0 1p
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

.ic v(xdut.xcore.dp)=0.5 v(xdut.xcore.dn)=0.4

.option num_threads=1 method=gear reltol=1e-4
.control
* the kit's svaricap well diode (vj 0.1 V) gives NaN capacitance above about 55 C, so
* switch it to the linear temperature law (cta) that its model card already holds
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
save v(xdut.tp) v(xdut.tn) v(op) v(on) i(vdd)
* After disable the tank and ts creep down through devices in subthreshold for microseconds,
* and the supply current falls with them (at tt about 1 uA above its final value at 70 ns), so
* the run goes on to 1 us and the post judges the last 100 ns.
tran 100p 1u
let isupply = -i(vdd)
wrdata off.txt v(xdut.tp) v(xdut.tn) v(op) v(on) isupply
.endc
.end
