namespace eval naklin::bench {
    variable begin "* device under test"
    variable end "* end of device under test"
    variable cells {lna_gm lna_cg lna_bias lna_dac lna_steer lna}
}

# A bench deck as a dict of path, title, head (the lines between the title and the device
# under test), block (the device under test, without its marker lines) and tail.
proc naklin::bench::read {path} {
    variable begin
    variable end
    set lines [split [string trimright [naklin::text $path "no bench deck"] \n] \n]
    set first [lsearch -all -exact $lines $begin]
    set last [lsearch -all -exact $lines $end]
    foreach {marker found} [list $begin $first $end $last] {
        if {![llength $found]} { error "$path: no line '$marker'" }
        if {[llength $found] > 1} { error "$path: '$marker' on lines [join [lmap i $found { expr {$i + 1} }] {, }]" }
    }
    if {$last < $first} { error "$path: '$end' on line [expr {$last + 1}] comes before '$begin'" }
    if {$first == 0 || ![string match {\**} [lindex $lines 0]]} { error "$path: no title line" }
    return [dict create path $path title [lindex $lines 0] \
        head [join [lrange $lines 1 $first-1] \n] \
        block [join [lrange $lines $first+1 $last-1] \n] \
        tail [join [lrange $lines $last+1 end] \n]]
}

# Every .param of a bench deck as a dict of lower-case name and value in SI units. The
# values must be literal numbers, so that they can be held to design/sizes.tcl.
proc naklin::bench::params {path} {
    set params [dict create]
    set number 0
    foreach line [split [naklin::text $path "no bench deck"] \n] {
        incr number
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $assignments "="]]
        if {![llength $words]} { error "$path:$number: .param without a value" }
        foreach word $words {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $word -> name value]} {
                error "$path:$number: cannot read '$word'"
            }
            set name [string tolower $name]
            if {[catch {naklin::spice::number $value} parsed]} { error "$path:$number: $name: $parsed" }
            if {[dict exists $params $name]} { error "$path:$number: $name is set twice" }
            dict set params $name $parsed
        }
    }
    return $params
}

# The params of a bench against a dict of expected values, each within 1e-9 relative.
# Returns a list of differences, empty when they agree, and fails where a param is missing.
proc naklin::bench::compare_values {path expected} {
    set params [params $path]
    set differences {}
    dict for {name value} $expected {
        set name [string tolower $name]
        if {![dict exists $params $name]} { error "$path: no .param $name" }
        if {![string is double -strict $value] || $value == 0} { error "$name: '$value' is no value to compare" }
        set found [dict get $params $name]
        if {abs($found / $value - 1.0) > 1e-9} {
            lappend differences [format "%s: %s is %.10g, %.10g expected" [file tail $path] $name $found $value]
        }
    }
    return $differences
}

# The kit's corner lines as signoff puts them in front of a deck.
proc naklin::bench::header {corner} {
    foreach key {process temp vdd} {
        if {![dict exists $corner $key]} { error "the corner has no $key: $corner" }
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "typ"}]
    set cap [expr {[dict exists $corner cap] ? [dict get $corner cap] : "typ"}]
    return [join [list ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_$cap" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] \n]
}

# A deck as signoff would run it: the bench without its title, behind the corner lines and
# the cells, and with the device under test replaced where stand_in is given.
proc naklin::bench::deck {bench corner cells {stand_in ""}} {
    variable begin
    variable end
    set lines [list "* [file tail [dict get $bench path]] at [expr {[dict exists $corner name] ? [dict get $corner name] : [dict get $corner process]}]" \
        [header $corner]]
    foreach cell $cells {
        set path [file normalize $cell]
        if {![file readable $path]} { error "$path: no cell netlist" }
        lappend lines ".include $path"
    }
    lappend lines [dict get $bench head] $begin \
        [expr {$stand_in ne "" ? [string trim $stand_in \n] : [dict get $bench block]}] $end \
        [dict get $bench tail] ""
    return [join $lines \n]
}

# The netlists of the LNA and its cells in a design folder.
proc naklin::bench::design_cells {folder} {
    variable cells
    return [lmap cell $cells { file join $folder $cell.spice }]
}

# An ngspice job for naklin::ngspice::batch that must print the given names.
proc naklin::bench::job {folder deck names} {
    if {![llength $names]} { error "a bench job must expect at least one figure" }
    return [dict create folder $folder deck $deck outputs {} names $names]
}

# The figures that a run printed as "name = number", read strictly from its log. Returns a
# dict of name and value as printed.
proc naklin::bench::figures {path names} {
    set log [naklin::text $path "no ngspice log"]
    set problems [naklin::ngspice::error_lines $log]
    if {[llength $problems]} { error "$path: error in the log, [join $problems {; }]" }
    set figures [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s+=\s*(.*?)\s*$} $line -> name value]} continue
        if {[dict exists $figures $name]} { error "$path:$number: $name printed twice" }
        if {![string is double -strict $value]} { error "$path:$number: $name = '$value' is not a number" }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} { error "$path: no $name printed" }
    }
    return $figures
}

# Runs jobs made by naklin::bench::job, $workers at a time. Returns the figures of each, in order.
proc naklin::bench::measure {jobs {workers 1} {kit ""}} {
    if {![llength $jobs]} { error "measure: no jobs" }
    naklin::ngspice::batch $jobs $workers $kit
    return [lmap job $jobs {
        figures [file join [file normalize [dict get $job folder]] ngspice.log] [dict get $job names]
    }]
}
