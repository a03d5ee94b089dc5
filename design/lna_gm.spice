* lna_gm: main device Mm and auxiliary device Mex of the derivative-superposition pair
.subckt lna_gm gate gex DEG mid VSS
XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u m=52 rfmode=1
XMex mid gex VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=24 rfmode=1
.ends lna_gm
