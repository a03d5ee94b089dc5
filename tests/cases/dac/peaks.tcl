# Made-up IIP3 peaks for the trim DAC tests, sampled every millivolt

# a sharp null, IIP3 = 10 - 20 log10(1 + |offset - centre| / 4 mV), over +-30 mV
proc sharp_point {name centre} {
    set curve {}
    for {set step -30} {$step <= 30} {incr step} {
        set offset [expr {$centre + $step * 1e-3}]
        lappend curve [list $offset [expr {10 - 20 * log10(1 + abs($step) / 4.0)}]]
    }
    return [dict create name $name offset $centre curve $curve]
}

# a broad parabola, IIP3 = 3 - 0.0025 ((offset - centre) / 1 mV)^2, over +-60 mV
proc broad_point {name centre} {
    set curve {}
    for {set step -60} {$step <= 60} {incr step} {
        set offset [expr {$centre + $step * 1e-3}]
        lappend curve [list $offset [expr {3 - 0.0025 * $step * $step}]]
    }
    return [dict create name $name offset $centre curve $curve]
}
