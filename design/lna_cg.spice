* lna_cg: common-gate device Mcg in its isolated p-well, with the body resistor Rsub
.subckt lna_cg mid drain bcg VDD VSS
XMcg drain VDD mid bcg sg13_lv_nmos w=1.8u l=0.13u m=42 rfmode=1
XRsub bcg VSS VSS rppd w=0.5u l=9.6u b=0
.ends lna_cg
