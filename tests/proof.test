source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests proof]
file delete -force $work
file mkdir $work

# Figures of tones of 0.1 V (-10 dBm) and IM3 products whose depth under the tones is given
# in dB, each product as amplitude and phase.
proc figures {low high {low_phase 0.0} {high_phase 0.0}} {
    set amplitudes [list {0.1 0.0} {0.1 0.0}]
    foreach depth [list $low $high] phase [list $low_phase $high_phase] {
        set size [expr {0.1 * 10.0 ** (-$depth / 20.0)}]
        lappend amplitudes [list [expr {$size * cos($phase)}] [expr {$size * sin($phase)}]]
    }
    naklin::twotone::measure $amplitudes [naklin::twotone::settings {}]
}

# The same product moved by a power error in dB, or by an error vector at right angles whose
# size lies the given dB under the tone.
proc moved {depth {error_db 0.0} {vector_db ""}} {
    set size [expr {0.1 * 10.0 ** (-$depth / 20.0) * 10.0 ** ($error_db / 20.0)}]
    set amplitude [list $size 0.0]
    if {$vector_db ne ""} { set amplitude [list $size [expr {0.1 * 10.0 ** (-$vector_db / 20.0)}]] }
    return $amplitude
}

proc judged {depth {error_db 0.0} {vector_db ""}} {
    set reference [figures $depth 80.0]
    set value [naklin::twotone::measure [list {0.1 0.0} {0.1 0.0} [moved $depth $error_db $vector_db] [moved 80.0]] \
        [naklin::twotone::settings {}]]
    set verdict [naklin::proof::judge $reference $value]
    list [dict get $verdict low rule] [dict get $verdict low pass] [dict get $verdict pass]
}

# the limits
test proof-power-inside {a product 84.9 dB under its tone, 0.099 dB off, holds} -body {
    judged 84.9 0.099
} -result {power 1 1}

test proof-power-outside {a product 84.9 dB under its tone, 0.101 dB off or -0.101 dB off, misses} -body {
    list [judged 84.9 0.101] [judged 84.9 -0.101]
} -result {{power 0 0} {power 0 0}}

test proof-vector-inside {a product 85.1 dB under its tone with an error vector 125.1 dB under holds} -body {
    judged 85.1 0.0 125.1
} -result {vector 1 1}

test proof-vector-outside {a product 85.1 dB under its tone with an error vector 124.9 dB under misses} -body {
    judged 85.1 0.0 124.9
} -result {vector 0 0}

# Deep under the tone a large power error is no miss, because the vector is small against the tone.
test proof-vector-deep {a product 110 dB under with a 1 dB power error has its error vector 128.3 dB under and holds} -body {
    set reference [figures 110.0 80.0]
    set value [figures 109.0 80.0]
    set verdict [naklin::proof::judge $reference $value]
    list [dict get $verdict low rule] [format %.1f [dict get $verdict low vector_db]] [dict get $verdict pass]
} -result {vector 128.3 1}

test proof-equal {a measurement equal to its reference holds with an infinite error vector} -body {
    set verdict [naklin::proof::judge [figures 100.0 80.0] [figures 100.0 80.0]]
    list [dict get $verdict low vector_db] [dict get $verdict high error_db] [dict get $verdict pass]
} -result {Inf 0.0 1}

test proof-missing {a measurement without a figure fails} -body {
    naklin::proof::judge [figures 90.0 80.0] [dict remove [figures 90.0 80.0] phasor_high]
} -returnCodes error -result {proof: a measurement without phasor_high}

test proof-garbled {a figure that is not a number fails} -body {
    set value [figures 90.0 80.0]
    dict set value p_low_dbm -9O.0
    naklin::proof::judge [figures 90.0 80.0] $value
} -returnCodes error -result {proof: p_low_dbm '-9O.0' is not a number}

# worst of several verdicts
test proof-worst-order {the largest power error and the least error vector, in both orders} -body {
    set reference [figures 80.0 100.0]
    set a [naklin::proof::judge $reference [figures 80.05 99.0]]
    set b [naklin::proof::judge $reference [figures 79.93 100.5]]
    set first [naklin::proof::worst [list $a $b]]
    set second [naklin::proof::worst [list $b $a]]
    list [format %.2f [dict get $first power]] [format %.1f [dict get $first vector]] \
        [expr {$first eq $second}] [dict get $first pass]
} -result {0.07 118.3 1 0}

# least settle over a span of three starts
test proof-least-settle {the first start from which a whole span holds} -body {
    list [naklin::proof::least_settle {0 1 1 1 1 1} 3] [naklin::proof::least_settle {1 1 0 1 1 1 1} 3] \
        [naklin::proof::least_settle {1 1 1 1} 3] [naklin::proof::least_settle {1 1 1 1 0} 3]
} -result {1 3 0 0}

test proof-least-settle-none {no settle where the span runs past the record or into a start that does not fit} -body {
    list [naklin::proof::least_settle {0 0 1 1 1} 3] [naklin::proof::least_settle {0 1 1 {} {}} 3] \
        [naklin::proof::least_settle {0 1 1} 3]
} -result {{} {} {}}

test proof-least-settle-garbled {a verdict that is neither 0 nor 1 fails} -body {
    naklin::proof::least_settle {1 yes 1 1} 3
} -returnCodes error -result {proof: verdict 'yes' at start 1 is neither 0 nor 1}

# the scheme that costs least
proc analysis {single two four {weighted {{} {}}}} {
    set result [dict create]
    foreach name {a b} index [list 0 1] {
        foreach scheme {single two four weighted} least [list [lindex $single $index] [lindex $two $index] \
                [lindex $four $index] [lindex $weighted $index]] {
            dict set result $name schemes $scheme least $least
        }
    }
    return $result
}

test proof-choose {the latest settle of the configs sets each scheme, and the shortest run wins, in both orders} -body {
    set configs {{name a} {name b}}
    # single window from 270 (index 40) or 170 ns (index 24), four windows from 120 (index 16) or 70 ns (index 8)
    set one [naklin::proof::choose $configs [analysis {40 24} {40 40} {16 8}]]
    set other [naklin::proof::choose $configs [analysis {24 40} {40 40} {8 16}]]
    list [dict get $one scheme] [dict get $one settings] [expr {$one eq $other}] \
        [format %.2f [expr {[dict get $one table single run] * 1e9}]] [format %.2f [expr {[dict get $one table four run] * 1e9}]]
} -result {four {windows 4 spacing 25e-9 order 1 settle 1.2e-07} 1 470.00 395.00}

test proof-choose-single {a plain settle wins where it is shorter than the four windows' settle and their 75 ns} -body {
    dict get [naklin::proof::choose {{name a} {name b}} [analysis {16 16} {{} 0} {24 24}]] scheme
} -result single

test proof-choose-weighted {the weighted windows win where their earlier settle outweighs their longer record, in both orders} -body {
    # four windows from 120 or 70 ns (indices 16, 8), the weighted ones from 20 or 32.5 ns (indices 0, 2)
    set one [naklin::proof::choose {{name a} {name b}} [analysis {40 40} {40 40} {16 8} {0 2}]]
    set other [naklin::proof::choose {{name a} {name b}} [analysis {40 40} {40 40} {8 16} {2 0}]]
    list [dict get $one scheme] [dict get $one settings] [expr {$one eq $other}] \
        [format %.2f [expr {[dict get $one table weighted run] * 1e9}]]
} -result {weighted {windows 4 spacing 25e-9 order 2 settle 3.25e-08} 1 382.50}

test proof-choose-none {where no scheme holds at every config the proof fails} -body {
    naklin::proof::choose {{name a} {name b}} [analysis {{} 1} {1 {}} {{} {}}]
} -returnCodes error -result {proof: no scheme holds its settle at every config inside the records}

# the null variant
test proof-variant {the scratch copy has the hand sizing's CGS and vdac from a source, and the design is left alone} -body {
    set before [naklin::text $root/design/lna_dac.spice ""]
    naklin::proof::variant $root/design $work/variant
    set top [naklin::text $work/variant/lna.spice ""]
    set text [naklin::text $work/variant/lna_dac.spice ""]
    list [regexp -line {^XCGS gate DEG cap_cmim w=17.075u l=17.075u$} $top] [regexp -line {^Vvdac vdac VSS \{mex_bias\}$} $text] \
        [regexp -all -line {^XM} $text] [regexp -all -line {^XRdac} $text] \
        [expr {$before eq [naklin::text $root/design/lna_dac.spice ""]}]
} -result {1 1 0 16 1}

test proof-variant-block {the block takes LG and LS of the hand sizing} -body {
    set block [naklin::proof::variant_block [dict get [naklin::bench::read $root/benches/sparam.sp] block]]
    lindex [regexp -inline -line {^\.param .*$} $block] 0
} -match glob -result {.param lg=7.87n ls=1.93n ll=* ibias=20u}

test proof-chosen-copy {the chosen block's copy keeps the design's CGS and holds vdac by a source} -body {
    naklin::proof::variant $root/design $work/chosen ""
    set cgs {^XCGS .*$}
    list [expr {[regexp -inline -line $cgs [naklin::text $work/chosen/lna.spice ""]] eq
        [regexp -inline -line $cgs [naklin::text $root/design/lna.spice ""]]}] \
        [regexp -line {^Vvdac vdac VSS \{mex_bias\}$} [naklin::text $work/chosen/lna_dac.spice ""]]
} -result {1 1}

test proof-variant-no-cgs {a design without the line of CGS fails} -body {
    file mkdir $work/bare
    foreach cell {lna lna_dac} {
        set handle [open $work/bare/$cell.spice w]
        puts $handle "* $cell\n.subckt $cell a b\n.ends $cell"
        close $handle
    }
    naklin::proof::variant $work/bare $work/bare_variant
} -returnCodes error -match glob -result {*/bare/lna.spice: no line XCGS to change}

test proof-shown {a table cell keeps its trailing zeros, and nothing stays nothing} -body {
    list [naklin::proof::shown 0.06 %.3f] [naklin::proof::shown "" %.3f] [naklin::proof::shown 131.4 %.0f]
} -result {0.060 {} 131}

cleanupTests
