* Two-port test networks for tests/rf.test, each between a and b with ground 0

.subckt pi_pad a b shunt=150 series=37.5
R1 a 0 {shunt}
R2 a b {series}
R3 b 0 {shunt}
.ends

.subckt l_pad a b series=10 shunt=10k
R1 a b {series}
R2 b 0 {shunt}
.ends

.subckt series_cap a b c=1p
C1 a b {c}
.ends

* a conductance of -g to ground on a through connection
.subckt negative_shunt a b g=1m
Vthrough a b 0
G1 a 0 a 0 {-g}
.ends
