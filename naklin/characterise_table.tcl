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
