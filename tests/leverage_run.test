source [file join [file dirname [info script]] common.tcl]

set targets [naklin::size::read_targets $root/design/targets.tcl]
set corners [naklin::size::read_corners $root/signoff/lna.limits.toml]
set study [naklin::size::read_study $root/design/leverage.tcl]
set sizes [naklin::sizes::read $root/design/sizes.tcl]
array set value [naklin::array_of $root/design/sizes.tcl value "no sizes file"]

# The committed block at tt with Mex at the study's best bias: the study's own probe deck on the
# design's netlists, the DAC's switch tree at code 0 against the deck's source on vdac.
set work [makeDirectory leverage_run_work]
set design [dict create LG $value(LG) LS $value(LS) LL $value(LL)]
set made [dict create design $design netlists $root/design folder $work name committed]
set rep_job [naklin::leverage::op_job [dict create targets $targets corners $corners] $made tt]
naklin::ngspice::batch [list $rep_job] 1 ihp-sg13g2
set rep [dict get [naklin::size::read_results [file join [dict get $rep_job folder] op.txt] vrep] vrep]
set sweep [dict create made $made corner tt rep $rep]
set offset [dict get $study inputs best_tt]
naklin::ngspice::batch [list [naklin::leverage::probe_job [dict create targets $targets corners $corners] $sweep $offset]] 1 ihp-sg13g2
set probe [naklin::leverage::probe_results [dict create targets $targets] $sweep $offset]

# The gate voltage per volt of source EMF, by hand: with the current E / (Rs + Zin) into the input,
# the gate sits at that current times Zin less the series path of LG (with its loss at Q), Cin and
# Cin's 55 mOhm.
test leverage-gate-drive-hand {the gate drive of the run against the hand calculation from LG, Cin and their losses, within 0.2 dB} -body {
    set w [expr {2.0 * acos(-1) * [dict get $targets f0]}]
    set rs [dict get $targets rs]
    set cin [naklin::size::cmim_value [dict get $sizes Cin w] [dict get $sizes Cin l] typ]
    set zser [list [expr {$w * $value(LG) / [dict get $targets q] + 0.055}] [expr {$w * $value(LG) - 1.0 / ($w * $cin)}]]
    set zin [list [dict get $probe zin_re] [dict get $probe zin_im]]
    set hand [naklin::size::db [expr {[naklin::network::mag [naklin::network::sub $zin $zser]] / [naklin::network::mag [naklin::network::add $zin [list $rs 0.0]]]}]]
    set run [naklin::size::db [naklin::network::mag [list [dict get $probe drive_re] [dict get $probe drive_im]]]]
    if {abs($hand - $run) > 0.2} { error [format "hand %.3f dB, run %.3f dB" $hand $run] }
    return ok
} -result ok

# With a perfect match Zin = Rs, and the gate drive is |Rs - R(LG) - R(Cin) - j (X(LG) - X(Cin))| / 2 Rs.
test leverage-gate-drive-matched {the matched-input figure lies within 0.5 dB of the run} -body {
    set w [expr {2.0 * acos(-1) * [dict get $targets f0]}]
    set rs [dict get $targets rs]
    set cin [naklin::size::cmim_value [dict get $sizes Cin w] [dict get $sizes Cin l] typ]
    set matched [naklin::size::db [expr {hypot($rs - $w * $value(LG) / [dict get $targets q] - 0.055, $w * $value(LG) - 1.0 / ($w * $cin)) / (2.0 * $rs)}]]
    set run [naklin::size::db [naklin::network::mag [list [dict get $probe drive_re] [dict get $probe drive_im]]]]
    if {abs($matched - $run) > 0.5} { error [format "matched %.3f dB, run %.3f dB" $matched $run] }
    return ok
} -result ok

# make size on a copy of the study's file with one finger more on Mcg
test leverage-size-one-finger {the size step stops and names the value where the study's candidate differs by one finger} -body {
    set text [naklin::text $root/design/leverage.tcl "no leverage study"]
    regexp -line {^set size\(Mcg.nf\)\s+(\d+)$} $text -> fingers
    set changed [regsub -line {^set size\(Mcg.nf\)\s+\d+$} $text "set size(Mcg.nf)    [expr {$fingers + 1}]"]
    set path [makeFile $changed leverage_one_finger.tcl]
    set size_work [makeDirectory leverage_size_work]
    list [catch {naklin::size::main [list -curves $root/design/curves -targets $root/design/targets.tcl \
        -spec $root/signoff/lna.limits.toml -design $root/design -out $size_work/sizes.tcl \
        -report $size_work/report.rst -work $size_work -leverage $path]} message] \
        [regexp "Mcg.nf: $fingers here, [expr {$fingers + 1}] in the study" $message]
} -result {1 1}

test leverage-study-missing {a study file without a choice fails} -body {
    naklin::size::read_study [makeFile "set choice(cgs) 4e-13\nset size(Mm.nf) 56\nset value(LG) 1e-9\n" leverage_short.tcl]
} -returnCodes error -match glob -result {*leverage_short.tcl: no choice(mcg)}

test leverage-study-garbled {a choice that is not a number fails} -body {
    set text [naklin::text $root/design/leverage.tcl "no leverage study"]
    naklin::size::read_study [makeFile [regsub -line {^set choice\(mex\).*$} $text "set choice(mex) twenty"] leverage_garbled.tcl]
} -returnCodes error -match glob -result {*: choice(mex) = 'twenty' is not a number}

test leverage-against-missing {a size that the study lacks is named} -body {
    set copy [dict replace $study sizes [dict remove [dict get $study sizes] Cadd]]
    set differences [naklin::size::against_study $root/design/sizes.tcl $copy]
    expr {[llength [lsearch -all -glob $differences "Cadd.*here, not in the study"]] > 0 || ![dict exists $sizes Cadd]}
} -result 1

test leverage-apply {the sizes set w, l and m of an instance, and an instance without m= fails for more than one finger} -body {
    set line "XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u m=56 rfmode=1"
    list [naklin::sizes::apply {Mm {w 1.8 l 0.13 nf 60}} $line] \
        [catch {naklin::sizes::apply {Mm {w 1.8 l 0.13 nf 60}} "XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u"} message] $message
} -result {{XMm mid gate DEG VSS sg13_lv_nmos w=1.8u l=0.13u m=60 rfmode=1} 1 {line 1: XMm has no m= to set to 60}}

test leverage-nearest-code {the nearest tap, the lower on a tie, in either order of distance} -body {
    list [naklin::size::nearest_code 0.014 {0.010 0.020 0.030}] [naklin::size::nearest_code 0.016 {0.010 0.020 0.030}] \
        [naklin::size::nearest_code 0.015 {0.010 0.020 0.030}] [naklin::size::nearest_code 0.5 {0.010 0.020 0.030}]
} -result {0 1 0 2}

test leverage-window-floor {a window below the lowest tap that can be drawn fails} -body {
    naklin::size::trim [dict create] $targets $corners [dict create window {0.001 0.2} best_tt 0.1 best_ss_hot 0.1 best_ff_cold 0.1]
} -returnCodes error -match glob -result {the window starts at 1.0 mV, below the lowest tap that can be drawn*}

test leverage-window-steps {the string covers the window in fifteen equal steps within the rounding of its bars} -body {
    set trim [naklin::size::trim [dict create] $targets $corners [dict create window {0.100 0.250} best_tt 0.16 best_ss_hot 0.2 best_ff_cold 0.12]]
    set taps [dict get $trim taps]
    set worst 0.0
    for {set k 0} {$k < 16} {incr k} { set worst [expr {max($worst, abs([lindex $taps $k] - (0.100 + 0.010 * $k)))}] }
    list [expr {$worst < 2e-4}] [dict get $trim codes tt]
} -result {1 6}

cleanupTests
