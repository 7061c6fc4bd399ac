* VCO24 core_ac bench: alpha and the drain-pair admittance below the band, with and without Cg
.include ../ip/vco.spice
.include ../ip/vco_coil.spice

* two copies at code 4 and vtune 0.6 V, the second with the divider removed
vdd vdd 0 {vdd}
iref iref 0 100u
rref iref 0 100k
iref_nodiv iref_nodiv 0 100u
rref_nodiv iref_nodiv 0 100k
ven en_drv 0 {vdd}
ren en_drv en 1k
vb2 b2_drv 0 {vdd}
rb2 b2_drv b2 1k
rb1 0 b1 1k
rb0 0 b0 1k
vtn vtune_drv 0 0.6
rtn vtune_drv vtune 10k

xdut vdd 0 iref en vtune b0 b1 b2 op on vco
xnodiv vdd 0 iref_nodiv en vtune b0 b1 b2 op_nodiv on_nodiv vco cg_side=0
cop op 0 50f
con on 0 50f
cop_nodiv op_nodiv 0 50f
con_nodiv on_nodiv 0 50f

* 1 A differential test current into each drain pair
idrive xdut.xcore.dn xdut.xcore.dp dc 0 ac 1
idrive_nodiv xnodiv.xcore.dn xnodiv.xcore.dp dc 0 ac 1

.option num_threads=1
.control
altermod xdut.xvar.xv1:dsubw tlevc=1
altermod xdut.xvar.xv2:dsubw tlevc=1
altermod xdut.xvar.xv3:dsubw tlevc=1
altermod xnodiv.xvar.xv1:dsubw tlevc=1
altermod xnodiv.xvar.xv2:dsubw tlevc=1
altermod xnodiv.xvar.xv3:dsubw tlevc=1
op
let itail = @n.xdut.xtail.xmt.nsg13_lv_pmos[ids]
let gmp = @n.xdut.xcore.xmp1.nsg13_lv_pmos[gm]
let gmn = @n.xdut.xcore.xmn1.nsg13_lv_nmos[gm]
print v(xdut.ts) v(xdut.vbp) v(xdut.tp) v(xdut.xcore.dp) i(vdd) itail gmp gmn

* drain-pair differential conductance from 1 MHz to 1 GHz, below the tank band
ac dec 40 1meg 1g
let g = real(1 / (v(xdut.xcore.dp) - v(xdut.xcore.dn)))
let g_nodiv = real(1 / (v(xnodiv.xcore.dp) - v(xnodiv.xcore.dn)))
let gmin = vecmin(g) * 1e3
let gmin_nodiv = vecmin(g_nodiv) * 1e3
echo "g_lf_min_ms = $&gmin"
echo "g_lf_min_nodiv_ms = $&gmin_nodiv"
wrdata core_ac.txt g g_nodiv

* alpha at the band centre
ac lin 1 2.44g 2.44g
let alpha = mag(v(xdut.xcore.gp) / v(xdut.xcore.dn))
let alpha_nodiv = mag(v(xnodiv.xcore.gp) / v(xnodiv.xcore.dn))
echo "alpha = $&alpha"
echo "alpha_nodiv = $&alpha_nodiv"
.endc
.end
