source [file join [file dirname [info script]] common.tcl]
source [file join $cases dac peaks.tcl]

proc points {name} {
    global cases
    naklin::text [file join $cases dac $name.points] "no such case"
}

proc millivolts {values} {
    lmap value $values { format %.2f [expr {$value * 1e3}] }
}

# twelve sharp nulls 5 mV apart over 110 to 165 mV, six broad peaks 15 mV apart over 0 to 75 mV
proc family {} {
    set points {}
    for {set centre 110} {$centre <= 165} {incr centre 5} {
        lappend points [sharp_point sharp_$centre [expr {$centre * 1e-3}]]
    }
    for {set centre 0} {$centre <= 75} {incr centre 15} {
        lappend points [broad_point broad_$centre [expr {$centre * 1e-3}]]
    }
    return $points
}

proc equal_taps {window} {
    set low [dict get $window low]
    set high [dict get $window high]
    set taps {}
    for {set code 0} {$code < 16} {incr code} {
        lappend taps [expr {$low + $code * ($high - $low) / 15.0}]
    }
    return $taps
}

# the worst entry of a code table, as its name and its loss in dB
proc worst {table} {
    set name {}
    set most -1
    dict for {point entry} $table {
        if {[dict get $entry loss] > $most} {
            set name $point
            set most [dict get $entry loss]
        }
    }
    list $name [format %.4f $most]
}

proc shuffle {list} {
    set shuffled {}
    foreach index {4 17 0 9 12 1 15 6 3 11 16 8 2 14 5 10 7 13} {
        lappend shuffled [lindex $list $index]
    }
    return $shuffled
}

# window

test dac-window-two {the lower and the higher of two points set the ends, in both orders} -body {
    set two [lrange [points three] 0 0]
    lappend two [lindex [points three] 2]
    lmap pair [list $two [lreverse $two]] {
        set window [naklin::dac::window $pair]
        list [millivolts [list [dict get $window low] [dict get $window high]]] \
            [dict get $window lowest] [dict get $window highest]
    }
} -result {{{28.00 112.00} ff_cold tt} {{28.00 112.00} ff_cold tt}}

test dac-window-three {three points in three orders} -body {
    set three [points three]
    lmap order {{0 1 2} {2 0 1} {1 2 0}} {
        set window [naklin::dac::window [lmap index $order { lindex $three $index }]]
        list [millivolts [list [dict get $window low] [dict get $window high]]] \
            [dict get $window lowest] [dict get $window highest] \
            [dict get $window low_set_by] [dict get $window high_set_by]
    }
} -result [lrepeat 3 {{16.00 184.00} ff_cold ss_hot margin margin}]

test dac-window-margin {the margin is a share of the spread on each side} -body {
    lmap margin {0 0.25} {
        set window [naklin::dac::window [points three] $margin]
        millivolts [list [dict get $window low] [dict get $window high]]
    }
} -result {{40.00 160.00} {10.00 190.00}}

test dac-window-floor {the floor holds the low end} -body {
    set window [naklin::dac::window [points three] 0.2 0.030]
    list [millivolts [list [dict get $window low] [dict get $window high]]] \
        [dict get $window low_set_by] [dict get $window high_set_by]
} -result {{30.00 184.00} floor margin}

test dac-window-ceiling {the ceiling holds the high end} -body {
    set window [naklin::dac::window [points three] 0.2 0 0.175]
    list [millivolts [list [dict get $window low] [dict get $window high]]] \
        [dict get $window low_set_by] [dict get $window high_set_by]
} -result {{16.00 175.00} margin ceiling}

test dac-window-on-floor {a best bias exactly on the floor passes} -body {
    millivolts [dict get [naklin::dac::window [points three] 0.2 0.040] low]
} -result 40.00

test dac-window-below-floor {a best bias just below the floor fails, naming the point} -body {
    naklin::dac::window [points three] 0.2 0.0401
} -returnCodes error -result {ff_cold: best bias 40.0 mV above VGS(Mrep) lies below the bottom code (40.1 mV, held by the floor)}

test dac-window-below-mrep {a best bias below VGS(Mrep) fails at the default floor} -body {
    naklin::dac::window [points below]
} -returnCodes error -result {ff_cold: best bias 5.0 mV below VGS(Mrep) lies below the bottom code (0.0 mV, held by the floor)}

test dac-window-on-ceiling {a best bias exactly on the ceiling passes} -body {
    millivolts [dict get [naklin::dac::window [points three] 0.2 0 0.160] high]
} -result 160.00

test dac-window-above-ceiling {a best bias just above the ceiling fails, naming the point} -body {
    naklin::dac::window [points three] 0.2 0 0.1599
} -returnCodes error -result {ss_hot: best bias 160.0 mV above VGS(Mrep) lies above the top code (159.9 mV, held by the supply ceiling)}

test dac-window-supply {a best bias above the supply ceiling} -body {
    naklin::dac::window [points ceiling] 0.2 0 0.170
} -returnCodes error -result {ss_hot: best bias 182.0 mV above VGS(Mrep) lies above the top code (170.0 mV, held by the supply ceiling)}

test dac-window-one {one point fails} -body {
    naklin::dac::window [lrange [points three] 0 0]
} -returnCodes error -result {the window needs at least two points, got 1}

test dac-window-none {no points fail} -body {
    naklin::dac::window {}
} -returnCodes error -result {the window needs at least two points, got 0}

test dac-window-no-width {points of one best bias leave no width} -body {
    naklin::dac::window [points same]
} -returnCodes error -result {the window has no width (100.0 to 100.0 mV)}

test dac-window-arguments {a garbled margin, floor or ceiling fails} -body {
    lmap arguments {{-0.1} {x} {0.2 low} {0.2 0 high}} {
        catch {naklin::dac::window [points three] {*}$arguments} message
        set message
    }
} -result {{margin '-0.1' is not a number of 0 or more} {margin 'x' is not a number of 0 or more} {floor 'low' is not a number} {ceiling 'high' is not a number}}

foreach {case message} {
    no_curve {ss_hot: no curve}
    short_curve {ss_hot: the curve holds 2 samples, fewer than three}
    falling_curve {ss_hot: the curve does not rise in offset at sample 3 (0.160 V after 0.170 V)}
    repeated_sample {tt: the curve does not rise in offset at sample 3 (0.100 V after 0.100 V)}
    text_curve {tt: curve sample 2 '0.100 high' is not an offset and an IIP3}
    three_fields {tt: curve sample 2 '0.100 9.0 1.0' is not an offset and an IIP3}
    text_offset {tt: offset '100mV' is not a number}
    nan_offset {tt: offset 'NaN' is not a number}
    outside_curve {tt: best bias 120.0 mV above VGS(Mrep) lies outside its curve (90.0 to 110.0 mV)}
    twice {tt: two points of that name}
    not_dict {point 2 is not a dict with a name, an offset and a curve}
    unnamed {point 1 is not a dict with a name, an offset and a curve}
    unbalanced {the points are not a list}
} {
    test dac-garbled-$case "garbled points fail ($case)" -body {
        naklin::dac::window [points $case]
    } -returnCodes error -result $message

    test dac-garbled-taps-$case "garbled points fail the taps ($case)" -body {
        naklin::dac::taps [points $case] {low 0 high 0.2}
    } -returnCodes error -result $message
}

# codes

test dac-codes-nearest {the nearest tap, below and above, in both orders} -body {
    set points {
        {name below offset 0.013 curve {{0.003 1.0} {0.013 2.0} {0.023 1.0}}}
        {name above offset 0.017 curve {{0.007 1.0} {0.017 2.0} {0.027 1.0}}}
    }
    lmap order [list $points [lreverse $points]] {
        dict map {name entry} [naklin::dac::codes $order {0 0.010 0.020}] {
            list [dict get $entry code] [format %.3f [dict get $entry loss]]
        }
    }
} -result [lrepeat 2 {below {1 0.300} above {2 0.300}}]

test dac-codes-off-curve {a tap off a point's curve loses the IIP3 of the nearer end, not zero} -body {
    set points {{name tt offset 0.110 curve {{0.100 7.0} {0.110 9.0} {0.120 6.0}}}}
    dict get [naklin::dac::codes $points {0 0.200}] tt
} -result {code 1 tap 0.2 loss 3.0}

test dac-codes-falling {taps that do not rise fail} -body {
    naklin::dac::codes [points three] {0 0.100 0.100}
} -returnCodes error -result {the taps do not rise (100.0 mV after 100.0 mV)}

# taps

test dac-taps-shape {sixteen rising taps from the low end to the high end} -body {
    set window [naklin::dac::window [points three]]
    set taps [dict get [naklin::dac::taps [points three] $window] taps]
    set rising [expr {[lsort -real -unique $taps] eq $taps}]
    list [llength $taps] $rising [millivolts [list [lindex $taps 0] [lindex $taps end]]] \
        [llength [dict get [naklin::dac::taps [points three] $window] steps]]
} -result {16 1 {16.00 184.00} 15}

test dac-taps-codes {another number of codes} -body {
    set window [naklin::dac::window [points three]]
    llength [dict get [naklin::dac::taps [points three] $window 8] taps]
} -result 8

test dac-taps-two {one sharp and one broad point each get a tap on the best bias, where fifteen equal steps lose 2.89 dB at the sharp one} -body {
    set two [list [sharp_point sharp 0.150] [broad_point broad 0.030]]
    set window [naklin::dac::window $two]
    set result [naklin::dac::taps $two $window]
    list [millivolts [list [dict get $window low] [dict get $window high]]] \
        [dict map {name entry} [dict get $result points] {
            list [dict get $entry code] [millivolts [dict get $entry tap]] [format %.3f [dict get $entry loss]]
        }] \
        [format %.3f [dict get $result loss]] \
        [worst [naklin::dac::codes $two [equal_taps $window]]]
} -result {{6.00 174.00} {broad {3 30.00 0.000} sharp {13 150.00 0.000}} 0.000 {sharp 2.8884}}

test dac-taps-family {fine steps over the sharp nulls, coarse over the broad peaks, and less loss than fifteen equal steps} -body {
    set points [family]
    set window [naklin::dac::window $points]
    set result [naklin::dac::taps $points $window]
    set table [dict get $result points]
    set steps [dict get $result steps]

    # steps between the codes of each kind
    foreach kind {sharp broad} {
        set codes [lsort -integer [lmap {name entry} $table {
            if {![string match ${kind}_* $name]} continue
            dict get $entry code
        }]]
        set $kind [lsort -real [lrange $steps [lindex $codes 0] [lindex $codes end]-1]]
    }
    list [millivolts [list [dict get $window low] [dict get $window high]]] \
        [millivolts [lindex $sharp end]] [millivolts [lindex $broad 0]] \
        [list [dict get $result worst] [format %.4f [dict get $result loss]]] \
        [worst [naklin::dac::codes $points [equal_taps $window]]]
} -result {{0.00 198.00} 5.00 22.50 {broad_45 0.5625} {sharp_165 8.4555}}

test dac-taps-steep-side {a nearer tap on the steep side takes the code, so no tap is placed on the gentle side alone} -body {
    set points {
        {name left offset 0.040 curve {{0.030 0} {0.040 10} {0.050 0}}}
        {name gentle offset 0.050 curve {{0.000 5} {0.050 10} {0.060 0}}}
        {name right offset 0.058 curve {{0.048 0} {0.058 10} {0.068 0}}}
    }
    set result [naklin::dac::taps $points {low 0 high 0.100} 4]
    list [millivolts [dict get $result taps]] [format %.3f [dict get $result loss]]
} -result {{0.00 40.00 54.00 100.00} 4.000}

test dac-taps-order {the order of the points does not change the result} -body {
    set points [family]
    set window [naklin::dac::window $points]
    set result [naklin::dac::taps $points $window]
    list [expr {[naklin::dac::taps [lreverse $points] $window] eq $result}] \
        [expr {[naklin::dac::taps [shuffle $points] $window] eq $result}]
} -result {1 1}

test dac-taps-above {a point above the window fails, naming it} -body {
    naklin::dac::taps [points three] {low 0.010 high 0.150}
} -returnCodes error -result {ss_hot: best bias 160.0 mV above VGS(Mrep) lies above the top code (150.0 mV)}

test dac-taps-below {a point below the window fails, naming it} -body {
    naklin::dac::taps [points three] {low 0.050 high 0.200}
} -returnCodes error -result {ff_cold: best bias 40.0 mV above VGS(Mrep) lies below the bottom code (50.0 mV)}

test dac-taps-window {a garbled window fails} -body {
    lmap window {{low 0.01} {low 0.1 high 0.1} {low x high 0.2} {0.1 0.2 0.3}} {
        catch {naklin::dac::taps [points three] $window} message
        set message
    }
} -result {{the window 'low 0.01' is not a dict with low and high} {the window has no width (100.0 to 100.0 mV)} {the window ends 'x' and '0.2' are not numbers} {the window '0.1 0.2 0.3' is not a dict with low and high}}

test dac-taps-count {fewer than two codes fail} -body {
    lmap codes {1 x} {
        catch {naklin::dac::taps [points three] {low 0 high 0.2} $codes} message
        set message
    }
} -result {{codes '1' is not a whole number of 2 or more} {codes 'x' is not a whole number of 2 or more}}

# resistors

test dac-resistors {segments at 10 uA, by hand} -body {
    set taps {0.012 0.032 0.052 0.067 0.077 0.083 0.089 0.095 0.101 0.107 0.113 0.119 0.125 0.131 0.137 0.143}
    lmap ohm [naklin::dac::resistors $taps 10e-6] { format %.1f $ohm }
} -result {1200.0 2000.0 2000.0 1500.0 1000.0 600.0 600.0 600.0 600.0 600.0 600.0 600.0 600.0 600.0 600.0 600.0}

test dac-resistors-floor {a tap 0 on VGS(Mrep) leaves segment 0 at 0 Ohm} -body {
    lmap ohm [naklin::dac::resistors {0 0.020 0.025} 10e-6] { format %.1f $ohm }
} -result {0.0 2000.0 500.0}

test dac-resistors-garbled {taps that do not rise and garbled inputs fail} -body {
    lmap arguments {
        {{0.010 0.020 0.020} 10e-6}
        {{0.010 0.030 0.020} 10e-6}
        {{-0.001 0.020 0.030} 10e-6}
        {{0.010 x 0.030} 10e-6}
        {{0.010} 10e-6}
        {{0.010 0.020} 0}
        {{0.010 0.020} ten}
    } {
        catch {naklin::dac::resistors {*}$arguments} message
        set message
    }
} -result {{tap 2 at 20.0 mV does not rise from 20.0 mV} {tap 2 at 20.0 mV does not rise from 30.0 mV} {tap 0 at -1.0 mV does not rise from 0.0 mV} {tap 1 'x' is not a number} {the string needs at least two taps, got 1} {string current '0' is not a positive number} {string current 'ten' is not a positive number}}

cleanupTests
