* Stand-in for lna_gm: a series R and C from gate to DEG that follow rfmode, 12 Ohm and
* 150 fF at rfmode = 1, and 8 Ohm and 125 fF at the default rfmode = 0
.subckt lna_gm gate gex DEG mid VSS
Xseries gate DEG series_rc rfmode=1
.ends lna_gm

.subckt series_rc a b rfmode=0
Rseries a inner {8 + 4 * rfmode}
Cseries inner b {(125 + 25 * rfmode) * 1e-15}
.ends series_rc
