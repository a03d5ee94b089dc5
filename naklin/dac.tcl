namespace eval naklin::dac {}

# Plain decimal numbers only, so that NaN, Inf and hex never pass as a bias or an IIP3.
proc naklin::dac::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc naklin::dac::millivolts {volts} {
    format %.1f [expr {$volts * 1e3}]
}

proc naklin::dac::bias_words {offset} {
    if {$offset < 0} {
        return "[millivolts [expr {-$offset}]] mV below VGS(Mrep)"
    }
    return "[millivolts $offset] mV above VGS(Mrep)"
}

# The points as dicts of name, offset, curve and peak, or an error that names the point.
proc naklin::dac::check_points {points} {
    if {[catch {llength $points}]} { error "the points are not a list" }
    set checked {}
    set names {}
    set index 0
    foreach point $points {
        incr index
        if {[catch {dict size $point}] || ![dict exists $point name]
                || [string trim [dict get $point name]] eq ""} {
            error "point $index is not a dict with a name, an offset and a curve"
        }
        set name [dict get $point name]
        if {$name in $names} { error "$name: two points of that name" }
        lappend names $name
        foreach key {offset curve} {
            if {![dict exists $point $key]} { error "$name: no $key" }
        }

        # best bias
        set offset [dict get $point offset]
        if {![number $offset]} { error "$name: offset '$offset' is not a number" }

        # curve
        set curve [dict get $point curve]
        if {[catch {llength $curve} samples]} { error "$name: the curve is not a list" }
        if {$samples < 3} { error "$name: the curve holds $samples samples, fewer than three" }
        set previous {}
        set peak {}
        set sample 0
        foreach pair $curve {
            incr sample
            if {[catch {llength $pair} size] || $size != 2
                    || ![number [lindex $pair 0]] || ![number [lindex $pair 1]]} {
                error "$name: curve sample $sample '$pair' is not an offset and an IIP3"
            }
            lassign $pair bias iip3
            if {$previous ne "" && $bias <= $previous} {
                error "$name: the curve does not rise in offset at sample $sample ($bias V after $previous V)"
            }
            set previous $bias
            if {$peak eq "" || $iip3 > $peak} { set peak $iip3 }
        }
        set first [lindex $curve 0 0]
        if {$offset < $first || $offset > $previous} {
            error "$name: best bias [bias_words $offset] lies outside its curve\
                ([millivolts $first] to [millivolts $previous] mV)"
        }
        lappend checked [dict create name $name offset [expr {double($offset)}] \
            curve $curve peak [expr {double($peak)}]]
    }
    return $checked
}

# IIP3 lost at a bias, by linear interpolation in the curve. Off the curve the loss is that
# of its nearer end, never zero.
proc naklin::dac::loss {point bias} {
    set curve [dict get $point curve]
    set peak [dict get $point peak]
    if {$bias <= [lindex $curve 0 0]} { return [expr {$peak - [lindex $curve 0 1]}] }
    if {$bias >= [lindex $curve end 0]} { return [expr {$peak - [lindex $curve end 1]}] }
    set previous [lindex $curve 0]
    foreach pair [lrange $curve 1 end] {
        lassign $previous x0 y0
        lassign $pair x1 y1
        if {$bias <= $x1} {
            return [expr {$peak - ($y0 + ($y1 - $y0) * ($bias - $x0) / ($x1 - $x0))}]
        }
        set previous $pair
    }
}

# How far the bias may move from the best bias, the same way up and down, with at most
# `bound` of IIP3 lost. The code is the nearest tap, so we hold the reach equal on both
# sides. With a longer reach on the gentle side, a nearer tap on the steep side could take
# the code and lose more than the bound.
proc naklin::dac::reach {point bound limit} {
    set offset [dict get $point offset]
    set peak [dict get $point peak]
    set curve [dict get $point curve]
    set start [loss $point $offset]
    set reach $limit

    # upwards
    set bias $offset
    set lost $start
    foreach pair $curve {
        lassign $pair x y
        if {$x <= $offset} continue
        set next [expr {$peak - $y}]
        if {$next > $bound} {
            set edge [expr {$bias + ($bound - $lost) / ($next - $lost) * ($x - $bias)}]
            set reach [expr {min($reach, $edge - $offset)}]
            break
        }
        set bias $x
        set lost $next
    }

    # downwards
    set bias $offset
    set lost $start
    foreach pair [lreverse $curve] {
        lassign $pair x y
        if {$x >= $offset} continue
        set next [expr {$peak - $y}]
        if {$next > $bound} {
            set edge [expr {$bias - ($bound - $lost) / ($next - $lost) * ($bias - $x)}]
            set reach [expr {min($reach, $offset - $edge)}]
            break
        }
        set bias $x
        set lost $next
    }
    return $reach
}

# Fewest interior taps that leave every point within its reach, greedy on right ends.
# Returns the taps and the intervals that the end taps do not already hold.
proc naklin::dac::stab {points low high bound} {
    set width [expr {$high - $low}]
    set intervals {}
    foreach point $points {
        set offset [dict get $point offset]
        set reach [reach $point $bound $width]
        set left [expr {max($low, $offset - $reach)}]
        set right [expr {min($high, $offset + $reach)}]
        if {$left <= $low || $right >= $high} continue
        lappend intervals [list $left $right]
    }
    set placed {}
    foreach interval [lsort -real -index 1 $intervals] {
        lassign $interval left right
        if {[llength $placed] && [lindex $placed end] >= $left} continue
        lappend placed $right
    }
    return [list $placed $intervals]
}

proc naklin::dac::window_ends {window} {
    if {[catch {dict size $window}] || ![dict exists $window low] || ![dict exists $window high]} {
        error "the window '$window' is not a dict with low and high"
    }
    set low [dict get $window low]
    set high [dict get $window high]
    if {![number $low] || ![number $high]} { error "the window ends '$low' and '$high' are not numbers" }
    if {$high <= $low} {
        error "the window has no width ([millivolts $low] to [millivolts $high] mV)"
    }
    return [list [expr {double($low)}] [expr {double($high)}]]
}

# Points sorted by best bias, and by name where two share one.
proc naklin::dac::in_order {points} {
    set keyed [lmap point $points { list [dict get $point offset] [dict get $point name] $point }]
    lmap entry [lsort -real -index 0 [lsort -index 1 $keyed]] { lindex $entry 2 }
}

# The window from the spread of the best biases, held within the floor and the ceiling.
proc naklin::dac::window {points {margin 0.2} {floor 0} {ceiling {}}} {
    set points [check_points $points]
    if {[llength $points] < 2} {
        error "the window needs at least two points, got [llength $points]"
    }
    if {![number $margin] || $margin < 0} { error "margin '$margin' is not a number of 0 or more" }
    if {![number $floor]} { error "floor '$floor' is not a number" }
    if {$ceiling ne "" && ![number $ceiling]} { error "ceiling '$ceiling' is not a number" }

    # lowest and highest best bias, the first name on a tie
    set lowest {}
    set highest {}
    foreach point [in_order $points] {
        set offset [dict get $point offset]
        if {$lowest eq "" || $offset < [dict get $lowest offset]} { set lowest $point }
        if {$highest eq "" || $offset > [dict get $highest offset]} { set highest $point }
    }

    # margins, then the floor and the ceiling
    set spread [expr {[dict get $highest offset] - [dict get $lowest offset]}]
    set low [expr {[dict get $lowest offset] - $margin * $spread}]
    set high [expr {[dict get $highest offset] + $margin * $spread}]
    set low_set_by margin
    set high_set_by margin
    if {$low < $floor} {
        set low [expr {double($floor)}]
        set low_set_by floor
    }
    if {$ceiling ne "" && $high > $ceiling} {
        set high [expr {double($ceiling)}]
        set high_set_by ceiling
    }

    # every best bias on a code
    set holder {margin margin floor floor ceiling {supply ceiling}}
    foreach point $points {
        set name [dict get $point name]
        set offset [dict get $point offset]
        if {$offset < $low} {
            error "$name: best bias [bias_words $offset] lies below the bottom code\
                ([millivolts $low] mV, held by the [dict get $holder $low_set_by])"
        }
        if {$offset > $high} {
            error "$name: best bias [bias_words $offset] lies above the top code\
                ([millivolts $high] mV, held by the [dict get $holder $high_set_by])"
        }
    }
    if {$high <= $low} {
        error "the window has no width ([millivolts $low] to [millivolts $high] mV)"
    }
    return [dict create low $low high $high \
        lowest [dict get $lowest name] highest [dict get $highest name] \
        low_set_by $low_set_by high_set_by $high_set_by]
}

# Each point's code (its nearest tap, the lower on a tie), that tap and the IIP3 lost there,
# in the order of the best biases.
proc naklin::dac::codes {points taps} {
    set points [check_points $points]
    set previous {}
    foreach tap $taps {
        if {![number $tap]} { error "tap '$tap' is not a number" }
        if {$previous ne "" && $tap <= $previous} {
            error "the taps do not rise ([millivolts $tap] mV after [millivolts $previous] mV)"
        }
        set previous $tap
    }
    if {![llength $taps]} { error "no taps" }

    set result {}
    foreach point [in_order $points] {
        set offset [dict get $point offset]
        set code 0
        set index 0
        foreach tap $taps {
            if {abs($tap - $offset) < abs([lindex $taps $code] - $offset)} { set code $index }
            incr index
        }
        set tap [expr {double([lindex $taps $code])}]
        dict set result [dict get $point name] [dict create code $code tap $tap loss [loss $point $tap]]
    }
    return $result
}

# Taps placed for the least worst IIP3 lost over the points, and the code of each point.
proc naklin::dac::taps {points window {codes 16}} {
    set points [check_points $points]
    if {![llength $points]} { error "no points" }
    lassign [window_ends $window] low high
    if {![string is integer -strict $codes] || $codes < 2} {
        error "codes '$codes' is not a whole number of 2 or more"
    }
    foreach point $points {
        set name [dict get $point name]
        set offset [dict get $point offset]
        if {$offset < $low} {
            error "$name: best bias [bias_words $offset] lies below the bottom code ([millivolts $low] mV)"
        }
        if {$offset > $high} {
            error "$name: best bias [bias_words $offset] lies above the top code ([millivolts $high] mV)"
        }
    }

    # bounds of the worst loss
    set least 0.0
    set most 0.0
    foreach point $points {
        set least [expr {max($least, [loss $point [dict get $point offset]])}]
        foreach pair [dict get $point curve] {
            set most [expr {max($most, [dict get $point peak] - [lindex $pair 1])}]
        }
    }

    # least worst loss that the interior taps can hold, by bisection
    set interior [expr {$codes - 2}]
    set bound $least
    if {[llength [lindex [stab $points $low $high $least] 0]] > $interior} {
        set failing $least
        set bound $most
        for {set round 0} {$round < 200} {incr round} {
            set middle [expr {($failing + $bound) / 2.0}]
            if {$middle <= $failing || $middle >= $bound} break
            if {[llength [lindex [stab $points $low $high $middle] 0]] <= $interior} {
                set bound $middle
            } else {
                set failing $middle
            }
        }
    }
    lassign [stab $points $low $high $bound] placed intervals

    # each tap to the middle of the intervals it holds
    set centred {}
    foreach tap $placed {
        set left $low
        set right $high
        foreach interval $intervals {
            lassign $interval from to
            if {$from <= $tap && $tap <= $to} {
                set left [expr {max($left, $from)}]
                set right [expr {min($right, $to)}]
            }
        }
        lappend centred [expr {($left + $right) / 2.0}]
    }
    set taps [list $low {*}[lsort -real -unique $centred] $high]

    # spare taps split the widest steps evenly
    set gaps {}
    foreach lower [lrange $taps 0 end-1] upper [lrange $taps 1 end] {
        lappend gaps [expr {$upper - $lower}]
    }
    set splits [lrepeat [llength $gaps] 0]
    for {set spare [expr {$codes - [llength $taps]}]} {$spare > 0} {incr spare -1} {
        set widest 0
        for {set index 1} {$index < [llength $gaps]} {incr index} {
            if {[lindex $gaps $index] / ([lindex $splits $index] + 1.0)
                    > [lindex $gaps $widest] / ([lindex $splits $widest] + 1.0)} {
                set widest $index
            }
        }
        lset splits $widest [expr {[lindex $splits $widest] + 1}]
    }
    set filled {}
    foreach lower [lrange $taps 0 end-1] gap $gaps split $splits {
        for {set part 0} {$part <= $split} {incr part} {
            lappend filled [expr {$lower + $gap * $part / ($split + 1.0)}]
        }
    }
    lappend filled $high

    # steps, codes and the worst point
    set steps {}
    foreach lower [lrange $filled 0 end-1] upper [lrange $filled 1 end] {
        lappend steps [expr {$upper - $lower}]
    }
    set table [codes $points $filled]
    set worst {}
    set worst_loss 0.0
    dict for {name entry} $table {
        if {$worst eq "" || [dict get $entry loss] > $worst_loss} {
            set worst $name
            set worst_loss [dict get $entry loss]
        }
    }
    return [dict create taps $filled steps $steps loss $worst_loss worst $worst points $table]
}

# Segment resistances in Ohm from the taps (V above VGS(Mrep)) and the string current (A).
# A tap 0 on VGS(Mrep) itself leaves segment 0 at 0 Ohm, a plain connection to Mrep's drain.
proc naklin::dac::resistors {taps current} {
    if {![number $current] || $current <= 0} { error "string current '$current' is not a positive number" }
    if {[llength $taps] < 2} { error "the string needs at least two taps, got [llength $taps]" }
    set segments {}
    set below 0.0
    set index 0
    foreach tap $taps {
        if {![number $tap]} { error "tap $index '$tap' is not a number" }
        if {$index == 0 ? $tap < 0 : $tap <= $below} {
            error "tap $index at [millivolts $tap] mV does not rise from [millivolts $below] mV"
        }
        lappend segments [expr {($tap - $below) / $current}]
        set below $tap
        incr index
    }
    return $segments
}
