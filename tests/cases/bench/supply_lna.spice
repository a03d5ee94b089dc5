* stand-in lna: 1 kOhm on VDD, 2 kOhm on LOAD, 0.25 mS more on VDD in the maximum mode and
* 1 uS a code step
.subckt lna VDD VSS RFIN DEG LOAD RFOUT IBIAS EN_MAIN EN_STEER VCTRL TRIM0 TRIM1 TRIM2 TRIM3
Rsupply VDD VSS 1k
Rload LOAD VSS 2k
Rbias IBIAS VSS 10k
Gmain VDD VSS EN_MAIN VSS 0.25m
Gtrim0 VDD VSS TRIM0 VSS 1u
Gtrim1 VDD VSS TRIM1 VSS 2u
Gtrim2 VDD VSS TRIM2 VSS 4u
Gtrim3 VDD VSS TRIM3 VSS 8u
.ends lna
