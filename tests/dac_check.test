source [file join [file dirname [info script]] common.tcl]
set here [file join $cases dac_check]
set work [makeDirectory dac_check_work]

# the results of a run at tt, and the taps that the string of its sizes gives
proc good {} {
    global here
    naklin::dactaps::measured [file join $here run]
}

proc expected_of {measured} {
    global here
    naklin::dactaps::expected $measured [naklin::dactaps::below [naklin::sizes::read [file join $here sizes.tcl]] typ 27]
}

proc failures {measured {expected ""} args} {
    if {$expected eq ""} { set expected [expected_of $measured] }
    dict get [naklin::dactaps::compare $measured $expected {*}$args] failures
}

# tap K moved by delta at code K, with vdac and gex on it
proc shift {measured code delta} {
    foreach name [list tap$code vdac gex] {
        dict set measured $code $name [expr {[dict get $measured $code $name] + $delta}]
    }
    return $measured
}

proc limit_of {code} {
    set measured [good]
    set offset [expr {[dict get [expected_of $measured] $code] - [dict get $measured $code rep]}]
    expr {0.01 * $offset + 0.1e-3}
}

# the case at tt

test dactaps-good {every code of the run at tt passes, with sixteen rows} -body {
    set result [naklin::dactaps::compare [good] [expected_of [good]]]
    list [llength [dict get $result rows]] [dict get $result failures]
} -result {16 {}}

test dactaps-good-offsets {the taps above Mrep at codes 0, 7 and 15} -body {
    set rows [dict get [naklin::dactaps::compare [good] [expected_of [good]]] rows]
    lmap code {0 7 15} {
        set row [lindex $rows $code]
        list [naklin::dactaps::millivolts [dict get $row above]] [naklin::dactaps::millivolts [dict get $row expected]]
    }
} -result {{2.035 2.043} {28.161 28.295} {76.031 76.417}}

# tolerance of the taps

foreach code {0 7 15} {
    foreach {name sign} {above 1 below -1} {
        foreach {where margin} {past 1e-6 inside -1e-6} {
            test dactaps-tolerance-$code-$name-$where "tap $code 1 uV $where the tolerance $name" -body {
                set measured [good]
                set want [dict get [expected_of $measured] $code]
                set delta [expr {$want + $sign * ([limit_of $code] + $margin) - [dict get $measured $code tap$code]}]
                set failures [failures [shift $measured $code $delta]]
                list [llength $failures] [lindex $failures 0]
            } -match glob -result [expr {$where eq "inside" ? {0 {}} : [list 1 "code $code: tap $code at * mV above Mrep\
                against * mV expected, [expr {$sign > 0 ? "+" : "-"}]* mV off (limit * mV)"]}]
        }
    }
}

test dactaps-tolerance-lines {the failure lines of tap 7 just past the tolerance, up and down} -body {
    set measured [good]
    set want [dict get [expected_of $measured] 7]
    lmap sign {1 -1} {
        failures [shift $measured 7 [expr {$want + $sign * ([limit_of 7] + 1e-6) - [dict get $measured 7 tap7]}]]
    }
} -result {{{code 7: tap 7 at 28.679 mV above Mrep against 28.295 mV expected, +0.384 mV off (limit 0.383 mV)}} {{code 7: tap 7 at 27.911 mV above Mrep against 28.295 mV expected, -0.384 mV off (limit 0.383 mV)}}}

# rising taps

foreach {low high} {0 1 4 5 14 15} {
    test dactaps-swapped-$low-$high "taps $low and $high swapped, with their expected values, fail as not rising" -body {
        set original [good]
        set measured $original
        set before [expected_of $original]
        set expected $before
        foreach {from to} [list $low $high $high $low] {
            dict for {code results} $original { dict set measured $code tap$from [dict get $results tap$to] }
            foreach name {vdac gex} { dict set measured $from $name [dict get $original $to $name] }
            dict set expected $from [dict get $before $to]
        }
        set failures [failures $measured $expected]
        list [llength $failures] [lindex $failures 0]
    } -match glob -result [list 1 "code $high: tap $high at * mV does not rise from tap $low at * mV"]
}

test dactaps-rising-order {the unswapped pair passes and the swapped pair fails} -body {
    set measured [good]
    set lower [dict get $measured 5 tap5]
    set upper [dict get $measured 6 tap6]
    lmap pair [list [list $lower $upper] [list $upper $lower]] {
        lassign $pair five six
        set case [shift [shift $measured 5 [expr {$five - $lower}]] 6 [expr {$six - $upper}]]
        set expected [expected_of $measured]
        dict set expected 5 $five
        dict set expected 6 $six
        llength [lsearch -all -glob [failures $case $expected] "*does not rise*"]
    }
} -result {0 1}

test dactaps-equal {two equal taps fail as not rising} -body {
    set measured [good]
    set expected [expected_of $measured]
    set tap [dict get $measured 8 tap8]
    set measured [shift $measured 9 [expr {$tap - [dict get $measured 9 tap9]}]]
    dict set expected 9 $tap
    lsearch -inline -all -glob [failures $measured $expected] "*does not rise*"
} -result {{code 9: tap 9 at 389.365 mV does not rise from tap 8 at 389.365 mV}}

# vdac and gex on the tap

foreach node {vdac gex} {
    foreach {name delta result} {
        above-past 51e-6 {1 {code 10: NODE at 395.501 mV is +0.051 mV from tap 10 (limit 0.050 mV)}}
        below-past -51e-6 {1 {code 10: NODE at 395.399 mV is -0.051 mV from tap 10 (limit 0.050 mV)}}
        above-inside 49e-6 {0 {}}
        below-inside -49e-6 {0 {}}
    } {
        test dactaps-$node-$name "$node [expr {$delta * 1e6}] uV from tap 10" -body {
            set measured [good]
            dict set measured 10 $node [expr {[dict get $measured 10 tap10] + $delta}]
            set failures [failures $measured]
            list [llength $failures] [lindex $failures 0]
        } -result [string map [list NODE $node] $result]
    }

    test dactaps-$node-wrong-tap "$node on the tap above and on the tap below fails" -body {
        lmap other {7 5} {
            set measured [good]
            dict set measured 6 $node [dict get $measured 6 tap$other]
            failures $measured
        }
    } -result [list \
        [list "code 6: $node at 387.330 mV is +2.035 mV from tap 6 (limit 0.050 mV)" \
            "code 6: $node at 387.330 mV lies at least as near to tap 7 (387.330 mV) as to tap 6 (385.295 mV)"] \
        [list "code 6: $node at 382.763 mV is -2.532 mV from tap 6 (limit 0.050 mV)" \
            "code 6: $node at 382.763 mV lies at least as near to tap 5 (382.763 mV) as to tap 6 (385.295 mV)"]]

    test dactaps-$node-nearer "$node nearer to the tap above or below fails, even with a loose follow limit" -body {
        lmap other {7 5} {
            set measured [good]
            set tap [dict get $measured 6 tap6]
            set neighbour [dict get $measured 6 tap$other]
            dict set measured 6 $node [expr {$tap + 0.51 * ($neighbour - $tap)}]
            failures $measured [expected_of $measured] 0.01 0.1e-3 10e-3
        }
    } -match glob -result [list [list "code 6: $node at * mV lies at least as near to tap 7 *"] [list "code 6: $node at * mV lies at least as near to tap 5 *"]]
}

test dactaps-swapped-bits {a tree with TRIM0 and TRIM1 swapped fails at codes 1 and 2} -body {
    set measured [good]
    foreach {code other} {1 2 2 1} {
        foreach node {vdac gex} { dict set measured $code $node [dict get [good] $code tap$other] }
    }
    lmap line [failures $measured] { lindex $line 1 }
} -result {1: 1: 1: 1: 2: 2: 2: 2:}

test dactaps-nearest-named {the nearest other tap is named, whether a farther tap comes before it or after it} -body {
    lmap other {9 11} {
        set measured [good]
        dict set measured 10 gex [dict get $measured 10 tap$other]
        lindex [failures $measured] 1
    }
} -result {{code 10: gex at 391.400 mV lies at least as near to tap 9 (391.400 mV) as to tap 10 (395.450 mV)} {code 10: gex at 405.154 mV lies at least as near to tap 11 (405.154 mV) as to tap 10 (395.450 mV)}}

test dactaps-dead-switch {a dead switch that leaves vdac and gex between taps fails} -body {
    set measured [good]
    foreach node {vdac gex} { dict set measured 12 $node 0.2 }
    failures $measured
} -result {{code 12: vdac at 200.000 mV is -214.857 mV from tap 12 (limit 0.050 mV)} {code 12: vdac at 200.000 mV lies at least as near to tap 0 (361.204 mV) as to tap 12 (414.857 mV)} {code 12: gex at 200.000 mV is -214.857 mV from tap 12 (limit 0.050 mV)} {code 12: gex at 200.000 mV lies at least as near to tap 0 (361.204 mV) as to tap 12 (414.857 mV)}}

# missing and garbled values

test dactaps-missing-code {a missing code fails, in the measured and the expected values} -body {
    set measured [good]
    set expected [expected_of $measured]
    list [failures [dict remove $measured 9] $expected] [failures $measured [dict remove $expected 9]]
} -result {{{code 9: no measured values}} {{code 9: no expected tap}}}

test dactaps-missing-tap {a missing tap, vdac, gex or rep fails} -body {
    lmap name {tap3 tap15 vdac gex rep} {
        set measured [good]
        dict unset measured 3 $name
        failures $measured [expected_of [good]]
    }
} -result {{{code 3: no tap3}} {{code 3: no tap15}} {{code 3: no vdac}} {{code 3: no gex}} {{code 3: no rep}}}

test dactaps-extra-code {a code that the DAC does not have fails} -body {
    set measured [good]
    set expected [expected_of $measured]
    dict set measured 16 [dict get $measured 15]
    dict set expected x 0.4
    dict set expected 07 0.4
    failures $measured $expected
} -result {{measured values hold code '16', which the DAC does not have} {expected values hold code 'x', which the DAC does not have} {expected values hold code '07', which the DAC does not have}}

test dactaps-garbled-values {a value that is not a number fails} -body {
    set measured [good]
    set expected [expected_of $measured]
    dict set measured 4 gex NaN
    dict set expected 5 high
    failures $measured $expected
} -result {{code 4: gex 'NaN' is not a number} {code 5: expected tap 'high' is not a number}}

test dactaps-not-dicts {measured or expected values that are not dicts fail} -body {
    lmap arguments [list [list {a b c} {}] [list [good] {a b c}]] {
        catch {naklin::dactaps::compare {*}$arguments} message
        set message
    }
} -result {{the measured values are not a dict} {the expected values are not a dict}}

test dactaps-garbled-limits {a garbled or negative limit fails} -body {
    lmap arguments {{x} {0.01 -1e-4} {0.01 1e-4 NaN}} {
        catch {naklin::dactaps::compare [good] [expected_of [good]] {*}$arguments} message
        set message
    }
} -result {{relative tolerance 'x' is not a number of 0 or more} {absolute tolerance '-1e-4' is not a number of 0 or more} {follow tolerance 'NaN' is not a number of 0 or more}}

test dactaps-no-current {a current of Mrep that is not positive fails the expected taps} -body {
    lmap current {0 -1e-5 x} {
        set measured [good]
        dict set measured 2 current $current
        catch {expected_of $measured} message
        set message
    }
} -result {{code 2: the current of Mrep, '0' A, is not a positive number} {code 2: the current of Mrep, '-1e-5' A, is not a positive number} {code 2: the current of Mrep, 'x' A, is not a positive number}}

test dactaps-no-segment {sizes without a segment fail} -body {
    naklin::dactaps::below [naklin::sizes::read [file join $here no_segment.tcl]] typ 27
} -returnCodes error -result {the sizes give no Rdac7.l}

# results files

foreach {case message} {
    not_number {tap5 = 'nan' is not a number}
    cut_short {20 values under 21 names}
    repeated {tap4 appears twice}
    header_only {1 lines where a header and one row were expected}
    empty {0 lines where a header and one row were expected}
    no_gex {no gex}
} {
    test dactaps-file-$case "a garbled results file fails, naming it ($case)" -body {
        naklin::dactaps::read_results [file join $here garbled $case.txt]
    } -returnCodes error -result "[file join $here garbled $case.txt]: $message"
}

test dactaps-file-missing {a run without the results of code 7 fails, naming the file} -body {
    file delete -force $work/short_run
    file copy [file join $here run] $work/short_run
    file delete $work/short_run/code_7.txt
    naklin::dactaps::measured $work/short_run
} -returnCodes error -result "$work/short_run/code_7.txt: no results file"

# the step

test dactaps-step {naklin dactaps on design/ at tt passes and writes the table} -body {
    set output [exec [info nameofexecutable] $root/bin/naklin dactaps -design $root/design \
        -sizes $root/design/sizes.tcl -work $work/step -out $work/step/report.txt 2>@1]
    set rows [regexp -all -line {^\s+\d+\s+[0-9.]+\s+[0-9.]+\s+[0-9.]+\s+[-+][0-9.]+\s+[0-9.]+$} \
        [naklin::text $work/step/report.txt "no report"]]
    list $output $rows
} -result [list "dactaps: every code of the trim DAC passes at tt, report in $work/step/report.txt" 16]

test dactaps-nokit {a kit that is not on the machine fails the step} -body {
    exec [info nameofexecutable] $root/bin/naklin dactaps -kit nokit -work $work/nokit -out $work/nokit/report.txt 2>@1
} -returnCodes error -match glob -result {naklin dactaps: kit nokit is not on this machine*}

test dactaps-no-ngspice {no ngspice on PATH fails the step} -body {
    file mkdir $work/empty_path
    exec env PATH=$work/empty_path [info nameofexecutable] $root/bin/naklin dactaps \
        -work $work/no_ngspice -out $work/no_ngspice/report.txt 2>@1
} -returnCodes error -match glob -result {naklin dactaps: ngspice is not on PATH*}

test dactaps-no-netlist {a design folder without lna_dac.spice fails the step, naming the file} -body {
    file mkdir $work/no_dac
    foreach cell {lna lna_gm lna_cg lna_bias lna_steer} {
        file copy -force $root/design/$cell.spice $work/no_dac/$cell.spice
    }
    exec [info nameofexecutable] $root/bin/naklin dactaps -design $work/no_dac -work $work/no_dac_run \
        -out $work/no_dac_run/report.txt 2>@1
} -returnCodes error -match glob -result "naklin dactaps: $work/no_dac/lna_dac.spice: no netlist of lna_dac*"

test dactaps-options {an unknown option fails the step} -body {
    exec [info nameofexecutable] $root/bin/naklin dactaps -corner ss 2>@1
} -returnCodes error -match glob -result {naklin dactaps: dactaps: unknown option -corner*}

removeDirectory dac_check_work
cleanupTests
