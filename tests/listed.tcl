# Test cases that fail and stay in, each a row naklin:test:NAME of signoff/pending. A listed
# case that fails is printed as a listed miss and not counted as failed; a listed case that
# passes, or a row whose case is in no test file, is counted as failed, because its row must go.
namespace eval listed {}

# The listed test names of a pending file.
proc listed::read {path} {
    if {![file isfile $path]} { error "no pending list $path" }
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set names {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![string match naklin:test:* $line]} continue
        if {![regexp {^naklin:test:([A-Za-z0-9_.-]+)\s+\S} $line -> name]} {
            error "$path:$number: cannot read '$line'"
        }
        lappend names $name
    }
    return $names
}

# The names of the failed cases in the output of one test file.
proc listed::failures {output} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        if {$name ni $names} { lappend names $name }
    }
    return $names
}

# The names of the cases that a test file defines.
proc listed::cases {text} {
    set names {}
    foreach {-> name} [regexp -all -inline -line {^\s*test\s+(\S+)\s} $text] { lappend names $name }
    return $names
}

# Of one file's output and source, the listed misses, the failures that count, and the listed
# cases of that file that passed.
proc listed::judge {listed output text} {
    set failures [failures $output]
    set cases [cases $text]
    set misses {}
    set counted {}
    foreach name $failures {
        if {$name in $listed} { lappend misses $name } else { lappend counted $name }
    }
    set passing {}
    foreach name $listed {
        if {$name in $cases && $name ni $failures} { lappend passing $name }
    }
    return [dict create misses $misses counted $counted passing $passing]
}
