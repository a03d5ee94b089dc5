* lna noise figure against the 50 Ohm source at 290 K, maximum gain

* device under test
.param lg=9.302n ls=1.658n ll=9.173n ibias=20u
Vdd vdd 0 {vdd}

* The reference is sourced from ground, not from Vdd, so the supply figures add it once.
Ibias 0 ibias {ibias}

* mode
Ven_main en_main 0 {vdd}
Ven_steer en_steer 0 0
Vctrl vctrl 0 0

* Until the trim search lands, the code is the one that the sizing predicts for the corner,
* value(CODE_...) of design/sizes.tcl. The deck knows its corner only by the supply, which
* differs at each. The TRIM pins are plain sources, because B sources with floor() left two
* mismatch samples at tt without an operating point.
.param code_tt=12 code_ss_hot=12 code_ff_cold=10
.func corner_code(v) {v < 1.17 ? code_ss_hot : v > 1.23 ? code_ff_cold : code_tt}
.func trim_bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
Vcode code 0 {corner_code(vdd)}
Vtrim0 trim0 0 {vdd * trim_bit(corner_code(vdd), 0)}
Vtrim1 trim1 0 {vdd * trim_bit(corner_code(vdd), 1)}
Vtrim2 trim2 0 {vdd * trim_bit(corner_code(vdd), 2)}
Vtrim3 trim3 0 {vdd * trim_bit(corner_code(vdd), 3)}

Xlna vdd 0 rfin deg load port2 ibias en_main en_steer vctrl trim0 trim1 trim2 trim3 lna

* external inductors, Q = 10 at 2.14 GHz
LLG port1 LG_r {lg}
RLG LG_r rfin {2 * acos(-1) * 2.14e9 * lg / 10}
LLS deg LS_r {ls}
RLS LS_r 0 {2 * acos(-1) * 2.14e9 * ls / 10}
LLL vdd LL_r {ll}
RLL LL_r load {2 * acos(-1) * 2.14e9 * ll / 10}
* end of device under test

* 50 Ohm ports, both noiseless. The bench runs at the corner temperature, and an ngspice
* resistor's temp= does not set its noise temperature, so the 290 K noise of the source is
* added in closed form below and inoise holds the block's own noise alone.
Vport1 source1 0 dc 0 ac 1
Rport1 source1 port1 50 noisy=0
Rport2 port2 0 50 noisy=0

.control
set num_threads=1
set strict_errorhandling
set numdgt=10

op
let trim = v(code)
echo "trim_code = $&trim"

* F = 1 + inoise^2 / (4 k 290 K Rs)
noise v(port2) Vport1 lin 1 2.14g 2.14g
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
