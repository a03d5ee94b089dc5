namespace eval naklin::rf {
    namespace import ::naklin::network::add ::naklin::network::sub ::naklin::network::mul \
        ::naklin::network::div ::naklin::network::conj ::naklin::network::mag
    variable resistance 50
    variable output ports.txt
    variable vectors {1 {v11 v21} 2 {v12 v22}}
    # Frequencies this close are one point, because ngspice steps a dec sweep by repeated
    # multiplication and a point need not equal its nominal frequency to the last digit.
    variable tolerance 1e-9
}

proc naklin::rf::frequency {text} {
    if {[catch {naklin::spice::number $text} value] || $value <= 0} {
        error "frequency '$text' is not a positive number"
    }
    return $value
}

# A spec such as "dec 40 0.1g 10g 2.11g 2.14g" holds sweeps (dec, oct or lin with a count, a
# start and a stop) and single frequencies. Returns the argument of each .ac analysis. A
# single frequency that a sweep already holds is dropped, because the reader refuses a
# frequency that appears twice. Frequencies go to the deck with 15 digits, which gives back the
# decimal that was asked for (2.14g parses to 2140000000.0000002).
proc naklin::rf::analyses {spec} {
    set sweeps {}
    set points {}
    set words $spec
    while {[llength $words]} {
        set kind [string tolower [lindex $words 0]]
        if {$kind ni {dec oct lin}} {
            lappend points [frequency [lindex $words 0]]
            set words [lrange $words 1 end]
            continue
        }
        if {[llength $words] < 4} { error "frequencies: '$kind' needs a count, a start and a stop" }
        lassign [lrange $words 1 3] count from to
        if {![string is integer -strict $count] || $count < 1} {
            error "frequencies: '$kind $count' needs a positive count"
        }
        set from [frequency $from]
        set to [frequency $to]
        if {$to < $from || ($to == $from && !($kind eq "lin" && $count == 1))} {
            error "frequencies: '$kind' from [format %.6g $from] to [format %.6g $to] Hz is empty"
        }
        lappend sweeps [list $kind $count $from $to]
        set words [lrange $words 4 end]
    }
    if {![llength $sweeps] && ![llength $points]} { error "frequencies: none given" }

    set analyses {}
    foreach sweep $sweeps {
        lassign $sweep kind count from to
        lappend analyses [format "%s %d %.15g %.15g" $kind $count $from $to]
    }
    set kept {}
    foreach point [lsort -real $points] {
        if {[llength $kept] && [close_to [lindex $kept end] $point]} continue
        set held 0
        foreach sweep $sweeps { if {[on_grid $sweep $point]} { set held 1 } }
        if {!$held} { lappend kept $point }
    }
    foreach point $kept { lappend analyses [format "lin 1 %.15g %.15g" $point $point] }
    return $analyses
}

proc naklin::rf::close_to {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

proc naklin::rf::on_grid {sweep point} {
    lassign $sweep kind count from to
    if {($point < $from && ![close_to $point $from]) || ($point > $to && ![close_to $point $to])} { return 0 }
    switch -- $kind {
        lin {
            if {$count == 1} { return [close_to $point $from] }
            set step [expr {($to - $from) / ($count - 1.0)}]
            set at [expr {$from + round(($point - $from) / $step) * $step}]
        }
        dec {
            set at [expr {$from * 10.0 ** (round(log10($point / $from) * $count) / double($count))}]
        }
        oct {
            set at [expr {$from * 2.0 ** (round(log($point / $from) / log(2.0) * $count) / double($count))}]
        }
    }
    return [close_to $point $at]
}

# One deck that runs every analysis twice, first driving port 1 and then port 2, and appends
# the complex port voltages of each analysis to ports.txt. Both ports sit at 0 V DC behind
# their 50 Ohm, so a circuit that needs another DC level at a port must block it itself.
proc naklin::rf::deck {title circuit ports spec temp} {
    variable resistance
    variable output
    variable vectors
    if {[string first \n $title] >= 0} { error "deck title must be one line" }
    if {[llength $ports] != 2} { error "ports must be two node names, not '$ports'" }
    lassign [string tolower $ports] port1 port2
    if {$port1 eq $port2} { error "ports: both are $port1" }
    set words [string tolower [regexp -all -inline {[^\s()=,]+} $circuit]]
    foreach port [list $port1 $port2] {
        if {$port in {0 gnd v11 v21 v12 v22} || ![regexp {^[a-z0-9_.]+$} $port]} {
            error "ports: '$port' cannot be a port node"
        }
        if {$port ni $words} { error "ports: the circuit has no node $port" }
    }
    foreach own {vrf_port1 vrf_port2 rrf_port1 rrf_port2 rf_source1 rf_source2} {
        if {$own in $words} { error "the circuit uses $own, a name the deck needs" }
    }
    if {[regexp -line -nocase {^\s*\.(end|endc|control)\s*$} $circuit line]} {
        error "the circuit must not hold '[string trim $line]'"
    }
    if {![string is double -strict $temp]} { error "temperature '$temp' is not a number" }
    set analyses [analyses $spec]

    set lines [list "* $title"]
    foreach line [split [string trim $circuit] \n] { lappend lines $line }
    lappend lines ".temp $temp" \
        "Vrf_port1 rf_source1 0 dc 0 ac 1" "Rrf_port1 rf_source1 $port1 $resistance" \
        "Vrf_port2 rf_source2 0 dc 0 ac 0" "Rrf_port2 rf_source2 $port2 $resistance" \
        ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15"
    set first 1
    foreach drive {1 2} {
        if {$drive == 2} { lappend lines "alter @vrf_port1\[acmag\] = 0" "alter @vrf_port2\[acmag\] = 1" }
        lassign [dict get $vectors $drive] at1 at2
        foreach analysis $analyses {
            lappend lines "ac $analysis" "let $at1 = v($port1)" "let $at2 = v($port2)" \
                "wrdata $output $at1 $at2"
            if {$first} { lappend lines "set appendwrite" }
            set first 0
        }
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::rf::job {folder title circuit ports spec temp} {
    variable output
    return [dict create folder $folder deck [deck $title $circuit $ports $spec $temp] outputs $output]
}

# The port voltages of both runs, read strictly. Each analysis is a block under its own
# header, those driving port 1 first. Returns a dict of frequency and the voltage lists v11,
# v21 (ports 1 and 2, port 1 driven), v12 and v22 (port 2 driven).
proc naklin::rf::read {path} {
    variable vectors
    set text [naklin::text $path "no port voltage file"]

    set blocks {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "frequency"} {
            set drive 0
            dict for {run names} $vectors {
                lassign $names at1 at2
                if {$fields eq [list frequency $at1 $at1 $at2 $at2]} { set drive $run }
            }
            if {!$drive} { error "$path:$number: header '[join $fields]' is not a port voltage header" }
            if {[llength $blocks] && $drive < [dict get [lindex $blocks end] drive]} {
                error "$path:$number: a run driving port 1 after the run driving port 2"
            }
            if {[llength $blocks] && ![llength [dict get [lindex $blocks end] rows]]} {
                error "$path:$number: the block above has no rows"
            }
            lappend blocks [dict create drive $drive rows {}]
            continue
        }
        if {![llength $blocks]} { error "$path:$number: data before the first header" }
        if {[llength $fields] != 5} { error "$path:$number: [llength $fields] fields where 5 were expected" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: '$field' is not a number" }
        }
        set rows [dict get [lindex $blocks end] rows]
        set frequency [lindex $fields 0]
        if {$frequency <= 0 || ([llength $rows] && $frequency <= [lindex $rows end 0])} {
            error "$path:$number: frequency $frequency does not rise"
        }
        lappend rows $fields
        lset blocks end [dict replace [lindex $blocks end] rows $rows]
    }
    if {![llength $blocks]} { error "$path: no header" }
    if {![llength [dict get [lindex $blocks end] rows]]} { error "$path: the last block has no rows (truncated)" }

    # merge the analyses of each run
    set runs [dict create 1 {} 2 {}]
    foreach block $blocks {
        dict lappend runs [dict get $block drive] {*}[dict get $block rows]
    }
    dict for {drive rows} $runs {
        if {![llength $rows]} { error "$path: no run driving port $drive" }
        set rows [lsort -real -index 0 $rows]
        for {set k 1} {$k < [llength $rows]} {incr k} {
            if {[close_to [lindex $rows $k-1 0] [lindex $rows $k 0]]} {
                error "$path: frequency [lindex $rows $k 0] appears twice in the run driving port $drive"
            }
        }
        dict set runs $drive $rows
    }
    set first [dict get $runs 1]
    set second [dict get $runs 2]
    if {[llength $first] != [llength $second]} {
        error "$path: the run driving port 1 has [llength $first] frequencies and the run driving port 2 has [llength $second]"
    }
    set result [dict create file $path frequency {} v11 {} v21 {} v12 {} v22 {}]
    foreach one $first two $second {
        lassign $one frequency v11re v11im v21re v21im
        lassign $two other v12re v12im v22re v22im
        if {![close_to $frequency $other]} {
            error "$path: the runs differ in frequency ($frequency Hz driving port 1, $other Hz driving port 2)"
        }
        dict lappend result frequency $frequency
        dict lappend result v11 [list $v11re $v11im]
        dict lappend result v21 [list $v21re $v21im]
        dict lappend result v12 [list $v12re $v12im]
        dict lappend result v22 [list $v22re $v22im]
    }
    return $result
}

# Edwards-Sinsky mu, the distance from the centre of the Smith chart to the nearest load
# that makes the input unstable. mu' is the same with the ports swapped.
proc naklin::rf::mu {s11 s21 s12 s22} {
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    lassign $s11 re im
    set numerator [expr {1.0 - ($re * $re + $im * $im)}]
    set denominator [expr {[mag [sub $s22 [mul $delta [conj $s11]]]] + [mag [mul $s12 $s21]]}]
    if {$denominator == 0} {
        if {$numerator > 0} { return Inf }
        error "mu is undefined where |S11| = 1 and the port 2 terms vanish"
    }
    return [expr {$numerator / $denominator}]
}

proc naklin::rf::db {a} {
    return [expr {20.0 * log10([mag $a])}]
}

# S-parameters from the port voltages of a 1 V source behind 50 Ohm, with dB figures, mu
# and mu' at each frequency.
proc naklin::rf::sparameters {voltages} {
    set names {s11 s21 s12 s22 s11_db s21_db s12_db s22_db mu mu_prime}
    set result [dict create frequency [dict get $voltages frequency]]
    foreach name $names { dict set result $name {} }
    foreach v11 [dict get $voltages v11] v21 [dict get $voltages v21] \
            v12 [dict get $voltages v12] v22 [dict get $voltages v22] {
        set s11 [sub [mul {2 0} $v11] {1 0}]
        set s21 [mul {2 0} $v21]
        set s12 [mul {2 0} $v12]
        set s22 [sub [mul {2 0} $v22] {1 0}]
        set s11_db [db $s11]
        set s21_db [db $s21]
        set s12_db [db $s12]
        set s22_db [db $s22]
        set mu [mu $s11 $s21 $s12 $s22]
        set mu_prime [mu $s22 $s12 $s21 $s11]
        foreach name $names { dict lappend result $name [set $name] }
    }
    return $result
}

# The frequencies and values of one per-frequency key of a result, as pairs.
proc naklin::rf::points {result key} {
    if {![dict exists $result frequency] || ![dict exists $result $key]} { error "the result has no $key" }
    set frequencies [dict get $result frequency]
    set values [dict get $result $key]
    if {[llength $frequencies] != [llength $values]} {
        error "the result has [llength $frequencies] frequencies and [llength $values] values of $key"
    }
    set pairs {}
    foreach frequency $frequencies value $values {
        if {![string is double -strict $frequency] || ![string is double -strict $value]} {
            error "the result holds '$value' at '$frequency' Hz, not a number"
        }
        lappend pairs [list $frequency $value]
    }
    if {![llength $pairs]} { error "the result holds no frequencies" }
    return $pairs
}

# The lowest value of mu (or another per-frequency key) from $from to $to, and where it falls.
proc naklin::rf::mu_min {result from to {key mu}} {
    set from [frequency $from]
    set to [frequency $to]
    if {$to < $from} { error "mu_min: the range from [format %.6g $from] to [format %.6g $to] Hz is empty" }
    set lowest {}
    foreach pair [points $result $key] {
        lassign $pair frequency value
        if {$frequency < $from && ![close_to $frequency $from]} continue
        if {$frequency > $to && ![close_to $frequency $to]} continue
        if {$lowest eq "" || $value < [lindex $lowest 0]} { set lowest [list $value $frequency] }
    }
    if {$lowest eq ""} {
        error "mu_min: no swept point from [format %.6g $from] to [format %.6g $to] Hz"
    }
    return $lowest
}

# mu (or another per-frequency key) at a swept frequency.
proc naklin::rf::mu_at {result frequency {key mu}} {
    set frequency [frequency $frequency]
    set nearest {}
    foreach pair [points $result $key] {
        lassign $pair swept value
        set distance [expr {abs($swept - $frequency)}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} { set nearest [list $distance $swept $value] }
    }
    lassign $nearest distance swept value
    if {![close_to $swept $frequency]} {
        error "mu_at: [format %.6g $frequency] Hz was not swept (nearest [format %.6g $swept] Hz)"
    }
    return $value
}

# Runs jobs made by naklin::rf::job, $workers at a time. Returns one dict per job, in order,
# with folder, file and the keys of sparameters.
proc naklin::rf::measure {jobs {workers 1} {kit ""}} {
    variable output
    if {![llength $jobs]} { error "measure: no jobs" }
    naklin::ngspice::batch $jobs $workers $kit
    set results {}
    foreach job $jobs {
        set folder [dict get $job folder]
        set voltages [read [file join $folder $output]]
        lappend results [dict merge [dict create folder $folder file [dict get $voltages file]] \
            [sparameters $voltages]]
    }
    return $results
}
