* test input: Rb missing
.subckt pair a b c VSS
XMa a b c VSS sg13_lv_nmos w=1.8u l=0.13u
+ m=4
.ends pair
