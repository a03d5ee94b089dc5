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
