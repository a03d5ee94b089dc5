source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests noise]
file delete -force $work
file mkdir $work
set inputs [file join $cases noise]
set corners [naklin::size::read_corners $root/signoff/lna.limits.toml]
set tt [naklin::size::corner_named $corners tt]
set noise [naklin::bench::read $root/benches/noise.sp]
set names {trim_code nf_db}
array set design_value [naklin::array_of $root/design/sizes.tcl value "no sizes file"]

# Resistive two-ports as real ABCD matrices
proc series {r} { list 1.0 $r 0.0 1.0 }
proc shunt {r} { list 1.0 0.0 [expr {1.0 / $r}] 1.0 }
proc cascade {args} {
    set m {1.0 0.0 0.0 1.0}
    foreach n $args {
        lassign $m a b c d
        lassign $n e f g h
        set m [list [expr {$a * $e + $b * $g}] [expr {$a * $f + $b * $h}] \
            [expr {$c * $e + $d * $g}] [expr {$c * $f + $d * $h}]]
    }
    return $m
}

# A passive two-port all at temperature T, fed from 50 Ohm at 290 K, has
# F = 1 + (T / 290 K) (1 / Ga - 1), Ga its available gain.
proc passive_nf_db {abcd temp} {
    lassign $abcd a b c d
    set rs 50.0
    set zout [expr {($d * $rs + $b) / ($c * $rs + $a)}]
    set ga [expr {$rs / (($a + $c * $rs) ** 2 * $zout)}]
    expr {10.0 * log10(1.0 + ($temp + 273.15) / 290.0 * (1.0 / $ga - 1.0))}
}

set pad [cascade [shunt 150.0] [series 37.5] [shunt 150.0]]
set unmatched [cascade [series 25.0] [shunt 150.0] [series 37.5] [shunt 150.0]]

# noise.sp around the pads at 27 and 85 C, measured once
proc pads {} {
    global work noise names inputs
    if {![info exists ::pads]} {
        set jobs {}
        set keys {}
        foreach {name file} {matched pad_matched.spice unmatched pad_unmatched.spice} {
            foreach temp {27 85} {
                set corner [dict create name pad_$temp process tt temp $temp vdd 1.2]
                lappend jobs [naklin::bench::job $work/${name}_$temp \
                    [naklin::bench::deck $noise $corner {} [naklin::text $inputs/$file "no stand-in"]] $names]
                lappend keys $name,$temp
            }
        }
        set ::pads [dict create]
        foreach key $keys figures [naklin::bench::measure $jobs 2] {
            dict set ::pads $key [dict get $figures nf_db]
        }
    }
    return $::pads
}

# 1 + 3 T / 290 K is 4.105 (6.133 dB) at 27 C and 4.705 (6.726 dB) at 85 C.
test noise-pad-matched {noise.sp around the matched 6 dB pad reads 1 + (L - 1) T / 290 K within 0.01 dB at 27 and 85 C} -body {
    lmap temp {27 85} {
        set hand [expr {10.0 * log10(1.0 + 3.0 * ($temp + 273.15) / 290.0)}]
        list [format %.3f $hand] [expr {abs([dict get [pads] matched,$temp] - $hand) <= 0.01}]
    }
} -result {{6.133 1} {6.726 1}}

test noise-pad-closed-form {the available-gain form gives the same pad figure} -body {
    lmap temp {27 85} { format %.3f [passive_nf_db $pad $temp] }
} -result {6.133 6.726}

test noise-pad-unmatched {the pad behind 25 Ohm reads its own available-gain figure within 0.01 dB, and not the matched pad's} -body {
    lmap temp {27 85} {
        set figure [dict get [pads] unmatched,$temp]
        list [format %.3f [passive_nf_db $unmatched $temp]] \
            [expr {abs($figure - [passive_nf_db $unmatched $temp]) <= 0.01}] \
            [expr {abs($figure - [passive_nf_db $pad $temp]) > 0.1}]
    }
} -result {{8.074 1 1} {8.730 1 1}}

test noise-design {noise.sp on the design at every sign-off corner prints NF at the corner's code} -body {
    set cells [naklin::bench::design_cells $root/design]
    set jobs [lmap corner $corners {
        naklin::bench::job $work/design_[dict get $corner name] [naklin::bench::deck $noise $corner $cells] $names
    }]
    lmap corner $corners figures [naklin::bench::measure $jobs 3] {
        list [dict get $corner name] [dict get $figures trim_code] \
            [expr {[dict get $figures nf_db] > 0.5 && [dict get $figures nf_db] < 6}]
    }
} -result [list [list tt $design_value(CODE_tt) 1] [list ss_hot $design_value(CODE_ss_hot) 1] \
    [list ff_cold $design_value(CODE_ff_cold) 1]]

test noise-no-code {a block without the code node fails and names its run folder} -body {
    set stand_in [string map {"Vcode code 0 8" ""} [naklin::text $inputs/pad_matched.spice "no stand-in"]]
    naklin::bench::measure [list [naklin::bench::job $work/no_code [naklin::bench::deck $noise $tt {} $stand_in] $names]]
} -returnCodes error -match glob -result {ngspice run */noise/no_code: error in ngspice.log, *}

cleanupTests
