source [file join [file dirname [info script]] common.tcl]

set targets [naklin::size::read_targets $root/design/targets.tcl]
set corners [naklin::size::read_corners $root/signoff/lna.limits.toml]
set curves [dict create]
foreach process $naklin::size::processes {
    foreach temp $naklin::size::temperatures {
        dict set curves $process,$temp [naklin::size::curves $root/design/curves $process $temp]
    }
}

# the sizing once, and the probe runs of the block (design/lna.spice) at tt and ss_hot
set work [makeDirectory size_work]
set run [dict create work $work jobs 2 kit ihp-sg13g2]
set chosen [naklin::size::choose $targets $corners $curves $root/design/curves $run \
    [dict get [naklin::size::read_study $root/design/leverage.tcl] inputs]]
set design [dict get $chosen design]
set trim [dict get $chosen trim]
set jobs {}
foreach name {tt ss_hot} {
    lappend jobs [naklin::size::probe_job $design $targets [naklin::size::corner_named $corners $name] \
        $root/design $work/probe_$name [list code [naklin::size::code_of $trim $name]]]
}
naklin::ngspice::batch $jobs 2 ihp-sg13g2

proc predicted {name} {
    global design targets curves corners trim
    set corner [naklin::size::corner_named $corners $name]
    set figures [naklin::size::evaluate $design $targets $curves $corner 0 [list code [naklin::size::code_of $trim $name]]]
    set op [dict get $figures op]
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    dict set figures gm [expr {[naklin::size::dc $tables [dict get $op vgs_m] gm_kit_ms_um] * 1e-3 \
        * [dict get $design Mm.nf] * [dict get $targets finger]}]
    return $figures
}

proc simulated {name} {
    global work design targets
    set probe [naklin::size::probe_results $work/probe_$name [dict get $targets rs]]
    set zgate [list [dict get $probe zgate_re] [dict get $probe zgate_im]]
    dict set probe ct [naklin::size::gate_capacitance $zgate [dict get $design LS] [dict get $targets f0]]
    dict set probe s21_db [naklin::size::db [expr {hypot([dict get $probe s21_re], [dict get $probe s21_im])}]]
    dict set probe headroom [expr {[dict get $probe v_mid] - [dict get $probe v_deg] - [dict get $probe vdsat_m]}]
    return $probe
}

# proof against ngspice
test size-sizes {the sizing of this run equals the netlists of design/} -body {
    naklin::size::write_sizes $work/sizes.tcl $design $targets
    naklin::sizes::compare [naklin::sizes::read $work/sizes.tcl] [naklin::size::design_instances $root/design]
} -result {}

test size-proof-gm {predicted gm of Mm against the operating point at tt, within 15%} -body {
    format %.3f [naklin::size::agree gm [dict get [predicted tt] gm] [dict get [simulated tt] gm_m] 0.15]
} -match regexp -result {^-?0\.[01]\d\d$}

test size-proof-cgs {predicted gate capacitance against the .ac at tt, within 15%} -body {
    naklin::size::agree Ct [dict get [predicted tt] ct] [dict get [simulated tt] ct] 0.15
    return ok
} -result ok

test size-proof-rin {predicted input real part against the .ac at tt, within 15%} -body {
    naklin::size::agree Rin [lindex [dict get [predicted tt] zin] 0] [dict get [simulated tt] zin_re] 0.15
    return ok
} -result ok

test size-proof-headroom {predicted headroom of Mm against the operating point at ss_hot, within 30 mV} -body {
    naklin::size::near headroom [dict get [predicted ss_hot] op headroom] [dict get [simulated ss_hot] headroom] 0.030
    return ok
} -result ok

# A factor of 2 in the gain is 3 dB, so 1 dB catches it.
test size-proof-s21 {predicted S21 against the .ac at tt, within 1 dB} -body {
    naklin::size::near S21 [dict get [predicted tt] s21_db] [dict get [simulated tt] s21_db] 1.0
    return ok
} -result ok

test size-proof-s21-doubled {a doubled gain formula is caught by the S21 comparison} -body {
    naklin::size::near S21 [expr {[dict get [predicted tt] s21_db] + 10.0 * log10(2.0)}] [dict get [simulated tt] s21_db] 1.0
} -returnCodes error -match glob -result {S21: predicted *}

# The steering branch off: Ccouple in series with Msteer's drain, so its capacitance lies
# below Ccouple, and Rsd behind it gives a real part.
test size-steer-load {the steering load is a series R and C with C below Ccouple} -body {
    lassign [dict get $design steer_load] r c
    set ccouple [naklin::size::cap_of $design Ccouple typ]
    list [expr {$r > 0}] [expr {$c > 5e-15 && $c < 0.2 * $ccouple}]
} -result {1 1}

# the comparisons
test size-agree-inside {14.9% off passes in both signs} -body {
    list [format %.3f [naklin::size::agree x 1.149 1.0 0.15]] [format %.3f [naklin::size::agree x 0.851 1.0 0.15]]
} -result {0.149 -0.149}

test size-agree-high {15.1% high fails} -body {
    naklin::size::agree gm 1.151 1.0 0.15
} -returnCodes error -match glob -result {gm: predicted 1.151 against 1 simulated, +15.1% (limit 15%)}

test size-agree-low {15.1% low fails} -body {
    naklin::size::agree gm 0.849 1.0 0.15
} -returnCodes error -match glob -result {gm: predicted 0.849 against 1 simulated, -15.1% (limit 15%)}

test size-agree-garbled {a value that is not a number fails} -body {
    naklin::size::agree gm 1.0 nan0 0.15
} -returnCodes error -result {gm: 'nan0' is not a number}

test size-near-inside {29 mV off passes in both signs} -body {
    list [format %.3f [naklin::size::near h 0.279 0.25 0.030]] [format %.3f [naklin::size::near h 0.221 0.25 0.030]]
} -result {0.029 -0.029}

test size-near-outside {31 mV off fails in both signs} -body {
    list [catch {naklin::size::near h 0.281 0.25 0.030}] [catch {naklin::size::near h 0.219 0.25 0.030}]
} -result {1 1}

test size-headroom-249 {249 mV of headroom fails} -body {
    naklin::size::least_headroom {ss_hot 0.249} 0.250
} -returnCodes error -result {Mm has 249.0 mV of headroom at ss_hot, below 250 mV}

test size-headroom-251 {251 mV of headroom passes} -body {
    naklin::size::least_headroom {ss_hot 0.251} 0.250
} -result {ss_hot 0.251}

test size-headroom-worst-first {the corner of least headroom is picked when it comes first} -body {
    naklin::size::least_headroom {ss_hot 0.260 tt 0.340} 0.250
} -result {ss_hot 0.260}

test size-headroom-worst-last {the corner of least headroom is picked when it comes last} -body {
    naklin::size::least_headroom {tt 0.340 ss_hot 0.260} 0.250
} -result {ss_hot 0.260}

test size-headroom-fails-either-order {a corner below the floor fails in either order} -body {
    list [catch {naklin::size::least_headroom {tt 0.340 ss_hot 0.240} 0.250} a] $a \
        [catch {naklin::size::least_headroom {ss_hot 0.240 tt 0.340} 0.250} b] $b
} -result {1 {Mm has 240.0 mV of headroom at ss_hot, below 250 mV} 1 {Mm has 240.0 mV of headroom at ss_hot, below 250 mV}}

test size-headroom-empty {no corner to judge fails} -body {
    naklin::size::least_headroom {} 0.250
} -returnCodes error -result {no corner headroom to judge}

test size-headroom-garbled {a headroom that is not a number fails} -body {
    naklin::size::least_headroom {tt 0.3x} 0.250
} -returnCodes error -result {headroom at tt is '0.3x', not a number}

# the operating-point files of ngspice
test size-results-missing {a missing operating-point file fails} -body {
    naklin::size::read_results $cases/size/absent.txt {gm_m}
} -returnCodes error -match glob -result {*absent.txt: no results file}

test size-results-garbled {a garbled operating-point file fails} -body {
    naklin::size::read_results $cases/size/garbled_op.txt {gm_m vdsat_m}
} -returnCodes error -match glob -result {*garbled_op.txt: vdsat_m = '1.8x-01' is not a number}

test size-results-truncated {an operating-point file without its row fails} -body {
    naklin::size::read_results $cases/size/truncated_op.txt {gm_m}
} -returnCodes error -match glob -result {*truncated_op.txt: 1 lines where a header and one row were expected}

test size-results-short {a row shorter than its header fails} -body {
    naklin::size::read_results $cases/size/short_op.txt {gm_m}
} -returnCodes error -match glob -result {*short_op.txt: 3 values under 4 names}

test size-results-absent-name {a file without an expected figure fails} -body {
    naklin::size::read_results $cases/size/good_op.txt {gm_m supply}
} -returnCodes error -match glob -result {*good_op.txt: no supply}

test size-results-good {a good operating-point file is read, without its scale column} -body {
    naklin::size::read_results $cases/size/good_op.txt {gm_m vdsat_m}
} -result {gm_m 0.0153 vdsat_m 0.177 im 0.0014}

# the rules
test size-mcg-error {the step stops and names the corner of least headroom where no Mcg up to the limit gives the headroom} -body {
    naklin::size::choose_mcg $design [dict replace $targets headroom 0.45] $curves $corners
} -returnCodes error -match regexp -result {^no Mcg up to 100 fingers of 1\.8 um gives Mm 450 mV of headroom at ss_hot \(3[0-9][0-9]\.[0-9] mV at 100 fingers\)$}

proc short_at {fingers} {
    global design targets curves corners
    set trial [dict replace $design Mcg.nf $fingers]
    set short {}
    foreach corner $corners {
        set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
        set op [naklin::size::operating_point $trial $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
        if {[dict get $op headroom] < [dict get $targets headroom]} { lappend short [dict get $corner name] }
    }
    return $short
}

test size-mcg-smallest {the floor of Mcg is the smallest even count that gives the headroom, and the study's Mcg is not below it} -body {
    set floor [naklin::size::choose_mcg $design $targets $curves $corners]
    list [llength [short_at $floor]] [expr {[llength [short_at [expr {$floor - 2}]]] > 0}] [expr {[dict get $design Mcg.nf] >= $floor}]
} -result {0 1 1}

test size-supply-aim {the predicted supply at the top code of the DAC holds the aim at every process corner, temperature and supply} -body {
    set over {}
    foreach row [naklin::size::supply_table $design $targets $curves {code 15}] {
        if {[lindex $row 3] > [dict get $targets supply]} { lappend over [lrange $row 0 3] }
    }
    set over
} -result {}

test size-g3-zero-none {a table where g3 of Mm has no zero at tt fails} -body {
    naklin::size::g3_zero $cases/size/no_zero
} -returnCodes error -match glob -result {*g3_zero.csv: g3 of sg13_lv_nmos has no zero at tt, 27 C}

# the small-signal solver on circuits with a hand answer
test size-network-divider {a resistive divider and an RC low-pass} -body {
    set divider [naklin::network::circuit {a b} [list {y a b {0.001 0.0}} {y b 0 {0.002 0.0}}]]
    set v [naklin::network::solve $divider {a {1.0 0.0}}]
    set w [expr {2.0 * acos(-1) * 1e9}]
    set lowpass [naklin::network::circuit {a} [list {y a 0 {0.02 0.0}} [list y a 0 [list 0.0 [expr {$w * 10e-12}]]]]]
    set z [dict get [naklin::network::solve $lowpass {a {1.0 0.0}}] a]
    set hand [expr {1.0 / hypot(0.02, $w * 10e-12)}]
    list [format %.6f [lindex [dict get $v a] 0]] [format %.6f [lindex [dict get $v b] 0]] \
        [format %.6f [expr {[naklin::network::mag $z] / $hand}]]
} -result {1500.000000 500.000000 1.000000}

test size-network-device {a transistor stamp with only gm drives its load by gm} -body {
    set y {{0.0 0.0} {0.0 0.0} {0.01 0.0} {0.0 0.0}}
    set circuit [naklin::network::circuit {g d} [list {y g 0 {1.0 0.0}} [list device g d 0 $y] {y d 0 {0.001 0.0}}]]
    set v [naklin::network::solve $circuit {g {1.0 0.0}}]
    format %.6f [lindex [dict get $v d] 0]
} -result -10.000000

test size-network-singular {a floating node fails} -body {
    naklin::network::solve [naklin::network::circuit {a b} [list {y a 0 {1.0 0.0}}]] {a {1.0 0.0}}
} -returnCodes error -result {the circuit is singular at node b}

# the inputs
test size-targets-missing {a targets file without a key fails} -body {
    naklin::size::read_targets $cases/size/targets_short.tcl
} -returnCodes error -match glob -result {*targets_short.tcl: no target(*)}

test size-targets-garbled {a target that is not a number fails} -body {
    naklin::size::read_targets $cases/size/targets_garbled.tcl
} -returnCodes error -match glob -result {*targets_garbled.tcl: target(rs) = '50x' is not a number}

test size-corners-garbled {an unreadable line in a corner fails} -body {
    naklin::size::read_corners $cases/size/corners_garbled.toml
} -returnCodes error -match glob -result {*corners_garbled.toml:4: cannot read 'process = tt,'}

test size-corners {the corners of the specification} -body {
    lmap corner $corners { list [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
        [dict get $corner vdd] [dict get $corner res] [dict get $corner cap] }
} -result {{tt tt 27 1.2 typ typ} {ss_hot ss 85 1.14 wcs wcs} {ff_cold ff -40 1.26 bcs bcs}}

test size-instances-cells {instances of the design's own cells are left out of the comparison} -body {
    lsort [dict keys [naklin::size::design_instances $cases/size/netlists]]
} -result {XCa XMa}

test size-missing-curves {a missing curve table fails} -body {
    naklin::size::curves $cases/size tt 27
} -returnCodes error -match glob -result {*nmos_l130_tt_27.csv: no table}

removeDirectory size_work
# the report's words on the two-tone grade
test size-wrap {a paragraph wrapped at its width, a number kept as written, and nothing gives nothing} -body {
    list [naklin::size::wrap "one two three four 1.50" 9] [naklin::size::wrap ""]
} -result {{{one two} three {four 1.50}} {}}

test size-twotone-grade {the grade in words follows the bench's defaults} -body {
    naklin::size::twotone_grade
} -match glob -result {tones at 2.135 and 2.145 GHz, -35 dBm each, the trapezoidal method with trtol = 1000 at 1/2 of the sample step, 20 ns of settling, the referred bins of 7 windows of 16384 samples over 200 ns, 25 ns apart, weighted as the mean of 4 taken 2 times over, a direct DFT}

cleanupTests
