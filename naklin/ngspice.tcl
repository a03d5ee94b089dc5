namespace eval naklin::ngspice {
    variable kit ihp-sg13g2
    variable errors {(?i)\m(error|fatal|aborted)\M|timestep too small|iteration limit|no convergence}
}

# The kit's .spiceinit, which loads the OSDI models and puts the model folder on sourcepath.
proc naklin::ngspice::spiceinit {kit} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "kit $kit: PDK_ROOT is not set"
    }
    set path [file join $env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "kit $kit is not on this machine: no $path"
    }
    return $path
}

proc naklin::ngspice::executable {} {
    global env
    set path [expr {[info exists env(PATH)] ? $env(PATH) : ""}]
    foreach folder [split $path :] {
        if {$folder eq ""} continue
        set candidate [file join $folder ngspice]
        if {[file isfile $candidate] && [file executable $candidate]} { return $candidate }
    }
    error "ngspice is not on PATH"
}

# Lines of an ngspice log that mean the run failed, even where ngspice exited with 0.
proc naklin::ngspice::error_lines {log} {
    variable errors
    set found {}
    set number 0
    foreach line [split $log \n] {
        incr number
        if {[regexp $errors $line]} { lappend found "line $number: [string trim $line]" }
    }
    return $found
}

# Runs one deck per job, at most $workers at a time, each with one thread in its own
# folder. A job is a dict with folder, deck (its text) and outputs (files the deck must
# write). Returns nothing, and stops on the first failed job with an error naming its folder.
proc naklin::ngspice::batch {jobs {workers 1} {kit ""}} {
    if {$kit eq ""} { set kit $naklin::ngspice::kit }
    set init [spiceinit $kit]
    set program [executable]
    if {![string is integer -strict $workers] || $workers < 1} {
        error "workers must be a positive count, not '$workers'"
    }

    set folders {}
    foreach job $jobs {
        foreach key {folder deck outputs} {
            if {![dict exists $job $key]} { error "ngspice job without $key: $job" }
        }
        set folder [file normalize [dict get $job folder]]
        if {$folder in $folders} { error "two ngspice jobs share the run folder $folder" }
        lappend folders $folder
        file delete -force $folder
        file mkdir $folder
        file copy $init [file join $folder .spiceinit]
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [dict get $job deck]
        close $handle
    }

    variable state
    array unset state
    set state(waiting) $jobs
    set state(running) 0
    set state(failures) {}
    set state(program) $program
    set state(kit) $kit
    while {[llength $state(waiting)] || $state(running)} {
        while {[llength $state(waiting)] && $state(running) < $workers && ![llength $state(failures)]} {
            set job [lindex $state(waiting) 0]
            set state(waiting) [lrange $state(waiting) 1 end]
            start $job
        }
        if {!$state(running)} break
        vwait naklin::ngspice::state(running)
    }
    if {[llength $state(failures)]} { error [join $state(failures) \n] }
}

proc naklin::ngspice::start {job} {
    variable state
    set folder [file normalize [dict get $job folder]]
    set here [pwd]
    cd $folder
    try {
        set channel [open |[list env PDK=$state(kit) OMP_NUM_THREADS=1 $state(program) -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    set log [open [file join $folder ngspice.log] w]
    fconfigure $channel -blocking 0 -translation binary
    fconfigure $log -translation binary
    incr state(running)
    fileevent $channel readable [list naklin::ngspice::collect $channel $log $job]
}

# Any error here is caught, because an error in a file event would leave batch waiting.
proc naklin::ngspice::collect {channel log job} {
    variable state
    set folder [file normalize [dict get $job folder]]
    try {
        puts -nonewline $log [read $channel]
        if {![eof $channel]} return
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message options]
        close $log
        set problem [finish $folder [dict get $job outputs] $status $message $options]
    } on error message {
        catch {close $channel}
        catch {close $log}
        set problem "ngspice run $folder: $message"
    }
    if {$problem ne ""} { lappend state(failures) $problem }
    incr state(running) -1
}

# Judges one finished run from its exit, its log and its outputs.
proc naklin::ngspice::finish {folder outputs status message options} {
    set lines [error_lines [naklin::text [file join $folder ngspice.log] "no ngspice.log"]]
    set seen [expr {[llength $lines] ? ", [join $lines {; }]" : ""}]
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { return "ngspice run $folder: exited with status [lindex $code 2]$seen" }
            CHILDKILLED { return "ngspice run $folder: crashed on signal [lindex $code 2]$seen" }
            default { return "ngspice run $folder: $message$seen" }
        }
    }
    if {[llength $lines]} {
        return "ngspice run $folder: error in ngspice.log$seen"
    }
    foreach output $outputs {
        set path [file join $folder $output]
        if {![file isfile $path] || [file size $path] == 0} {
            return "ngspice run $folder: wrote no $output"
        }
    }
    return ""
}
