namespace eval naklin::trim {
    namespace import ::naklin::network::sub ::naklin::network::mul ::naklin::network::conj \
        ::naklin::network::mag2 ::naklin::network::scale
    variable defaults [dict create codes 16 tie 0.1 most 8 spread 3 rank_level -35 check_level -40]
}

# The trim search. evaluate is a command prefix that takes a list of requests, each a dict of
# code and level (dBm a tone), and returns one record for each, in order: a dict with at least
# iip3 (dBm, the larger IM3 product) and phasor (the IM3 at 2 f1 - f2 against the
# fundamentals, {re im}). It must fail when a run fails. Every run is of one grade, proven to
# rank and to report, so no code runs twice at the ranking level.
proc naklin::trim::search {evaluate start {options {}}} {
    set settings [settings $options]
    dict with settings {}
    if {![string is integer -strict $start] || $start < 0 || $start >= $codes} {
        error "trim: start code '$start' is not one of 0 to [expr {$codes - 1}]"
    }
    set state [dict create evaluate $evaluate settings $settings rank {} reported {} count 0]

    # the phasor from two or three codes predicts where it passes closest to zero
    set second [expr {$start < $codes / 2 ? min($codes - 1, $start + $spread) : max(0, $start - $spread)}]
    set state [rank $state [lsort -unique -integer [list $start $second]]]
    for {set round 0} {$round < 2} {incr round} {
        set predicted [predict [dict get $state rank] $codes]
        if {[dict exists $state rank $predicted] || [dict get $state count] >= $most} break
        set state [rank $state [list $predicted]]
    }

    # neighbours of the best until its tied run is bounded, or the count is spent
    set bounded 0
    while 1 {
        set figures [figures [dict get $state rank] iip3]
        set run [tied_run $figures [best $figures] $tie]
        set needed {}
        foreach code [list [expr {[lindex $run 0] - 1}] [expr {[lindex $run end] + 1}]] {
            if {$code >= 0 && $code < $codes && ![dict exists $state rank $code]} { lappend needed $code }
        }
        if {![llength $needed]} { set bounded 1; break }
        set room [expr {$most - [dict get $state count]}]
        if {$room <= 0} break
        set state [rank $state [lrange $needed 0 $room-1]]
    }

    # the tied codes at the check level too, the lower intercept of each deciding
    set requests [lmap code $run { dict create code $code level $check_level }]
    set reported [dict create]
    foreach code $run { dict set reported $code $rank_level [dict get $state rank $code] }
    foreach request $requests record [call $state $requests] {
        dict set reported [dict get $request code] $check_level $record
    }
    set lower [dict create]
    foreach code $run {
        dict set lower $code [expr {min([dict get $reported $code $rank_level iip3], [dict get $reported $code $check_level iip3])}]
    }
    set chosen [middle [tied_run $lower [best $lower] $tie] $lower]
    return [dict create code $chosen iip3 [dict get $lower $chosen] \
        iip3_rank [dict get $reported $chosen $rank_level iip3] iip3_check [dict get $reported $chosen $check_level iip3] \
        tied $run bounded $bounded rank [dict get $state rank] reported $reported \
        evaluations [expr {[dict get $state count] + [llength $requests]}]]
}

proc naklin::trim::settings {options} {
    variable defaults
    set settings [naklin::options trim $defaults $options]
    foreach key {codes most spread} {
        set value [dict get $settings $key]
        if {![string is integer -strict $value] || $value < 1} { error "trim: $key '$value' is not a positive count" }
    }
    foreach key {tie rank_level check_level} {
        if {![string is double -strict [dict get $settings $key]]} { error "trim: $key '[dict get $settings $key]' is not a number" }
    }
    if {[dict get $settings tie] < 0} { error "trim: tie [dict get $settings tie] is negative" }
    if {[dict get $settings rank_level] == [dict get $settings check_level]} { error "trim: both levels are [dict get $settings rank_level] dBm" }
    return $settings
}

# Evaluates codes at the ranking level and step, and counts them.
proc naklin::trim::rank {state codes} {
    set settings [dict get $state settings]
    set requests [lmap code $codes { dict create code $code level [dict get $settings rank_level] }]
    foreach code $codes record [call $state $requests] {
        dict set state rank $code $record
    }
    dict incr state count [llength $codes]
    return $state
}

proc naklin::trim::call {state requests} {
    if {![llength $requests]} { return {} }
    set records [{*}[dict get $state evaluate] $requests]
    if {[llength $records] != [llength $requests]} {
        error "trim: [llength $records] records for [llength $requests] evaluations"
    }
    foreach request $requests record $records {
        foreach key {iip3 phasor} {
            if {![dict exists $record $key]} { error "trim: the run of code [dict get $request code] gave no $key" }
        }
        set iip3 [dict get $record iip3]
        if {![string is double -strict $iip3] || [regexp -nocase {nan|inf} $iip3]} {
            error "trim: the run of code [dict get $request code] gave IIP3 '[dict get $record iip3]'"
        }
    }
    return $records
}

proc naklin::trim::figures {records key} {
    set figures [dict create]
    dict for {code record} $records { dict set figures $code [dict get $record $key] }
    return $figures
}

# The code of the highest figure; the lower code of equal ones.
proc naklin::trim::best {figures} {
    if {![dict size $figures]} { error "trim: no code was evaluated" }
    set best ""
    foreach code [lsort -integer [dict keys $figures]] {
        if {$best eq "" || [dict get $figures $code] > [dict get $figures $best]} { set best $code }
    }
    return $best
}

# The unbroken run of evaluated codes around best whose figures lie within tie of its figure.
proc naklin::trim::tied_run {figures best tie} {
    set floor [expr {[dict get $figures $best] - $tie}]
    set low $best
    while {[dict exists $figures [expr {$low - 1}]] && [dict get $figures [expr {$low - 1}]] >= $floor} { incr low -1 }
    set high $best
    while {[dict exists $figures [expr {$high + 1}]] && [dict get $figures [expr {$high + 1}]] >= $floor} { incr high }
    set run {}
    for {set code $low} {$code <= $high} {incr code} { lappend run $code }
    return $run
}

# The code of a run nearest its middle. Of two equally near, the higher figure, then the lower code.
proc naklin::trim::middle {run figures} {
    set centre [expr {([lindex $run 0] + [lindex $run end]) / 2.0}]
    set chosen ""
    foreach code $run {
        if {$chosen eq ""} { set chosen $code; continue }
        set distance [expr {abs($code - $centre)}]
        set nearest [expr {abs($chosen - $centre)}]
        if {$distance < $nearest || ($distance == $nearest && [dict get $figures $code] > [dict get $figures $chosen])} {
            set chosen $code
        }
    }
    return $chosen
}

# The code where the IM3 phasor passes closest to zero, on the line through the two evaluated
# codes of smallest phasor.
proc naklin::trim::predict {records codes} {
    if {[dict size $records] < 2} { error "trim: a prediction needs two codes, [dict size $records] evaluated" }
    set sorted [lsort -real -index 1 [lmap code [dict keys $records] {
        list $code [mag2 [dict get $records $code phasor]]
    }]]
    lassign [lindex $sorted 0] c0
    lassign [lindex $sorted 1] c1
    set p0 [dict get $records $c0 phasor]
    set p1 [dict get $records $c1 phasor]
    set slope [scale [sub $p1 $p0] [expr {1.0 / ($c1 - $c0)}]]
    if {[mag2 $slope] == 0} { return $c0 }
    set along [expr {-[lindex [mul [conj $slope] $p0] 0] / [mag2 $slope]}]
    return [expr {max(0, min($codes - 1, int(round($c0 + $along))))}]
}
