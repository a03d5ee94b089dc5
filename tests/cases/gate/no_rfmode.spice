* lna_gm without rfmode on any device
.subckt lna_gm gate gex DEG mid VSS
XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u m=48
XMex mid gex VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=24
.ends lna_gm
