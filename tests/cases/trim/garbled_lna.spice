* hand-written case: a netlist that ngspice cannot read
.subckt lna VDD VSS RFIN DEG LOAD RFOUT IBIAS EN_MAIN EN_STEER VCTRL TRIM0 TRIM1 TRIM2 TRIM3
Rterm RFIN VSS fifty
.ends lna
