namespace eval naklin::twotone {
    namespace import ::naklin::network::mul ::naklin::network::div ::naklin::network::conj \
        ::naklin::network::mag2 ::naklin::network::add ::naklin::network::sub ::naklin::network::scale
    variable resistance 50
    variable sample_file samples.txt
    variable step_file steps.txt
    variable deck_file deck.sp
    variable vector vout
    # The trapezoidal method with its error control off (trtol = 1000) keeps every step at the
    # maximum step, which is what the method's proof needs. gear keeps its own error control and
    # serves only as the reference of that proof.
    variable defaults [dict create power_dbm -35 f1 2.135e9 f2 2.145e9 settle 20e-9 period 200e-9 \
        samples 16384 windows 4 spacing 25e-9 order 2 method trap divisor 2 trtol 1000 \
        reltol 1e-5 vntol 1e-9 abstol 1e-15]
    variable methods {trap gear}
    # linearize steps its grid by repeated addition, so the last sample time drifts by about
    # 1e-8 of a step. A time further off than this belongs to another grid.
    variable grid_tolerance 1e-6
    # in cycles per period
    variable bin_tolerance 1e-9
    # relative, between the raw steps of a run and its maximum step
    variable step_tolerance 1e-6
}

# The options of a run, checked. Every tone and IM3 product must fall on a bin of the
# period, because the rectangular window of the DFT is only exact for whole cycles. Several
# windows are averaged only where each is a whole period, they start a whole number of
# samples apart, and together they span exactly one beat period 1 / (f2 - f1), so that the
# terms rotating at the spacing and its multiples below the fourth cancel. Of order 2, that
# mean is taken twice over (weights), which also cancels such a term whose size changes
# linearly along the record, as a settling drift does.
proc naklin::twotone::settings {options} {
    variable defaults
    variable methods
    set settings [naklin::options twotone $defaults $options]
    dict for {key value} $settings {
        if {$key eq "method"} continue
        if {![string is double -strict $value]} { error "twotone: $key '$value' is not a number" }
    }
    if {[dict get $settings method] ni $methods} {
        error "twotone: method '[dict get $settings method]' is not one of [join $methods {, }]"
    }
    foreach key {f1 f2 period divisor trtol reltol vntol abstol spacing} {
        if {[dict get $settings $key] <= 0} { error "twotone: $key [dict get $settings $key] is not positive" }
    }
    foreach key {samples windows order} least {2 1 1} {
        set count [dict get $settings $key]
        if {![string is integer -strict $count] || $count < $least} {
            error "twotone: $key '$count' is not a count of at least $least"
        }
    }
    dict with settings {}
    if {$settle < double($period) / $samples} {
        error "twotone: settle $settle is shorter than one sample step of [expr {double($period) / $samples}] s"
    }
    if {$f1 == $f2} { error "twotone: both tones are at $f1 Hz" }
    foreach {name frequency} [products $settings] {
        bin $frequency $period "twotone: $name"
    }
    if {$windows > 1} {
        set apart [expr {double($spacing) * $samples / $period}]
        if {abs($apart - round($apart)) > 1e-6} {
            error [format "twotone: windows %.6g s apart are not a whole number of samples (%.6f)" $spacing $apart]
        }
        set beat [expr {1.0 / abs($f2 - $f1)}]
        if {abs($windows * $spacing / $beat - 1.0) > 1e-9} {
            error [format "twotone: %d windows %.6g s apart span %.6g s, not one beat period of %.6g s" \
                $windows $spacing [expr {$windows * $spacing}] $beat]
        }
    }
    return $settings
}

# Samples between the starts of two windows, and in the whole record.
proc naklin::twotone::apart {settings} {
    dict with settings {}
    if {$windows == 1} { return 0 }
    return [expr {round(double($spacing) * $samples / $period)}]
}

proc naklin::twotone::record {settings} {
    expr {[dict get $settings samples] + ([llength [weights $settings]] - 1) * [apart $settings]}
}

# The weight of each window, summing to 1: the coefficients of (1 + z + ... + z^(windows - 1))
# to the power order, over windows^order. Order 1 is the plain mean; order 2 puts 1, 2, 3, 4,
# 3, 2, 1 over 16 on seven windows for four.
proc naklin::twotone::weights {settings} {
    set windows [dict get $settings windows]
    set order [dict get $settings order]
    set weights {1}
    for {set pass 0} {$pass < $order} {incr pass} {
        set next [lrepeat [expr {[llength $weights] + $windows - 1}] 0]
        set index 0
        foreach weight $weights {
            for {set shift 0} {$shift < $windows} {incr shift} {
                lset next [expr {$index + $shift}] [expr {[lindex $next [expr {$index + $shift}]] + $weight}]
            }
            incr index
        }
        set weights $next
    }
    set total [expr {double($windows) ** $order}]
    return [lmap weight $weights { expr {$weight / $total} }]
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
    variable step_file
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
    set step [expr {double($period) / $samples}]
    set stop [expr {$settle + $step * [record $settings]}]
    set lines [list "* $title" {*}$circuit ".temp $temp" \
        [format "Vtwotone1 twotone_emf1 0 dc 0 sin(0 %.15g %.15g)" $level $f1] \
        [format "Vtwotone2 twotone_emf2 twotone_emf1 dc 0 sin(0 %.15g %.15g)" $level $f2] \
        "Rtwotone_source twotone_emf2 $input $resistance" "Rtwotone_load $output 0 $resistance"]

    # Placed after the circuit, because the last .options line wins and the circuit may hold one.
    set integration [expr {$method eq "trap" ? [format "method=trap trtol=%.15g" $trtol] : "method=gear maxord=2"}]
    lappend lines [format ".options reltol=%.15g vntol=%.15g abstol=%.15g %s" $reltol $vntol $abstol $integration]

    # The record starts one sample early, because linearize extrapolates to a first sample that
    # lies before the first raw point, and that one sample reads up to 0.03 dB into the IM3
    # bins. The reader drops it. The raw steps inside the record, but for the last one, which
    # ngspice cuts to end on the stop time, go to the step file before linearize.
    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" "save v($output)" \
        [format "tran %.15g %.15g %.15g %.15g" $step $stop [expr {$settle - $step}] [expr {$step / $divisor}]] \
        "let twotone_points = length(time)" "let twotone_last = twotone_points - 1" \
        "let twotone_before = twotone_points - 2" "let twotone_inner = twotone_points - 3" \
        "let twotone_steps = time\[1,\$&twotone_last\] - time\[0,\$&twotone_before\]" \
        "let twotone_used = twotone_steps\[0,\$&twotone_inner\]" \
        "let step_count = length(twotone_used)" "let step_min = vecmin(twotone_used)" \
        "let step_max = vecmax(twotone_used)" "print step_count step_min step_max > $step_file" \
        "linearize v($output)" "let $vector = v($output)" "wrdata $sample_file $vector" \
        "rusage time tranpoints" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::twotone::job {folder title circuit input output temp {options {}}} {
    variable sample_file
    variable step_file
    set settings [settings $options]
    return [dict create folder $folder deck [deck $title $circuit $input $output $temp $settings] \
        outputs [list $sample_file $step_file]]
}

# The output samples of the record from the settle time, read strictly: one period for a
# single window, more where several windows are averaged. The lead sample one step before the
# settle time and a closing point at the end of the record are dropped. Returns a dict of
# file and values.
proc naklin::twotone::read {folder {options {}}} {
    variable sample_file
    variable vector
    variable grid_tolerance
    set settings [settings $options]
    dict with settings {}
    set path [file join $folder $sample_file]
    set text [naklin::text $path "no sample file"]
    set step [expr {double($period) / $samples}]
    set count [record $settings]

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
        set index [expr {$number - 3}]
        set expected [expr {$settle + $index * $step}]
        if {abs($time - $expected) > $grid_tolerance * $step} {
            error [format "%s:%d: time %.15g s is off the grid (sample %d falls at %.15g s)" \
                $path $number $time $index $expected]
        }
        if {$index == $count} {
            if {$number != [llength $lines]} { error "$path:[incr number]: a point after the closing point" }
            break
        }
        if {$index >= 0} { lappend values $value }
    }
    if {[llength $values] != $count} {
        error [format "%s: %d points over \[%.9g, %.9g) s where %d were expected" \
            $path [llength $values] $settle [expr {$settle + $count * $step}] $count]
    }
    return [dict create file $path values $values]
}

# The raw steps of a run inside its record, as ngspice printed them before linearize: a dict
# of count, least and most. With the trapezoidal method every step must be the maximum step,
# because the method was proven on a uniform step. An extra breakpoint or a step cut for
# convergence shows here and fails the run. gear sets its own steps, which are only reported.
proc naklin::twotone::steps {folder {options {}}} {
    variable step_file
    variable step_tolerance
    set settings [settings $options]
    set path [file join $folder $step_file]
    set found [dict create]
    set number 0
    foreach line [split [string trimright [naklin::text $path "no step file"] \n] \n] {
        incr number
        if {![regexp {^\s*(step_count|step_min|step_max)\s*=\s*(\S+)\s*$} $line -> name value] \
                || ![string is double -strict $value]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set found $name $value
    }
    foreach name {step_count step_min step_max} {
        if {![dict exists $found $name]} { error "$path: no $name" }
    }
    set result [dict create count [expr {round([dict get $found step_count])}] \
        least [dict get $found step_min] most [dict get $found step_max]]
    if {[dict get $result count] < 1} { error "$path: no step inside the record" }
    if {[dict get $settings method] ne "trap"} { return $result }

    set maximum [expr {double([dict get $settings period]) / [dict get $settings samples] / [dict get $settings divisor]}]
    foreach key {least most} {
        if {abs([dict get $result $key] / $maximum - 1.0) > $step_tolerance} {
            error [format "%s: the steps run from %.9g to %.9g s, not uniform at the maximum step of %.9g s" \
                $path [dict get $result least] [dict get $result most] $maximum]
        }
    }
    return $result
}

# The integration method and trtol that the deck in a run folder really set, from the last
# value of each on its .options lines, against the settings.
proc naklin::twotone::method {folder {options {}}} {
    variable deck_file
    set settings [settings $options]
    set path [file join $folder $deck_file]
    set found [dict create]
    foreach line [split [naklin::text $path "no deck"] \n] {
        if {![regexp -nocase {^\s*\.options?\s+(.*)$} $line -> words]} continue
        foreach {-> key value} [regexp -all -inline {([A-Za-z_]+)\s*=\s*(\S+)} $words] {
            dict set found [string tolower $key] [string tolower $value]
        }
    }
    set method [dict get $settings method]
    if {![dict exists $found method]} { error "$path: the deck sets no method, $method was expected" }
    if {[dict get $found method] ne $method} {
        error "$path: the deck sets method=[dict get $found method], $method was expected"
    }
    if {$method eq "trap"} {
        set trtol [dict get $settings trtol]
        if {![dict exists $found trtol]} { error "$path: the deck sets no trtol, trtol=$trtol was expected" }
        set value [dict get $found trtol]
        if {![string is double -strict $value] || $value != $trtol} {
            error "$path: the deck sets trtol=$value, trtol=$trtol was expected"
        }
    }
    return $method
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

# The complex amplitude at each frequency, averaged over the windows of the settings that
# start at offset (in samples) in a record.
proc naklin::twotone::bins {values settings frequencies {offset 0}} {
    if {![string is integer -strict $offset] || $offset < 0} { error "twotone: offset '$offset' is not a sample index" }
    dict with settings {}
    set apart [apart $settings]
    set weights [weights $settings]
    set last [expr {$offset + ([llength $weights] - 1) * $apart + $samples}]
    if {$last > [llength $values]} {
        error "twotone: windows from sample $offset need $last samples, the record holds [llength $values]"
    }
    set each {}
    for {set window 0} {$window < [llength $weights]} {incr window} {
        set first [expr {$offset + $window * $apart}]
        lappend each [dft [lrange $values $first [expr {$first + $samples - 1}]] $period $frequencies $samples]
    }
    return [average $each $frequencies [expr {$apart * double($period) / $samples}] $weights]
}

# The mean of the bins of windows that start spacing (s) apart, each window's bins referred to
# the start of the first by turning them back by 2 pi f times their distance from it, with
# equal weights or the given ones. A stationary tone reads the same in every window, while a
# term that rotates at a multiple of 1 / (windows spacing) that is not a multiple of
# 1 / spacing cancels.
proc naklin::twotone::average {each frequencies spacing {weights ""}} {
    set count [llength $each]
    if {!$count} { error "twotone: no window to average" }
    if {$weights eq ""} { set weights [lrepeat $count [expr {1.0 / $count}]] }
    if {[llength $weights] != $count} { error "twotone: [llength $weights] weights for $count windows" }
    set sums [lrepeat [llength $frequencies] {0.0 0.0}]
    set window 0
    foreach amplitudes $each weight $weights {
        if {[llength $amplitudes] != [llength $frequencies]} {
            error "twotone: window $window holds [llength $amplitudes] bins for [llength $frequencies] frequencies"
        }
        set index 0
        foreach amplitude $amplitudes frequency $frequencies {
            set angle [expr {-2.0 * acos(-1) * $frequency * $window * $spacing}]
            set turned [mul $amplitude [list [expr {cos($angle)}] [expr {sin($angle)}]]]
            lset sums $index [add [lindex $sums $index] [scale $turned $weight]]
            incr index
        }
        incr window
    }
    return $sums
}

# Amplitudes, powers, intercepts and referred IM3 phasors of a record of samples, from the
# windows that start at offset.
proc naklin::twotone::figures {values {options {}} {offset 0}} {
    set settings [settings $options]
    return [measure [bins $values $settings [dict values [products $settings]] $offset] $settings]
}

# Powers, intercepts and referred phasors from the amplitudes at f1, f2 and the lower and
# upper IM3 products.
proc naklin::twotone::measure {amplitudes settings} {
    set products [products $settings]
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

# One run judged whole: the deck's method, its steps and its samples.
proc naklin::twotone::analyse {folder {options {}}} {
    set settings [settings $options]
    method $folder $settings
    set steps [steps $folder $settings]
    set samples [read $folder $settings]
    return [dict merge [dict create file [dict get $samples file] steps $steps] \
        [figures [dict get $samples values] $settings]]
}

# The CPU seconds of a run's analyses and its count of transient time points, from its log.
proc naklin::twotone::usage {folder} {
    set path [file join $folder ngspice.log]
    set log [naklin::text $path "no ngspice.log"]
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log -> cpu] || ![string is double -strict $cpu]} {
        error "$path: no total analysis time"
    }
    if {![regexp -line {^Transient timepoints = (\d+)\s*$} $log -> points]} {
        error "$path: no count of transient time points"
    }
    return [dict create cpu_s $cpu points $points]
}
