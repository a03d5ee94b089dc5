source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests trim_bench]
file delete -force $work
file mkdir $work
set inputs [file join $cases trim]
set lg [dict get [naklin::bench::params $root/benches/sparam.sp] lg]

# The trim command as signoff runs it, on a stand-in; returns its exit status and its output.
proc trim {name netlist {seed ""} {options {}}} {
    global root work inputs
    file mkdir $work/$name
    set status [catch {exec env SIGNOFF_HEADER=$inputs/header.spice SIGNOFF_NETLIST=$netlist \
        SIGNOFF_DIR=$work/$name SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=1.2 SIGNOFF_SEED=$seed \
        [info nameofexecutable] $root/bin/naklin trim -settle 20e-9 {*}$options 2>@1} output]
    list $status $output
}

proc printed {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# The stand-in's input sees the EMF through LG and its loss, H(f) = 50 / (100 + R + j w LG), and
# the intercept in available power of a1 x + a3 x^3 behind it is
# (4/3) |a1 / a3| / (400 |H(f1)| |H(f2)|).
proc hand_iip3 {a3} {
    global lg
    set r [expr {2.0 * acos(-1) * 2.14e9 * $lg / 10.0}]
    set product 1.0
    foreach f {2.135e9 2.145e9} {
        set product [expr {$product * 50.0 / hypot(100.0 + $r, 2.0 * acos(-1) * $f * $lg)}]
    }
    expr {10.0 * log10(4.0 / 3.0 * abs(4.0 / $a3) / (400.0 * $product) / 1e-3)}
}

test trim-bench-corner {at tt on the stand-in: the code next to the null, its intercept and Mex off on the closed form within 0.1 dB, the edge slope and the floor} -body {
    lassign [trim corner $inputs/stand_in_lna.spice] status output
    set figures [printed $output]
    list $status [dict get $figures trim_code] \
        [format %.2f [hand_iip3 [expr {-2000.0 * (1 - 6 / 6.3)}]]] \
        [expr {abs([dict get $figures iip3_dbm] - [hand_iip3 [expr {-2000.0 * (1 - 6 / 6.3)}]]) < 0.1}] \
        [format %.2f [hand_iip3 -2000.0]] [expr {abs([dict get $figures iip3_mex_off_dbm] - [hand_iip3 -2000.0]) < 0.1}] \
        [dict get $figures slope_code] [expr {abs([dict get $figures slope_low] - 3.0) < 0.05}] \
        [expr {abs([dict get $figures slope_high] - 3.0) < 0.05}] [expr {[dict get $figures floor_db] < 0.05}] \
        [dict get $figures trim_bounded] \
        [expr {[dict get $figures twotone_runs] - [dict get $figures trim_evaluations]}] [expr {[dict get $figures twotone_cpu_s] > 0}]
} -result [list 0 6 [format %.2f [hand_iip3 [expr {-2000.0 * (1 - 6 / 6.3)}]]] 1 [format %.2f [hand_iip3 -2000.0]] 1 15 1 1 1 1 4 1]

test trim-bench-sample {a mismatch sample prints its code and intercept, without Mex off and the proofs} -body {
    lassign [trim sample $inputs/stand_in_lna.spice 3] status output
    set figures [printed $output]
    list $status [dict get $figures trim_code] [dict exists $figures iip3_mex_off_dbm] [dict exists $figures floor_db] \
        [expr {[dict get $figures twotone_runs] == [dict get $figures trim_evaluations]}]
} -result {0 6 0 0 1}

test trim-bench-failed-run {a netlist that ngspice cannot read fails the bench} -body {
    lassign [trim garbled $inputs/garbled_lna.spice] status output
    list $status [string match "*naklin trim: ngspice run *garbled/runs/c*" $output]
} -result {1 1}

test trim-bench-no-signoff {the bench outside signoff fails} -body {
    set status [catch {exec env -u SIGNOFF_HEADER [info nameofexecutable] $root/bin/naklin trim 2>@1} output]
    list $status $output
} -match glob -result {1 {naklin trim: SIGNOFF_HEADER is not set; signoff runs this bench*}}

# the proofs' limits
test trim-bench-slope-limits {edge slopes just inside 2.7 and 3.3 pass, just outside fail, for either product} -body {
    list [naklin::twotone_bench::judge 2.71 3.29 0.1] [llength [naklin::twotone_bench::judge 2.69 3.0 0.1]] \
        [llength [naklin::twotone_bench::judge 3.0 3.31 0.1]] [llength [naklin::twotone_bench::judge 3.31 2.69 0.1]]
} -result {{} 1 1 2}

test trim-bench-floor-limit {a floor move of 0.49 dB passes and 0.5 dB fails} -body {
    list [naklin::twotone_bench::judge 3.0 3.0 0.49] [naklin::twotone_bench::judge 3.0 3.0 0.5]
} -result {{} {{halving the step moves the IM3 power by 0.500 dB, the limit is 0.5 dB}}}

test trim-bench-floor-larger {the floor takes the product that moves more, in both orders} -body {
    list [naklin::twotone_bench::floor {p_low_dbm -100 p_high_dbm -101} {p_low_dbm -100.2 p_high_dbm -101.4}] \
        [naklin::twotone_bench::floor {p_low_dbm -101 p_high_dbm -100} {p_low_dbm -101.4 p_high_dbm -100.2}]
} -match regexp -result {^0\.4\d* 0\.4\d*$}

test trim-bench-slopes {IM3 slopes between two levels, 15 dB over 5 dB} -body {
    naklin::twotone_bench::slopes {level -35 p_low_dbm -100 p_high_dbm -99} {level -40 p_low_dbm -115 p_high_dbm -113.5}
} -result {3.0 2.9}

test trim-bench-block {the benches' block at a code, and gex held at VSS with Mex off} -body {
    set context [dict create block [dict get [naklin::bench::read $root/benches/sparam.sp] block] header h netlist n]
    set lines [naklin::twotone_bench::circuit $context 9 off]
    list [lrange $lines 0 1] [llength [lsearch -all $lines "*corner_code(vdd)*"]] [lsearch -inline $lines "Vtrim3 *"] [lindex $lines end]
} -result {{{.include h} {.include n}} 0 {Vtrim3 trim3 0 {vdd * trim_bit(9, 3)}} {Vmexoff xlna.gex 0 0}}

test trim-bench-block-changed {a block that sets the code in fewer places fails} -body {
    naklin::twotone_bench::circuit [dict create block "Vcode code 0 {corner_code(vdd)}" header h netlist n] 3 on
} -returnCodes error -result {the bench's block sets the code in 1 places, 5 were expected}

proc cost_folder {name logs} {
    global work cases
    set folder [file join $work cost_$name]
    file delete -force $folder
    file mkdir $folder
    set index 0
    foreach log $logs {
        file mkdir [file join $folder run[incr index]]
        file copy [file join $cases twotone $log.txt] [file join $folder run$index ngspice.log]
    }
    return $folder
}

test trim-bench-cost {the runs of a bench and the sum of their CPU} -body {
    naklin::twotone_bench::cost [cost_folder two {usage_good usage_good}]
} -result {twotone_runs 2 twotone_cpu_s 0.527494}

test trim-bench-cost-empty {a bench folder without runs fails} -body {
    naklin::twotone_bench::cost [cost_folder none {}]
} -returnCodes error -match glob -result {*cost_none: no two-tone run}

test trim-bench-cost-garbled {a run whose log gives no CPU fails} -body {
    naklin::twotone_bench::cost [cost_folder garbled {usage_good usage_no_time}]
} -returnCodes error -match glob -result {*run2/ngspice.log: no total analysis time}

cleanupTests
