* Stand-in for the extracted lna_gm: 11 Ohm and 165 fF in series from gate to DEG
.subckt lna_gm gate gex DEG mid VSS
Rseries gate inner 11
Cseries inner DEG 165f
.ends lna_gm
