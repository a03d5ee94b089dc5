source [file join [file dirname [info script]] common.tcl]

# Two-tone runs in ngspice: the cubic stand-ins, the raw steps, the method read back from the
# deck, and the log's usage. The settings, the deck text, the DFT, the average and the reader
# are in twotone.test.
set work [file join $root build tests twotone_run]
file delete -force $work
file mkdir $work

proc relative {a b} { expr {abs($a - $b) / abs($b)} }

# one sample step of the default grid
set step [expr {200e-9 / 16384}]

# A cubic y = a1 x + a3 x^3 of the input node, which the 50 Ohm termination holds at half
# the EMF. Its intercept in available power is (2/3) |a1 / a3| / 50 Ohm, +5.00 dBm here, and
# the IM3 phasor referred to the output tones is (3/4) a3 / a1^3.
test twotone-cubic {a cubic of known intercept through the run: IIP3 within 0.1 dB at -35 and -40 dBm, a real phasor of the sign of a3 within 0.5%} -body {
    set a1 4.0
    set jobs {}
    set runs {}
    foreach a3 {16.87 -16.87} {
        foreach power {-35 -40} {
            set circuit [list "Rterm src 0 50" \
                "Bcubic rfout 0 V = $a1 * v(src) + $a3 * v(src) * v(src) * v(src)"]
            set folder $work/cubic_[expr {$a3 > 0 ? "positive" : "negative"}]_[expr {-$power}]dbm
            lappend jobs [naklin::twotone::job $folder "cubic amplifier" $circuit src rfout 27 [list power_dbm $power]]
            lappend runs [list $folder $a3 $power]
        }
    }
    naklin::ngspice::batch $jobs 2
    set found {}
    foreach run $runs {
        lassign $run folder a3 power
        set result [naklin::twotone::analyse $folder [list power_dbm $power]]
        set hand [expr {10.0 * log10(2.0 / 3.0 * abs($a1 / $a3) / 50.0 / 1e-3)}]
        set phasor [expr {0.75 * $a3 / $a1 ** 3}]
        lappend found [format %.2f $hand] [expr {abs([dict get $result iip3_dbm] - $hand) < 0.1}]
        foreach key {phasor_low phasor_high} {
            lassign [dict get $result $key] re im
            lappend found [expr {abs($im) < 1e-3 * abs($re) && $re * $phasor > 0}] \
                [expr {[relative [naklin::network::mag [dict get $result $key]] [expr {abs($phasor)}]] < 0.005}]
        }
    }
    set found
} -result {5.00 1 1 1 1 1 5.00 1 1 1 1 1 5.00 1 1 1 1 1 5.00 1 1 1 1 1}

# The cubic with its gain drifting as a1 (1 + d exp(-time / 145 ns)), d = 4e-4, in one long
# record from 20 ns, judged at starts every 512 samples (6.25 ns) over one beat period from the
# bench's settle of 20 ns. The drift leaks each tone into the IM3 bins 10 and 20 MHz away. The
# plain mean of four windows cancels those terms only where their size holds still, the
# weighted seven windows also where it changes linearly. The run gave worst errors of 0.035 dB
# (weighted), 0.13 dB (four windows) and 1.30 dB (one window), all at 20 ns, about 0.026 dB
# of each the floor of the undrifted cubic.
test twotone-drift {a drifting cubic: the weighted windows read the intercept within 0.1 dB at every start over one beat period from the settle, four plain windows and one window miss by more} -body {
    set a1 4.0
    set a3 16.87
    set drift 4e-4
    set options {settle 20e-9 period 600e-9 samples 49152 windows 1}
    set folder $work/drift
    set circuit [list "Rterm src 0 50" \
        "Bcubic rfout 0 V = $a1 * (1 + $drift * exp(-time / 145e-9)) * v(src) + $a3 * v(src) * v(src) * v(src)"]
    naklin::ngspice::batch [list [naklin::twotone::job $folder "drifting cubic amplifier" $circuit src rfout 27 $options]]
    naklin::twotone::method $folder $options
    naklin::twotone::steps $folder $options
    set values [dict get [naklin::twotone::read $folder $options] values]
    set hand [expr {10.0 * log10(2.0 / 3.0 * abs($a1 / $a3) / 50.0 / 1e-3)}]

    # starts from the settle to one beat period after it
    set first [expr {round(([dict get $naklin::twotone::defaults settle] - 20e-9) / $step)}]
    set starts 0
    set worst [dict create weighted 0.0 four 0.0 single 0.0]
    for {set offset $first} {$offset <= $first + 8192} {incr offset 512} {
        incr starts
        foreach {scheme scheme_options} {weighted {} four {order 1} single {windows 1}} {
            set deviation [expr {abs([dict get [naklin::twotone::figures $values $scheme_options $offset] iip3_dbm] - $hand)}]
            dict set worst $scheme [expr {max([dict get $worst $scheme], $deviation)}]
        }
    }
    list [format %.2f $hand] $first $starts [expr {[dict get $worst weighted] < 0.1}] \
        [expr {[dict get $worst four] > 0.1}] [expr {[dict get $worst single] > 0.1}]
} -result {5.00 0 17 1 1 1}

# the raw steps
set cubic [list "Rterm src 0 50" "Bcubic rfout 0 V = 4.0 * v(src) + 16.87 * v(src) * v(src) * v(src)"]

# A pulse that drives only its own resistor still puts breakpoints into the record, and
# ngspice cuts the steps around them. Every later test that needs a good run copies run_plain.
test twotone-steps-breakpoint {the cubic with a pulse edge at 200 ns is refused as not uniform, without it every step is the maximum step} -body {
    naklin::ngspice::batch [list [naklin::twotone::job $work/run_plain "cubic amplifier" $cubic src rfout 27] \
        [naklin::twotone::job $work/run_breakpoint "cubic amplifier with a breakpoint" \
            [list {*}$cubic "Vkick kick 0 pulse(0 1 200n 1n 1n 10n 1u)" "Rkick kick 0 1k"] src rfout 27]] 2
    set plain [naklin::twotone::analyse $work/run_plain]
    list [dict get $plain steps count] [format %.2f [dict get $plain iip3_dbm]] \
        [catch {naklin::twotone::analyse $work/run_breakpoint} message] $message
} -match glob -result {57345 5.03 1 {*/run_breakpoint/steps.txt: the steps run from * to * s, not uniform at the maximum step of 6.10351562e-12 s}}

# each case read as the step file of its own folder
proc steps_case {name {options {}}} {
    global work cases
    file mkdir $work/$name
    file copy -force $cases/twotone/$name.txt $work/$name/steps.txt
    naklin::twotone::steps $work/$name $options
}

# a step file of a whole record with its least and most step
proc step_file {name least most} {
    global work
    file mkdir $work/$name
    set handle [open $work/$name/steps.txt w]
    puts $handle [format "step_count = %.15e\nstep_min = %.15e\nstep_max = %.15e" 45057 $least $most]
    close $handle
    return $work/$name
}

test twotone-steps-garbled {a garbled step file fails with its line} -body {
    steps_case steps_garbled
} -returnCodes error -match glob -result {*/steps_garbled/steps.txt:2: cannot read 'step_min = 6.1O3515624990222e-12'}

test twotone-steps-no-max {a step file without step_max fails} -body {
    steps_case steps_no_max
} -returnCodes error -match glob -result {*/steps_no_max/steps.txt: no step_max}

test twotone-steps-missing {a missing step file fails with its name} -body {
    naklin::twotone::steps $work/nowhere
} -returnCodes error -match glob -result {*/twotone_run/nowhere/steps.txt: no step file}

test twotone-steps-gear {uneven steps are only reported with gear, and refused with trap} -body {
    list [steps_case steps_uneven {method gear}] [catch {steps_case steps_uneven} message] $message
} -match glob -result {{count 45069 least 6.103515624963752e-13 most 6.103515625016692e-12} 1 {*/steps_uneven/steps.txt: the steps run from 6.10351562e-13 to 6.10351563e-12 s, not uniform at the maximum step of 6.10351562e-12 s}}

# 1e-6 of the maximum step is the limit
test twotone-steps-inside {steps 0.9e-6 short of the maximum step pass} -body {
    set maximum [expr {$step / 2}]
    dict get [naklin::twotone::steps [step_file steps_inside [expr {$maximum * (1 - 0.9e-6)}] $maximum]] count
} -result 45057

test twotone-steps-outside {a step 1.1e-6 over the maximum step fails} -body {
    set maximum [expr {$step / 2}]
    naklin::twotone::steps [step_file steps_outside $maximum [expr {$maximum * (1 + 1.1e-6)}]]
} -returnCodes error -match glob -result {*/steps_outside/steps.txt: the steps run from * s, not uniform at the maximum step of 6.10351562e-12 s}

# the deck's method, each case a copy of the plain run with one edit to its deck.sp
proc edited_run {name from to} {
    global work
    set folder $work/$name
    file delete -force $folder
    file copy $work/run_plain $folder
    set path $folder/deck.sp
    set text [naklin::text $path "no deck"]
    if {[string first $from $text] < 0} { error "$path: no '$from' to edit" }
    set handle [open $path w]
    puts -nonewline $handle [string map [list $from $to] $text]
    close $handle
    return $folder
}

test twotone-method {the plain run set trap, and is refused where gear was expected} -body {
    list [naklin::twotone::method $work/run_plain] [catch {naklin::twotone::analyse $work/run_plain {method gear}} message] $message
} -match glob -result {trap 1 {*/run_plain/deck.sp: the deck sets method=trap, gear was expected}}

test twotone-method-no-trtol {a deck without trtol is refused} -body {
    naklin::twotone::analyse [edited_run method_no_trtol " trtol=1000" ""]
} -returnCodes error -match glob -result {*/method_no_trtol/deck.sp: the deck sets no trtol, trtol=1000 was expected}

test twotone-method-none {a deck without a method is refused} -body {
    naklin::twotone::analyse [edited_run method_none " method=trap" ""]
} -returnCodes error -match glob -result {*/method_none/deck.sp: the deck sets no method, trap was expected}

test twotone-method-gear {a deck of gear where trap was expected is refused} -body {
    naklin::twotone::analyse [edited_run method_gear "method=trap trtol=1000" "method=gear maxord=2"]
} -returnCodes error -match glob -result {*/method_gear/deck.sp: the deck sets method=gear, trap was expected}

test twotone-method-trtol {a deck of trtol 7 is refused} -body {
    naklin::twotone::analyse [edited_run method_trtol "trtol=1000" "trtol=7"]
} -returnCodes error -match glob -result {*/method_trtol/deck.sp: the deck sets trtol=7, trtol=1000 was expected}

# ngspice keeps the last value, so the circuit's own line above the deck's does not count
test twotone-method-last {an earlier .options line of gear and trtol 7 gives way to the deck's} -body {
    naklin::twotone::method [edited_run method_last ".options reltol=" ".options method=gear trtol=7\n.options reltol="]
} -result trap

test twotone-method-missing {a missing deck fails with its name} -body {
    naklin::twotone::analyse $work/nowhere
} -returnCodes error -match glob -result {*/twotone_run/nowhere/deck.sp: no deck}

# CPU and time points from the log, each case read as the ngspice.log of its own folder
proc usage_case {name} {
    global work cases
    file mkdir $work/$name
    file copy -force $cases/twotone/$name.txt $work/$name/ngspice.log
    naklin::twotone::usage $work/$name
}

test twotone-usage {a log with the analysis time and the time points} -body {
    usage_case usage_good
} -result {cpu_s 0.263747 points 69639}

test twotone-usage-no-time {a log without the analysis time fails} -body {
    usage_case usage_no_time
} -returnCodes error -match glob -result {*/usage_no_time/ngspice.log: no total analysis time}

test twotone-usage-no-points {a log without the time points fails} -body {
    usage_case usage_no_points
} -returnCodes error -match glob -result {*/usage_no_points/ngspice.log: no count of transient time points}

test twotone-usage-missing {a missing log fails with its name} -body {
    naklin::twotone::usage $work/nowhere
} -returnCodes error -match glob -result {*/twotone_run/nowhere/ngspice.log: no ngspice.log}

test twotone-usage-run {the plain run's log: CPU seconds, and more time points than raw steps in the record} -body {
    set usage [naklin::twotone::usage $work/run_plain]
    list [expr {[dict get $usage cpu_s] > 0}] [expr {[dict get $usage points] > 45057}]
} -result {1 1}

cleanupTests
