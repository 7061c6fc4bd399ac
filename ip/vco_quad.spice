* VCO24 quadrature mode: two VCO24 cores locked in quadrature, with estimated loads of the
* wiring between blocks
.subckt vco_quad vdd vss irefa irefb en vtune b0 b1 b2 opa ona opb onb

* core A
xtaila vdd irefa en tsa vbpa vss vco_tail
xcorea tsa tpa tna vbpa vss vco_core
xcoila tpa tna vco_coil
xvara tpa tna vtune vss vco_varactor
xbanka tpa tna b0 b1 b2 vdd vss vco_bank
xbufa vdd en tpa tna opa ona vss vco_buffer

* core B
xtailb vdd irefb en tsb vbpb vss vco_tail
xcoreb tsb tpb tnb vbpb vss vco_core
xcoilb tpb tnb vco_coil
xvarb tpb tnb vtune vss vco_varactor
xbankb tpb tnb b0 b1 b2 vdd vss vco_bank
xbufb vdd en tpb tnb opb onb vss vco_buffer

* coupling, direct from A to B and crossed from B to A
xq tpa tna tpb tnb vbn vss vco_qcouple

* wiring estimates, as in the single VCO, with 20 fF more on each tank net for its run to the
* coupling block between the cores
xwtpa tpa vss cparasitic c=50f
xwtna tna vss cparasitic c=50f
xwtsa tsa vss cparasitic c=20f
xwtpb tpb vss cparasitic c=50f
xwtnb tnb vss cparasitic c=50f
xwtsb tsb vss cparasitic c=20f
.ends vco_quad
