# Writes the GDS cases of tests/guard.test into the folder given, run in Magic:
#   magic -dnull -noconsole -rcfile KIT.magicrc tests/cases/guard_cases.tcl FOLDER
# Generated at test time, never committed. Each case has an nmos of 2 x 1 um at the origin,
# and the distances that tests/guard.test expects follow from the boxes drawn here.

set folder [lindex $argv end]

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A ring 0.5 um wide whose inner edge lies left, bottom, right and top um from the nmos.
proc ring_around {layer left bottom right top} {
    set x1 [expr {-$left}]
    set y1 [expr {-$bottom}]
    set x2 [expr {2 + $right}]
    set y2 [expr {1 + $top}]
    rect $layer [expr {$x1 - 0.5}] [expr {$y1 - 0.5}] [expr {$x2 + 0.5}] $y1
    rect $layer [expr {$x1 - 0.5}] $y2 [expr {$x2 + 0.5}] [expr {$y2 + 0.5}]
    rect $layer [expr {$x1 - 0.5}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + 0.5}] $y2
}

proc case {name body} {
    global folder
    cellname create $name
    load $name
    rect nmos 0 0 2 1
    uplevel #0 $body
    select top cell
    gds write [file join $folder $name.gds]
}

case closed      { ring_around ptap 2.0 2.0 2.0 2.0 }
case near        { ring_around ptap 2.99 2.99 2.99 2.99 }
case far         { ring_around ptap 3.01 3.01 3.01 3.01 }
case nearer_left  { ring_around ptap 1.5 2.0 2.5 2.0 }
case nearer_right { ring_around ptap 2.5 2.0 1.5 2.0 }
case missing     {}
case well        { ring_around nwell 2.0 2.0 2.0 2.0 }

# A ring 2 um from the nmos with gaps cut in its top side (y = 3.0 to 3.5) and its bottom
# side (y = -2.5 to -2.0), each gap given by its left and right x.
proc ring_with_gaps {top bottom} {
    ring_around ptap 2.0 2.0 2.0 2.0
    foreach gap $top {
        box [lindex $gap 0]um 3.0um [lindex $gap 1]um 3.5um
        erase ptap
    }
    foreach gap $bottom {
        box [lindex $gap 0]um -2.5um [lindex $gap 1]um -2.0um
        erase ptap
    }
}

# a gap of 0.01 um in the top side, centred on x = 1, then gaps of 0.01 um and 0.5 um in the
# two sides, and the same swapped
case gap              { ring_with_gaps {{0.995 1.005}} {} }
case two_gaps         { ring_with_gaps {{0.995 1.005}} {{0.75 1.25}} }
case two_gaps_swapped { ring_with_gaps {{0.75 1.25}} {{0.995 1.005}} }

# two L-shaped halves that touch only at the corners (-2, 3) and (4, -2)
case corner {
    rect ptap -2.5 -2.5 -2.0 3.0
    rect ptap -2.0 -2.5 4.0 -2.0
    rect ptap -2.0 3.0 4.5 3.5
    rect ptap 4.0 -2.0 4.5 3.0
}

# a second nmos at x = 6 to 7, outside the ring
case outside {
    ring_around ptap 2.0 2.0 2.0 2.0
    rect nmos 6 0 7 1
}

# a metal1 ring with a strap from its left side over the nmos, from x = 0 to 0.5 and
# y = 0.25 to 0.75
case crossed {
    ring_around metal1 2.0 2.0 2.0 2.0
    rect metal1 -2.0 0.25 0.5 0.75
}

# a closed ring with a triangle of ptap in its upper right corner, from (2.5, 1.5) to (4.0, 3.0)
case angled {
    ring_around ptap 2.0 2.0 2.0 2.0
    box 2.5um 1.5um 4.0um 3.0um
    splitpaint ne ptap
}

# damaged files: text, a closed case without its ENDSTR and ENDLIB records (the last seven
# bytes once the zero padding is gone), and a closed case under another file name
case truncated { ring_around ptap 2.0 2.0 2.0 2.0 }
set handle [open [file join $folder truncated.gds] rb]
set data [string trimright [read $handle] "\x00"]
close $handle
set handle [open [file join $folder truncated.gds] wb]
puts -nonewline $handle [string range $data 0 end-7]
close $handle
set handle [open [file join $folder garbled.gds] w]
puts $handle "not a layout"
close $handle
file copy -force [file join $folder closed.gds] [file join $folder renamed.gds]

quit -noprompt
