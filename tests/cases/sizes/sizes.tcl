# test input: two devices
set size(Ma.w)  1.8
set size(Ma.l)  0.13
set size(Ma.nf) 4
set size(Rb.w)  0.5
set size(Rb.l)  9.6
