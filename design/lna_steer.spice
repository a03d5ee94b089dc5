* lna_steer: Msteer with Ccouple from `drain`, its DC resistor, and the EN_STEER switch that
* gives the gate of Msteer to VCTRL or holds it at VSS
.subckt lna_steer drain VCTRL EN_STEER VDD VSS
XCcouple drain sd cap_cmim w=25.765u l=25.765u
XMsteer sd vst VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=16
XRsd sd VSS VSS rppd w=0.5u l=38.65u b=0

* EN_STEER
XMstinv_n en_steer_b EN_STEER VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMstinv_p en_steer_b EN_STEER VDD VDD sg13_lv_pmos w=1u l=0.13u
XMst_n VCTRL EN_STEER vst VSS sg13_lv_nmos w=0.5u l=0.13u
XMst_p VCTRL en_steer_b vst VDD sg13_lv_pmos w=1u l=0.13u
XMhold vst en_steer_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends lna_steer
