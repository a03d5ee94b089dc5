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

# Options of a step as a dict, from its defaults and the command line.
proc naklin::options {step defaults arguments} {
    if {[llength $arguments] % 2} { error "$step: options come in pairs: $arguments" }
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "$step: unknown option $key (known: [join [dict keys $defaults] {, }])"
        }
        dict set defaults $key $value
    }
    return $defaults
}

# The entries of one array that a Tcl file sets, read in a safe interpreter.
proc naklin::array_of {path name missing} {
    set text [text $path $missing]
    set reader [interp create -safe]
    try {
        $reader eval $text
        if {![$reader eval [list array exists $name]]} { error "sets no $name\(...)" }
        return [$reader eval [list array get $name]]
    } on error message {
        error "$path: $message"
    } finally {
        interp delete $reader
    }
}

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] sizes.tcl]
source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] network.tcl]
source [file join [file dirname [info script]] rf.tcl]
source [file join [file dirname [info script]] noise.tcl]
source [file join [file dirname [info script]] bench.tcl]
source [file join [file dirname [info script]] im3.tcl]
source [file join [file dirname [info script]] twotone.tcl]
source [file join [file dirname [info script]] trim.tcl]
source [file join [file dirname [info script]] twotone_bench.tcl]
source [file join [file dirname [info script]] twotone_proof.tcl]
source [file join [file dirname [info script]] twotone_proof_judge.tcl]
source [file join [file dirname [info script]] twotone_proof_report.tcl]
source [file join [file dirname [info script]] twotone_proof_chosen.tcl]
source [file join [file dirname [info script]] gate.tcl]
source [file join [file dirname [info script]] leverage.tcl]
source [file join [file dirname [info script]] leverage_rules.tcl]
source [file join [file dirname [info script]] leverage_report.tcl]
source [file join [file dirname [info script]] dac.tcl]
source [file join [file dirname [info script]] dac_check.tcl]
source [file join [file dirname [info script]] characterise.tcl]
source [file join [file dirname [info script]] characterise_read.tcl]
source [file join [file dirname [info script]] characterise_table.tcl]
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] size_model.tcl]
source [file join [file dirname [info script]] size_sim.tcl]
source [file join [file dirname [info script]] size_mex.tcl]
source [file join [file dirname [info script]] size_report.tcl]
source [file join [file dirname [info script]] size_report_studies.tcl]

# The command line: naklin STEP ?-option value ...?
proc naklin::main {arguments} {
    set steps {characterise size leverage dactaps trim proof}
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
