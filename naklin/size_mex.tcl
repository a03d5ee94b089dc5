# The weakly nonlinear devices of the LNA at an operating point: Mm, Mex when it is
# on, Mcg with its body bias, and the mirror's diode Mb, which rectifies what leaks through
# Rbias. Each carries the Taylor coefficients of its drain current in its own VGS and VDS,
# from the tables with a VDS axis, at its own VGS and VDS. Mcg sits at VSB = `mid`, so its
# terms in VGS alone come from the tables at VSB = 0 and 0.5 V at its current density, and
# its terms in VDS from the grid at the VGS of the same density without body bias.
proc naklin::size::nonlinear {design targets tables op} {
    set finger [dict get $targets finger]
    set wm [expr {[dict get $design Mm.nf] * $finger}]
    set wcg [expr {[dict get $design Mcg.nf] * $finger}]
    set inner [expr {[dict exists $design gate_extra] ? "gi" : "gate"}]
    set mid [dict get $op mid]
    set devices {}
    lappend devices [taylor Mm $inner mid deg $tables [dict get $op vgs_m] [expr {$mid - [dict get $op deg]}] $wm]
    if {[dict get $op mex_on]} {
        lappend devices [taylor Mex gex mid 0 $tables [dict get $op vgs_ex] $mid [expr {[dict get $design Mex.nf] * $finger}]]
    }
    set density [expr {([dict get $op im] + [dict get $op iex]) / $wcg}]
    set cg [taylor Mcg 0 drain mid $tables [vgs_at $tables $density] [expr {[dict get $op drain] - $mid}] $wcg]
    lassign [coefficients_at $tables $density $wcg [expr {min(max($mid, 0.0), 0.5)}]] - g2 g3
    lappend devices [dict merge $cg [dict create g2 $g2 g3 $g3]]
    lappend devices [taylor Mb bias nrep 0 $tables [dict get $op vgs_m] [dict get $op nrep] [dict get $design Mb.w]]
    return $devices
}

# One device's coefficients from the grid table, scaled from per um to its width.
proc naklin::size::taylor {name gate drain source tables vgs vds width} {
    set keys {g2 x11 go2 g3 x21 x12 go3}
    set columns {g2_ma_v2_um x11_ma_v2_um go2_ma_v2_um g3_ma_v3_um x21_ma_v3_um x12_ma_v3_um go3_ma_v3_um}
    set device [dict create name $name gate $gate drain $drain source $source]
    foreach key $keys value [grid_at [dict get $tables vds] $vgs $vds $columns] {
        dict set device $key [expr {$value * $width * 1e-3}]
    }
    return $device
}

# g1, g2 and g3 at a current density, each table taken at its own VGS for that density and
# the two interpolated to the body bias.
proc naklin::size::coefficients_at {tables density width vsb} {
    set at0 [coefficients $tables [vgs_at $tables $density] $width]
    set vgs5 [lookup [dict get $tables vsb] id_ua_um [expr {$density * 1e6}] vgs_v]
    set at5 {}
    foreach name {gm_ms_um g2_ma_v2_um g3_ma_v3_um} {
        lappend at5 [expr {[lookup [dict get $tables vsb] vgs_v $vgs5 $name] * $width * 1e-3}]
    }
    return [lmap a $at0 b $at5 { expr {$a + ($b - $a) * $vsb / 0.5} }]
}

# Two-tone IM3 of the LNA at one point and operating point, from the Volterra
# analysis of naklin::im3 on the small-signal circuit. Gives the referred phasors of both
# products, the IIP3 of each and of the larger one, and S21 at the tones.
proc naklin::size::im3 {design targets tables op point {split 0}} {
    set rs [dict get $targets rs]
    set builder [list naklin::size::circuit $design $targets $tables $op $point]
    set result [naklin::im3::products $builder [nonlinear $design $targets $tables $op] in \
        [list [expr {1.0 / $rs}] 0.0] out [dict get $targets tone1] [dict get $targets tone2] $split]
    set low [naklin::im3::iip3_dbm [dict get $result phasor_low] [dict get $result tone1] $rs]
    set high [naklin::im3::iip3_dbm [dict get $result phasor_high] [dict get $result tone2] $rs]
    dict set result iip3_low_dbm $low
    dict set result iip3_high_dbm $high
    dict set result iip3_dbm [expr {min($low, $high)}]
    dict set result s21_db [db [expr {2.0 * [mag [dict get $result tone1]]}]]
    return $result
}

# A point of the trim: a process corner and temperature at a supply, with its resistor and
# capacitor corners.
proc naklin::size::point {name process temp vdd {res typ} {cap typ}} {
    return [dict create name $name process $process temp $temp vdd $vdd res $res cap $cap]
}

# The fifteen corner points at 1.2 V and the sign-off corners at their own supply.
proc naklin::size::trim_points {corners} {
    variable processes
    variable temperatures
    set points {}
    foreach process $processes {
        foreach temp $temperatures {
            lappend points [point ${process}_[naklin::characterise::temperature_name $temp] $process $temp 1.2]
        }
    }
    foreach corner $corners {
        lappend points [point [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
            [dict get $corner vdd] [dict get $corner res] [dict get $corner cap]]
    }
    return $points
}

# IM3 and the DC figures at one point with Mex at a bias (off, an offset or a code).
proc naklin::size::at_bias {design targets curves point mex {split 0}} {
    set tables [dict get $curves [dict get $point process],[dict get $point temp]]
    set op [operating_point $design $targets $tables [dict get $point vdd] [dict get $point res] [dict get $point temp] $mex]
    set result [im3 $design $targets $tables $op $point $split]
    dict set result op $op
    return $result
}

# The bias of Mex that gives the highest IIP3 at one point, searched over offsets above
# VGS(Mrep) at typical resistors: a coarse grid over the span, then finer grids around the
# best. Returns the best offset, its figures, Mex off, and the IIP3 against the offset at
# every offset tried, which sizes the DAC steps.
proc naklin::size::best_bias {design targets curves point {span {0.0 0.32}} {step 0.010}} {
    lassign $span from to
    set tried [dict create]
    set offsets {}
    for {set k 0} {$from + $k * $step <= $to + 1e-9} {incr k} { lappend offsets [expr {$from + $k * $step}] }
    foreach refine {1.0 0.25 0.05} {
        foreach offset $offsets {
            set key [format %.5f $offset]
            if {[dict exists $tried $key] || $offset < $from - 1e-9 || $offset > $to + 1e-9} continue
            dict set tried $key [at_bias $design $targets $curves $point [list offset $offset]]
        }
        set best [best_of $tried]
        set fine [expr {$step * $refine / 2.0}]
        set offsets {}
        for {set k -4} {$k <= 4} {incr k} { lappend offsets [expr {$best + $k * $fine}] }
    }
    set best [best_of $tried]
    set curve {}
    foreach key [lsort -real [dict keys $tried]] {
        lappend curve [list $key [dict get $tried $key iip3_dbm]]
    }
    return [dict create offset $best at [dict get $tried [format %.5f $best]] curve $curve \
        off [at_bias $design $targets $curves $point off 1]]
}

# The offset of highest IIP3 in a dict of offset -> figures. The first of equal ones wins, so
# the order of the keys does not matter.
proc naklin::size::best_of {tried} {
    set best ""
    foreach key [lsort -real [dict keys $tried]] {
        set value [dict get $tried $key iip3_dbm]
        if {$best eq "" || $value > $top} {
            set best $key
            set top $value
        }
    }
    if {$best eq ""} { error "no bias of Mex was tried" }
    return $best
}

# The highest offset of Mex above VGS(Mrep) whose supply holds the aim at every process corner
# and temperature at 1.2 and 1.26 V. It bounds the search and the DAC window from above.
proc naklin::size::supply_ceiling {design targets curves} {
    variable processes
    variable temperatures
    variable supplies
    set aim [dict get $targets supply]
    set ceiling ""
    foreach process $processes {
        foreach temp $temperatures {
            set tables [dict get $curves $process,$temp]
            foreach vdd $supplies {
                set low 0.0
                set high 0.6
                if {[dict get [operating_point $design $targets $tables $vdd typ $temp {offset 0.0}] supply] > $aim} {
                    error [format "the supply exceeds %.2f mA at %s, %s C, %s V with Mex at its lowest bias" \
                        [expr {$aim * 1e3}] $process $temp $vdd]
                }
                for {set k 0} {$k < 30} {incr k} {
                    set offset [expr {($low + $high) / 2.0}]
                    set op [operating_point $design $targets $tables $vdd typ $temp [list offset $offset]]
                    if {[dict get $op supply] > $aim} { set high $offset } else { set low $offset }
                }
                if {$ceiling eq "" || $low < [lindex $ceiling 0]} { set ceiling [list $low $process $temp $vdd] }
            }
        }
    }
    return $ceiling
}

# The DAC string: sixteen taps in fifteen equal steps over the window that the leverage study
# placed on the simulated best biases (offsets above VGS(Mrep) at typical resistors, 27 C), or,
# before a study has run, fifteen steps of 10 mV from the lowest tap that can be drawn. Each
# sign-off corner's code is the tap nearest its best bias at the corner's resistors, the
# lower on a tie.
proc naklin::size::trim {design targets corners inputs} {
    set is [dict get $targets is]
    set floor [dac_floor $targets]
    if {[dict exists $inputs window]} {
        lassign [dict get $inputs window] low high
        foreach end [list $low $high] {
            if {![string is double -strict $end]} { error "the window end '$end' is not a number" }
        }
        if {$low < $floor - 1e-12} {
            error [format "the window starts at %.1f mV, below the lowest tap that can be drawn (%.1f mV)" \
                [expr {$low * 1e3}] [expr {$floor * 1e3}]]
        }
        if {$high <= $low} { error "the window has no width: [list $low $high]" }
    } else {
        set low $floor
        set high [expr {$floor + 15 * 0.010}]
    }
    set wanted {}
    for {set k 0} {$k < 16} {incr k} { lappend wanted [expr {$low + ($high - $low) * $k / 15.0}] }
    set k 0
    foreach ohm [naklin::dac::resistors $wanted $is] {
        set design [set_res $design Rdac$k $ohm [dict get $targets dac_w]]
        incr k
    }
    set taps {}
    for {set k 0} {$k < 16} {incr k} { lappend taps [expr {$is * [string_below $design $k typ 27.0]}] }
    dict set design taps $taps

    set codes [dict create]
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $inputs best_$name]} {
            if {[dict exists $inputs window]} { error "the study gives no best bias at $name" }
            dict set codes $name 0
            continue
        }
        dict set codes $name [nearest_code [dict get $inputs best_$name] \
            [lmap tap $taps { expr {$tap * [string_factor $targets [dict get $corner res] [dict get $corner temp]]} }]]
    }
    return [dict create design $design floor $floor window [list $low $high] taps $taps codes $codes]
}

# The index of the tap nearest a bias, the lower on a tie.
proc naklin::size::nearest_code {bias taps} {
    if {![string is double -strict $bias]} { error "the bias '$bias' is not a number" }
    set code ""
    set k 0
    foreach tap $taps {
        if {$code eq "" || abs($tap - $bias) < abs([lindex $taps $code] - $bias) - 1e-12} { set code $k }
        incr k
    }
    if {$code eq ""} { error "no taps" }
    return $code
}

# The code of a sign-off corner in a placed DAC.
proc naklin::size::code_of {trim name} {
    if {![dict exists $trim codes $name]} { error "the trim has no corner $name" }
    return [dict get $trim codes $name]
}

# How far apart two phasors point, in degrees from 0 to 180.
proc naklin::size::angle_apart {a b} {
    set difference [expr {[naklin::im3::degrees $a] - [naklin::im3::degrees $b]}]
    set difference [expr {fmod($difference + 540.0, 360.0) - 180.0}]
    return [expr {abs($difference)}]
}

# Angles of predicted and simulated phasors against the limit, or an error naming the first
# bias past it. Each row is a bias and its two phasors.
proc naklin::size::angles_agree {rows limit} {
    if {![llength $rows]} { error "no bias to compare" }
    set worst ""
    foreach row $rows {
        lassign $row bias predicted simulated
        foreach z [list $predicted $simulated] {
            if {[llength $z] != 2 || ![string is double -strict [lindex $z 0]] || ![string is double -strict [lindex $z 1]]} {
                error "the phasor at $bias is '$z', not a complex number"
            }
        }
        set apart [angle_apart $predicted $simulated]
        if {$worst eq "" || $apart > [lindex $worst 1]} { set worst [list $bias $apart] }
    }
    if {[lindex $worst 1] > $limit} {
        error [format "the IM3 phasor at %s is %.1f degrees off the simulation (limit %g)" {*}$worst $limit]
    }
    return $worst
}

# The bias between the first and last of three where the larger IM3 product is least, from a
# quadratic through the three complex phasors of each product. Each row is a bias and its
# low and high phasors, the biases rising. Returns the bias and whether it lies on an end.
proc naklin::size::fitted_best {rows} {
    if {[llength $rows] != 3} { error "the fit needs three biases, not [llength $rows]" }
    set biases [lmap row $rows { lindex $row 0 }]
    foreach b $biases {
        if {![string is double -strict $b]} { error "bias '$b' is not a number" }
    }
    if {!([lindex $biases 0] < [lindex $biases 1] && [lindex $biases 1] < [lindex $biases 2])} {
        error "the biases do not rise: $biases"
    }
    lassign $biases x0 x1 x2
    set best ""
    for {set k 0} {$k <= 400} {incr k} {
        set x [expr {$x0 + ($x2 - $x0) * $k / 400.0}]
        set l0 [expr {($x - $x1) * ($x - $x2) / (($x0 - $x1) * ($x0 - $x2))}]
        set l1 [expr {($x - $x0) * ($x - $x2) / (($x1 - $x0) * ($x1 - $x2))}]
        set l2 [expr {($x - $x0) * ($x - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
        set larger 0.0
        foreach index {1 2} {
            set z {0.0 0.0}
            foreach row $rows weight [list $l0 $l1 $l2] {
                set z [naklin::network::add $z [naklin::network::scale [lindex $row $index] $weight]]
            }
            set larger [expr {max($larger, [naklin::network::mag $z])}]
        }
        if {$best eq "" || $larger < [lindex $best 1]} { set best [list $x $larger] }
    }
    set at [lindex $best 0]
    return [list $at [expr {$at == $x0 || $at == $x2}]]
}
