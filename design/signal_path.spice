* signal_path: the signal path of the LNA around lna_gm and lna_cg, with the mirror of Mm and
* the string of the trim DAC above its replica Mrep. Written by hand, with the sizes of
* design/sizes.tcl. The switch tree that puts a tap of the string on VDAC, and the source of
* IS, come with lna_dac.
.subckt signal_path RFIN DEG LOAD RFOUT VDD VSS IBIAS IS VDAC
Xgm gate gex DEG mid VSS lna_gm
Xcg mid drain bcg VDD VSS lna_cg

* input
XCin RFIN gate cap_cmim w=57.68u l=57.68u
XCGS gate DEG cap_cmim w=11.495u l=11.495u
XRbias IBIAS gate VSS rppd w=0.5u l=19.19u b=0

* mirror of Mm. Mrc, a replica of Mcg with its gate on VDD, holds the drain of Mb down
* with `mid`, so that Mm's current does not follow the supply. Cb keeps the RF that leaks
* through Rbias off the mirror.
XMb nrep IBIAS VSS VSS sg13_lv_nmos w=1.73u l=0.13u
XMrc IBIAS VDD nrep VSS sg13_lv_nmos w=0.5u l=0.13u
XCb IBIAS VSS cap_cmim w=36.46u l=36.46u

* Mex bias: the DAC string of 16 segments on the replica Mrep, tap k on node tk and tap 15
* on IS, and VDAC to the gate of Mex through Rex
XMrep rep rep VSS VSS sg13_lv_nmos w=1.8u l=0.13u m=24
XRdac0 rep t0 VSS rppd w=1u l=0.505u b=0
XRdac1 t0 t1 VSS rppd w=1u l=3.6u b=0
XRdac2 t1 t2 VSS rppd w=1u l=0.505u b=0
XRdac3 t2 t3 VSS rppd w=1u l=0.505u b=0
XRdac4 t3 t4 VSS rppd w=1u l=0.6u b=0
XRdac5 t4 t5 VSS rppd w=1u l=1.665u b=0
XRdac6 t5 t6 VSS rppd w=1u l=0.695u b=0
XRdac7 t6 t7 VSS rppd w=1u l=0.505u b=0
XRdac8 t7 t8 VSS rppd w=1u l=0.505u b=0
XRdac9 t8 t9 VSS rppd w=1u l=0.505u b=0
XRdac10 t9 t10 VSS rppd w=1u l=1.275u b=0
XRdac11 t10 t11 VSS rppd w=1u l=3.435u b=0
XRdac12 t11 t12 VSS rppd w=1u l=3.435u b=0
XRdac13 t12 t13 VSS rppd w=1u l=3.435u b=0
XRdac14 t13 t14 VSS rppd w=1u l=1.76u b=0
XRdac15 t14 IS VSS rppd w=1u l=1.76u b=0
XRex VDAC gex VSS rppd w=0.5u l=38.65u b=0
XCex gate gex cap_cmim w=10.57u l=10.57u

* output, with a damped capacitor at the drain
XRL LOAD drain VSS rppd w=40u l=0.5u b=0
XCout drain RFOUT cap_cmim w=15.915u l=15.915u
XCadd drain cadd cap_cmim w=10.025u l=10.025u
XRadd cadd VSS VSS rppd w=40u l=0.5u b=0

* decoupling of VDD with its damping resistor
XCdec VDD dec cap_cmim w=81.595u l=81.595u
XRdec dec VSS VSS rppd w=10u l=0.5u b=0
.ends signal_path
