* lna_dac: the trim DAC, a string of sixteen rppd segments on Mrep, the switch tree that puts
* one tap on vdac, the inverters of TRIM0 to TRIM3, and Rex and Cex to the gate of Mex
* The string and the switch tree are regular, and were typed out by a one-off script.
.subckt lna_dac TRIM0 TRIM1 TRIM2 TRIM3 rep is vdac gex gate VDD VSS

* string, tap k on node tk and tap 15 on is
XRdac0 rep t0 VSS rppd w=1u l=0.505u b=0
XRdac1 t0 t1 VSS rppd w=1u l=3.855u b=0
XRdac2 t1 t2 VSS rppd w=1u l=3.855u b=0
XRdac3 t2 t3 VSS rppd w=1u l=3.855u b=0
XRdac4 t3 t4 VSS rppd w=1u l=3.855u b=0
XRdac5 t4 t5 VSS rppd w=1u l=3.855u b=0
XRdac6 t5 t6 VSS rppd w=1u l=3.855u b=0
XRdac7 t6 t7 VSS rppd w=1u l=3.855u b=0
XRdac8 t7 t8 VSS rppd w=1u l=3.855u b=0
XRdac9 t8 t9 VSS rppd w=1u l=3.855u b=0
XRdac10 t9 t10 VSS rppd w=1u l=3.855u b=0
XRdac11 t10 t11 VSS rppd w=1u l=3.855u b=0
XRdac12 t11 t12 VSS rppd w=1u l=3.855u b=0
XRdac13 t12 t13 VSS rppd w=1u l=3.855u b=0
XRdac14 t13 t14 VSS rppd w=1u l=3.855u b=0
XRdac15 t14 is VSS rppd w=1u l=3.855u b=0

* complements of the code
XMinv0n trim0_b TRIM0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinv0p trim0_b TRIM0 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMinv1n trim1_b TRIM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinv1p trim1_b TRIM1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMinv2n trim2_b TRIM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinv2p trim2_b TRIM2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMinv3n trim3_b TRIM3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMinv3p trim3_b TRIM3 VDD VDD sg13_lv_pmos w=1u l=0.13u

* switch tree, TRIM0 at the taps and TRIM3 at vdac
XMsel0_0 t0 trim0_b a0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_1 t1 TRIM0 a0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_2 t2 trim0_b a1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_3 t3 TRIM0 a1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_4 t4 trim0_b a2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_5 t5 TRIM0 a2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_6 t6 trim0_b a3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_7 t7 TRIM0 a3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_8 t8 trim0_b a4 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_9 t9 TRIM0 a4 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_10 t10 trim0_b a5 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_11 t11 TRIM0 a5 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_12 t12 trim0_b a6 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_13 t13 TRIM0 a6 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_14 t14 trim0_b a7 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel0_15 is TRIM0 a7 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_0 a0 trim1_b b0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_1 a1 TRIM1 b0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_2 a2 trim1_b b1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_3 a3 TRIM1 b1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_4 a4 trim1_b b2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_5 a5 TRIM1 b2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_6 a6 trim1_b b3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel1_7 a7 TRIM1 b3 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel2_0 b0 trim2_b c0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel2_1 b1 TRIM2 c0 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel2_2 b2 trim2_b c1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel2_3 b3 TRIM2 c1 VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel3_0 c0 trim3_b vdac VSS sg13_lv_nmos w=0.5u l=0.13u
XMsel3_1 c1 TRIM3 vdac VSS sg13_lv_nmos w=0.5u l=0.13u

* vdac to the gate of Mex, and the signal from the gate of Mm
XRex vdac gex VSS rppd w=0.5u l=38.65u b=0
XCex gate gex cap_cmim w=10.57u l=10.57u
.ends lna_dac
