# The rules of the leverage study: its sweep lines, the bounds and the choice of a step.

namespace eval naklin::leverage {
    # S21 kept at tt over the specification's limit for the spread of the 30 mismatch samples,
    # which signoff draws at tt: 1.05 dB on the first block this study chose (signoff sim of
    # sparam at tt, 2026-12-25), where two samples fell under the limit.
    variable mismatch 1.1
    variable keys {drive_db s21_db s11_db nf_db supply_ma iip3_off_dbm iip3_best_dbm best_mv phase_deg mu_min mu_gap cpu_s}
}

# One line per step and corner: the step's name, the corner and every key as key=value.
proc naklin::leverage::sweep_lines {table} {
    variable keys
    set lines {}
    foreach entry $table {
        dict for {corner figures} [dict get $entry corners] {
            set words [list [dict get $entry name] $corner]
            foreach key $keys { lappend words $key=[format %.6g [dict get $figures $key]] }
            lappend lines [join $words " "]
        }
    }
    return [join $lines \n]
}

# The sweep lines read strictly, as a list of steps in the order they first appear, each a
# dict of name and corners (corner -> figures). A blank line or one starting with # is skipped.
proc naklin::leverage::read_lines {text} {
    variable keys
    set steps [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set words [regexp -all -inline {\S+} $line]
        lassign $words name corner
        if {[llength $words] < 2 || [string first = $name] >= 0 || [string first = $corner] >= 0} {
            error "sweep line $number: no step and corner in '$line'"
        }
        set figures [dict create]
        foreach word [lrange $words 2 end] {
            if {![regexp {^([a-z0-9_]+)=(\S+)$} $word -> key value]} { error "sweep line $number: cannot read '$word'" }
            if {![string is double -strict $value]} { error "sweep line $number: $key = '$value' is not a number" }
            if {[dict exists $figures $key]} { error "sweep line $number: $key is given twice" }
            dict set figures $key $value
        }
        foreach key $keys {
            if {![dict exists $figures $key]} { error "sweep line $number: no $key for $name at $corner" }
        }
        if {[dict exists $steps $name $corner]} { error "sweep line $number: a second line for $name at $corner" }
        dict set steps $name $corner $figures
    }
    if {![dict size $steps]} { error "no sweep line" }
    return $steps
}

# The bounds of a step: Mex worth at least gain_min dB over Mex off at tt and at ss_hot (design
# review RZ3), S21 at ss_hot at the specification's limit, the supply at the best bias, mu
# against the aim and 1/|S22|, and NF at ss_hot within the specification's limit less the
# extraction shift and the routing reserve. The aims of 11 dB S21 and 2.8 dB NF are reported as
# shortfalls, not bounds (design review RZ3).
proc naklin::leverage::bounds {study} {
    variable reserve
    set targets [dict get $study targets]
    set shift [extraction_shift $study]
    variable mismatch
    set s21 [naklin::size::spec_limit [dict get $study spec] s21_min min]
    dict create gain_min 1.0 s21_min $s21 s21_tt_min [expr {$s21 + $mismatch}] \
        supply_max [expr {[dict get $targets supply] * 1e3}] \
        mu_min [dict get $targets mu] mu_gap 0.0 \
        nf_max [expr {[dict get $study nf_limit] - $shift - $reserve}] shift $shift reserve $reserve
}

# Each step judged against the bounds, and the step of highest trimmed IIP3 at the worse of tt
# and ss_hot among those that Mex's gain lets count and that meet every bound; of equal ones,
# the first. Returns chosen (the name, or "" where none qualifies) and one row per step.
proc naklin::leverage::judge {text bounds} {
    set steps [read_lines $text]
    foreach key {gain_min s21_min s21_tt_min supply_max mu_min mu_gap nf_max} {
        if {![dict exists $bounds $key] || ![string is double -strict [dict get $bounds $key]]} {
            error "the bounds give no number for $key"
        }
    }
    dict with bounds {}
    set rows {}
    set chosen ""
    set top ""
    dict for {name corners} $steps {
        foreach corner {tt ss_hot} {
            if {![dict exists $corners $corner]} { error "step $name has no sweep line at $corner" }
        }
        set refused {}
        set gains {}
        foreach corner {tt ss_hot} {
            set gain [expr {[dict get $corners $corner iip3_best_dbm] - [dict get $corners $corner iip3_off_dbm]}]
            lappend gains $gain
            if {$gain < $gain_min} {
                lappend refused [format "Mex gains %.2f dB over Mex off at %s, below %.1f dB" $gain $corner $gain_min]
            }
        }
        set counts [expr {![llength $refused]}]
        set s21 [dict get $corners ss_hot s21_db]
        if {$s21 < $s21_min} { lappend refused [format "S21 %.2f dB at ss_hot, below %.1f dB" $s21 $s21_min] }
        set s21 [dict get $corners tt s21_db]
        if {$s21 < $s21_tt_min} {
            lappend refused [format "S21 %.2f dB at tt, below %.1f dB for the mismatch samples" $s21 $s21_tt_min]
        }
        set nf [dict get $corners ss_hot nf_db]
        if {$nf > $nf_max} { lappend refused [format "NF %.3f dB at ss_hot, above %.3f dB" $nf $nf_max] }
        dict for {corner figures} $corners {
            set supply [dict get $figures supply_ma]
            if {$supply > $supply_max} {
                lappend refused [format "supply %.3f mA at %s at the best bias, above %.2f mA" $supply $corner $supply_max]
            }
            set mu [dict get $figures mu_min]
            if {$mu < $mu_min} { lappend refused [format "mu %.4f at %s, below %.2f" $mu $corner $mu_min] }
            set gap [dict get $figures mu_gap]
            if {$gap > $mu_gap} {
                lappend refused [format "mu %.4f under the bound of 1/|S22| at %s" $gap $corner]
            }
        }
        set worse [expr {min([dict get $corners tt iip3_best_dbm], [dict get $corners ss_hot iip3_best_dbm])}]
        lappend rows [dict create name $name counts $counts worse $worse gain_tt [lindex $gains 0] \
            gain_ss_hot [lindex $gains 1] refused $refused]
        if {![llength $refused] && ($top eq "" || $worse > $top)} {
            set chosen $name
            set top $worse
        }
    }
    return [dict create chosen $chosen rows $rows]
}

# The chosen step of the lines, or an error that names each step's refusals.
proc naklin::leverage::choose {text bounds} {
    set judged [judge $text $bounds]
    if {[dict get $judged chosen] eq ""} {
        set reasons [lmap row [dict get $judged rows] { format "%s: %s" [dict get $row name] [join [dict get $row refused] "; "] }]
        error "no step meets the bounds:\n  [join $reasons "\n  "]"
    }
    return [dict create step [dict get $judged chosen] rows [dict get $judged rows]]
}

# The step the study commits: the chosen step where one counts and meets every bound. Where none
# counts, the trim has nothing to gain on any step, and the study takes the step of highest
# trimmed IIP3 at the worse corner among those whose only refusals are Mex's gain, and says so.
# Where none of those either, it fails and names each step's refusals.
proc naklin::leverage::commit {text bounds} {
    set judged [judge $text $bounds]
    if {[dict get $judged chosen] ne ""} {
        return [dict create step [dict get $judged chosen] rows [dict get $judged rows] rule bounds]
    }
    set name ""
    set top ""
    foreach row [dict get $judged rows] {
        set other [lsearch -all -inline -not -glob [dict get $row refused] "Mex gains *"]
        if {[llength $other]} continue
        if {$top eq "" || [dict get $row worse] > $top} {
            set name [dict get $row name]
            set top [dict get $row worse]
        }
    }
    if {$name eq ""} { choose $text $bounds }
    return [dict create step $name rows [dict get $judged rows] rule gain]
}

# Where the study goes on exploring: the step it would commit where there is one, otherwise the
# step of highest trimmed IIP3 at the worse corner among those that count, otherwise among all.
proc naklin::leverage::best_counting {study table} {
    set judged [judge [sweep_lines $table] [bounds $study]]
    set name [dict get $judged chosen]
    if {$name eq "" && ![catch {commit [sweep_lines $table] [bounds $study]} committed]} {
        set name [dict get $committed step]
    }
    if {$name eq ""} {
        foreach pass {counting all} {
            set top ""
            foreach row [dict get $judged rows] {
                if {$pass eq "counting" && ![dict get $row counts]} continue
                if {$top eq "" || [dict get $row worse] > $top} {
                    set name [dict get $row name]
                    set top [dict get $row worse]
                }
            }
            if {$name ne ""} break
        }
    }
    return [find_step $table $name]
}

# NF at ss_hot of the closed-form candidate's model with the drawn gate of Mm (extracted
# against the schematic, design review RV1) less that without it.
proc naklin::leverage::extraction_shift {study} {
    if {[dict exists $study shift]} { return [dict get $study shift] }
    set made [candidate $study {}]
    set run [dict create work [file join [dict get $study work] gate] jobs [dict get $study jobs] kit [dict get $study kit]]
    set gate [naklin::size::gate_study [dict get $made design] [dict get $study targets] [dict get $study curves] \
        [dict get $study corners] [dict get $made netlists] [dict get $study extracted] $run]
    return [expr {[dict get $gate nf_extracted] - [dict get $gate nf_schematic]}]
}

# The DAC window over the best biases of the sign-off corners and the fifteen corner points,
# each taken back to typical resistors at 27 C, with 20% of their spread as margin on each side
# (naklin::dac::window), held 1 mV below the highest bias whose predicted supply holds the aim
# at all thirty process, temperature and supply points, and each sign-off corner's best bias as
# measured, which sets its code.
proc naklin::leverage::window {study entry others} {
    set targets [dict get $study targets]
    set points {}
    set result [dict create]
    set all [dict merge [dict get $others corners] [dict get $entry corners]]
    dict for {name figures} $all {
        set corner [corner $study $name]
        set offset [expr {[dict get $figures best_mv] * 1e-3}]
        set factor [naklin::size::string_factor $targets [dict get $corner res] [dict get $corner temp]]
        set curve [lmap point [dict get $figures curve] { list [expr {[lindex $point 0] * 1e-3 / $factor}] [lindex $point 1] }]
        lappend points [dict create name $name offset [expr {$offset / $factor}] curve $curve]
        if {$name in {tt ss_hot ff_cold}} { dict set result best_$name [format %.4f $offset] }
    }
    # 1 mV under the ceiling, for the drawn string: its bars round to 5 nm and its heads move
    # with temperature unlike the mean segment on which the ceiling is taken
    set ceiling [expr {[lindex [naklin::size::supply_ceiling [dict get $entry design] $targets [dict get $study curves]] 0] - 0.001}]
    set placed [naklin::dac::window $points 0.2 [naklin::size::dac_floor $targets] $ceiling]
    dict set result window [list [format %.4f [dict get $placed low]] [format %.4f [dict get $placed high]]]
    dict set result placed $placed
    return $result
}
