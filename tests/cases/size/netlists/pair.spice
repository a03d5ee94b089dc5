* a cell and a block that uses it
.subckt pair a b VSS
XMa a b VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=2
.ends pair
.subckt block in out VSS
Xp in out VSS pair
XCa in out cap_cmim w=10u l=10u
.ends block
