source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests bench]
file delete -force $work
file mkdir $work
set inputs [file join $cases bench]
set corners [naklin::size::read_corners $root/signoff/lna.limits.toml]
set tt [naklin::size::corner_named $corners tt]
set sparam [naklin::bench::read $root/benches/sparam.sp]
set supply [naklin::bench::read $root/benches/supply.sp]
set sparam_names {trim_code s21_db s11_db_max s22_db_max mu_min mu_min_ghz}
set supply_names {trim_code idd_ma idd_atten_ma}
array set design_value [naklin::array_of $root/design/sizes.tcl value "no sizes file"]

proc stand_in {name} {
    global inputs
    naklin::text $inputs/$name "no stand-in"
}

# closed form of the pads, Z0 = 50 Ohm
namespace import naklin::network::add naklin::network::sub naklin::network::mul \
    naklin::network::div naklin::network::conj naklin::network::mag naklin::network::mag2 \
    naklin::network::scale

proc cascade {a b} {
    lassign $a a11 a12 a21 a22
    lassign $b b11 b12 b21 b22
    list [add [mul $a11 $b11] [mul $a12 $b21]] [add [mul $a11 $b12] [mul $a12 $b22]] \
        [add [mul $a21 $b11] [mul $a22 $b21]] [add [mul $a21 $b12] [mul $a22 $b22]]
}

proc series {z} { list {1 0} $z {0 0} {1 0} }
proc shunt {y} { list {1 0} {0 0} $y {1 0} }

# S11 S21 S12 S22 from ABCD
proc sparameters {abcd} {
    lassign $abcd a b c d
    set b [scale $b [expr {1.0 / 50}]]
    set c [scale $c 50.0]
    set denominator [add [add $a $b] [add $c $d]]
    list [div [sub [add $a $b] [add $c $d]] $denominator] [div {2 0} $denominator] \
        [div [scale [sub [mul $a $d] [mul $b $c]] 2.0] $denominator] \
        [div [sub [add $d $b] [add $c $a]] $denominator]
}

proc mu {s11 s21 s12 s22} {
    set delta [sub [mul $s11 $s22] [mul $s12 $s21]]
    expr {(1.0 - [mag2 $s11]) / ([mag [sub $s22 [mul $delta [conj $s11]]]] + [mag [mul $s12 $s21]])}
}

proc db {a} { expr {20.0 * log10([mag $a])} }

# The pi pad of 150.48 and 37.35 Ohm, with an inductor in its series arm and a resistor and
# a capacitor in series at port 2 where they are not 0.
proc pad {frequency {inductance 0} {extra 0} {capacitance 0}} {
    set w [expr {2.0 * acos(-1) * $frequency}]
    set shunt [list [expr {1.0 / 150.48}] 0.0]
    set arm [list 37.35 [expr {$w * $inductance}]]
    set port2 [list $extra [expr {$capacitance > 0 ? -1.0 / ($w * $capacitance) : 0.0}]]
    sparameters [cascade [cascade [cascade [shunt $shunt] [series $arm]] [shunt $shunt]] [series $port2]]
}

# The figures of the bench on the same grids: 61 points from 2.11 to 2.17 GHz and 50 a
# decade from 0.1 to 10 GHz.
proc closed_form {args} {
    lassign [pad 2.14e9 {*}$args] - s21
    set figures [dict create s21_db [db $s21]]
    set s11_db_max -Inf
    set s22_db_max -Inf
    for {set k 0} {$k <= 60} {incr k} {
        lassign [pad [expr {2.11e9 + $k * 1e6}] {*}$args] s11 - - s22
        set s11_db_max [expr {max($s11_db_max, [db $s11])}]
        set s22_db_max [expr {max($s22_db_max, [db $s22])}]
    }
    set mu_min Inf
    for {set k 0} {$k <= 100} {incr k} {
        set frequency [expr {1e8 * 10.0 ** ($k / 50.0)}]
        set mu [mu {*}[pad $frequency {*}$args]]
        if {$mu < $mu_min} {
            set mu_min $mu
            set mu_min_ghz [expr {$frequency / 1e9}]
        }
    }
    dict merge $figures [dict create s11_db_max $s11_db_max s22_db_max $s22_db_max \
        mu_min $mu_min mu_min_ghz $mu_min_ghz]
}

# The names whose figure is off the closed form: dB by more than 0.01 dB, mu and its
# frequency by more than 1e-4 and 1e-6 relative.
proc off {figures expected names} {
    set limits {s21_db 0.01 s11_db_max 0.01 s22_db_max 0.01 mu_min 1e-4 mu_min_ghz 1e-6}
    set off {}
    foreach name $names {
        set value [dict get $figures $name]
        set hand [dict get $expected $name]
        set difference [expr {[string match *_db* $name] ? abs($value - $hand) : abs($value / $hand - 1.0)}]
        if {$difference > [dict get $limits $name]} { lappend off $name }
    }
    return $off
}

# sparam.sp around the pads, five runs, measured once
proc pads {} {
    global work tt sparam sparam_names
    if {![info exists ::pads]} {
        set swapped [dict replace $sparam tail [string map {port1 port2 port2 port1} [dict get $sparam tail]]]
        set jobs {}
        foreach {name bench file} [list matched $sparam pad_matched.spice mismatched $sparam pad_mismatched.spice \
                swapped $swapped pad_mismatched.spice inductor $sparam pad_inductor.spice \
                capacitor $sparam pad_capacitor.spice] {
            lappend jobs [naklin::bench::job $work/pad_$name \
                [naklin::bench::deck $bench $tt {} [stand_in $file]] $sparam_names]
        }
        set ::pads [dict create]
        foreach name {matched mismatched swapped inductor capacitor} figures [naklin::bench::measure $jobs 2] {
            dict set ::pads $name $figures
        }
    }
    return $::pads
}

# The 6 dB pad of 150.48 and 37.35 Ohm has S21 = -5.99978 dB, and mu = 3.98081 is a little under
# 1 / |S12 S21| = 3.98087 because S11 is not quite 0.
test bench-sparam-matched {sparam.sp around the matched pad: S21 and mu on the closed form, S11 and S22 below -40 dB} -body {
    set figures [dict get [pads] matched]
    set expected [closed_form]
    list [format %.5f [dict get $expected s21_db]] [format %.5f [dict get $expected mu_min]] \
        [off $figures $expected {s21_db mu_min}] \
        [expr {[dict get $figures s11_db_max] < -40 && [dict get $figures s22_db_max] < -40}] \
        [dict get $figures trim_code]
} -result {-5.99978 3.98081 {} 1 8}

test bench-sparam-mismatched {sparam.sp around the pad with 25 Ohm at port 2: S11 and S22 apart, each on the closed form} -body {
    set expected [closed_form 0 25]
    list [format %.2f [dict get $expected s11_db_max]] [format %.2f [dict get $expected s22_db_max]] \
        [off [dict get [pads] mismatched] $expected {s21_db s11_db_max s22_db_max mu_min}]
} -result {-25.98 -13.98 {}}

test bench-sparam-swapped {the measurement lines of sparam.sp with the ports swapped are caught} -body {
    off [dict get [pads] swapped] [closed_form 0 25] {s21_db s11_db_max s22_db_max mu_min}
} -result {s11_db_max s22_db_max mu_min}

# With 3 nH in the series arm the highest S11 and S22 are at 2.17 GHz and mu is lowest at
# 10 GHz. With 3 pF at port 2 they are at 2.11 GHz, and mu is lowest at 0.1 GHz.
test bench-sparam-picks {the highest S11 and S22 and the lowest mu, at either end of each sweep} -body {
    set figures {}
    foreach {name network} {inductor {3e-9 25 0} capacitor {0 25 3e-12}} {
        set expected [closed_form {*}$network]
        lappend figures $name [dict get $expected mu_min_ghz] \
            [off [dict get [pads] $name] $expected {s21_db s11_db_max s22_db_max mu_min mu_min_ghz}]
    }
    set figures
} -result {inductor 10.0 {} capacitor 0.1 {}}

test bench-sparam-ends {the band ends of the two networks differ by more than the 0.01 dB limit} -body {
    lmap network {{3e-9 25 0} {0 25 3e-12}} {
        lassign [pad 2.11e9 {*}$network] low11 - - low22
        lassign [pad 2.17e9 {*}$network] high11 - - high22
        list [expr {[db $high11] - [db $low11] > 0.05 ? "rises" : [db $low11] - [db $high11] > 0.05 ? "falls" : "flat"}] \
            [expr {[db $high22] - [db $low22] > 0.05 ? "rises" : [db $low22] - [db $high22] > 0.05 ? "falls" : "flat"}]
    }
} -result {{rises rises} {falls falls}}

# supply.sp on the stand-in lna, whose currents are known: 1 kOhm on VDD, 2 kOhm behind LL on
# LOAD, 0.25 mS in the maximum mode and 1 uS a code step, and the reference.
proc supply_expected {corner code} {
    global supply
    set params [naklin::bench::params [dict get $supply path]]
    set vdd [dict get $corner vdd]
    set ll_resistance [expr {2.0 * acos(-1) * 2.14e9 * [dict get $params ll] / 10.0}]
    set common [expr {$vdd / 1e3 + $vdd / (2e3 + $ll_resistance) + $code * 1e-6 * $vdd + [dict get $params ibias]}]
    dict create idd_ma [expr {1e3 * ($common + 0.25e-3 * $vdd)}] idd_atten_ma [expr {1e3 * $common}]
}

proc supply_off {figures expected} {
    set off {}
    foreach name {idd_ma idd_atten_ma} {
        if {abs([dict get $figures $name] / [dict get $expected $name] - 1.0) > 1e-6} { lappend off $name }
    }
    return $off
}

test bench-supply {supply.sp on the stand-in: both modes on the sum of the currents at the code of each corner} -body {
    set jobs {}
    foreach corner $corners {
        lappend jobs [naklin::bench::job $work/supply_[dict get $corner name] \
            [naklin::bench::deck $supply $corner [list $inputs/supply_lna.spice]] $supply_names]
    }
    set figures {}
    foreach corner $corners result [naklin::bench::measure $jobs 2] {
        set code [dict get $result trim_code]
        lappend figures [dict get $corner name] $code [supply_off $result [supply_expected $corner $code]]
    }
    set figures
} -result [list tt $design_value(CODE_tt) {} ss_hot $design_value(CODE_ss_hot) {} ff_cold $design_value(CODE_ff_cold) {}]

test bench-supply-separate-ll {supply.sp with LL fed from a source of its own misses its current and is caught} -body {
    set block [dict get $supply block]
    if {[regsub -line {^(LLL\s+)vdd\M} $block {\1supply_ll} block] != 1} { error "no LLL from vdd in supply.sp" }
    set variant [dict replace $supply block "$block\nVll supply_ll 0 {vdd}"]
    set job [naklin::bench::job $work/supply_separate_ll \
        [naklin::bench::deck $variant $tt [list $inputs/supply_lna.spice]] $supply_names]
    set result [lindex [naklin::bench::measure [list $job]] 0]
    supply_off $result [supply_expected $tt [dict get $result trim_code]]
} -result {idd_ma idd_atten_ma}

# both benches on the design
test bench-design {sparam.sp and supply.sp on the design at tt print every figure, mu to six digits or more} -body {
    set cells [naklin::bench::design_cells $root/design]
    set results [naklin::bench::measure [list \
        [naklin::bench::job $work/design_sparam [naklin::bench::deck $sparam $tt $cells] $sparam_names] \
        [naklin::bench::job $work/design_supply [naklin::bench::deck $supply $tt $cells] $supply_names]] 2]
    lassign $results sparam_figures supply_figures
    list [dict get $sparam_figures trim_code] [dict get $supply_figures trim_code] \
        [regexp {^[0-9]\.[0-9]{5,}} [dict get $sparam_figures mu_min]]
} -result [list $design_value(CODE_tt) $design_value(CODE_tt) 1]

test bench-same-block {the three benches hold the same device under test} -body {
    set noise [naklin::bench::read $root/benches/noise.sp]
    list [expr {[dict get $sparam block] eq [dict get $supply block]}] [expr {[dict get $sparam block] eq [dict get $noise block]}]
} -result {1 1}

# the literal values
proc sizes_values {} {
    global root
    array set value [naklin::array_of $root/design/sizes.tcl value "no sizes file"]
    dict create lg $value(LG) ls $value(LS) ll $value(LL) ibias $value(IBIAS) \
        code_tt $value(CODE_tt) code_ss_hot $value(CODE_ss_hot) code_ff_cold $value(CODE_ff_cold)
}

test bench-values {LG, LS, LL, IBIAS and the trim codes of the three benches equal design/sizes.tcl} -body {
    concat [naklin::bench::compare_values $root/benches/sparam.sp [sizes_values]] \
        [naklin::bench::compare_values $root/benches/supply.sp [sizes_values]] \
        [naklin::bench::compare_values $root/benches/noise.sp [sizes_values]]
} -result {}

# values of the case files
set reference {lg 10.44e-9 ls 1.349e-9 ll 9.433e-9 ibias 20e-6}

test bench-values-differ {LL just past 1e-9 is caught, LG just inside is not} -body {
    naklin::bench::compare_values $inputs/value_differs.sp $reference
} -result {{value_differs.sp: ll is 9.43300001e-09, 9.433e-09 expected}}

test bench-values-missing {a missing param fails} -body {
    naklin::bench::compare_values $inputs/value_missing.sp $reference
} -returnCodes error -match glob -result {*/value_missing.sp: no .param ibias}

test bench-values-garbled {a param that is not a number fails with its line} -body {
    naklin::bench::params $inputs/value_garbled.sp
} -returnCodes error -match glob -result {*/value_garbled.sp:3: ll: not a SPICE number: '9.4x33n'}

test bench-values-twice {a param set twice fails} -body {
    naklin::bench::params $inputs/value_twice.sp
} -returnCodes error -match glob -result {*/value_twice.sp:4: ll is set twice}

test bench-values-no-bench {a missing bench fails} -body {
    naklin::bench::compare_values $inputs/absent.sp $reference
} -returnCodes error -match glob -result {*/absent.sp: no bench deck}

# the bench file
test bench-read {the title, and the device under test between its markers} -body {
    list [dict get $supply title] [lindex [split [dict get $supply block] \n] 0] \
        [lindex [split [string trim [dict get $supply tail]] \n] 0]
} -match glob -result {{\* lna supply current, maximum gain and attenuation} {.param lg=*} {\* 50 Ohm ports}}

test bench-read-no-end {a bench without the end marker fails} -body {
    naklin::bench::read $inputs/no_end.sp
} -returnCodes error -match glob -result {*/no_end.sp: no line '\* end of device under test'}

test bench-read-two-blocks {two device-under-test blocks fail} -body {
    naklin::bench::read $inputs/two_blocks.sp
} -returnCodes error -match glob -result {*/two_blocks.sp: '\* device under test' on lines 2, 5}

test bench-read-reversed {an end marker before the block fails} -body {
    naklin::bench::read $inputs/reversed.sp
} -returnCodes error -match glob -result {*/reversed.sp: '\* end of device under test' on line 2 comes before '\* device under test'}

test bench-read-no-title {a bench that begins with its block fails, because signoff replaces the first line} -body {
    naklin::bench::read $inputs/no_title.sp
} -returnCodes error -match glob -result {*/no_title.sp: no title line}

test bench-read-missing {a missing bench fails} -body {
    naklin::bench::read $inputs/absent.sp
} -returnCodes error -match glob -result {*/absent.sp: no bench deck}

test bench-deck {the check deck: the corner lines, the cells, and the bench after its title unchanged} -body {
    set ss_hot [naklin::size::corner_named $corners ss_hot]
    set deck [naklin::bench::deck $supply $ss_hot [list $inputs/supply_lna.spice]]
    set bench [naklin::text $root/benches/supply.sp x]
    list [lrange [split $deck \n] 1 6] \
        [expr {[string first [join [lrange [split $bench \n] 1 end] \n] $deck] > 0}] \
        [expr {[string first [dict get $supply title] $deck] < 0}]
} -match glob -result {{{.lib cornerMOSlv.lib mos_ss} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.temp 85} {.param vdd=1.14} {.include */tests/cases/bench/supply_lna.spice}} 1 1}

test bench-deck-no-cell {a missing cell netlist fails} -body {
    naklin::bench::deck $supply $tt [list $inputs/absent.spice]
} -returnCodes error -match glob -result {*/absent.spice: no cell netlist}

# the printed figures
test bench-figures {the figures of a log, other lines passed over} -body {
    naklin::bench::figures $inputs/good_log.txt {trim_code idd_ma idd_atten_ma}
} -result {trim_code 8 idd_ma 1.5253556888e+00 idd_atten_ma 8.7795408917e-02}

test bench-figures-missing {a name that was not printed fails} -body {
    naklin::bench::figures $inputs/good_log.txt {trim_code idd_ma idd_standby_ma}
} -returnCodes error -match glob -result {*/good_log.txt: no idd_standby_ma printed}

test bench-figures-repeated {a name printed twice fails} -body {
    naklin::bench::figures $inputs/repeated_log.txt {trim_code idd_ma}
} -returnCodes error -match glob -result {*/repeated_log.txt:11: idd_ma printed twice}

test bench-figures-garbled {a complex value fails} -body {
    naklin::bench::figures $inputs/garbled_log.txt {trim_code idd_ma}
} -returnCodes error -match glob -result {*/garbled_log.txt:9: idd_ma = '1.5253556888e+00,0.000000e+00' is not a number}

test bench-figures-empty {a name without a value fails} -body {
    naklin::bench::figures $inputs/empty_value_log.txt {trim_code idd_ma}
} -returnCodes error -match glob -result {*/empty_value_log.txt:9: idd_ma = '' is not a number}

test bench-figures-error {an ngspice error in the log fails} -body {
    naklin::bench::figures $inputs/error_log.txt {trim_code idd_ma}
} -returnCodes error -match glob -result {*/error_log.txt: error in the log, line 7: Error: no such vector idd}

test bench-figures-no-log {a missing log fails} -body {
    naklin::bench::figures $inputs/absent_log.txt {trim_code}
} -returnCodes error -match glob -result {*/absent_log.txt: no ngspice log}

# failed runs
test bench-no-cells {the bench without the cells of the lna fails and names its run folder} -body {
    naklin::bench::measure [list [naklin::bench::job $work/no_cells [naklin::bench::deck $supply $tt {}] $supply_names]]
} -returnCodes error -match glob -result {ngspice run */bench/no_cells: *}

test bench-nokit {a kit that is not on the machine fails} -body {
    naklin::bench::measure [list [naklin::bench::job $work/nokit [naklin::bench::deck $supply $tt {}] $supply_names]] 1 nokit
} -returnCodes error -match glob -result {kit nokit is not on this machine: no */nokit/libs.tech/ngspice/.spiceinit}

cleanupTests
