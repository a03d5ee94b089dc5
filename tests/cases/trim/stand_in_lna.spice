* stand-in lna: a cubic of the voltage at RFIN whose third-order term the trim code cancels.
* Code k gives a3 = -2000 (1 - k / 6.3) 1/V^2, so the null lies between codes 6 and 7, nearer 6.
* Holding gex at VSS takes the cancellation off, which leaves a3 = -2000.
.subckt lna VDD VSS RFIN DEG LOAD RFOUT IBIAS EN_MAIN EN_STEER VCTRL TRIM0 TRIM1 TRIM2 TRIM3
Rterm RFIN VSS 50
Rbias IBIAS VSS 10k
Von on VSS 1
Ron on gex 1k
Bcode code VSS V = (v(TRIM0) + 2 * v(TRIM1) + 4 * v(TRIM2) + 8 * v(TRIM3)) / v(VDD)
Bcubic RFOUT VSS V = 4 * v(RFIN) - 2000 * (1 - v(gex) * v(code) / 6.3) * v(RFIN) * v(RFIN) * v(RFIN)
.ends lna
