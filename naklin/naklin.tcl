package provide naklin 0.1
namespace eval naklin {}

# The whole text of a file, or an error that names it.
proc naklin::text {path missing} {
    if {![file isfile $path] || ![file readable $path]} { error "$path: $missing" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] network.tcl]
source [file join [file dirname [info script]] size.tcl]

# The command line: naklin STEP ?-option value ...?
proc naklin::main {arguments} {
    set steps {characterise size}
    set step [lindex $arguments 0]
    if {$step ni $steps} {
        puts stderr "usage: naklin [join $steps |] ?-option value ...?"
        return 2
    }
    if {[catch {naklin::${step}::main [lrange $arguments 1 end]} message]} {
        puts stderr "naklin $step: $message"
        return 1
    }
    return 0
}
