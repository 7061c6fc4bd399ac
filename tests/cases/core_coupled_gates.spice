* core with AC-coupled NMOS gates, for the divider bench's net lists
.subckt vco_core ts tp tn vbp vss
xmn1 dp np vss vss sg13_lv_nmos w=96u l=0.2u ng=24 as=11p ad=10p ps=100u pd=90u
xmn2 dn nn vss vss sg13_lv_nmos w=96u l=0.2u ng=24 as=11p ad=10p ps=100u pd=90u
xcn1 tn np cap_cmim w=25.8u l=25.8u
xcn2 tp nn cap_cmim w=25.8u l=25.8u
xmd1 np np tn vss sg13_lv_nmos w=120u l=0.13u ng=30 as=21p ad=20p ps=138u pd=130u
xmd2 nn nn tp vss sg13_lv_nmos w=120u l=0.13u ng=30 as=21p ad=20p ps=138u pd=130u
xrf1 ts np vss rppd w=1u l=46u b=0
xrf2 ts nn vss rppd w=1u l=46u b=0
xmp1 dp gp ts ts sg13_lv_pmos w=128u l=0.13u ng=32 as=23p ad=21p ps=147u pd=138u
xmp2 dn gn ts ts sg13_lv_pmos w=128u l=0.13u ng=32 as=23p ad=21p ps=147u pd=138u
xccpl1 dp tp cap_cmim w=36.5u l=36.5u
xccpl2 dn tn cap_cmim w=36.5u l=36.5u
xcb1 dn gp cap_cmim w=37.4u l=37.4u
xcb2 dp gn cap_cmim w=37.4u l=37.4u
xcg1 gp gn cap_cmim w=6.2u l=6.2u
xcg2 gn gp cap_cmim w=6.2u l=6.2u
.ends vco_core
