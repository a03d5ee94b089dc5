namespace eval naklin::twotone {
    namespace import ::naklin::network::mul ::naklin::network::div ::naklin::network::conj \
        ::naklin::network::mag2
    variable resistance 50
    variable sample_file samples.txt
    variable vector vout
    # The maximum step, not reltol, sets the floor of the IM3 products, so the tolerances are
    # those of the sizing decks and the floor is proven by raising divisor.
    variable defaults [dict create power_dbm -35 f1 2.135e9 f2 2.145e9 settle 150e-9 period 200e-9 \
        samples 16384 divisor 8 reltol 1e-5 vntol 1e-9 abstol 1e-15]
    # linearize steps its grid by repeated addition, so the last sample time drifts by about
    # 1e-8 of a step. A time further off than this belongs to another grid.
    variable grid_tolerance 1e-6
    # in cycles per period
    variable bin_tolerance 1e-9
}

# The options of a run, checked. Every tone and IM3 product must fall on a bin of the
# period, because the rectangular window of the DFT is only exact for whole cycles.
proc naklin::twotone::settings {options} {
    variable defaults
    set settings [naklin::options twotone $defaults $options]
    dict for {key value} $settings {
        if {![string is double -strict $value]} { error "twotone: $key '$value' is not a number" }
    }
    foreach key {f1 f2 period divisor reltol vntol abstol} {
        if {[dict get $settings $key] <= 0} { error "twotone: $key [dict get $settings $key] is not positive" }
    }
    if {[dict get $settings settle] < 0} { error "twotone: settle [dict get $settings settle] is negative" }
    set samples [dict get $settings samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        error "twotone: samples '$samples' is not a count of at least 2"
    }
    dict with settings {}
    if {$f1 == $f2} { error "twotone: both tones are at $f1 Hz" }
    foreach {name frequency} [products $settings] {
        bin $frequency $period "twotone: $name"
    }
    return $settings
}

# f1, f2 and the lower and upper IM3 products
proc naklin::twotone::products {settings} {
    dict with settings {}
    return [list f1 $f1 f2 $f2 f_low [expr {2.0 * $f1 - $f2}] f_high [expr {2.0 * $f2 - $f1}]]
}

# The bin of a frequency, the whole number of its cycles in one period.
proc naklin::twotone::bin {frequency period what} {
    variable bin_tolerance
    if {![string is double -strict $frequency]} { error "$what: frequency '$frequency' is not a number" }
    set cycles [expr {double($frequency) * $period}]
    set whole [expr {round($cycles)}]
    if {abs($cycles - $whole) > $bin_tolerance} {
        error [format "%s: %.12g Hz is not a whole multiple of 1 / %.12g s (%.6f cycles)" \
            $what $frequency $period $cycles]
    }
    if {$whole <= 0} { error [format "%s: %.12g Hz is not above 0 Hz" $what $frequency] }
    return $whole
}

proc naklin::twotone::amplitude {power_dbm} {
    variable resistance
    return [expr {sqrt(8.0 * $resistance * 1e-3 * 10.0 ** ($power_dbm / 10.0))}]
}

proc naklin::twotone::deck {title circuit input output temp settings} {
    variable resistance
    variable sample_file
    variable vector
    if {[string first \n $title] >= 0} { error "deck title must be one line" }
    set text [join $circuit \n]
    set words [string tolower [regexp -all -inline {[^\s()=,]+} $text]]
    lassign [string tolower [list $input $output]] input output
    if {$input eq $output} { error "twotone: input and output are both $input" }
    foreach node [list $input $output] {
        if {$node in {0 gnd} || ![regexp {^[a-z0-9_.]+$} $node]} {
            error "twotone: '$node' cannot be the input or output node"
        }
        if {$node ni $words} { error "twotone: the circuit has no node $node" }
    }
    foreach own [list vtwotone1 vtwotone2 rtwotone_source rtwotone_load twotone_emf1 twotone_emf2 $vector] {
        if {$own in $words} { error "twotone: the circuit uses $own, a name the deck needs" }
    }
    if {[regexp -line -nocase {^\s*\.(end|endc|control|tran)\M.*$} $text line]} {
        error "twotone: the circuit must not hold '[string trim $line]'"
    }
    if {![string is double -strict $temp]} { error "twotone: temperature '$temp' is not a number" }

    dict with settings {}
    set level [amplitude $power_dbm]
    set step [expr {$period / $samples}]
    set lines [list "* $title" {*}$circuit ".temp $temp" \
        [format "Vtwotone1 twotone_emf1 0 dc 0 sin(0 %.15g %.15g)" $level $f1] \
        [format "Vtwotone2 twotone_emf2 twotone_emf1 dc 0 sin(0 %.15g %.15g)" $level $f2] \
        "Rtwotone_source twotone_emf2 $input $resistance" "Rtwotone_load $output 0 $resistance"]

    # Placed after the circuit, because the last .options line wins and the circuit may hold one.
    lappend lines [format ".options reltol=%.15g vntol=%.15g abstol=%.15g method=gear maxord=2" \
        $reltol $vntol $abstol]

    # linearize puts the samples on the grid of the .tran step from its start time
    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" "save v($output)" \
        [format "tran %.15g %.15g %.15g %.15g" $step [expr {$settle + $period}] $settle \
            [expr {$step / $divisor}]] \
        "linearize v($output)" "let $vector = v($output)" "wrdata $sample_file $vector" \
        ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::twotone::job {folder title circuit input output temp {options {}}} {
    variable sample_file
    set settings [settings $options]
    return [dict create folder $folder deck [deck $title $circuit $input $output $temp $settings] \
        outputs $sample_file]
}

# The output samples over [settle, settle + period), read strictly. A closing point at
# settle + period is dropped. Returns a dict of file and values.
proc naklin::twotone::read {folder {options {}}} {
    variable sample_file
    variable vector
    variable grid_tolerance
    set settings [settings $options]
    dict with settings {}
    set path [file join $folder $sample_file]
    set text [naklin::text $path "no sample file"]
    set step [expr {double($period) / $samples}]

    set lines [split [string trimright $text \n] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [list time $vector]} {
        error "$path:1: header '[join $header]' is not 'time $vector'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} { error "$path:$number: [llength $fields] fields where 2 were expected" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: '$field' is not a number" }
        }
        lassign $fields time value
        set index [llength $values]
        set expected [expr {$settle + $index * $step}]
        if {abs($time - $expected) > $grid_tolerance * $step} {
            error [format "%s:%d: time %.15g s is off the grid (sample %d falls at %.15g s)" \
                $path $number $time $index $expected]
        }
        if {$index == $samples} {
            if {$number != [llength $lines]} { error "$path:[incr number]: a point after the closing point" }
            break
        }
        lappend values $value
    }
    if {[llength $values] != $samples} {
        error [format "%s: %d points over \[%.9g, %.9g) s where %d were expected" \
            $path [llength $values] $settle [expr {$settle + $period}] $samples]
    }
    return [dict create file $path values $values]
}

# The direct DFT with a rectangular window, (2/N) sum x_n exp(-j 2 pi f n period / N) for
# each frequency, as {re im}: the peak amplitude of a cosine with its phase at the first
# sample. We never use ngspice's fft here, because this build pads to a power of two and
# smears the tones into the IM3 bins.
proc naklin::twotone::dft {values period frequencies {samples ""}} {
    variable defaults
    if {$samples eq ""} { set samples [dict get $defaults samples] }
    set count [llength $values]
    if {$count != $samples} { error "dft: $count samples where $samples were expected" }
    if {![string is double -strict $period] || $period <= 0} { error "dft: period '$period' is not positive" }
    set bins {}
    foreach frequency $frequencies {
        set whole [bin $frequency $period dft]
        if {2 * $whole >= $count} {
            error [format "dft: %.12g Hz is at or above half the sample rate of %d samples in %.12g s" \
                $frequency $count $period]
        }
        lappend bins $whole
    }
    set index 0
    foreach value $values {
        if {![string is double -strict $value]} { error "dft: sample $index '$value' is not a number" }
        incr index
    }

    # table of one turn
    set turn [expr {2.0 * acos(-1) / $count}]
    set cosines {}
    set sines {}
    for {set m 0} {$m < $count} {incr m} {
        lappend cosines [expr {cos($turn * $m)}]
        lappend sines [expr {sin($turn * $m)}]
    }

    set amplitudes {}
    foreach whole $bins {
        set re 0.0
        set im 0.0
        set n 0
        foreach value $values {
            set m [expr {($whole * $n) % $count}]
            set re [expr {$re + $value * [lindex $cosines $m]}]
            set im [expr {$im - $value * [lindex $sines $m]}]
            incr n
        }
        lappend amplitudes [list [expr {2.0 * $re / $count}] [expr {2.0 * $im / $count}]]
    }
    return $amplitudes
}

proc naklin::twotone::dbm {amplitude} {
    variable resistance
    return [expr {10.0 * log10([mag2 $amplitude] / (2.0 * $resistance) / 1e-3)}]
}

# Amplitudes, powers, intercepts and referred IM3 phasors of one window of samples.
proc naklin::twotone::figures {values {options {}}} {
    set settings [settings $options]
    set products [products $settings]
    set amplitudes [dft $values [dict get $settings period] [dict values $products] [dict get $settings samples]]
    set result [dict create pin_dbm [dict get $settings power_dbm]]
    foreach {name frequency} $products amplitude $amplitudes key {v1 v2 v_low v_high} {
        if {[mag2 $amplitude] == 0} {
            error [format "twotone: nothing at %.12g Hz, so the intercept is undecided" $frequency]
        }
        dict set result $name $frequency
        dict set result $key $amplitude
        dict set result [string map {v p} $key]_dbm [dbm $amplitude]
    }
    dict with result {
        set iip3_low [expr {$pin_dbm + ($p1_dbm - $p_low_dbm) / 2.0}]
        set iip3_high [expr {$pin_dbm + ($p2_dbm - $p_high_dbm) / 2.0}]
        set referred_low [div $v_low [mul [mul $v1 $v1] [conj $v2]]]
        set referred_high [div $v_high [mul [mul $v2 $v2] [conj $v1]]]
    }
    dict set result iip3_low_dbm $iip3_low
    dict set result iip3_high_dbm $iip3_high

    # the larger IM3 product decides
    if {$iip3_high < $iip3_low} {
        dict set result iip3_dbm $iip3_high
        dict set result iip3_side high
    } else {
        dict set result iip3_dbm $iip3_low
        dict set result iip3_side low
    }
    dict set result phasor_low $referred_low
    dict set result phasor_high $referred_high
    return $result
}

proc naklin::twotone::analyse {folder {options {}}} {
    set settings [settings $options]
    set samples [read $folder $settings]
    return [dict merge [dict create file [dict get $samples file]] [figures [dict get $samples values] $settings]]
}
