* test input: equal to sizes.tcl
.subckt pair a b c VSS
XMa a b c VSS sg13_lv_nmos w=1.8u l=0.13u
+ m=4
XRb c VSS VSS rppd w=0.5u l=9.6u b=0
.ends pair
