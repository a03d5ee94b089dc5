# Runs every tests/*.test file, or those whose names start with the given words, each in its
# own tclsh, and ends with the line "N passed, N failed". A file that stops before its
# summary counts as one failure.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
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
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed [expr {$fail + $skip}]
        if {$status && !$fail} { incr failed }
    } else {
        puts "[file tail $file]: stopped before its summary"
        incr failed
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
