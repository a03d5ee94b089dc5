namespace eval naklin::dactaps {
    variable corner {name tt process tt res typ cap typ temp 27 vdd 1.2}
    variable cells {lna lna_gm lna_cg lna_bias lna_dac lna_steer}
    variable codes 16

    # The rppd formula of naklin::size widens the bar by 6 nm, where the kit's r3_cmc adds its
    # xw of 6 nm once more, so the formula reads about 0.5% high on these 1 um segments. 1% of
    # the offset holds twice that, and 0.1 mV covers tap 0, only 2 mV above Mrep.
    variable relative 0.01
    variable absolute 0.1e-3
    variable follow 50e-6
    variable mrep {@n.xlna.xbias.xmrep.nsg13_lv_nmos}
}

proc naklin::dactaps::names {} {
    variable codes
    set names {rep current}
    for {set k 0} {$k < $codes} {incr k} { lappend names tap$k }
    lappend names vdac gex
    return $names
}

# One bench deck that steps TRIM0 to TRIM3 through every code, with an operating point and
# a results file code_K.txt at each.
proc naklin::dactaps::deck {folder values} {
    variable corner
    variable cells
    variable codes
    variable mrep
    set vdd [dict get $corner vdd]
    set lines [list "* trim DAC taps of lna at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9"]
    foreach cell $cells {
        set path [file normalize [file join $folder $cell.spice]]
        if {![file isfile $path] || ![file readable $path]} { error "$path: no netlist of $cell" }
        lappend lines ".include $path"
    }
    lappend lines ".temp [dict get $corner temp]" \
        "Xlna vdd 0 rfin deg load rfout ibias en_main en_steer vctrl trim0 trim1 trim2 trim3 lna" \
        "Vdd vdd 0 $vdd" \
        "Ibias vdd ibias [dict get $values IBIAS]" \
        "LL vdd load [dict get $values LL]" \
        "LS deg 0 [dict get $values LS]" \
        "Rin rfin 0 50" "Rout rfout 0 50" \
        "Ven_main en_main 0 $vdd" "Ven_steer en_steer 0 0" "Vvctrl vctrl 0 0"
    for {set bit 0} {$bit < 4} {incr bit} { lappend lines "Vtrim$bit trim$bit 0 0" }

    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" \
        "set wr_singlescale" "option numdgt=15" "save all ${mrep}\[ids\]"
    for {set code 0} {$code < $codes} {incr code} {
        for {set bit 0} {$bit < 4} {incr bit} {
            lappend lines "alter vtrim$bit dc = [expr {($code >> $bit) & 1 ? $vdd : 0}]"
        }
        lappend lines "op" "let rep = v(xlna.rep)" "let current = ${mrep}\[ids\]"
        for {set k 0} {$k < $codes - 1} {incr k} { lappend lines "let tap$k = v(xlna.xdac.t$k)" }
        lappend lines "let tap[expr {$codes - 1}] = v(xlna.is)" "let vdac = v(xlna.vdac)" "let gex = v(xlna.gex)" \
            "wrdata code_$code.txt [join [names] { }]"
    }
    lappend lines ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::dactaps::outputs {} {
    variable codes
    set files {}
    for {set code 0} {$code < $codes} {incr code} { lappend files code_$code.txt }
    return $files
}

# A results file of wrdata, read by the size step's strict reader, and every value finite.
proc naklin::dactaps::read_results {path} {
    set result [naklin::size::read_results $path [names]]
    dict for {name value} $result {
        if {![naklin::dac::number $value]} { error "$path: $name = '$value' is not a number" }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# The results of a run folder as a dict of code to its results.
proc naklin::dactaps::measured {folder} {
    variable codes
    set measured [dict create]
    for {set code 0} {$code < $codes} {incr code} {
        dict set measured $code [read_results [file join $folder code_$code.txt]]
    }
    return $measured
}

# The string resistance below each tap in Ohm, from the segments in a sizes file.
proc naklin::dactaps::below {sizes res temp} {
    variable codes
    set below [dict create]
    set total 0.0
    for {set k 0} {$k < $codes} {incr k} {
        foreach param {w l} {
            if {![dict exists $sizes Rdac$k $param]} { error "the sizes give no Rdac$k.$param" }
        }
        set total [expr {$total + [naklin::size::rppd_value [dict get $sizes Rdac$k w] [dict get $sizes Rdac$k l] $res $temp]}]
        dict set below $k $total
    }
    return $below
}

# Each code's tap as VGS(Mrep) and the drop of Mrep's current over the string below it,
# both from the operating point at that code.
proc naklin::dactaps::expected {measured below} {
    set expected [dict create]
    dict for {code results} $measured {
        if {![dict exists $below $code]} { error "code $code: no resistance below tap $code" }
        foreach name {rep current} {
            if {![dict exists $results $name]} { error "code $code: no $name" }
        }
        set current [dict get $results current]
        if {![naklin::dac::number $current] || $current <= 0} {
            error "code $code: the current of Mrep, '$current' A, is not a positive number"
        }
        dict set expected $code [expr {[dict get $results rep] + $current * [dict get $below $code]}]
    }
    return $expected
}

proc naklin::dactaps::millivolts {volts} { format %.3f [expr {$volts * 1e3}] }

# measured maps each code to the results of its operating point, and expected maps each code
# to the voltage of its tap. At code K, tap K must lie within the tolerance of its expected
# voltage, above tap K - 1 of the code before, and under vdac and gex. Returns the rows of
# the table and one line per failure.
proc naklin::dactaps::compare {measured expected {relative ""} {absolute ""} {follow ""}} {
    variable codes
    foreach name {relative absolute follow} {
        if {[set $name] eq ""} { set $name [set naklin::dactaps::$name] }
        if {![naklin::dac::number [set $name]] || [set $name] < 0} { error "$name tolerance '[set $name]' is not a number of 0 or more" }
    }
    if {[catch {dict size $measured}]} { error "the measured values are not a dict" }
    if {[catch {dict size $expected}]} { error "the expected values are not a dict" }

    set failures {}
    set known {}
    for {set code 0} {$code < $codes} {incr code} { lappend known $code }
    foreach {what values} [list measured $measured expected $expected] {
        foreach code [dict keys $values] {
            if {$code ni $known} {
                lappend failures "$what values hold code '$code', which the DAC does not have"
            }
        }
    }

    set rows {}
    set previous {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $measured $code]} {
            lappend failures "code $code: no measured values"
            set previous {}
            continue
        }
        set results [dict get $measured $code]
        if {[catch {dict size $results}]} {
            lappend failures "code $code: the measured values are not a dict"
            set previous {}
            continue
        }
        set garbled {}
        foreach name [lsearch -all -inline -not [names] current] {
            if {![dict exists $results $name]} {
                lappend garbled "no $name"
            } elseif {![naklin::dac::number [dict get $results $name]]} {
                lappend garbled "$name '[dict get $results $name]' is not a number"
            }
        }
        if {![dict exists $expected $code]} {
            lappend garbled "no expected tap"
        } elseif {![naklin::dac::number [dict get $expected $code]]} {
            lappend garbled "expected tap '[dict get $expected $code]' is not a number"
        }
        if {[llength $garbled]} {
            foreach problem $garbled { lappend failures "code $code: $problem" }
            set previous {}
            continue
        }

        # tap against the string
        set rep [dict get $results rep]
        set tap [dict get $results tap$code]
        set want [dict get $expected $code]
        set difference [expr {$tap - $want}]
        set limit [expr {$relative * abs($want - $rep) + $absolute}]
        if {abs($difference) > $limit} {
            lappend failures "code $code: tap $code at [millivolts [expr {$tap - $rep}]] mV above Mrep against\
                [millivolts [expr {$want - $rep}]] mV expected, [format %+.3f [expr {$difference * 1e3}]] mV off\
                (limit [millivolts $limit] mV)"
        }

        # rising
        if {$previous ne "" && $tap <= $previous} {
            lappend failures "code $code: tap $code at [millivolts $tap] mV does not rise from tap [expr {$code - 1}]\
                at [millivolts $previous] mV"
        }
        set previous $tap

        # vdac and gex on the tap
        foreach node {vdac gex} {
            set voltage [dict get $results $node]
            set off [expr {$voltage - $tap}]
            if {abs($off) > $follow} {
                lappend failures "code $code: $node at [millivolts $voltage] mV is [format %+.3f [expr {$off * 1e3}]] mV\
                    from tap $code (limit [millivolts $follow] mV)"
            }
            set nearest {}
            for {set k 0} {$k < $codes} {incr k} {
                if {$k == $code} continue
                set distance [expr {abs($voltage - [dict get $results tap$k])}]
                if {$nearest eq "" || $distance < $closest} {
                    set nearest $k
                    set closest $distance
                }
            }
            if {$closest <= abs($off)} {
                lappend failures "code $code: $node at [millivolts $voltage] mV lies at least as near to tap $nearest\
                    ([millivolts [dict get $results tap$nearest]] mV) as to tap $code ([millivolts $tap] mV)"
            }
        }
        lappend rows [dict create code $code tap $tap above [expr {$tap - $rep}] expected [expr {$want - $rep}] \
            difference $difference limit $limit vdac [dict get $results vdac] gex [dict get $results gex]]
    }
    return [dict create rows $rows failures $failures]
}

proc naklin::dactaps::report {path result} {
    variable corner
    variable relative
    variable absolute
    variable follow
    set lines [list "Taps of the trim DAC of lna at [dict get $corner name]\
        ([dict get $corner temp] C, [dict get $corner vdd] V, mos_[dict get $corner process],\
        res_[dict get $corner res], cap_[dict get $corner cap])" "" \
        "Limits: [format %g [expr {$relative * 100}]]% of the expected offset plus [millivolts $absolute] mV\
        for the tap, [millivolts $follow] mV for vdac and gex." "" \
        [format "%4s  %10s  %10s  %12s  %13s  %10s" code "tap mV" "above mV" "expected mV" "difference mV" "gex mV"]]
    foreach row [dict get $result rows] {
        lappend lines [format "%4d  %10.3f  %10.3f  %12.3f  %+13.3f  %10.3f" [dict get $row code] \
            [expr {[dict get $row tap] * 1e3}] [expr {[dict get $row above] * 1e3}] \
            [expr {[dict get $row expected] * 1e3}] [expr {[dict get $row difference] * 1e3}] \
            [expr {[dict get $row gex] * 1e3}]]
    }
    lappend lines ""
    set failures [dict get $result failures]
    if {[llength $failures]} {
        lappend lines "[llength $failures] failures:" {*}[lmap line $failures { string cat "  " $line }]
    } else {
        lappend lines "Every code passes."
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc naklin::dactaps::main {arguments} {
    variable corner
    set options [naklin::options dactaps [dict create -design design -sizes design/sizes.tcl \
        -work build/dactaps -out build/dactaps/report.txt -kit $naklin::ngspice::kit] $arguments]
    set sizes_path [dict get $options -sizes]
    set sizes [naklin::sizes::read $sizes_path]
    set values [naklin::array_of $sizes_path value "no such sizes file"]
    foreach name {IBIAS LL LS} {
        if {![dict exists $values $name]} { error "$sizes_path: no value($name)" }
        if {![naklin::dac::number [dict get $values $name]] || [dict get $values $name] <= 0} {
            error "$sizes_path: value($name) = '[dict get $values $name]' is not a positive number"
        }
    }
    set below [below $sizes [dict get $corner res] [dict get $corner temp]]

    set folder [file join [dict get $options -work] [dict get $corner name]]
    set job [dict create folder $folder deck [deck [dict get $options -design] $values] outputs [outputs]]
    naklin::ngspice::batch [list $job] 1 [dict get $options -kit]
    set measured [measured $folder]
    set result [compare $measured [expected $measured $below]]

    file mkdir [file dirname [dict get $options -out]]
    report [dict get $options -out] $result
    set failures [dict get $result failures]
    foreach line $failures { puts "dactaps: FAIL $line" }
    if {[llength $failures]} {
        error "[llength $failures] failures, report in [dict get $options -out]"
    }
    puts "dactaps: every code of the trim DAC passes at [dict get $corner name], report in [dict get $options -out]"
    return 0
}
