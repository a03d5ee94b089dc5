source [file join [file dirname [info script]] common.tcl]

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]
}

# angles of the IM3 model against the simulation
test size-mex-apart-wrap {angles across the negative real axis are close} -body {
    format %.3f [naklin::size::angle_apart [polar 1.0 179.0] [polar 2.0 -179.0]]
} -result 2.000

test size-mex-apart-opposite {opposite phasors are 180 degrees apart} -body {
    format %.3f [naklin::size::angle_apart [polar 1.0 10.0] [polar 1.0 -170.0]]
} -result 180.000

foreach {name predicted simulated} {ahead 29.9 0.0 behind -29.9 0.0 wrapped 165.1 -165.0} {
    test size-mex-angle-inside-$name "a phasor 29.9 degrees off passes ($name)" -body {
        lindex [naklin::size::angles_agree [list [list tt [polar 1.0 $predicted] [polar 0.5 $simulated]]] 30] 0
    } -result tt
}

foreach {name predicted simulated} {ahead 30.1 0.0 behind -30.1 0.0 wrapped 164.9 -165.0} {
    test size-mex-angle-outside-$name "a phasor 30.1 degrees off fails ($name)" -body {
        naklin::size::angles_agree [list [list tt [polar 1.0 $predicted] [polar 0.5 $simulated]]] 30
    } -returnCodes error -match glob -result {the IM3 phasor at tt is 30.1 degrees off the simulation (limit 30)}
}

test size-mex-angle-worst-first {of two biases the one further off is named, listed first} -body {
    naklin::size::angles_agree [list [list a [polar 1 40] [polar 1 0]] [list b [polar 1 10] [polar 1 0]]] 30
} -returnCodes error -match glob -result {the IM3 phasor at a is 40.0 degrees off*}

test size-mex-angle-worst-second {of two biases the one further off is named, listed second} -body {
    naklin::size::angles_agree [list [list a [polar 1 10] [polar 1 0]] [list b [polar 1 40] [polar 1 0]]] 30
} -returnCodes error -match glob -result {the IM3 phasor at b is 40.0 degrees off*}

test size-mex-angle-garbled {a phasor that is not a complex number fails} -body {
    naklin::size::angles_agree [list [list tt {1.0 x} [polar 1 0]]] 30
} -returnCodes error -result {the phasor at tt is '1.0 x', not a complex number}

test size-mex-angle-empty {no bias to compare fails} -body {
    naklin::size::angles_agree {} 30
} -returnCodes error -result {no bias to compare}

# the best bias from three simulated phasors
# Each product is linear in the bias, R = a (b - b0) + r, with its least magnitude |r| at b0.
proc line {slope null rest bias} {
    naklin::network::add [naklin::network::scale $slope [expr {$bias - $null}]] $rest
}

proc rows_of {low high biases} {
    lmap bias $biases { list $bias [line {*}$low $bias] [line {*}$high $bias] }
}

test size-mex-fit-null {a product that passes through zero puts the best bias at its null} -body {
    set rows [rows_of {{10.0 2.0} 0.52 {0.0 0.0}} {{0.0 0.0} 0.50 {0.0001 0.0}} {0.50 0.52 0.54}]
    lassign [naklin::size::fitted_best $rows] at edge
    list [format %.4f $at] $edge
} -result {0.5200 0}

# With the upper product 1.78 times the lower and both with one slope, the best bias is
# where the larger is least, not where either is zero (design review, RX2).
foreach {name low high} {
    upper-larger {{10.0 0.0} 0.52 {0.0 1.0}} {{10.0 0.0} 0.52 {0.0 1.78}}
    lower-larger {{10.0 0.0} 0.52 {0.0 1.78}} {{10.0 0.0} 0.52 {0.0 1.0}}
} {
    test size-mex-fit-$name "the larger product sets the best bias ($name)" -body {
        lassign [naklin::size::fitted_best [rows_of $low $high {0.50 0.52 0.54}]] at edge
        list [format %.4f $at] $edge
    } -result {0.5200 0}
}

test size-mex-fit-offset {a null off the middle is found between the biases} -body {
    lassign [naklin::size::fitted_best [rows_of {{10.0 0.0} 0.506 {0.0 0.0}} {{1.0 0.0} 0.506 {0.0 0.0}} {0.50 0.52 0.54}]] at edge
    list [format %.4f $at] $edge
} -result {0.5060 0}

test size-mex-fit-edge {a null past the last bias lands on that end and says so} -body {
    lassign [naklin::size::fitted_best [rows_of {{10.0 0.0} 0.60 {0.0 0.0}} {{1.0 0.0} 0.60 {0.0 0.0}} {0.50 0.52 0.54}]] at edge
    list [format %.4f $at] $edge
} -result {0.5400 1}

test size-mex-fit-count {two biases are refused} -body {
    naklin::size::fitted_best [lrange [rows_of {{1 0} 0.5 {0 0}} {{1 0} 0.5 {0 0}} {0.50 0.52 0.54}] 0 1]
} -returnCodes error -result {the fit needs three biases, not 2}

test size-mex-fit-order {biases that do not rise are refused} -body {
    naklin::size::fitted_best [rows_of {{1 0} 0.5 {0 0}} {{1 0} 0.5 {0 0}} {0.52 0.50 0.54}]
} -returnCodes error -result {the biases do not rise: 0.52 0.50 0.54}

test size-mex-fit-garbled {a bias that is not a number is refused} -body {
    naklin::size::fitted_best {{a {1 0} {1 0}} {0.52 {1 0} {1 0}} {0.54 {1 0} {1 0}}}
} -returnCodes error -result {bias 'a' is not a number}

# the best bias predicted against simulated
test size-mex-bias-inside {a best bias 19.9 mV off passes, in both signs} -body {
    list [format %.4f [naklin::size::near "best bias" 0.5199 0.500 0.020]] \
        [format %.4f [naklin::size::near "best bias" 0.4801 0.500 0.020]]
} -result {0.0199 -0.0199}

foreach {name predicted} {high 0.5201 low 0.4799} {
    test size-mex-bias-outside-$name "a best bias 20.1 mV off fails ($name)" -body {
        naklin::size::near "best bias" $predicted 0.500 0.020
    } -returnCodes error -match glob -result {best bias: predicted *}
}

# the order of equal and unequal biases in the search
test size-mex-best-of-first {of two unequal IIP3 the higher wins, listed first} -body {
    naklin::size::best_of {0.10000 {iip3_dbm 5.0} 0.20000 {iip3_dbm 3.0}}
} -result 0.10000

test size-mex-best-of-second {of two unequal IIP3 the higher wins, listed second} -body {
    naklin::size::best_of {0.10000 {iip3_dbm 3.0} 0.20000 {iip3_dbm 5.0}}
} -result 0.20000

test size-mex-best-of-empty {no bias tried fails} -body {
    naklin::size::best_of {}
} -returnCodes error -result {no bias of Mex was tried}

# mu against its bound below the band of the mu aim, the lower of 1.02 and 1/|S22| - 0.002
proc sweep {mus s22s} {
    dict create frequency {1e9 1.5e9 3e9} mu $mus s22_db $s22s
}

test size-mex-port-gap-first {the largest shortfall below 2 GHz is found, listed first} -body {
    # 1/|S22| is 1.0100 at 1 GHz and 1.0200 at 1.5 GHz, where mu is 1.0030 and 1.0170
    lassign [naklin::size::port_gap [sweep {1.0030 1.0170 0.9} {-0.08643 -0.17200 -3}] 2e9 1.02 0.002] gap at
    list [format %.4f $gap] $at
} -result {0.0050 1e9}

test size-mex-port-gap-second {the largest shortfall below 2 GHz is found, listed second} -body {
    lassign [naklin::size::port_gap [sweep {1.0070 1.0130 0.9} {-0.08643 -0.17200 -3}] 2e9 1.02 0.002] gap at
    list [format %.4f $gap] $at
} -result {0.0050 1.5e9}

test size-mex-port-gap-aim {where the port allows more than the aim, the aim is the bound} -body {
    # 1/|S22| is 1.1220 at 1 GHz, so the bound there is 1.02
    lassign [naklin::size::port_gap [sweep {1.0210 1.0250 0.9} {-1.0 -1.0 -3}] 2e9 1.02 0.002] gap at
    list [format %.4f $gap] $at
} -result {-0.0010 1e9}

test size-mex-port-gap-inside {mu 0.0019 under 1/|S22| meets the bound, 0.0021 under misses it} -body {
    list [expr {[lindex [naklin::size::port_gap [sweep {1.0081 1.0300 0.9} {-0.08643 -1.0 -3}] 2e9 1.02 0.002] 0] <= 0}] \
        [expr {[lindex [naklin::size::port_gap [sweep {1.0079 1.0300 0.9} {-0.08643 -1.0 -3}] 2e9 1.02 0.002] 0] <= 0}]
} -result {1 0}

test size-mex-port-gap-above {a point at or above the band is left out, however low its mu} -body {
    lassign [naklin::size::port_gap [sweep {1.0080 1.0170 0.5} {-0.08643 -0.17200 -3}] 2e9 1.02 0.002] gap at
    list [format %.4f $gap] $at
} -result {0.0010 1.5e9}

test size-mex-port-gap-none {no swept point below the band fails} -body {
    naklin::size::port_gap [sweep {1.0 1.0 1.0} {-1 -1 -1}] 0.5e9 1.02 0.002
} -returnCodes error -match glob -result {no swept point below*}

test size-mex-port-gap-garbled {a value that is not a number fails} -body {
    naklin::size::port_gap [sweep {1.0 x 1.0} {-1 -1 -1}] 2e9 1.02 0.002
} -returnCodes error -match glob -result {the result holds 'x'*}

cleanupTests
