source [file join [file dirname [info script]] common.tcl]

# Rsub must come to 5 kOhm (architecture, The circuit) with the kit's typical rppd model.
proc rsub_ohm {} {
    global root env
    set rsub [dict get [naklin::sizes::read $root/design/sizes.tcl] Rsub]
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set work [makeDirectory rsub_work]
    file copy -force $kit/.spiceinit $work/.spiceinit
    makeFile [join [list \
        "Rsub value at tt" \
        ".lib cornerRES.lib res_typ" \
        "V1 bcg 0 1" \
        "XRsub bcg 0 0 rppd w=[dict get $rsub w]u l=[dict get $rsub l]u b=0" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "let rsub = -1/i(V1)" \
        "echo \"rsub_ohm = \$&rsub\"" \
        ".endc" \
        ".end"] \n] rsub.sp $work
    set env(PDK) ihp-sg13g2
    set output [exec sh -c "cd $work && ngspice -b rsub.sp 2>&1"]
    if {[regexp -nocase {error} $output] || ![regexp {rsub_ohm = (\S+)} $output -> value]} {
        error "ngspice gave no Rsub value:\n$output"
    }
    removeDirectory rsub_work
    return $value
}

test rsub-value {Rsub is 5 kOhm within 2% at tt} -body {
    set ohm [rsub_ohm]
    expr {abs($ohm - 5000.0) < 100.0 ? "ok" : "Rsub is $ohm Ohm"}
} -result ok

cleanupTests
