* lna_gm around a subcircuit that no file defines, so that ngspice stops
.subckt lna_gm gate gex DEG mid VSS
Xseries gate DEG no_such_cell
.ends lna_gm
