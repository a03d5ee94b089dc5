source [file join [file dirname [info script]] common.tcl]

# Made-up tables: the IM3 phasor is a + b code, the intercept follows its magnitude, and at
# -40 dBm a fifth-order part of size c lifts or lowers it near the null.
proc table {a b {fifth {0 0}} {floor 0.02}} {
    set table [dict create]
    for {set code 0} {$code < 16} {incr code} {
        set phasor [list [expr {[lindex $a 0] + [lindex $b 0] * $code}] [expr {[lindex $a 1] + [lindex $b 1] * $code}]]
        set size [expr {hypot([lindex $phasor 0], [lindex $phasor 1])}]
        set iip3 [expr {5.0 - 10.0 * log10($size ** 2 + $floor ** 2)}]
        set fifth_part [expr {[lindex $fifth 0] * exp(-($code - [lindex $fifth 1]) ** 2)}]
        dict set table $code [dict create phasor $phasor iip3_35 $iip3 iip3_40 [expr {$iip3 + $fifth_part}]]
    }
    return $table
}

proc evaluate {table requests} {
    global calls
    lappend calls {*}[lmap request $requests {
        if {[dict size $request] != 2} { error "a request other than code and level: $request" }
        list [dict get $request code] [dict get $request level]
    }]
    lmap request $requests {
        set entry [dict get $table [dict get $request code]]
        dict create phasor [dict get $entry phasor] \
            iip3 [dict get $entry [expr {[dict get $request level] == -35 ? "iip3_35" : "iip3_40"}]]
    }
}

# Every code at both levels, by the same rule: rank at -35 dBm, the tied run at -40 dBm too,
# the lower intercept decides, the tie goes to the middle.
proc exhaustive {table {tie 0.1}} {
    set rank [dict create]
    dict for {code entry} $table { dict set rank $code [dict get $entry iip3_35] }
    set run [naklin::trim::tied_run $rank [naklin::trim::best $rank] $tie]
    set lower [dict create]
    foreach code $run {
        dict set lower $code [expr {min([dict get $table $code iip3_35], [dict get $table $code iip3_40])}]
    }
    naklin::trim::middle [naklin::trim::tied_run $lower [naklin::trim::best $lower] $tie] $lower
}

proc search {table start {options {}}} {
    global calls
    set calls {}
    naklin::trim::search [list evaluate $table] $start $options
}

set tables [dict create \
    null_6 [table {-1.0 0.3} {0.16 -0.02}] \
    null_13 [table {-1.3 0.1} {0.1 0.0}] \
    null_1 [table {-0.15 0.2} {0.12 -0.01}] \
    broad [table {-0.5 0.0} {0.05 0.0} {0 0} 0.15]]

test trim-predict {two evaluations predict the code of least IM3 on the line through them} -body {
    set table [dict get $tables null_6]
    set records [dict create 10 [dict get $table 10] 13 [dict get $table 13]]
    list [naklin::trim::predict $records 16] [naklin::trim::predict [dict create 0 {phasor {1 0}} 1 {phasor {2 0}}] 16] \
        [naklin::trim::predict [dict create 14 {phasor {-2 0}} 15 {phasor {-1 0}}] 16]
} -result {6 0 15}

test trim-search-finds {from the corner's code the search finds the code of an exhaustive scan, in at most eight ranking runs} -body {
    lmap name {null_6 null_13 null_1 broad} start {10 10 10 10} {
        set result [search [dict get $tables $name] $start]
        list $name [dict get $result code] [exhaustive [dict get $tables $name]] \
            [expr {[llength [lsearch -all -index 1 $::calls -35]] <= 8}] [dict get $result bounded]
    }
} -result {{null_6 6 6 1 1} {null_13 13 13 1 1} {null_1 1 1 1 1} {broad 10 10 1 1}}

test trim-search-sample {a sample that starts next to its null needs few runs} -body {
    set result [search [dict get $tables null_6] 6 {spread 1}]
    list [dict get $result code] [dict get $result evaluations]
} -result {6 4}

test trim-search-levels {the tied codes run at -40 dBm, the lower intercept is reported, and no code runs twice at -35 dBm} -body {
    set table [table {-1.0 0.3} {0.16 -0.02} {-0.8 6}]
    set result [search $table 10]
    set code [dict get $result code]
    set ranked [lmap call $::calls { expr {[lindex $call 1] == -35 ? [lindex $call 0] : [continue]} }]
    set checked [lmap call $::calls { expr {[lindex $call 1] == -40 ? [lindex $call 0] : [continue]} }]
    list $code [format %.3f [dict get $result iip3]] \
        [format %.3f [expr {min([dict get $table $code iip3_35], [dict get $table $code iip3_40])}]] \
        [expr {[llength $ranked] == [llength [lsort -unique $ranked]]}] \
        [expr {[lsort -integer $checked] eq [dict get $result tied]}] [dict get $result evaluations] [llength $::calls]
} -result {6 18.834 18.834 1 1 5 5}

test trim-search-grade {the search takes no step divisor of its own} -body {
    search [dict get $tables null_6] 10 {rank_divisor 4}
} -returnCodes error -match glob -result {trim: unknown option rank_divisor (known: *)}

# A plateau from 5 to 8 within 0.1 dB. The middle is 6.5, so 6 and 7 are equally near, and
# the higher figure decides, in either order.
proc plateau {high} {
    set table [table {-0.65 0.0} {0.1 0.0}]
    dict for {code entry} $table {
        dict set table $code iip3_35 [expr {10.0 - abs($code - 6.5)}]
        dict set table $code iip3_40 [expr {10.0 - abs($code - 6.5)}]
    }
    foreach code {5 6 7 8} figure [list 20.0 [expr {$high == 6 ? 20.06 : 20.02}] [expr {$high == 7 ? 20.06 : 20.02}] 20.0] {
        dict set table $code iip3_35 $figure
        dict set table $code iip3_40 $figure
    }
    return $table
}

test trim-tie-middle {a tie goes to the code nearest the middle of the tied run, the higher figure of two, in both orders} -body {
    list [dict get [search [plateau 6] 10] code] [dict get [search [plateau 7] 10] code] \
        [exhaustive [plateau 6]] [exhaustive [plateau 7]] [dict get [search [plateau 7] 10] tied]
} -result {6 7 6 7 {5 6 7 8}}

test trim-tied-run {the tied run around the best stops at the first code past the tie} -body {
    list [naklin::trim::tied_run {3 1.0 4 1.95 5 2.0 6 1.91 7 1.89} 5 0.1] \
        [naklin::trim::tied_run {7 1.89 6 1.91 5 2.0 4 1.95 3 1.0} 5 0.1] \
        [naklin::trim::tied_run {4 1.899 5 2.0 6 1.9} 5 0.1]
} -result {{4 5 6} {4 5 6} {5 6}}

test trim-best-order {the best code is the same whichever order the codes come in} -body {
    list [naklin::trim::best {3 1.0 4 2.5 5 2.0}] [naklin::trim::best {5 2.0 4 2.5 3 1.0}] \
        [naklin::trim::best {5 2.0 4 2.0}]
} -result {4 4 4}

# Near the null the -40 dBm run lifts the intercept by 1.2 dB, an IM3 slope of 3.48 between
# the levels. The code stays chosen, because a slope never refuses a code.
test trim-slope-never-refuses {a near-null code whose IM3 slope is outside 3 +/- 0.3 is still chosen} -body {
    set table [table {-1.0 0.3} {0.16 -0.02} {1.2 6}]
    set result [search $table 10]
    set slope [expr {3.0 - 2.0 * ([dict get $table 6 iip3_35] - [dict get $table 6 iip3_40]) / 5.0}]
    list [dict get $result code] [format %.2f $slope]
} -result {6 3.48}

test trim-count-spent {when eight runs do not bound the tied run, the search says so} -body {
    set result [search [table {-0.5 0.0} {0.0 0.0}] 10 {most 3}]
    list [dict get $result bounded] [llength [lsearch -all -index 1 $::calls -35]]
} -result {0 3}

proc short {requests} { lrange [evaluate [dict get $::tables null_6] $requests] 0 end-1 }
proc failing {requests} { error "ngspice run build/x: exited with status 1" }
proc no_iip3 {requests} { lmap request $requests { dict create phasor {1 0} } }
proc garbled {requests} { lmap request $requests { dict create phasor {1 0} iip3 nan } }

test trim-run-missing {a missing record fails} -body {
    naklin::trim::search short 10
} -returnCodes error -result {trim: 1 records for 2 evaluations}

test trim-run-failed {a failed run fails the search with its message} -body {
    naklin::trim::search failing 10
} -returnCodes error -result {ngspice run build/x: exited with status 1}

test trim-run-no-figure {a run without an intercept fails} -body {
    naklin::trim::search no_iip3 10
} -returnCodes error -result {trim: the run of code 7 gave no iip3}

test trim-run-garbled {an intercept that is not a number fails} -body {
    naklin::trim::search garbled 10
} -returnCodes error -result {trim: the run of code 7 gave IIP3 'nan'}

test trim-start-refused {a start code off the DAC fails} -body {
    naklin::trim::search failing 16
} -returnCodes error -result {trim: start code '16' is not one of 0 to 15}

cleanupTests
