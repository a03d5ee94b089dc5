* lna: the variable-gain cascode LNA, with LG, LS and LL off the block
.subckt lna VDD VSS RFIN DEG LOAD RFOUT IBIAS EN_MAIN EN_STEER VCTRL TRIM0 TRIM1 TRIM2 TRIM3
Xgm gate gex DEG mid VSS lna_gm
Xcg mid drain bcg VDD VSS lna_cg
Xbias IBIAS EN_MAIN gate vbias is rep VDD VSS lna_bias
Xdac TRIM0 TRIM1 TRIM2 TRIM3 rep is vdac gex gate VDD VSS lna_dac
Xsteer drain VCTRL EN_STEER VDD VSS lna_steer

* input
XCin RFIN gate cap_cmim w=57.68u l=57.68u
XCGS gate DEG cap_cmim w=14.555u l=14.555u

* output, with the damped capacitor at the drain
XRL LOAD drain VSS rppd w=40u l=0.5u b=0
XCout drain RFOUT cap_cmim w=16.065u l=16.065u
XCadd drain cadd cap_cmim w=9.285u l=9.285u
XRadd cadd VSS VSS rppd w=40u l=0.5u b=0

* The gate of Mcg is VDD, so one damped decoupling serves both.
XCdec VDD dec cap_cmim w=81.595u l=81.595u
XRdec dec VSS VSS rppd w=10u l=0.5u b=0
.ends lna
