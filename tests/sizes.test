source [file join [file dirname [info script]] common.tcl]

proc compare_case {sizes spice} {
    global cases
    naklin::sizes::compare [naklin::sizes::read $cases/sizes/$sizes] \
        [naklin::spice::instances $cases/sizes/$spice]
}

proc design_instances {} {
    global root
    naklin::size::design_instances $root/design
}

test sizes-design {the SPICE of every cell equals design/sizes.tcl} -body {
    naklin::sizes::compare [naklin::sizes::read $root/design/sizes.tcl] [design_instances]
} -result {}

test sizes-equal {equal sizes and netlist} -body {
    compare_case sizes.tcl equal.spice
} -result {}

test sizes-length {a length that differs} -body {
    compare_case sizes.tcl length.spice
} -result {{Ma: l is 1.4e-07 in XMa, 1.3e-07 in the sizes}}

test sizes-fingers {a finger count that differs} -body {
    compare_case sizes.tcl fingers.spice
} -result {{Ma: m is 3 in XMa, 4 in the sizes}}

test sizes-extra {an instance with no size} -body {
    compare_case sizes.tcl extra.spice
} -result {{XRc in pair has no entry in the sizes}}

test sizes-missing {a size with no instance} -body {
    compare_case sizes.tcl missing.spice
} -result {{Rb: no instance XRb in the netlists}}

test sizes-garbled-spice {a garbled parameter fails} -body {
    compare_case sizes.tcl garbled.spice
} -returnCodes error -match glob -result {*garbled.spice:3: w: not a SPICE number*}

test sizes-unclosed {a subcircuit without .ends fails} -body {
    compare_case sizes.tcl unclosed.spice
} -returnCodes error -match glob -result {*pair has no .ends}

test sizes-no-netlist {a missing netlist fails} -body {
    compare_case sizes.tcl absent.spice
} -returnCodes error -match glob -result {*absent.spice: no such netlist}

test sizes-no-file {a missing sizes file fails} -body {
    compare_case absent.tcl equal.spice
} -returnCodes error -match glob -result {*absent.tcl: no such sizes file}

test sizes-garbled {a size that is not a number fails} -body {
    compare_case garbled_sizes.tcl equal.spice
} -returnCodes error -match glob -result {*size(Ma.w) = '1.8x' is not a positive number}

test sizes-wrong-key {a size under an unknown parameter fails} -body {
    compare_case wrong_key.tcl equal.spice
} -returnCodes error -match glob -result {*size(Ma.width) is not DEVICE.w, .l or .nf}

test spice-number {SPICE numbers with scale suffixes} -body {
    lmap text {1.8u 5k 2meg 0.13um 1e-3 3.3} { format %g [naklin::spice::number $text] }
} -result {1.8e-06 5000 2e+06 1.3e-07 0.001 3.3}

cleanupTests
