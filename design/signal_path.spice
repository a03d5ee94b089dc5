* signal_path: the signal path of the LNA around lna_gm and lna_cg, with the mirror of Mm,
* one tap of the trim DAC above its replica Mrep, and the decoupling of VDD, which is the
* gate of Mcg. The DAC string, its switches and the source of IS come with lna_dac.
.subckt signal_path RFIN DEG LOAD RFOUT VDD VSS IBIAS IS
Xgm gate gex DEG mid VSS lna_gm
Xcg mid drain bcg VDD VSS lna_cg

* input
XCin RFIN gate cap_cmim w=57.68u l=57.68u
XCGS gate DEG cap_cmim w=12.195u l=12.195u
XRbias IBIAS gate VSS rppd w=0.5u l=19.19u b=0

* mirror of Mm. Mrc, a replica of Mcg with its gate on VDD, holds the drain of Mb down
* with `mid`, so that Mm's current does not follow the supply.
XMb nrep IBIAS VSS VSS sg13_lv_nmos w=1.39u l=0.13u
XMrc IBIAS VDD nrep VSS sg13_lv_nmos w=0.5u l=0.13u

* bias of Mex from one tap above the replica Mrep
XMrep rep rep VSS VSS sg13_lv_nmos w=1.8u l=0.13u
XRtap IS rep VSS rppd w=0.5u l=1.53u b=0
XRex IS gex VSS rppd w=0.5u l=38.65u b=0
XCex gate gex cap_cmim w=10.555u l=10.555u

* output, with a damped capacitor at the drain
XRL LOAD drain VSS rppd w=40u l=0.5u b=0
XCout drain RFOUT cap_cmim w=17.335u l=17.335u
XCadd drain cadd cap_cmim w=13.305u l=13.305u
XRadd cadd VSS VSS rppd w=40u l=0.5u b=0

* decoupling of VDD with its damping resistor
XCdec VDD dec cap_cmim w=81.595u l=81.595u
XRdec dec VSS VSS rppd w=10u l=0.5u b=0
.ends signal_path
