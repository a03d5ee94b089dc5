# Runs every tests/*.test file, or those whose names start with the given words, each in its
# own tclsh, and ends with the line "N passed, N failed". A file that stops before its
# summary counts as one failure. A case listed in signoff/pending as naklin:test:NAME that
# fails is printed as a listed miss and not counted (tests/listed.tcl).
set here [file dirname [file normalize [info script]]]
source [file join $here listed.tcl]
set passed 0
set failed 0
set misses {}
set defined {}
if {[catch {listed::read [file join [file dirname $here] signoff pending]} listed]} {
    puts "listed misses: $listed"
    puts "0 passed, 1 failed"
    exit 1
}
set patterns [expr {[llength $argv] ? [lmap word $argv { string cat $word *.test }] : {*.test}}]
set files [lsort -unique [glob -nocomplain -directory $here {*}$patterns]]
if {![llength $files]} {
    puts "no test files in $here"
    puts "0 passed, 1 failed"
    exit 1
}
foreach file $files {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    set handle [open $file r]
    set text [read $handle]
    close $handle
    lappend defined {*}[listed::cases $text]
    set verdict [listed::judge $listed $output $text]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail - [llength [dict get $verdict misses]] + $skip}]
        if {$status && !$fail} { incr failed }
        lappend misses {*}[dict get $verdict misses]
        foreach name [dict get $verdict passing] {
            puts "[file tail $file]: $name passes but is listed in signoff/pending as a miss; remove its row"
            incr failed
        }
    } else {
        puts "[file tail $file]: stopped before its summary"
        incr failed
    }
}
if {![llength $argv]} {
    foreach name $listed {
        if {$name ni $defined} {
            puts "signoff/pending lists naklin:test:$name, which no test file defines"
            incr failed
        }
    }
}
foreach name $misses { puts "listed miss: $name (signoff/pending)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
