source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests twotone]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

# Samples of cosines {frequency amplitude phase} at start + n period / count.
proc tones {list {start 0.0} {count 16384} {period 200e-9}} {
    global pi
    set values {}
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $n * $period / $count}]
        set value 0.0
        foreach tone $list {
            lassign $tone frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $pi * $frequency * $time + $phase)}]
        }
        lappend values $value
    }
    return $values
}

# A sample file at the given times, in wrdata's layout, in its own folder under $work.
proc sample_file {name times} {
    global work
    set folder [file join $work $name]
    file mkdir $folder
    set handle [open [file join $folder samples.txt] w]
    puts $handle " time                   vout                  "
    set n 0
    foreach time $times {
        puts $handle [format " %.15e  %.15e " $time [expr {1e-3 * ($n % 7)}]]
        incr n
    }
    close $handle
    return $folder
}

# count times from start, step apart
proc grid {count start step} {
    set times {}
    for {set n 0} {$n < $count} {incr n} { lappend times [expr {$start + $n * $step}] }
    return $times
}

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

proc angle {z} { lassign $z re im; expr {atan2($im, $re)} }

# difference of two angles, wrapped to (-pi, pi]
proc turn {a b} {
    global pi
    set d [expr {fmod($a - $b, 2.0 * $pi)}]
    if {$d > $pi} { set d [expr {$d - 2.0 * $pi}] }
    if {$d <= -$pi} { set d [expr {$d + 2.0 * $pi}] }
    return $d
}

# small grid of the case files (settle 150 ns), one window
set small {samples 16 windows 1 settle 150e-9}

# options
test twotone-settings {the defaults} -body {
    naklin::twotone::settings {}
} -result {power_dbm -35 f1 2.135e9 f2 2.145e9 settle 20e-9 period 200e-9 samples 16384 windows 4 spacing 25e-9 order 2 method trap divisor 2 trtol 1000 reltol 1e-5 vntol 1e-9 abstol 1e-15}

test twotone-settings-period {a 199 ns window is refused} -body {
    naklin::twotone::settings {period 199e-9}
} -returnCodes error -result {twotone: f1: 2135000000 Hz is not a whole multiple of 1 / 1.99e-07 s (424.865000 cycles)}

test twotone-settings-tone {a tone off the 5 MHz grid is refused} -body {
    naklin::twotone::settings {f2 2.1475e9}
} -returnCodes error -result {twotone: f2: 2147500000 Hz is not a whole multiple of 1 / 2e-07 s (429.500000 cycles)}

# 1e-9 of a cycle is the limit. f1 off its bin by e cycles puts 2 f1 - f2 off by 2 e.
test twotone-settings-bin-inside {f1 0.45e-9 cycles off its bin, the lower product 0.9e-9, passes} -body {
    dict get [naklin::twotone::settings {f1 2.13500000000225e9}] f1
} -result 2.13500000000225e9

test twotone-settings-bin-outside {f1 0.55e-9 cycles off its bin, the lower product 1.1e-9, is refused} -body {
    naklin::twotone::settings {f1 2.13500000000275e9}
} -returnCodes error -match glob -result {twotone: f_low: 2125000000.01 Hz is not a whole multiple of 1 / 2e-07 s (425.000000 cycles)}

test twotone-settings-product {a lower IM3 product at or below 0 Hz is refused} -body {
    naklin::twotone::settings {f1 1e9 f2 2.145e9}
} -returnCodes error -result {twotone: f_low: -145000000 Hz is not above 0 Hz}

test twotone-settings-same {two tones at one frequency are refused} -body {
    naklin::twotone::settings {f1 2.145e9}
} -returnCodes error -result {twotone: both tones are at 2.145e9 Hz}

test twotone-settings-unknown {an unknown option is refused} -body {
    naklin::twotone::settings {points 16384}
} -returnCodes error -match glob -result {twotone: unknown option points (known: power_dbm, f1, *)}

test twotone-settings-garbled {a level that is not a number is refused} -body {
    naklin::twotone::settings {power_dbm -35dBm}
} -returnCodes error -result {twotone: power_dbm '-35dBm' is not a number}

test twotone-settings-count {a count that is not whole is refused} -body {
    naklin::twotone::settings {samples 16384.5}
} -returnCodes error -result {twotone: samples '16384.5' is not a count of at least 2}

test twotone-settings-divisor {a step divisor of zero is refused} -body {
    naklin::twotone::settings {divisor 0}
} -returnCodes error -result {twotone: divisor 0 is not positive}

test twotone-settings-method {a method other than trap or gear is refused} -body {
    naklin::twotone::settings {method euler}
} -returnCodes error -result {twotone: method 'euler' is not one of trap, gear}

test twotone-settings-no-window {zero windows are refused} -body {
    naklin::twotone::settings {windows 0}
} -returnCodes error -result {twotone: windows '0' is not a count of at least 1}

test twotone-settings-half-window {a count of windows that is not whole is refused} -body {
    naklin::twotone::settings {windows 2.5 spacing 40e-9}
} -returnCodes error -result {twotone: windows '2.5' is not a count of at least 1}

# 25.001 ns is 2048.08 samples
test twotone-settings-spacing {windows 25.001 ns apart are refused} -body {
    naklin::twotone::settings {spacing 25.001e-9}
} -returnCodes error -result {twotone: windows 2.5001e-08 s apart are not a whole number of samples (2048.081920)}

test twotone-settings-three {three windows 25 ns apart, short of the beat period, are refused} -body {
    naklin::twotone::settings {windows 3}
} -returnCodes error -result {twotone: 3 windows 2.5e-08 s apart span 7.5e-08 s, not one beat period of 1e-07 s}

test twotone-settings-two-short {two windows 25 ns apart are refused} -body {
    naklin::twotone::settings {windows 2}
} -returnCodes error -result {twotone: 2 windows 2.5e-08 s apart span 5e-08 s, not one beat period of 1e-07 s}

test twotone-settings-two {two windows 50 ns apart pass} -body {
    set settings [naklin::twotone::settings {windows 2 spacing 50e-9 order 1}]
    list [dict get $settings windows] [dict get $settings spacing] [naklin::twotone::apart $settings] \
        [naklin::twotone::record $settings]
} -result {2 50e-9 4096 20480}

test twotone-weights {the weights of each order and their record: equal for order 1, the mean taken twice for order 2} -body {
    lmap options {{order 1} {} {windows 2 spacing 50e-9 order 3} {windows 1}} {
        set settings [naklin::twotone::settings $options]
        list [naklin::twotone::weights $settings] [naklin::twotone::record $settings]
    }
} -result {{{0.25 0.25 0.25 0.25} 22528} {{0.0625 0.125 0.1875 0.25 0.1875 0.125 0.0625} 28672} {{0.125 0.375 0.375 0.125} 28672} {1.0 16384}}

test twotone-settings-order {an order that is not a count of at least 1 is refused} -body {
    list [catch {naklin::twotone::settings {order 0}} one] $one [catch {naklin::twotone::settings {order 1.5}} two] $two
} -result {1 {twotone: order '0' is not a count of at least 1} 1 {twotone: order '1.5' is not a count of at least 1}}

test twotone-settings-one {one window ignores the spacing} -body {
    set settings [naklin::twotone::settings {windows 1 spacing 25.001e-9}]
    list [naklin::twotone::apart $settings] [naklin::twotone::record $settings]
} -result {0 16384}

# one sample step is 12.207 ps
test twotone-settings-settle {a settle shorter than one sample step is refused, one step passes} -body {
    list [dict get [naklin::twotone::settings {settle 1.220703125e-11}] settle] \
        [catch {naklin::twotone::settings {settle 1.2e-11}} message] $message
} -result {1.220703125e-11 1 {twotone: settle 1.2e-11 is shorter than one sample step of 1.220703125e-11 s}}

# deck
set amplifier {"Rterm in 0 50" "Bamp out 0 V = 4 * v(in)"}

test twotone-job {the deck: tones of the available power behind 50 Ohm, trap with trtol 1000 at half the sample step, the record from one sample before the settle time, its steps and usage} -body {
    set job [naklin::twotone::job $work/deck "deck" $amplifier in out 27]
    set deck [dict get $job deck]
    set level [format %.15g [expr {sqrt(8.0 * 50.0 * 10.0 ** (-35 / 10.0) * 1e-3)}]]
    list [dict get $job outputs] $level \
        [expr {[string first "Vtwotone1 twotone_emf1 0 dc 0 sin(0 $level 2135000000)" $deck] > 0}] \
        [expr {[string first "Vtwotone2 twotone_emf2 twotone_emf1 dc 0 sin(0 $level 2145000000)" $deck] > 0}] \
        [regexp -all -line {^Rtwotone_source twotone_emf2 in 50$|^Rtwotone_load out 0 50$} $deck] \
        [regexp -all -line {^\.options reltol=1e-05 vntol=1e-09 abstol=1e-15 method=trap trtol=1000$} $deck] \
        [regexp -all -line {^tran 1.220703125e-11 3.7e-07 1.998779296875e-08 6.103515625e-12$} $deck] \
        [regexp -all -line {^save v\(out\)$|^linearize v\(out\)$|^wrdata samples.txt vout$} $deck] \
        [regexp -all -line {^print step_count step_min step_max > steps.txt$|^rusage time tranpoints$} $deck] \
        [expr {[string first "print step_count" $deck] < [string first "linearize" $deck]}] \
        [regexp -nocase {uic|maxord} $deck]
} -result {{samples.txt steps.txt} 0.011246826503807 1 1 2 1 1 3 2 1 0}

test twotone-job-options {options reach the deck} -body {
    set deck [dict get [naklin::twotone::job $work/deck "deck" $amplifier in out 85 \
        {power_dbm -40 divisor 16 reltol 1e-7}] deck]
    set level [format %.15g [expr {sqrt(8.0 * 50.0 * 10.0 ** (-40 / 10.0) * 1e-3)}]]
    list [expr {[string first "sin(0 $level 2135000000)" $deck] > 0}] \
        [regexp -all -line {^\.temp 85$|^\.options reltol=1e-07 .*|^tran 1.220703125e-11 3.7e-07 1.998779296875e-08 7.62939453125e-13$} $deck]
} -result {1 3}

test twotone-job-gear {gear sets maxord 2 and no trtol, one window ends the record after one period} -body {
    set deck [dict get [naklin::twotone::job $work/deck "deck" $amplifier in out 27 {method gear windows 1}] deck]
    list [regexp -all -line {^\.options reltol=1e-05 vntol=1e-09 abstol=1e-15 method=gear maxord=2$} $deck] \
        [regexp -all -line {^tran 1.220703125e-11 2.2e-07 1.998779296875e-08 6.103515625e-12$} $deck] \
        [regexp -nocase {trtol} $deck]
} -result {1 1 0}

# The circuit's own .options line must come first, because ngspice keeps the last value.
test twotone-job-order {the deck's .options line follows the circuit's} -body {
    set deck [dict get [naklin::twotone::job $work/deck "deck" [list {*}$amplifier ".options reltol=1e-3"] in out 27] deck]
    expr {[string first ".options reltol=1e-3" $deck] < [string first ".options reltol=1e-05" $deck]}
} -result 1

test twotone-job-no-node {a circuit without the output node is refused} -body {
    naklin::twotone::job $work/deck "deck" $amplifier in rfout 27
} -returnCodes error -result {twotone: the circuit has no node rfout}

test twotone-job-same-node {input and output on one node are refused} -body {
    naklin::twotone::job $work/deck "deck" $amplifier in IN 27
} -returnCodes error -result {twotone: input and output are both in}

test twotone-job-ground {ground as the output is refused} -body {
    naklin::twotone::job $work/deck "deck" $amplifier in 0 27
} -returnCodes error -result {twotone: '0' cannot be the input or output node}

test twotone-job-name {a circuit that uses a name of the deck is refused} -body {
    naklin::twotone::job $work/deck "deck" [list {*}$amplifier "Rtwotone_load out 0 1k"] in out 27
} -returnCodes error -result {twotone: the circuit uses rtwotone_load, a name the deck needs}

test twotone-job-tran {a circuit with its own transient is refused} -body {
    naklin::twotone::job $work/deck "deck" [list {*}$amplifier ".tran 1p 10n"] in out 27
} -returnCodes error -result {twotone: the circuit must not hold '.tran 1p 10n'}

test twotone-job-temperature {a garbled temperature is refused} -body {
    naklin::twotone::job $work/deck "deck" $amplifier in out 27C
} -returnCodes error -result {twotone: temperature '27C' is not a number}

# direct DFT
set known [list {2.135e9 0.1 0.3} {2.145e9 0.08 -2.5} {2.125e9 2e-5 1.1} {2.155e9 3e-5 -0.7}]
set frequencies {2.135e9 2.145e9 2.125e9 2.155e9}

test twotone-dft-tones {four known tones: amplitude and phase within 1e-9} -body {
    set found {}
    foreach amplitude [naklin::twotone::dft [tones $known] 200e-9 $frequencies] tone $known {
        lassign $tone frequency size phase
        lappend found [expr {[relative [naklin::network::mag $amplitude] $size] < 1e-9}] \
            [expr {abs([turn [angle $amplitude] $phase]) < 1e-9}]
    }
    set found
} -result {1 1 1 1 1 1 1 1}

# A window that starts 37.3 ns later turns each amplitude by 2 pi f 37.3 ns. The IM3
# product turns by as much as X1^2 conj(X2), so the referred phasor stays.
test twotone-dft-shift {a window that starts later moves the phases and leaves the referred phasors} -body {
    set start 37.3e-9
    set early [naklin::twotone::figures [tones $known] {windows 1}]
    set late [naklin::twotone::figures [tones $known $start] {windows 1}]
    set found {}
    foreach key {v1 v2 v_low v_high} tone $known {
        lassign $tone frequency
        lappend found [expr {abs([turn [angle [dict get $late $key]] \
            [expr {[angle [dict get $early $key]] + 2.0 * $pi * $frequency * $start}]]) < 1e-9}]
    }
    foreach key {phasor_low phasor_high} {
        set a [dict get $early $key]
        set b [dict get $late $key]
        lappend found [expr {[naklin::network::mag [naklin::network::sub $a $b]] < 1e-9 * [naklin::network::mag $a]}]
    }
    lappend found [expr {abs([turn [angle [dict get $late v1]] [angle [dict get $early v1]]]) > 0.1}]
    set found
} -result {1 1 1 1 1 1 1}

test twotone-dft-off-grid {a frequency off the 5 MHz grid is refused} -body {
    naklin::twotone::dft [tones $known] 200e-9 {2.135e9 2.1375e9}
} -returnCodes error -result {dft: 2137500000 Hz is not a whole multiple of 1 / 2e-07 s (427.500000 cycles)}

test twotone-dft-short {16383 samples are refused} -body {
    naklin::twotone::dft [lrange [tones $known] 1 end] 200e-9 $frequencies
} -returnCodes error -result {dft: 16383 samples where 16384 were expected}

test twotone-dft-long {16385 samples are refused} -body {
    naklin::twotone::dft [tones $known 0.0 16385] 200e-9 $frequencies
} -returnCodes error -result {dft: 16385 samples where 16384 were expected}

test twotone-dft-garbled {a sample that is not a number is refused} -body {
    naklin::twotone::dft [lreplace [tones $known] 5 5 0.1x] 200e-9 $frequencies
} -returnCodes error -result {dft: sample 5 '0.1x' is not a number}

# bin 3 of 8 samples lies below half the sample rate, bin 4 at it
test twotone-dft-half-rate {bin 3 of 8 samples passes, bin 4 is refused} -body {
    set values [tones {{15e6 1.0 0.0}} 0.0 8]
    list [format %.12f [naklin::network::mag [lindex [naklin::twotone::dft $values 200e-9 15e6 8] 0]]] \
        [catch {naklin::twotone::dft $values 200e-9 20e6 8} message] $message
} -result {1.000000000000 1 {dft: 20000000 Hz is at or above half the sample rate of 8 samples in 2e-07 s}}

# Tones of 0.1 V are -10 dBm into 50 Ohm. IM3 products of 1e-5 V are -90 dBm, which at
# -35 dBm per tone gives an intercept of -35 + 80 / 2 = +5 dBm, and 2e-5 V gives +2 dBm.
# Read with the default four windows from a record of 16384 + 3 x 2048 samples.
proc intercepts {low high} {
    set values [tones [list {2.135e9 0.1 0.0} {2.145e9 0.1 0.0} [list 2.125e9 $low 0.0] [list 2.155e9 $high 0.0]] \
        0.0 28672 350e-9]
    set result [naklin::twotone::figures $values]
    list {*}[lmap key {p1_dbm p_low_dbm iip3_low_dbm iip3_high_dbm iip3_dbm} { format %.4f [dict get $result $key] }] \
        [dict get $result iip3_side]
}

test twotone-figures-low {the larger lower IM3 product decides} -body {
    intercepts 2e-5 1e-5
} -result {-10.0000 -83.9794 1.9897 5.0000 1.9897 low}

test twotone-figures-high {the larger upper IM3 product decides} -body {
    intercepts 1e-5 2e-5
} -result {-10.0000 -90.0000 5.0000 1.9897 1.9897 high}

test twotone-figures-phasor {the referred phasors are X3 / (X1^2 conj(X2)) in 1/V^2} -body {
    set result [naklin::twotone::figures [tones $known] {windows 1}]
    set found {}
    foreach key {phasor_low phasor_high} near {v1 v2} far {v2 v1} product {v_low v_high} {
        set hand [naklin::network::div [dict get $result $product] \
            [naklin::network::mul [naklin::network::mul [dict get $result $near] [dict get $result $near]] \
                [naklin::network::conj [dict get $result $far]]]]
        lappend found [format %.6f [naklin::network::mag [dict get $result $key]]] \
            [expr {[naklin::network::mag [naklin::network::sub $hand [dict get $result $key]]] == 0}]
    }
    set found
} -result {0.025000 1 0.046875 1}

test twotone-figures-silent {a silent output leaves the intercept undecided} -body {
    naklin::twotone::figures [lrepeat 28672 0.0]
} -returnCodes error -result {twotone: nothing at 2135000000 Hz, so the intercept is undecided}

test twotone-figures-short {a record of one window is too short for the weighted windows} -body {
    naklin::twotone::figures [tones $known]
} -returnCodes error -result {twotone: windows from sample 0 need 28672 samples, the record holds 16384}

test twotone-figures-offset {windows that start past the end of the record are refused} -body {
    naklin::twotone::figures [tones $known 0.0 28672 350e-9] {} 1
} -returnCodes error -result {twotone: windows from sample 1 need 28673 samples, the record holds 28672}

test twotone-figures-offset-garbled {an offset that is no sample index is refused} -body {
    set values [tones $known 0.0 28672 350e-9]
    list [catch {naklin::twotone::figures $values {} -1} one] $one [catch {naklin::twotone::figures $values {} 1.5} two] $two
} -result {1 {twotone: offset '-1' is not a sample index} 1 {twotone: offset '1.5' is not a sample index}}

test twotone-figures-windows {stationary tones read the same through one window and through the seven weighted windows} -body {
    set values [tones $known 0.0 28672 350e-9]
    set one [naklin::twotone::figures [lrange $values 0 16383] {windows 1}]
    set four [naklin::twotone::figures $values]
    lmap key {v1 v2 v_low v_high} {
        expr {[naklin::network::mag [naklin::network::sub [dict get $one $key] [dict get $four $key]]] \
            < 1e-9 * [naklin::network::mag [dict get $one $key]]}
    }
} -result {1 1 1 1}

# the average of the windows
set stationary {0.3 -0.4}

# Bins at one frequency from count windows spacing apart, each window holding a stationary
# amplitude and a term offset Hz away, both phased at the window's own start.
proc window_bins {frequency offset count spacing {term {2e-3 1e-3}}} {
    global pi stationary
    set each {}
    for {set window 0} {$window < $count} {incr window} {
        set bin {0.0 0.0}
        foreach amplitude [list $stationary $term] shift [list 0.0 $offset] {
            set angle [expr {2.0 * $pi * ($frequency + $shift) * $window * $spacing}]
            set bin [naklin::network::add $bin [naklin::network::mul $amplitude [list [expr {cos($angle)}] [expr {sin($angle)}]]]]
        }
        lappend each [list $bin]
    }
    return $each
}

# whether the term of window_bins cancels in the average or stays whole
proc fate {offset count spacing} {
    global stationary
    set term {2e-3 1e-3}
    set mean [lindex [naklin::twotone::average [window_bins 2.125e9 $offset $count $spacing $term] 2.125e9 $spacing] 0]
    set size [naklin::network::mag $term]
    if {[naklin::network::mag [naklin::network::sub $mean $stationary]] < 1e-9 * $size} { return cancels }
    if {[naklin::network::mag [naklin::network::sub $mean [naklin::network::add $stationary $term]]] < 1e-9 * $size} {
        return stays
    }
    return "neither, $mean"
}

test twotone-average-stationary {a stationary amplitude reads back unchanged from four windows} -body {
    set mean [lindex [naklin::twotone::average [window_bins 2.125e9 0.0 4 25e-9 {0.0 0.0}] 2.125e9 25e-9] 0]
    lmap part $mean { format %.12f $part }
} -result {0.300000000000 -0.400000000000}

test twotone-average-four {four windows 25 ns apart cancel terms 10, 20 and 30 MHz away, not 40 MHz} -body {
    lmap offset {10e6 -10e6 20e6 30e6 40e6} { fate $offset 4 25e-9 }
} -result {cancels cancels cancels cancels stays}

# the reason for four windows
test twotone-average-two {two windows 50 ns apart cancel a term 10 MHz away, not 20 MHz} -body {
    lmap offset {10e6 20e6} { fate $offset 2 50e-9 }
} -result {cancels stays}

test twotone-average-none {no window to average is refused} -body {
    naklin::twotone::average {} {2.125e9} 25e-9
} -returnCodes error -result {twotone: no window to average}

test twotone-average-bins {a window with a bin too many is refused} -body {
    naklin::twotone::average {{{1.0 0.0}} {{1.0 0.0} {0.0 1.0}}} {2.125e9} 25e-9
} -returnCodes error -result {twotone: window 1 holds 2 bins for 1 frequencies}

# A term 10 MHz away whose size grows by growth of its first size from one window to the
# next, as a settling drift does: the error left in the mean, relative to the term's first size.
proc drifting_fate {order growth} {
    global pi stationary
    set settings [naklin::twotone::settings [list order $order]]
    set weights [naklin::twotone::weights $settings]
    set term {2e-3 1e-3}
    set each {}
    for {set window 0} {$window < [llength $weights]} {incr window} {
        set size [naklin::network::scale $term [expr {1.0 + $growth * $window}]]
        set turn [expr {2.0 * $pi * 10e6 * $window * 25e-9}]
        set moved [naklin::network::mul $size [list [expr {cos($turn)}] [expr {sin($turn)}]]]
        lappend each [list [naklin::network::add $stationary $moved]]
    }
    set mean [lindex [naklin::twotone::average $each {0.0} 25e-9 $weights] 0]
    expr {[naklin::network::mag [naklin::network::sub $mean $stationary]] / [naklin::network::mag $term]}
}

test twotone-average-order {a term 10 MHz away that grows linearly cancels in the weighted windows of order 2, not in the plain mean} -body {
    list [expr {[drifting_fate 2 -0.1] < 1e-12}] [format %.4f [drifting_fate 1 -0.1]] \
        [expr {[drifting_fate 1 0.0] < 1e-12}]
} -result {1 0.0707 1}

test twotone-average-weights {weights that do not match the windows are refused} -body {
    naklin::twotone::average {{{1.0 0.0}} {{1.0 0.0}}} {2.125e9} 25e-9 {0.5 0.25 0.25}
} -returnCodes error -result {twotone: 3 weights for 2 windows}

# the sample file, each case read as the sample file of its own folder
proc read_case {name {options {samples 16 windows 1 settle 150e-9}}} {
    global work cases
    file mkdir $work/$name
    file copy -force $cases/twotone/$name.txt $work/$name/samples.txt
    naklin::twotone::read $work/$name $options
}

test twotone-read {a window of 16 samples after the lead sample and with its closing point} -body {
    set values [dict get [read_case good] values]
    list [llength $values] [lindex $values 0] [lindex $values end]
} -result {16 0.000000000000000e+00 3.015000000000000e-03}

test twotone-read-open {the same window without its closing point} -body {
    expr {[dict get [read_case open] values] eq [dict get [read_case good] values]}
} -result 1

test twotone-read-missing {a missing file fails with its name} -body {
    naklin::twotone::read $work/nowhere
} -returnCodes error -match glob -result {*/twotone/nowhere/samples.txt: no sample file}

test twotone-read-no-lead {a window without its lead sample fails} -body {
    read_case no_lead
} -returnCodes error -match glob -result {*/no_lead/samples.txt:2: time 1.5e-07 s is off the grid (sample -1 falls at 1.375e-07 s)}

test twotone-read-empty {an empty file fails} -body {
    read_case empty
} -returnCodes error -match glob -result {*/empty/samples.txt:1: header '' is not 'time vout'}

test twotone-read-header {a file of another vector fails} -body {
    read_case header
} -returnCodes error -match glob -result {*/header/samples.txt:1: header 'time v(rfout)' is not 'time vout'}

test twotone-read-garbled {a garbled field fails with its line} -body {
    read_case garbled
} -returnCodes error -match glob -result {*/garbled/samples.txt:6: '3.003000000000000e-O3' is not a number}

test twotone-read-fields {a line of three fields fails} -body {
    read_case fields
} -returnCodes error -match glob -result {*/fields/samples.txt:9: 3 fields where 2 were expected}

test twotone-read-cut {a file cut inside a line fails} -body {
    read_case cut
} -returnCodes error -match glob -result {*/cut/samples.txt:12: 1 fields where 2 were expected}

test twotone-read-truncated {a file cut after a whole line fails} -body {
    read_case truncated
} -returnCodes error -match glob -result {*/truncated/samples.txt: 10 points over \[1.5e-07, 3.5e-07) s where 16 were expected}

test twotone-read-off-grid {a time 8e-6 of a step off the grid fails} -body {
    read_case off_grid
} -returnCodes error -match glob -result {*/off_grid/samples.txt:10: time 2.375001e-07 s is off the grid (sample 7 falls at 2.375e-07 s)}

test twotone-read-repeated {a point written twice fails} -body {
    read_case repeated
} -returnCodes error -match glob -result {*/repeated/samples.txt:9: time 2.125e-07 s is off the grid (sample 6 falls at 2.25e-07 s)}

test twotone-read-extra {a point after the closing point fails} -body {
    read_case extra
} -returnCodes error -match glob -result {*/extra/samples.txt:20: a point after the closing point}

test twotone-read-options {the case file read against another settle time fails} -body {
    read_case good {samples 16 windows 1 settle 100e-9}
} -returnCodes error -match glob -result {*/good/samples.txt:2: time 1.375e-07 s is off the grid (sample -1 falls at 8.75e-08 s)}

# 1e-6 of a step is the limit
test twotone-read-inside {a time 0.9e-6 of a step late passes} -body {
    set times [grid 18 137.5e-9 12.5e-9]
    lset times 6 [expr {[lindex $times 6] + 0.9e-6 * 12.5e-9}]
    llength [dict get [naklin::twotone::read [sample_file inside $times] $small] values]
} -result 16

test twotone-read-outside {a time 1.1e-6 of a step early fails} -body {
    set times [grid 18 137.5e-9 12.5e-9]
    lset times 6 [expr {[lindex $times 6] - 1.1e-6 * 12.5e-9}]
    naklin::twotone::read [sample_file outside $times] $small
} -returnCodes error -match glob -result {*/outside/samples.txt:8: time * s is off the grid (sample 5 falls at 2.125e-07 s)}

# the full grid
set step [expr {200e-9 / 16384}]
set lead [expr {20e-9 - $step}]

test twotone-read-full {16384 points between the lead sample and the closing point} -body {
    llength [dict get [naklin::twotone::read [sample_file full [grid 16386 $lead $step]] {windows 1}] values]
} -result 16384

test twotone-read-16383 {16383 points on the grid fail} -body {
    naklin::twotone::read [sample_file short [grid 16384 $lead $step]] {windows 1}
} -returnCodes error -match glob -result {*/short/samples.txt: 16383 points over \[2e-08, 2.2e-07) s where 16384 were expected}

test twotone-read-16385 {16385 points over the period fail} -body {
    naklin::twotone::read [sample_file spread [list $lead {*}[grid 16385 20e-9 [expr {200e-9 / 16385}]]]] {windows 1}
} -returnCodes error -match glob -result {*/spread/samples.txt:4: time * s is off the grid (sample 1 falls at *)}

test twotone-read-199ns {16384 points over 199 ns fail} -body {
    naklin::twotone::read [sample_file window_199ns [list $lead {*}[grid 16385 20e-9 [expr {199e-9 / 16384}]]]] {windows 1}
} -returnCodes error -match glob -result {*/window_199ns/samples.txt:4: time * s is off the grid (sample 1 falls at *)}

test twotone-read-record {the weighted windows' record of 16384 + 6 x 2048 points, and one window's record against it} -body {
    list [llength [dict get [naklin::twotone::read [sample_file record [grid 28674 $lead $step]]] values]] \
        [catch {naklin::twotone::read $work/full} message] $message
} -match glob -result {28672 1 {*/full/samples.txt: 16385 points over \[2e-08, 3.7e-07) s where 28672 were expected}}

cleanupTests
