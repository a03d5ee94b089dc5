namespace eval naklin::characterise {
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable vds 0.5
    variable body_bias 0.5
    variable finger 1.8
    variable start -0.010
    variable step 0.005
    variable points 245
    variable every 2
    variable check_vgs 0.60
    variable gm_limit 0.02
    variable columns {vgs_v id_ua_um gm_id_v gm_ms_um gm_kit_ms_um cgg_ff_um ft_ghz g2_ma_v2_um
        g3_ma_v3_um vdsat_v gds_ms_um gmb_ms_um sid_a2_hz_um}
    variable probes {
        gm_kit {@n.xdut.nsg13_lv_nmos[gm]}
        cgg {@n.xdut.nsg13_lv_nmos[cgg] + @n.xdut.nsg13_lv_nmos[cgsol] + @n.xdut.nsg13_lv_nmos[cgdol]}
        vdsat {@n.xdut.nsg13_lv_nmos[vdss]}
        gds {@n.xdut.nsg13_lv_nmos[gds]}
        gmb {@n.xdut.nsg13_lv_nmos[gmb]}
        sid {@n.xdut.nsg13_lv_nmos[sid]}
    }
    variable rf_frequency 2.14e9
    variable rf_start 0.300
    variable rf_step 0.010
    variable rf_points 61
    variable rf_vectors {y11r y11i y12r y12i y21r y21i y22r y22i}
    variable rf_columns {vgs_v y11_re_ms_um y11_im_ms_um y12_re_ms_um y12_im_ms_um
        y21_re_ms_um y21_im_ms_um y22_re_ms_um y22_im_ms_um}

    # nested sweep of VGS and VDS, and its table
    variable nested_vgs_start 0.280
    variable nested_vgs_points 129
    variable nested_vds_start 0.150
    variable nested_vds_step 0.0125
    variable nested_vds_points 57
    variable nested_table_vgs {0.300 0.010 61}
    variable nested_table_vds {0.250 0.025 21}
    variable nested_columns {vgs_v vds_v id_ua_um gm_ms_um gds_ms_um g2_ma_v2_um x11_ma_v2_um go2_ma_v2_um
        g3_ma_v3_um x21_ma_v3_um x12_ma_v3_um go3_ma_v3_um}
    variable nested_orders {0 0 1 0 0 1 2 0 1 1 0 2 3 0 2 1 1 2 0 3}
    variable nested_limits {id_ua_um 0.01 gm_ms_um 0.01 g2_ma_v2_um 0.01 g3_ma_v3_um 0.01 gds_ms_um 0.02}
}

# One DC sweep of VGS at fixed VDS. The device sits between d, g and ground, and the probes
# are vectors saved beside the drain current. Tolerances are tight because g3 is a third
# derivative: at the default reltol single points are off by about 1e-3, and at -40 C the
# weak-inversion current needs abstol below 1e-15. With a body bias the device's body goes
# to node b, which is held $vsb below the grounded source.
proc naklin::characterise::deck {title library device probes temp {vsb 0}} {
    variable vds
    variable start
    variable step
    variable points
    set stop [format %.3f [expr {$start + ($points - 1) * $step}]]
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16" "Vd d 0 $vds" "Vg g 0 0"
    if {$vsb != 0} { lappend lines "Vb b 0 [expr {-$vsb}]" }
    lappend lines $device \
        ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15"
    set saved {i(Vd)}
    foreach {name expression} $probes {
        foreach vector [regexp -all -inline {@[^\s\]]+\]} $expression] { lappend saved $vector }
    }
    lappend lines "save [join [lsort -unique $saved]]" "dc Vg $start $stop $step" "let id = -i(Vd)"
    foreach {name expression} $probes { lappend lines "let $name = $expression" }
    lappend lines "wrdata sweep.txt id [join [dict keys $probes]]" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::job {folder title library device probes temp {vsb 0}} {
    return [dict create folder $folder deck [deck $title $library $device $probes $temp $vsb] \
        outputs sweep.txt]
}

# Y-parameters at one frequency by an .ac run, without a control loop. Every VGS point has
# two copies of the two-port, one driven at the gate and one at the drain, each with its own
# sources, so one .ac gives every column. The current into a port is minus the current of
# its source. The template is the two-port of one copy, with @name, @g and @d standing for
# its name, gate node and drain node, and its source and body on ground.
proc naklin::characterise::rf_deck {title library template temp} {
    variable vds
    variable rf_frequency
    variable rf_start
    variable rf_step
    variable rf_points
    variable rf_vectors
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16"
    for {set k 0} {$k < $rf_points} {incr k} {
        set vgs [format %.3f [expr {$rf_start + $k * $rf_step}]]
        foreach port {1 2} {
            set name ${k}p$port
            lappend lines "Vg$name g$name 0 dc $vgs ac [expr {$port == 1}]" \
                "Vd$name d$name 0 dc $vds ac [expr {$port == 2}]" \
                [string map [list @name $name @g g$name @d d$name] $template]
        }
    }
    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" \
        "ac lin 1 $rf_frequency $rf_frequency"

    # one vector per column, one entry per VGS point, with VGS as the scale
    lappend lines "let vgs = vector($rf_points)"
    for {set k 0} {$k < $rf_points} {incr k} {
        lappend lines "let vgs\[$k\] = [format %.3f [expr {$rf_start + $k * $rf_step}]]"
    }
    foreach {parameter prefix port} {y11 Vg 1 y12 Vg 2 y21 Vd 1 y22 Vd 2} {
        foreach {part function} {r real i imag} {
            lappend lines "let $parameter$part = vector($rf_points)"
            for {set k 0} {$k < $rf_points} {incr k} {
                lappend lines "let $parameter$part\[$k\] = ${function}(-i($prefix${k}p$port))"
            }
        }
    }
    lappend lines "setscale vgs" "wrdata rf.txt [join $rf_vectors]" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::rf_job {folder title library template temp} {
    return [dict create folder $folder deck [rf_deck $title $library $template $temp] outputs rf.txt]
}

# The sweep file of wrdata, held to the grid of the deck. Returns a dict of column lists
# keyed vgs, id and the probe names.
proc naklin::characterise::read_sweep {path names} {
    variable start
    variable step
    variable points
    read_grid $path "no sweep file" [list v-sweep id {*}$names] [list vgs id {*}$names] \
        $start $step $points
}

# The result file of an RF run, held to its VGS points. Returns a dict of column lists keyed
# vgs and the vectors y11r, y11i and so on, in siemens of the whole two-port.
proc naklin::characterise::read_rf {path} {
    variable rf_start
    variable rf_step
    variable rf_points
    variable rf_vectors
    read_grid $path "no RF result file" [list vgs {*}$rf_vectors] [list vgs {*}$rf_vectors] \
        $rf_start $rf_step $rf_points
}

# A wrdata file with the header $header and one row per point of a VGS grid, every field a
# number. The first column must sit on the grid, and the dict returned holds the grid's own
# values there.
proc naklin::characterise::read_grid {path missing header keys start step points} {
    set text [naklin::text $path $missing]

    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path: header is not '$header'"
    }
    set columns [dict create]
    foreach key $keys { dict set columns $key {} }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields where [llength $header] were expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: '$field' is not a number" }
        }
        set index [expr {$number - 2}]
        set want [expr {$start + $index * $step}]
        if {abs([lindex $fields 0] - $want) > 1e-9} {
            error "$path:$number: VGS is [lindex $fields 0], the sweep puts [format %.3f $want] V here"
        }
        dict lappend columns [lindex $keys 0] $want
        foreach key [lrange $keys 1 end] field [lrange $fields 1 end] { dict lappend columns $key $field }
    }
    set rows [expr {[llength $lines] - 1}]
    if {$rows < $points} { error "$path: $rows points where the sweep has $points (truncated)" }
    if {$rows > $points} { error "$path: $rows points where the sweep has $points" }
    return $columns
}

# gm, g2 and g3 from the swept current by five-point central differences, at every point
# that has two neighbours on each side. g2 is half the second derivative of ID and g3 one
# sixth of the third.
proc naklin::characterise::derivatives {vgs id} {
    set count [llength $id]
    if {$count != [llength $vgs] || $count < 5} { error "derivatives need at least five points" }
    set step [expr {double([lindex $vgs 1] - [lindex $vgs 0])}]
    for {set k 1} {$k < $count} {incr k} {
        if {abs([lindex $vgs $k] - [lindex $vgs $k-1] - $step) > 1e-9} {
            error "derivatives need an even VGS step, and point $k breaks it"
        }
    }
    set result [dict create vgs {} id {} gm {} g2 {} g3 {}]
    for {set k 2} {$k < $count - 2} {incr k} {
        lassign [lrange $id $k-2 $k+2] below2 below1 centre above1 above2
        dict lappend result vgs [lindex $vgs $k]
        dict lappend result id $centre
        dict lappend result gm [expr {($below2 - 8.0 * $below1 + 8.0 * $above1 - $above2) / (12.0 * $step)}]
        dict lappend result g2 [expr {(-$above2 + 16.0 * $above1 - 30.0 * $centre + 16.0 * $below1 - $below2) / (24.0 * $step ** 2)}]
        dict lappend result g3 [expr {($above2 - 2.0 * $above1 + 2.0 * $below1 - $below2) / (12.0 * $step ** 3)}]
    }
    return $result
}

# The table of one corner, per um of width, at every $every-th point of the sweep. Point
# k of the derivatives is point k + 2 of the sweep.
proc naklin::characterise::table {sweep width} {
    variable columns
    variable every
    set derived [derivatives [dict get $sweep vgs] [dict get $sweep id]]
    set rows {}
    for {set index 0} {$index < [llength [dict get $derived vgs]]} {incr index $every} {
        foreach name {vgs id gm g2 g3} { set $name [lindex [dict get $derived $name] $index] }
        foreach name {gm_kit cgg vdsat gds gmb sid} { set $name [lindex [dict get $sweep $name] $index+2] }
        if {$id <= 0 || $cgg <= 0} {
            error "drain current or gate capacitance is not positive at VGS = [format %.3f $vgs] V"
        }
        lappend rows [list [format %.3f $vgs] \
            [format %.6g [expr {$id / $width * 1e6}]] \
            [format %.6g [expr {$gm / $id}]] \
            [format %.6g [expr {$gm / $width * 1e3}]] \
            [format %.6g [expr {$gm_kit / $width * 1e3}]] \
            [format %.6g [expr {$cgg / $width * 1e15}]] \
            [format %.6g [expr {$gm / (2.0 * acos(-1) * $cgg) * 1e-9}]] \
            [format %.6g [expr {$g2 / $width * 1e3}]] \
            [format %.6g [expr {$g3 / $width * 1e3}]] \
            [format %.6g $vdsat] \
            [format %.6g [expr {$gds / $width * 1e3}]] \
            [format %.6g [expr {$gmb / $width * 1e3}]] \
            [format %.6g [expr {$sid / $width}]]]
    }
    return [dict create columns $columns rows $rows derived $derived]
}

# The RF table of one run in mS per um of the given finger width.
proc naklin::characterise::rf_table {result width} {
    variable rf_columns
    variable rf_vectors
    set rows {}
    foreach vgs [dict get $result vgs] {
        lappend rows [list [format %.3f $vgs]]
    }
    foreach vector $rf_vectors {
        set index 0
        foreach value [dict get $result $vector] {
            lset rows $index end+1 [format %.6g [expr {$value / $width * 1e3}]]
            incr index
        }
    }
    return [dict create columns $rf_columns rows $rows]
}

# One nested DC sweep, VGS inside and VDS outside, in one ngspice process. The VGS step is
# that of the plain sweep, and both ranges reach two steps past the table on each side.
proc naklin::characterise::nested_deck {title library device temp} {
    variable step
    variable nested_vgs_start
    variable nested_vgs_points
    variable nested_vds_start
    variable nested_vds_step
    variable nested_vds_points
    set vgs_stop [format %.3f [expr {$nested_vgs_start + ($nested_vgs_points - 1) * $step}]]
    set vds_stop [format %.4f [expr {$nested_vds_start + ($nested_vds_points - 1) * $nested_vds_step}]]
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16" "Vd d 0 0" "Vg g 0 0" $device \
        ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" "save i(Vd) d" \
        "dc Vg $nested_vgs_start $vgs_stop $step Vd $nested_vds_start $vds_stop $nested_vds_step" \
        "let id = -i(Vd)" "let vds = v(d)" "wrdata nested.txt id vds" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::nested_job {folder title library device temp} {
    return [dict create folder $folder deck [nested_deck $title $library $device $temp] outputs nested.txt]
}

# The file of a nested sweep, one row per point with VGS running fastest, every point on
# the grid of the deck and no point missing. Returns a dict of the grid's VGS and VDS
# values and the currents in the order of the file.
proc naklin::characterise::read_nested {path} {
    variable step
    variable nested_vgs_start
    variable nested_vgs_points
    variable nested_vds_start
    variable nested_vds_step
    variable nested_vds_points
    set text [naklin::text $path "no nested sweep file"]

    set header {v-sweep id vds}
    set lines [split [string trimright $text \n] \n]
    if {![llength $lines] || [regexp -all -inline {\S+} [lindex $lines 0]] ne $header} {
        error "$path: header is not '$header'"
    }
    set points [expr {$nested_vgs_points * $nested_vds_points}]
    set rows [expr {[llength $lines] - 1}]
    set id {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} { error "$path:$number: [llength $fields] fields where 3 were expected" }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: '$field' is not a number" }
        }
        set index [expr {$number - 2}]
        if {$index >= $points} { error "$path: $rows points where the sweep has $points" }
        set vgs [expr {$nested_vgs_start + $index % $nested_vgs_points * $step}]
        set vds [expr {$nested_vds_start + $index / $nested_vgs_points * $nested_vds_step}]
        if {abs([lindex $fields 0] - $vgs) > 1e-9} {
            error "$path:$number: VGS is [lindex $fields 0], the sweep puts [format %.3f $vgs] V here"
        }
        if {abs([lindex $fields 2] - $vds) > 1e-9} {
            error "$path:$number: VDS is [lindex $fields 2], the sweep puts [format %.4f $vds] V here"
        }
        lappend id [lindex $fields 1]
    }
    if {$rows < $points} { error "$path: $rows points where the sweep has $points (truncated)" }

    set result [dict create id $id]
    for {set k 0} {$k < $nested_vgs_points} {incr k} {
        dict lappend result vgs [expr {$nested_vgs_start + $k * $step}]
    }
    for {set k 0} {$k < $nested_vds_points} {incr k} {
        dict lappend result vds [expr {$nested_vds_start + $k * $nested_vds_step}]
    }
    return $result
}

# Weights of the five-point central difference of the given order, from two steps below
# to two steps above, divided by step^order. The third difference has an error of order
# step^2, the others of step^4.
proc naklin::characterise::stencil {order step} {
    switch -- $order {
        0 { return {0 0 1 0 0} }
        1 { set weights {1 -8 0 8 -1}; set divisor 12.0 }
        2 { set weights {-1 16 -30 16 -1}; set divisor 12.0 }
        3 { set weights {-1 2 0 -2 1}; set divisor 2.0 }
        default { error "no five-point stencil of order $order" }
    }
    return [lmap weight $weights { expr {$weight / ($divisor * $step ** $order)} }]
}

# The table of a nested sweep, per um of width. Each column is the Taylor coefficient
# d^(p+q) I / dvgs^p dvds^q / (p! q!), the product of a five-point difference in VGS and
# one in VDS.
proc naklin::characterise::nested_table {sweep width} {
    variable nested_table_vgs
    variable nested_table_vds
    variable nested_columns
    variable nested_orders
    set vgs [dict get $sweep vgs]
    set vds [dict get $sweep vds]
    set id [dict get $sweep id]
    set across [llength $vgs]
    if {[llength $id] != $across * [llength $vds]} { error "the nested sweep has [llength $id] currents for a grid of $across by [llength $vds]" }

    # the sweep's index of each table point
    set places {}
    set weights {}
    foreach axis {vgs vds} spacing [list $nested_table_vgs $nested_table_vds] {
        set values [set $axis]
        set delta [expr {[lindex $values 1] - [lindex $values 0]}]
        foreach order {0 1 2 3} { dict set weights $axis $order [stencil $order $delta] }
        lassign $spacing first interval count
        set indices {}
        for {set k 0} {$k < $count} {incr k} {
            set value [expr {$first + $k * $interval}]
            set index [expr {round(($value - [lindex $values 0]) / $delta)}]
            if {$index < 2 || $index > [llength $values] - 3 || abs([lindex $values $index] - $value) > 1e-9} {
                error "[string toupper $axis] = [format %.3f $value] V has no five-point stencil in the nested sweep"
            }
            lappend indices $index
        }
        dict set places $axis $indices
    }

    set factorial {1 1 2 6}
    set rows {}
    foreach i [dict get $places vgs] {
        foreach j [dict get $places vds] {
            set row [list [format %.3f [lindex $vgs $i]] [format %.3f [lindex $vds $j]]]
            foreach {p q} $nested_orders {
                set sum 0.0
                foreach a {-2 -1 0 1 2} wg [dict get $weights vgs $p] {
                    if {$wg == 0} continue
                    foreach b {-2 -1 0 1 2} wd [dict get $weights vds $q] {
                        if {$wd == 0} continue
                        set sum [expr {$sum + $wg * $wd * [lindex $id [expr {($j + $b) * $across + $i + $a}]]}]
                    }
                }
                set coefficient [expr {$sum / ([lindex $factorial $p] * [lindex $factorial $q])}]
                if {$p == 0 && $q == 0} {
                    if {$coefficient <= 0} {
                        error "drain current is not positive at VGS = [lindex $row 0] V, VDS = [lindex $row 1] V"
                    }
                    lappend row [format %.6g [expr {$coefficient / $width * 1e6}]]
                } else {
                    lappend row [format %.6g [expr {$coefficient / $width * 1e3}]]
                }
            }
            lappend rows $row
        }
    }
    return [dict create columns $nested_columns rows $rows]
}

# The nested table against the plain DC table of the same run at one VGS and at the plain
# sweep's VDS. Both hold the same ID, gm, g2 and g3, and gds is held to the kit's own.
# Returns the relative differences, and fails naming every column past its limit.
proc naklin::characterise::check_nested {nested plain {vgs ""} {vds ""}} {
    variable check_vgs
    variable nested_limits
    if {$vgs eq ""} { set vgs $check_vgs }
    if {$vds eq ""} { set vds $naklin::characterise::vds }
    set found [dict create]
    foreach {label table} [list "the VDS table" $nested "the DC table" $plain] {
        set columns [dict get $table columns]
        foreach column [list vgs_v {*}[dict keys $nested_limits]] {
            if {$column ni $columns} { error "$label has no column $column" }
        }
        set at [lsearch -exact $columns vds_v]
        if {$label eq "the VDS table" && $at < 0} { error "$label has no column vds_v" }
        foreach row [dict get $table rows] {
            if {abs([lindex $row 0] - $vgs) > 1e-6} continue
            if {$at >= 0 && abs([lindex $row $at] - $vds) > 1e-6} continue
            dict set found $label [dict create columns $columns row $row]
            break
        }
        if {![dict exists $found $label]} {
            error [format "$label has no row at VGS = %.3f V%s" $vgs [expr {$at >= 0 ? [format ", VDS = %.3f V" $vds] : ""}]]
        }
    }

    set ratios [dict create]
    set off {}
    dict for {column limit} $nested_limits {
        set values {}
        foreach label {"the VDS table" "the DC table"} {
            set entry [dict get $found $label]
            lappend values [lindex [dict get $entry row] [lsearch -exact [dict get $entry columns] $column]]
        }
        lassign $values value reference
        if {$reference == 0} { error "$column is zero in the DC table at VGS = [format %.3f $vgs] V" }
        set ratio [expr {double($value) / $reference - 1.0}]
        dict set ratios $column $ratio
        if {abs($ratio) > $limit} {
            lappend off [format "%s %+.2f%% (limit %g%%)" $column [expr {100 * $ratio}] [expr {100 * $limit}]]
        }
    }
    if {[llength $off]} {
        error [format "the VDS table is off the DC table at VGS = %.3f V, VDS = %.3f V: %s" $vgs $vds [join $off {, }]]
    }
    return $ratios
}

# Where g3 falls through zero, from positive to negative. Where it does so more than once,
# the steepest fall is taken, because noise crossings in deep weak inversion are shallow.
proc naklin::characterise::zero_crossing {vgs g3 gm_id} {
    set best {}
    set count 0
    for {set k 1} {$k < [llength $g3]} {incr k} {
        set before [lindex $g3 $k-1]
        set after [lindex $g3 $k]
        if {!($before > 0 && $after <= 0)} continue
        incr count
        set slope [expr {($after - $before) / ([lindex $vgs $k] - [lindex $vgs $k-1])}]
        if {$best ne "" && $slope >= [dict get $best slope]} continue
        set fraction [expr {double($before) / ($before - $after)}]
        set at [expr {[lindex $vgs $k-1] + $fraction * ([lindex $vgs $k] - [lindex $vgs $k-1])}]
        set ratio [expr {[lindex $gm_id $k-1] + $fraction * ([lindex $gm_id $k] - [lindex $gm_id $k-1])}]
        set best [dict create slope $slope vgs $at gm_id $ratio]
    }
    if {$best eq ""} { return [dict create found 0 count 0] }
    return [dict merge $best [dict create found 1 count $count]]
}

# The numerical gm against the kit's operating-point gm at one VGS of a table.
proc naklin::characterise::check_gm {table {vgs ""} {limit ""}} {
    variable check_vgs
    variable gm_limit
    if {$vgs eq ""} { set vgs $check_vgs }
    if {$limit eq ""} { set limit $gm_limit }
    set columns [dict get $table columns]
    set at [lsearch -exact $columns vgs_v]
    set numerical [lsearch -exact $columns gm_ms_um]
    set kit [lsearch -exact $columns gm_kit_ms_um]
    if {$at < 0 || $numerical < 0 || $kit < 0} { error "the table has no vgs_v, gm_ms_um or gm_kit_ms_um column" }
    foreach row [dict get $table rows] {
        if {abs([lindex $row $at] - $vgs) > 1e-6} continue
        set ratio [expr {[lindex $row $numerical] / [lindex $row $kit] - 1.0}]
        if {abs($ratio) > $limit} {
            error [format "numerical gm is %+.2f%% off the kit's gm at VGS = %.3f V" [expr {100 * $ratio}] $vgs]
        }
        return $ratio
    }
    error "the table has no row at VGS = [format %.3f $vgs] V"
}

# A table written by write_table, read back strictly.
proc naklin::characterise::read_table {path} {
    set text [naklin::text $path "no table"]
    set columns {}
    set rows {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string index $line 0] eq "#"} continue
        set fields [split $line ,]
        if {![llength $columns]} {
            set columns $fields
            continue
        }
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields where [llength $columns] were expected"
        }
        foreach field $fields {
            if {![string is double -strict $field]} { error "$path:$number: '$field' is not a number" }
        }
        lappend rows $fields
    }
    if {![llength $rows]} { error "$path: no rows" }
    return [dict create columns $columns rows $rows]
}

proc naklin::characterise::write_table {path header columns rows} {
    set handle [open $path w]
    foreach line $header { puts $handle "# $line" }
    puts $handle [join $columns ,]
    foreach row $rows { puts $handle [join $row ,] }
    close $handle
}

proc naklin::characterise::temperature_name {temp} {
    return [string map {- m} $temp]
}

# Lengths of sg13_lv_nmos in the design's netlists, in um, with 0.13 um always in.
proc naklin::characterise::design_lengths {folder} {
    set lengths {0.130}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        dict for {name instance} [naklin::spice::instances $path] {
            if {[dict get $instance model] ne "sg13_lv_nmos"} continue
            if {![dict exists $instance params l]} { error "$path: $name has no l=" }
            lappend lengths [format %.3f [expr {[dict get $instance params l] * 1e6}]]
        }
    }
    return [lsort -real -unique $lengths]
}

proc naklin::characterise::main {arguments} {
    variable corners
    variable temperatures
    variable finger
    variable probes
    variable vds
    variable body_bias
    variable rf_frequency
    variable step
    variable nested_vds_step
    set options [naklin::options characterise [dict create -out design/curves -work build/characterise \
        -jobs 1 -kit $naklin::ngspice::kit -design design -lengths ""] $arguments]
    set lengths [dict get $options -lengths]
    if {$lengths eq ""} { set lengths [design_lengths [dict get $options -design]] }
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} { error "characterise: length '$length' is not a positive number" }
    }

    # per length, corner and temperature a DC run at each body bias, an RF run and a nested run
    set jobs {}
    set runs {}
    foreach length $lengths {
        set tag l[format %.0f [expr {$length * 1000}]]
        foreach corner $corners {
            foreach temp $temperatures {
                set base ${tag}_${corner}_[temperature_name $temp]
                set title "sg13_lv_nmos L = $length um, mos_$corner, $temp C"
                set library [list ".lib cornerMOSlv.lib mos_$corner"]
                foreach vsb [list 0 $body_bias] {
                    if {$vsb == 0} {
                        set name nmos_$base
                        set device "Xdut d g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1"
                        set run_title $title
                    } else {
                        set name nmos_${base}_vsb[format %.0f [expr {$vsb * 1000}]]
                        set device "Xdut d g 0 b sg13_lv_nmos w=${finger}u l=${length}u ng=1"
                        set run_title "$title, VSB = $vsb V"
                    }
                    set folder [file join [dict get $options -work] $name]
                    lappend jobs [job $folder $run_title $library $device $probes $temp $vsb]
                    lappend runs [list dc $name $folder $length $corner $temp $vsb]
                }
                set name rf_$base
                set folder [file join [dict get $options -work] $name]
                lappend jobs [rf_job $folder "$title, rfmode = 1" $library \
                    "X@name @d @g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1 rfmode=1" $temp]
                lappend runs [list rf $name $folder $length $corner $temp 0]

                set name nmos_${base}_vds
                set folder [file join [dict get $options -work] $name]
                lappend jobs [nested_job $folder "$title, VGS and VDS swept" $library \
                    "Xdut d g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1" $temp]
                lappend runs [list nested $name $folder $length $corner $temp 0]
            }
        }
    }
    naklin::ngspice::batch $jobs [dict get $options -jobs] [dict get $options -kit]

    # tables of every run, and the g3 zero of each run without body bias
    set generated "generated by `naklin characterise` (naklin/characterise.tcl), do not edit"
    set tables {}
    set zeros {}
    set plain {}
    foreach run $runs {
        lassign $run kind name folder length corner temp vsb
        set part "sg13_lv_nmos w = $finger um, l = $length um, ng = 1"
        set bias "cornerMOSlv mos_$corner, $temp C, VDS = $vds V"
        if {$kind eq "nested"} {
            set sweep [read_nested [file join $folder nested.txt]]
            if {[catch {nested_table $sweep $finger} table]} { error "$folder: $table" }
            if {[catch {check_nested $table [dict get $plain $length,$corner,$temp]} message]} { error "$folder: $message" }
            lappend tables $name.csv [list \
                [list $generated "$part, cornerMOSlv mos_$corner, $temp C, VSB = 0" \
                     "per um of width, from a nested DC sweep of VGS in [format %g [expr {$step * 1e3}]] mV and VDS in [format %g [expr {$nested_vds_step * 1e3}]] mV steps by five-point central differences" \
                     "I(vgs + a, vds + b) = I + gm a + gds b + g2 a^2 + x11 a b + go2 b^2 + g3 a^3 + x21 a^2 b + x12 a b^2 + go3 b^3"] \
                [dict get $table columns] [dict get $table rows]]
            continue
        }
        if {$kind eq "rf"} {
            set table [rf_table [read_rf [file join $folder rf.txt]] $finger]
            lappend tables $name.csv [list \
                [list $generated \
                     "$part, rfmode = 1, $bias, VSB = 0, f = [format %.2f [expr {$rf_frequency / 1e9}]] GHz" \
                     "common-source Y-parameters from an .ac run, port 1 the gate and port 2 the drain, in mS per um of width" \
                     "valid for $finger um fingers only, because the gate resistance does not scale per um with the finger width"] \
                [dict get $table columns] [dict get $table rows]]
            continue
        }

        set sweep [read_sweep [file join $folder sweep.txt] [dict keys $probes]]
        if {[catch {table $sweep $finger} table]} { error "$folder: $table" }
        if {[catch {check_gm $table} message]} { error "$folder: $message" }
        set body [expr {$vsb == 0 ? "VSB = 0" : "VSB = $vsb V (body at [expr {-$vsb}] V)"}]
        lappend tables $name.csv [list \
            [list $generated "$part, $bias, $body" \
                 "per um of width; gm from the swept current, gm_kit from the model's operating point, cgg with overlaps, ft = gm / (2 pi cgg), g2 = ID'' / 2, g3 = ID''' / 6" \
                 "vdsat_v is the model's vdss in V; gds_ms_um and gmb_ms_um are the model's operating-point gds and gmb per um of width" \
                 "sid_a2_hz_um is the model's drain current noise density per um of width, in A^2/Hz"] \
            [dict get $table columns] [dict get $table rows]]
        if {$vsb != 0} continue
        dict set plain $length,$corner,$temp $table

        set derived [dict get $table derived]
        set gm_id {}
        foreach id [dict get $derived id] gm [dict get $derived gm] { lappend gm_id [expr {$gm / $id}] }
        set zero [zero_crossing [dict get $derived vgs] [dict get $derived g3] $gm_id]
        if {[dict get $zero found]} {
            set id_at [interpolate [dict get $derived vgs] [dict get $derived id] [dict get $zero vgs]]
            lappend zeros [list $length $corner $temp [format %.4f [dict get $zero vgs]] \
                [format %.4g [dict get $zero gm_id]] [format %.4g [expr {$id_at / $finger * 1e6}]] \
                [dict get $zero count]]
        } else {
            lappend zeros [list $length $corner $temp none none none 0]
        }
    }

    # replace the old tables only once every run has passed
    set out [dict get $options -out]
    file mkdir $out
    foreach old [glob -nocomplain -directory $out nmos_*.csv rf_*.csv g3_zero.csv] { file delete $old }
    foreach {file content} $tables {
        write_table [file join $out $file] {*}$content
    }
    write_table [file join $out g3_zero.csv] [list $generated \
        "VGS, gm/ID and ID/W where g3 of sg13_lv_nmos falls through zero, VDS = $vds V" \
        "where g3 falls through zero more than once the steepest fall is given; none means it never does between 0 and 1.2 V"] \
        {length_um corner temp_c vgs_v gm_id_v id_ua_um falling_crossings} $zeros
    puts "characterise: [llength $runs] ngspice runs, [expr {[llength $tables] / 2}] tables and g3_zero.csv in $out"
    return 0
}

proc naklin::characterise::interpolate {xs ys x} {
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x0 [lindex $xs $k-1]
        set x1 [lindex $xs $k]
        if {$x >= $x0 && $x <= $x1} {
            return [expr {[lindex $ys $k-1] + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $k] - [lindex $ys $k-1])}]
        }
    }
    error "[format %.4f $x] lies outside the sweep"
}
