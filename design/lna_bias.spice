* lna_bias: the mirror of Mm through Rbias with its EN_MAIN switch, the leg and PMOS mirror
* that source the string current Is, and Mrep under the string
.subckt lna_bias IBIAS EN_MAIN gate vbias is rep VDD VSS

* mirror of Mm. Mrc, a replica of Mcg with its gate on VDD, holds the drain of Mb near `mid`,
* so that Mm's current does not follow `mid`. Cb keeps the RF that leaks back through Rbias
* off the mirror.
XMb nrep IBIAS VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XMrc IBIAS VDD nrep VSS sg13_lv_nmos w=0.5u l=0.13u
XCb IBIAS VSS cap_cmim w=36.46u l=36.46u

* EN_MAIN: a transmission gate from the mirror to Rbias, and a pull-down of Rbias when low
XMeninv_n en_main_b EN_MAIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMeninv_p en_main_b EN_MAIN VDD VDD sg13_lv_pmos w=1u l=0.13u
XMen_n IBIAS EN_MAIN vbias VSS sg13_lv_nmos w=0.5u l=0.13u
XMen_p IBIAS en_main_b vbias VDD sg13_lv_pmos w=1u l=0.13u
XMpull vbias en_main_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XRbias vbias gate VSS rppd w=0.5u l=19.19u b=0

* string current: a second leg as Mb, under the replica Mrc2, and a 2:1 PMOS mirror
XMb2 nrep2 IBIAS VSS VSS sg13_lv_nmos w=1.46u l=0.13u
XMrc2 pd VDD nrep2 VSS sg13_lv_nmos w=0.5u l=0.13u
XMpd pd pd VDD VDD sg13_lv_pmos w=4u l=1u m=2
XMps is pd VDD VDD sg13_lv_pmos w=4u l=1u

* replica of Mex under the string
XMrep rep rep VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=24
.ends lna_bias
