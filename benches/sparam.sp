* lna S-parameters and stability, maximum gain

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

* 50 Ohm ports
Vport1 source1 0 dc 0 ac 1
Rport1 source1 port1 50
Vport2 source2 0 dc 0 ac 0
Rport2 source2 port2 50

.control
set num_threads=1
set strict_errorhandling
set numdgt=10

op
let trim = v(code)
echo "trim_code = $&trim"

* port 1 driven
ac lin 1 2.14g 2.14g
let s21_db = db(2 * v(port2))
print s21_db
ac lin 61 2.11g 2.17g
let s11_db_max = vecmax(db(2 * v(port1) - 1))
print s11_db_max
ac dec 50 0.1g 10g
let s11 = 2 * v(port1) - 1
let s21 = 2 * v(port2)
set driving_port1 = $curplot

* port 2 driven
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac lin 61 2.11g 2.17g
let s22_db_max = vecmax(db(2 * v(port2) - 1))
print s22_db_max
ac dec 50 0.1g 10g
let s12 = 2 * v(port1)
let s22 = 2 * v(port2) - 1
let s11 = {$driving_port1}.s11
let s21 = {$driving_port1}.s21

* Edwards-Sinsky mu
let delta = s11 * s22 - s12 * s21
let mu = (1 - mag(s11)^2) / (mag(s22 - delta * conj(s11)) + mag(s12 * s21))
let mu_min = mu[0]
let mu_min_ghz = real(frequency[0]) / 1e9
let k = 1
while k < length(mu)
  if mu[k] < mu_min
    let mu_min = mu[k]
    let mu_min_ghz = real(frequency[k]) / 1e9
  end
  let k = k + 1
end
print mu_min mu_min_ghz
.endc
.end
