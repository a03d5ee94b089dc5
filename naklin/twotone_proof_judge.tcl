# The rules of the two-tone proofs: windows read from the long records, judged against their
# reference, the least settle of each scheme and the choice among them.

# One long record read whole: its method, steps and samples.
proc naklin::proof::record {entry} {
    dict with entry {}
    naklin::twotone::method $folder $settings
    return [dict create steps [naklin::twotone::steps $folder $settings] \
        values [dict get [naklin::twotone::read $folder $settings] values]]
}

# The bins of single windows of a record at every start_step samples from its first sample.
proc naklin::proof::singles {values} {
    variable start_step
    set settings [naklin::twotone::settings {windows 1}]
    set frequencies [dict values [naklin::twotone::products $settings]]
    set samples [dict get $settings samples]
    set result {}
    for {set start 0} {$start + $samples <= [llength $values]} {incr start $start_step} {
        lappend result [naklin::twotone::bins $values $settings $frequencies $start]
    }
    if {![llength $result]} { error "proof: a record of [llength $values] samples holds no window" }
    return $result
}

# The figures of a scheme whose first window starts at the index-th single, or nothing where
# its windows run past the record.
proc naklin::proof::scheme_figures {singles options level index} {
    variable start_step
    set settings [naklin::twotone::settings [dict merge $options [list power_dbm $level]]]
    set apart [naklin::twotone::apart $settings]
    if {$apart % $start_step} { error "proof: windows $apart samples apart are off the grid of starts" }
    set weights [naklin::twotone::weights $settings]
    set each {}
    for {set window 0} {$window < [llength $weights]} {incr window} {
        set at [expr {$index + $window * $apart / $start_step}]
        if {$at < 0 || $at >= [llength $singles]} { return "" }
        lappend each [lindex $singles $at]
    }
    set frequencies [dict values [naklin::twotone::products $settings]]
    set step [expr {double([dict get $settings period]) / [dict get $settings samples]}]
    return [naklin::twotone::measure [naklin::twotone::average $each $frequencies [expr {$apart * $step}] $weights] $settings]
}

# One measurement against its reference, product by product: how deep the reference lies
# under its near tone, the error of the power, the error vector under the tone, the rule
# that applies and whether it holds.
proc naklin::proof::judge {reference value} {
    variable limits
    set result [dict create pass 1]
    foreach side {low high} near {v1 v2} far {v2 v1} product {p_low_dbm p_high_dbm} tone {p1_dbm p2_dbm} \
            phasor {phasor_low phasor_high} {
        foreach figures [list $reference $value] {
            foreach key [list $near $far $product $tone $phasor] {
                if {![dict exists $figures $key]} { error "proof: a measurement without $key" }
                foreach number [dict get $figures $key] {
                    if {![string is double -strict $number]} { error "proof: $key '[dict get $figures $key]' is not a number" }
                }
            }
        }
        set under [expr {[dict get $reference $tone] - [dict get $reference $product]}]
        set error_db [expr {[dict get $value $product] - [dict get $reference $product]}]
        set vector [expr {[mag [sub [dict get $value $phasor] [dict get $reference $phasor]]] \
            * [mag [dict get $reference $near]] ** 2 * [mag [dict get $reference $far]]}]
        set vector_db [expr {$vector == 0 ? "Inf" : 20.0 * log10([mag [dict get $reference $near]] / $vector)}]
        if {$under < [dict get $limits depth]} {
            set rule power
            set holds [expr {abs($error_db) <= [dict get $limits power]}]
        } else {
            set rule vector
            set holds [expr {$vector_db >= [dict get $limits vector]}]
        }
        dict set result $side [dict create under $under error_db $error_db vector_db $vector_db rule $rule pass $holds]
        if {!$holds} { dict set result pass 0 }
    }
    return $result
}

# The first index from which every start over span holds, given one verdict a start ("" where
# the scheme does not fit), or "" where no such index lies inside the record.
proc naklin::proof::least_settle {verdicts span} {
    set count [llength $verdicts]
    for {set index 0} {$index + $span < $count} {incr index} {
        set holds 1
        for {set at $index} {$at <= $index + $span} {incr at} {
            set verdict [lindex $verdicts $at]
            if {$verdict eq ""} { return "" }
            if {$verdict ni {0 1}} { error "proof: verdict '$verdict' at start $at is neither 0 nor 1" }
            if {!$verdict} { set holds 0; break }
        }
        if {$holds} { return $index }
    }
    return ""
}

# The time of the index-th start, and the count of starts in one span.
proc naklin::proof::start_time {index} {
    variable first
    variable start_step
    set step [expr {double([dict get $naklin::twotone::defaults period]) / [dict get $naklin::twotone::defaults samples]}]
    return [expr {$first + $index * $start_step * $step}]
}

proc naklin::proof::span_starts {} {
    variable span
    variable start_step
    set step [expr {double([dict get $naklin::twotone::defaults period]) / [dict get $naklin::twotone::defaults samples]}]
    return [expr {round($span / ($start_step * $step))}]
}

# The settle of one config: the reference (four windows at the last start that fits the long
# trap record), each scheme judged against it at every start, and its least settle.
proc naklin::proof::analyse_config {config records} {
    variable schemes
    set level [dict get $config level]
    set result [dict create]
    foreach grade [dict keys $records] {
        set record [record [dict get $records $grade]]
        dict set result steps $grade [dict get $record steps]
        dict set result singles $grade [singles [dict get $record values]]
    }
    set trap [dict get $result singles trap]
    set four [dict get $schemes four]
    set last ""
    for {set index [expr {[llength $trap] - 1}]} {$index >= 0} {incr index -1} {
        if {[scheme_figures $trap $four $level $index] ne ""} { set last $index; break }
    }
    if {$last eq ""} { error "proof: [dict get $config name]: no four-window reference fits the record" }
    set reference [scheme_figures $trap $four $level $last]
    dict set result reference [dict create index $last time [start_time $last] figures $reference \
        earlier [judge $reference [scheme_figures $trap $four $level [expr {$last - [span_starts]}]]]]

    foreach {scheme options} $schemes {
        set verdicts {}
        set judged {}
        for {set index 0} {$index < [llength $trap]} {incr index} {
            set figures [scheme_figures $trap $options $level $index]
            if {$figures eq ""} { lappend verdicts ""; lappend judged ""; continue }
            set verdict [judge $reference $figures]
            lappend verdicts [dict get $verdict pass]
            lappend judged $verdict
        }
        dict set result schemes $scheme [dict create judged $judged least [least_settle $verdicts [span_starts]]]
    }
    return $result
}

# The cheapest scheme whose settle holds at every config: its least settle is the latest of
# the configs', and its run is that settle and its record.
proc naklin::proof::choose {configs analysis} {
    variable schemes
    set period [dict get $naklin::twotone::defaults period]
    set table [dict create]
    set best ""
    foreach {scheme options} $schemes {
        set latest 0
        set missing {}
        foreach config $configs {
            set least [dict get $analysis [dict get $config name] schemes $scheme least]
            if {$least eq ""} { lappend missing [dict get $config name]; continue }
            set latest [expr {max($latest, $least)}]
        }
        set settings [naklin::twotone::settings $options]
        if {[llength $missing]} {
            dict set table $scheme [dict create missing $missing]
            continue
        }
        set settle [start_time $latest]
        set run [expr {$settle + [naklin::twotone::record $settings] * double($period) / [dict get $settings samples]}]
        dict set table $scheme [dict create missing {} index $latest settle $settle run $run]
        if {$best eq "" || $run < [dict get $table $best run]} { set best $scheme }
    }
    if {$best eq ""} { error "proof: no scheme holds its settle at every config inside the records" }
    set options [dict get $schemes $best]
    set settings [dict merge $options [list settle [format %.6g [dict get $table $best settle]]]]
    return [dict create scheme $best index [dict get $table $best index] settings $settings table $table]
}

# The largest power error where the power rule holds and the least error vector where the
# vector rule does, over a list of verdicts of judge.
proc naklin::proof::worst {verdicts} {
    set power ""
    set vector ""
    set pass 1
    foreach verdict $verdicts {
        if {![dict get $verdict pass]} { set pass 0 }
        foreach side {low high} {
            set entry [dict get $verdict $side]
            if {[dict get $entry rule] eq "power"} {
                set size [expr {abs([dict get $entry error_db])}]
                if {$power eq "" || $size > $power} { set power $size }
            } else {
                set depth [dict get $entry vector_db]
                if {$vector eq "" || $depth < $vector} { set vector $depth }
            }
        }
    }
    return [dict create power $power vector $vector pass $pass]
}

# The method against its gear reference, and the floor, on the chosen scheme at every start
# over one span from its settle.
proc naklin::proof::proofs {configs analysis choice} {
    variable schemes
    set options [dict get $schemes [dict get $choice scheme]]
    set from [dict get $choice index]
    set result [dict create]
    foreach config $configs {
        set name [dict get $config name]
        set level [dict get $config level]
        set singles [dict get $analysis $name singles]
        set method {}
        set floor ""
        for {set index $from} {$index <= $from + [span_starts]} {incr index} {
            set trap [scheme_figures [dict get $singles trap] $options $level $index]
            set reference [scheme_figures [dict get $singles reference] $options $level $index]
            if {$trap eq "" || $reference eq ""} { error "proof: $name: the chosen scheme does not fit at start $index" }
            lappend method [judge $reference $trap]
            if {[dict exists $singles floor]} {
                set finer [scheme_figures [dict get $singles floor] $options $level $index]
                foreach key {p_low_dbm p_high_dbm} {
                    set move [expr {abs([dict get $finer $key] - [dict get $trap $key])}]
                    if {$floor eq "" || $move > $floor} { set floor $move }
                }
            }
        }
        dict set result $name [dict create method [worst $method] first [lindex $method 0] floor $floor]
    }
    return $result
}
