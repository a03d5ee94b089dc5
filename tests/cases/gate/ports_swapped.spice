* lna_gm with gate and gex swapped in its port list
.subckt lna_gm gex gate DEG mid VSS
XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u m=48 rfmode=1
XMex mid gex VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=24 rfmode=1
.ends lna_gm
