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

# The trimmed IIP3 of a design at one sign-off corner: the best over the bias of Mex up to
# the ceiling, searched coarsely, with NF and S21 there and IIP3 with Mex off.
proc naklin::size::trimmed {design targets curves corner ceiling} {
    set point [point [dict get $corner name] [dict get $corner process] [dict get $corner temp] \
        [dict get $corner vdd] [dict get $corner res] [dict get $corner cap]]
    set best [best_bias $design $targets $curves $point [list 0.0 $ceiling] 0.020]
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [dict get $best at op]
    return [dict create offset [dict get $best offset] iip3 [dict get $best at iip3_dbm] \
        off [dict get $best off iip3_dbm] iex [dict get $op iex] s21 [dict get $best at s21_db] \
        nf [dict get [noise $design $targets $tables $op $corner] nf_db] headroom [dict get $op headroom]]
}

# Mm's width at the fixed current. The residual IM3 with Mex off turns with the width, and the
# width is chosen where Mex cancels most of it: the highest trimmed IIP3 at the worst sign-off
# corner, among widths that keep the headroom floor and the NF aim at ss_hot (or, where none
# holds the NF aim, among those that keep the floor). Each candidate keeps the total gate
# capacitance of the base design (CGS gives way to Mm's own), its mirror and its Mcg, and is
# matched again.
proc naklin::size::choose_mm {design targets curves corners current} {
    set finger [dict get $targets finger]
    set nominal [corner_named $corners tt]
    set tt [dict get $curves tt,27]
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set base [dict get $design Mm.nf]
    set op [operating_point $design $targets $tt 1.2 typ 27]
    set per_finger [expr {[lindex [ymatrix $tt [expr {[dict get $op im] / ($base * $finger)}] $finger $f0 $f0] 0 1] / $w0}]
    set ceiling [lindex [supply_ceiling $design $targets $curves] 0]
    set rows {}
    set best ""
    for {set nf [dict get $targets mm_nf_min]} {$nf <= [dict get $targets mm_nf_max]} {incr nf [dict get $targets mm_nf_step]} {
        set trial $design
        dict set trial Mm.nf $nf
        set cgs [expr {[cap_of $design CGS typ] - ($nf - $base) * $per_finger}]
        set trial [set_cap $trial CGS [expr {max($cgs, 50e-15)}]]
        dict set trial Mb.w [choose_mb $trial $targets $curves $nominal $current]
        if {[catch {match $trial $targets $curves $nominal} matched]} {
            lappend rows [list $nf "" "" "" "" "" "" "no match: $matched"]
            continue
        }
        set trial $matched
        set figures {}
        foreach corner $corners {
            dict set figures [dict get $corner name] [trimmed $trial $targets $curves $corner $ceiling]
        }
        set worst [tcl::mathfunc::min {*}[lmap corner $corners { dict get $figures [dict get $corner name] iip3 }]]
        set headroom [tcl::mathfunc::min {*}[lmap corner $corners { dict get $figures [dict get $corner name] headroom }]]
        set floor [expr {$headroom >= [dict get $targets headroom]}]
        set quiet [expr {[dict get $figures ss_hot nf] <= [dict get $targets nf_db]}]
        set vgs [dict get [operating_point $trial $targets $tt 1.2 typ 27] vgs_m]
        lappend rows [list $nf $vgs [dict get $figures tt off] [dict get $figures tt iip3] \
            [dict get $figures ss_hot off] [dict get $figures ss_hot iip3] [dict get $figures ff_cold off] \
            [dict get $figures ff_cold iip3] [dict get $figures ss_hot nf] \
            [expr {$floor ? "" : [format "headroom %.0f mV" [expr {$headroom * 1e3}]]}]]
        if {$floor} { lappend candidates [list $nf $worst $quiet] }
    }
    if {![info exists candidates]} {
        error "no width of Mm from [dict get $targets mm_nf_min] to [dict get $targets mm_nf_max] fingers keeps the headroom"
    }
    set quiet [lmap entry $candidates { expr {[lindex $entry 2] ? $entry : [continue]} }]
    if {[llength $quiet]} { set candidates $quiet }
    set best [lindex [lsort -real -decreasing -index 1 [lsort -integer -index 0 $candidates]] 0]
    return [dict create nf [lindex $best 0] rows $rows quiet [llength $quiet]]
}

# Mex's width, judged on noise and linearity together: the narrowest width whose trimmed IIP3
# at the worst sign-off corner lies within the tie of the best width's, among widths that hold
# the NF aim at ss_hot at their best bias, or the quietest of those within the tie where none
# does. Mrep follows Mex and Cex keeps its share of the gate signal.
proc naklin::size::choose_mex {design targets curves corners} {
    set finger [dict get $targets finger]
    set nominal [corner_named $corners tt]
    set tt [dict get $curves tt,27]
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set ceiling [lindex [supply_ceiling $design $targets $curves] 0]
    set rows {}
    foreach nf [dict get $targets mex_candidates] {
        set trial $design
        dict set trial Mex.nf $nf
        dict set trial Mrep.nf $nf
        set cgg [expr {[lindex [ymatrix_at $tt [dict get [operating_point $design $targets $tt 1.2 typ 27] vgs_ex] \
            [expr {$nf * $finger}] $f0 $f0] 0 1] / $w0}]
        set share [dict get $targets cex_share]
        set trial [match [set_cap $trial Cex [expr {$share / (1.0 - $share) * $cgg}]] $targets $curves $nominal]
        set figures {}
        foreach corner $corners {
            dict set figures [dict get $corner name] [trimmed $trial $targets $curves $corner $ceiling]
        }
        lappend rows [list $nf [tcl::mathfunc::min {*}[lmap corner $corners { dict get $figures [dict get $corner name] iip3 }]] \
            [dict get $figures ss_hot nf] [dict get $figures tt iex] [dict get $figures ss_hot iex] \
            [dict get $figures tt iip3] [dict get $figures ss_hot iip3] [dict get $figures ff_cold iip3]]
    }
    set top [tcl::mathfunc::max {*}[lmap row $rows { lindex $row 1 }]]
    set tie [dict get $targets mex_tie]
    set near [lmap row $rows { expr {[lindex $row 1] >= $top - $tie ? $row : [continue]} }]
    set quiet [lmap row $near { expr {[lindex $row 2] <= [dict get $targets nf_db] ? $row : [continue]} }]
    if {[llength $quiet]} {
        set chosen [lindex [lsort -integer -index 0 $quiet] 0]
    } else {
        set chosen [lindex [lsort -real -index 2 $near] 0]
    }
    return [dict create nf [lindex $chosen 0] rows $rows]
}

# The trim: the best bias of Mex at every point up to the supply ceiling, the DAC window over
# them with its margins, the sixteen taps and the segments of the string. The window cannot
# reach below the shortest segment 0 that can be drawn, so the search starts there.
proc naklin::size::trim {design targets curves corners} {
    set is [dict get $targets is]
    set ceiling [supply_ceiling $design $targets $curves]
    set top [lindex $ceiling 0]
    set floor [dac_floor $targets]
    set points {}
    set results [dict create]
    foreach point [trim_points $corners] {
        set best [best_bias $design $targets $curves $point [list $floor $top] 0.010]
        lappend points [dict create name [dict get $point name] offset [dict get $best offset] curve [dict get $best curve]]
        dict set results [dict get $point name] [dict merge $best [dict create point $point]]
    }
    set window [naklin::dac::window $points 0.2 $floor $top]
    set placed [naklin::dac::taps $points $window]

    # no segment shorter than the shortest that can be drawn
    set taps [keep_apart [dict get $placed taps] $floor]
    set table [naklin::dac::codes $points $taps]
    set worst ""
    dict for {name entry} $table {
        if {$worst eq "" || [dict get $entry loss] > [lindex $worst 1]} { set worst [list $name [dict get $entry loss]] }
    }
    set placed [dict create taps $taps points $table worst $worst]
    set ohms [naklin::dac::resistors $taps $is]
    set k 0
    foreach ohm $ohms {
        set design [set_res $design Rdac$k $ohm [dict get $targets dac_w]]
        incr k
    }
    set taps {}
    for {set k 0} {$k < 16} {incr k} { lappend taps [expr {$is * [string_below $design $k typ 27.0]}] }
    dict set design taps $taps
    return [dict create design $design ceiling $ceiling floor $floor points $points results $results \
        window $window placed $placed]
}

# The code of a point in a placed DAC.
proc naklin::size::code_of {trim name} {
    if {![dict exists $trim placed points $name]} { error "the trim has no point $name" }
    return [dict get $trim placed points $name code]
}

# Taps moved apart where they lie closer than the least step, upward from the first and, if
# that pushes the last past its place, downward from the last.
proc naklin::size::keep_apart {taps least} {
    set high [lindex $taps end]
    set count [llength $taps]
    if {$count < 2} { error "no steps between [llength $taps] taps" }
    if {$high - [lindex $taps 0] < ($count - 1) * $least - 1e-12} {
        error [format "%d taps do not fit %.1f mV steps between %.1f and %.1f mV" $count [expr {$least * 1e3}] \
            [expr {[lindex $taps 0] * 1e3}] [expr {$high * 1e3}]]
    }
    for {set k 1} {$k < $count} {incr k} {
        lset taps $k [expr {max([lindex $taps $k], [lindex $taps $k-1] + $least)}]
    }
    lset taps end [expr {min([lindex $taps end], $high)}]
    for {set k [expr {$count - 2}]} {$k >= 0} {incr k -1} {
        lset taps $k [expr {min([lindex $taps $k], [lindex $taps $k+1] - $least)}]
    }
    return $taps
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
