source [file join [file dirname [info script]] common.tcl]

set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magicrc $pdk/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set work [makeDirectory guard_work]
exec magic -dnull -noconsole -rcfile $magicrc $cases/guard_cases.tcl $work </dev/null 2>@1

# Runs the check and returns its exit status and the lines it printed.
proc guard {list args} {
    global magicrc root work
    set status [catch {
        exec magic -dnull -noconsole -rcfile $magicrc $root/layout/check_guard.tcl \
            $list $work {*}$args </dev/null 2>@1
    } output]
    return [list $status [join [lsearch -all -inline -regexp [split $output \n] {^guard: }] \n]]
}

proc line_of {output cell} {
    foreach line [split $output \n] {
        if {[string match "guard: $cell: *" $line] || [string match "guard: FAIL $cell: *" $line]} {
            return $line
        }
    }
    return "no line for $cell"
}

# The place that a failure names, in um.
proc place_of {line} {
    if {![regexp {\((-?[0-9.]+), (-?[0-9.]+)\) um} $line -> x y]} { return {} }
    return [list $x $y]
}

proc inside {place boxes} {
    lassign $place x y
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return 1 }
    }
    return 0
}

set shapes {closed near far nearer_left nearer_right missing well gap two_gaps two_gaps_swapped
            corner outside crossed}
lassign [guard $cases/guard/cases.tcl {*}$shapes] shapes_status shapes_output

# rings drawn around the nmos

test guard-closed {a closed ring 2 um from the nmos passes with that distance} -body {
    line_of $shapes_output closed
} -result {guard: closed: ring guard is closed around nmos, 2.000 um from it}

test guard-well {a closed n-well ring passes} -body {
    line_of $shapes_output well
} -result {guard: well: ring guard is closed around nmos, 2.000 um from it}

test guard-within-inside {a ring 2.99 um away is found within 3 um} -body {
    line_of $shapes_output near
} -result {guard: near: ring guard is closed around nmos, 2.990 um from it}

test guard-within-past {a ring 3.01 um away is not found within 3 um} -body {
    line_of $shapes_output far
} -result {guard: FAIL far: ring guard is missing, no ptap within 3.0 um of nmos}

test guard-least-left {the nearer side is reported, 1.5 um on the left against 2.5 um} -body {
    line_of $shapes_output nearer_left
} -result {guard: nearer_left: ring guard is closed around nmos, 1.500 um from it}

test guard-least-right {the nearer side is reported, 1.5 um on the right against 2.5 um} -body {
    line_of $shapes_output nearer_right
} -result {guard: nearer_right: ring guard is closed around nmos, 1.500 um from it}

test guard-missing {a cell without the ring fails} -body {
    line_of $shapes_output missing
} -result {guard: FAIL missing: ring guard is missing, no ptap in the cell}

test guard-gap {a gap of 0.01 um in the top side is found at its place} -body {
    line_of $shapes_output gap
} -result {guard: FAIL gap: ring guard has a gap near (1.000, 3.250) um}

# The two gaps are 0.995 to 1.005 um and 0.75 to 1.25 um wide in x, in the side from
# y = 3.0 to 3.5 or from y = -2.5 to -2.0.
test guard-two-gaps {two gaps of unequal width fail, and the place lies in one of them} -body {
    set line [line_of $shapes_output two_gaps]
    list [string match "guard: FAIL two_gaps: ring guard has a gap near *" $line] \
        [inside [place_of $line] {{0.995 3.0 1.005 3.5} {0.75 -2.5 1.25 -2.0}}]
} -result {1 1}

test guard-two-gaps-swapped {the same gaps swapped between the sides} -body {
    set line [line_of $shapes_output two_gaps_swapped]
    list [string match "guard: FAIL two_gaps_swapped: ring guard has a gap near *" $line] \
        [inside [place_of $line] {{0.75 3.0 1.25 3.5} {0.995 -2.5 1.005 -2.0}}]
} -result {1 1}

# The halves leave an open notch at each touching corner, from (-2.5, 3.0) to (-2.0, 3.5)
# and from (4.0, -2.5) to (4.5, -2.0).
test guard-corner {halves that touch only at corners leave a gap} -body {
    set line [line_of $shapes_output corner]
    list [string match "guard: FAIL corner: ring guard has a gap near *" $line] \
        [inside [place_of $line] {{-2.5 3.0 -2.0 3.5} {4.0 -2.5 4.5 -2.0}}]
} -result {1 1}

test guard-outside {an nmos outside the ring fails at that nmos} -body {
    line_of $shapes_output outside
} -result {guard: FAIL outside: ring guard leaves nmos outside at (6.500, 0.500) um}

test guard-crossed {a ring that runs over the nmos fails where it crosses} -body {
    line_of $shapes_output crossed
} -result {guard: FAIL crossed: ring guard crosses nmos at (0.250, 0.500) um}

test guard-status {a run with failures exits 1 and counts them} -body {
    list $shapes_status [lindex [split $shapes_output \n] end]
} -result {1 {guard: 8 failures in 13 cells}}

test guard-pass {a run where every ring closes exits 0, and a cell with no ring is named} -body {
    guard $cases/guard/closed.tcl closed well
} -result {0 {guard: closed: ring guard is closed around nmos, 2.000 um from it
guard: well: no ring listed
guard: 1 of 1 rings closed in 2 cells}}

# files that cannot be read

test guard-gds-damaged {a missing, garbled, cut or misnamed GDS fails} -body {
    lassign [guard $cases/guard/damaged.tcl absent garbled truncated renamed] status output
    list $status [line_of $output absent] [line_of $output garbled] \
        [line_of $output truncated] [line_of $output renamed]
} -result [list 1 \
    "guard: FAIL absent: $work/absent.gds is missing" \
    "guard: FAIL garbled: $work/garbled.gds is not a whole GDS file" \
    "guard: FAIL truncated: $work/truncated.gds is not a whole GDS file" \
    "guard: FAIL renamed: $work/renamed.gds holds no cell renamed"]

test guard-nothing-guarded {a ring whose guarded layer is absent fails} -body {
    guard $cases/guard/no_resistor.tcl closed
} -result {1 {guard: FAIL closed: ring guard has no ppolyres to guard
guard: 1 failure in 1 cells}}

test guard-angled {a triangle in the ring is refused, not left out} -body {
    guard $cases/guard/angled.tcl angled
} -match glob -result {1 {guard: FAIL angled: ring guard: *angled_guard.mag: cannot read 'tri * ne' under ptapdiff
guard: 1 failure in 1 cells}}

test guard-list-absent {a missing ring list fails} -body {
    guard $cases/guard/absent.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/absent.tcl cannot be read"]

test guard-list-empty {an empty ring list fails} -body {
    guard $cases/guard/empty.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/empty.tcl holds no ring"]

test guard-list-garbled {a ring list that is not a Tcl list fails} -body {
    guard $cases/guard/garbled.tcl closed
} -match glob -result [list 1 "guard: FAIL ring list $cases/guard/garbled.tcl: missing close-brace*"]

test guard-list-short {a ring with a field missing fails} -body {
    guard $cases/guard/short.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/short.tcl: a ring needs cell, name, layers, guards and within, not 'closed guard ptap nmos'"]

test guard-list-layer {a layer that Magic does not know fails} -body {
    guard $cases/guard/bad_layer.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/bad_layer.tcl: ring closed guard: Magic has no layer 'ptapp'"]

test guard-list-within {a distance of zero fails} -body {
    guard $cases/guard/bad_within.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/bad_within.tcl: ring closed guard: within must be a distance in um, not '0'"]

test guard-list-twice {a ring listed twice fails} -body {
    guard $cases/guard/twice.tcl closed
} -result [list 1 "guard: FAIL ring list $cases/guard/twice.tcl: ring closed guard is listed twice"]

test guard-list-unbuilt {a ring of a cell that is not built fails} -body {
    guard $cases/guard/closed.tcl well
} -result [list 1 "guard: FAIL ring list $cases/guard/closed.tcl names closed, which is not a built cell"]

test guard-no-magic {make check-guard fails when Magic is not on the path} -body {
    exec env PATH=/usr/bin:/bin make -s -C $root check-guard 2>@1
} -returnCodes error -match glob -result {*magic*not found*}

removeDirectory guard_work
cleanupTests
