# Guard-ring check, run in Magic on the built GDS:
#   magic -dnull -noconsole -rcfile KIT.magicrc layout/check_guard.tcl RINGS GDSDIR CELL ...
# Each ring of the list must be present and closed around what it guards. Exits 1 on a failure.

namespace eval guard {
    variable rings {}
    variable failures 0
    variable checked 0
}

proc guard::say {text} { puts "guard: $text" }

proc guard::fail {text} {
    variable failures
    incr failures
    say "FAIL $text"
}

# ring list

proc guard::read_list {file cells} {
    variable rings
    if {![file isfile $file] || ![file readable $file]} { error "ring list $file cannot be read" }
    set reader [interp create -safe]
    interp alias $reader ring {} guard::add_ring
    set handle [open $file]
    set text [read $handle]
    close $handle
    set status [catch {$reader eval $text} message]
    interp delete $reader
    if {$status} { error "ring list $file: $message" }
    if {![llength $rings]} { error "ring list $file holds no ring" }
    foreach entry $rings {
        set cell [dict get $entry cell]
        if {$cell ni $cells} { error "ring list $file names $cell, which is not a built cell" }
    }
}

proc guard::add_ring {args} {
    variable rings
    if {[llength $args] != 5} {
        error "a ring needs cell, name, layers, guards and within, not '$args'"
    }
    lassign $args cell name layers guards within
    if {![string is double -strict $within] || $within <= 0} {
        error "ring $cell $name: within must be a distance in um, not '$within'"
    }
    foreach layer [concat [split $layers ,] [list $guards]] {
        if {$layer eq "" || [tech layers $layer] eq ""} {
            error "ring $cell $name: Magic has no layer '$layer'"
        }
    }
    foreach entry $rings {
        if {[dict get $entry cell] eq $cell && [dict get $entry name] eq $name} {
            error "ring $cell $name is listed twice"
        }
    }
    lappend rings [dict create cell $cell name $name layers $layers guards $guards within $within]
    return
}

# Magic goes on after a GDS it cannot read, with whatever it took in before the fault, so the
# file is checked first for its HEADER record and for ENDLIB at the end (before zero padding).
proc guard::gds_whole {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    set data [string trimright $data "\x00"]
    return [expr {[string range $data 0 3] eq "\x00\x06\x00\x02"
                  && [string range $data end-2 end] eq "\x00\x04\x04"}]
}

# shapes

# Rectangles in a .mag file, in the file's units. Any other line in a paint section is an
# error, so that a shape the check cannot read is never left out.
proc guard::read_rects {path} {
    set handle [open $path]
    set type ""
    set rects {}
    while {[gets $handle line] >= 0} {
        if {[regexp {^<< (\S+) >>$} $line -> type]} continue
        if {$type eq "" || $type in {checkpaint labels properties end}} continue
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x1 y1 x2 y2]} {
            close $handle
            error "$path: cannot read '$line' under $type"
        }
        lappend rects [list $x1 $y1 $x2 $y2]
    }
    close $handle
    return $rects
}

proc guard::bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Rectangles of the given layers in the loaded cell, in nm. Magic saves the selection in its
# own units, so they are scaled to the selection's box, which main asks for in um.
proc guard::shapes {layers path} {
    select top cell
    select area $layers
    select save $path
    set rects [read_rects $path.mag]
    if {![llength $rects]} { return {} }
    lassign [select bbox] ux1 uy1 ux2 uy2
    lassign [bounds $rects] fx1 fy1 fx2 fy2
    set sx [expr {($ux2 - $ux1) / double($fx2 - $fx1)}]
    set sy [expr {($uy2 - $uy1) / double($fy2 - $fy1)}]
    if {abs($sx - $sy) > 1e-6 * $sx} { error "$layers: Magic's box does not match its saved shapes" }
    return [lmap rect $rects {
        lassign $rect x1 y1 x2 y2
        list [expr {round(1000 * ($ux1 + ($x1 - $fx1) * $sx))}] \
             [expr {round(1000 * ($uy1 + ($y1 - $fy1) * $sx))}] \
             [expr {round(1000 * ($ux1 + ($x2 - $fx1) * $sx))}] \
             [expr {round(1000 * ($uy1 + ($y2 - $fy1) * $sx))}]
    }]
}

# Whether the ring closes around every guarded rectangle. Space is cut into a grid on the
# edges of all shapes, so that each grid cell is either wholly covered or wholly free. The ring
# is the covered cells connected to those within reach of the guarded shapes, and a walk from
# the guarded shapes through free cells, corner to corner too, must never leave its bounding
# box. Returns {missing}, {crosses PLACE}, {outside PLACE}, {open PLACE} or {closed DISTANCE},
# in the units of the rectangles.
proc guard::closure {ring guarded within} {
    set xs {}
    set ys {}
    foreach rect [concat $ring $guarded] {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    if {$nx * $ny > 4000000} { error "$nx by $ny grid cells are more than the check handles" }
    set index 0
    foreach x $xs { set xi($x) $index; incr index }
    set index 0
    foreach y $ys { set yi($y) $index; incr index }

    # cover
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yi($y1)} {$j < $yi($y2)} {incr j} { set cover($i,$j) 1 }
        }
    }

    # ring: covered cells joined to those within reach
    lassign [bounds $guarded] gx1 gy1 gx2 gy2
    set queue {}
    foreach key [array names cover] {
        lassign [split $key ,] i j
        if {[lindex $xs $i] <= $gx2 + $within && [lindex $xs $i+1] >= $gx1 - $within
                && [lindex $ys $j] <= $gy2 + $within && [lindex $ys $j+1] >= $gy1 - $within} {
            set near($key) 1
            lappend queue $i $j
        }
    }
    if {![llength $queue]} { return missing }
    for {set head 0} {$head < [llength $queue]} {incr head 2} {
        set i [lindex $queue $head]
        set j [lindex $queue $head+1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists cover($key)] && ![info exists near($key)]} {
                set near($key) 1
                lappend queue [expr {$i + $di}] [expr {$j + $dj}]
            }
        }
    }
    set ri1 $nx
    set rj1 $ny
    set ri2 -1
    set rj2 -1
    set distance Inf
    foreach key [array names near] {
        lassign [split $key ,] i j
        set ri1 [expr {min($ri1, $i)}]
        set rj1 [expr {min($rj1, $j)}]
        set ri2 [expr {max($ri2, $i)}]
        set rj2 [expr {max($rj2, $j)}]
        set dx [expr {max(0, [lindex $xs $i] - $gx2, $gx1 - [lindex $xs $i+1])}]
        set dy [expr {max(0, [lindex $ys $j] - $gy2, $gy1 - [lindex $ys $j+1])}]
        set distance [expr {min($distance, hypot($dx, $dy))}]
    }

    # walk out from the guarded shapes
    set queue {}
    foreach rect $guarded {
        lassign $rect x1 y1 x2 y2
        for {set i $xi($x1)} {$i < $xi($x2)} {incr i} {
            for {set j $yi($y1)} {$j < $yi($y2)} {incr j} {
                if {[info exists near($i,$j)]} { return [list crosses [centre $xs $ys $i $j]] }
                if {$i < $ri1 || $i > $ri2 || $j < $rj1 || $j > $rj2} {
                    return [list outside [centre $xs $ys $i $j]]
                }
                if {![info exists seen($i,$j)]} {
                    set seen($i,$j) 1
                    lappend queue $i $j
                }
            }
        }
    }
    for {set head 0} {$head < [llength $queue]} {incr head 2} {
        set i [lindex $queue $head]
        set j [lindex $queue $head+1]
        foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {[info exists near($ni,$nj)] || [info exists seen($ni,$nj)]} continue
            if {$ni < $ri1 || $ni > $ri2 || $nj < $rj1 || $nj > $rj2} {
                return [list open [centre $xs $ys $i $j]]
            }
            set seen($ni,$nj) 1
            lappend queue $ni $nj
        }
    }
    return [list closed $distance]
}

proc guard::centre {xs ys i j} {
    return [list [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}] \
                 [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]]
}

# cells

proc guard::check_cell {gdsdir work cell} {
    variable rings
    variable checked
    set gds [file join $gdsdir $cell.gds]
    if {![file isfile $gds]} { fail "$cell: $gds is missing"; return }
    if {![file readable $gds] || ![gds_whole $gds]} { fail "$cell: $gds is not a whole GDS file"; return }
    gds read $gds
    if {[cellname list exists $cell] ne $cell} { fail "$cell: $gds holds no cell $cell"; return }
    load $cell
    select top cell
    flatten ${cell}_guard
    load ${cell}_guard

    set listed 0
    foreach entry $rings {
        if {[dict get $entry cell] ne $cell} continue
        incr listed
        incr checked
        if {[catch {check_ring $work $cell $entry} message]} {
            fail "$cell: ring [dict get $entry name]: $message"
        }
    }
    if {!$listed} { say "$cell: no ring listed" }
}

proc guard::check_ring {work cell entry} {
    dict with entry {}
    set guarded [shapes $guards [file join $work ${cell}_${name}_guarded]]
    if {![llength $guarded]} {
        fail "$cell: ring $name has no $guards to guard"
        return
    }
    set ring [shapes $layers [file join $work ${cell}_$name]]
    if {![llength $ring]} {
        fail "$cell: ring $name is missing, no $layers in the cell"
        return
    }
    lassign [closure $ring $guarded [expr {round(1000 * $within)}]] status place
    if {[llength $place] == 2} {
        set at [format "(%.3f, %.3f) um" {*}[lmap value $place { expr {$value / 1000.0} }]]
    }
    switch $status {
        missing { fail "$cell: ring $name is missing, no $layers within $within um of $guards" }
        crosses { fail "$cell: ring $name crosses $guards at $at" }
        outside { fail "$cell: ring $name leaves $guards outside at $at" }
        open    { fail "$cell: ring $name has a gap near $at" }
        closed  {
            say [format "%s: ring %s is closed around %s, %.3f um from it" \
                     $cell $name $guards [expr {$place / 1000.0}]]
        }
    }
}

proc guard::main {argv} {
    variable failures
    variable checked
    set args [lrange $argv [lsearch -glob $argv *check_guard.tcl]+1 end]
    if {[llength $args] < 3} { error "usage: check_guard.tcl RINGS GDSDIR CELL ..." }
    set cells [lassign $args list gdsdir]
    units microns
    read_list $list $cells
    set work [file join $gdsdir guard_work]
    file delete -force $work
    file mkdir $work
    foreach cell $cells { check_cell $gdsdir $work $cell }
    file delete -force $work
    if {$failures} {
        say "[expr {$failures == 1 ? "1 failure" : "$failures failures"}] in [llength $cells] cells"
        exit 1
    }
    say "$checked of $checked rings closed in [llength $cells] cells"
    exit 0
}

# An uncaught error in a Magic batch script leaves Magic at its prompt, which then exits 0 on
# the closed input, so every error is caught here and ends the run with status 1.
if {[catch {guard::main $argv} message]} {
    guard::fail $message
    exit 1
}
