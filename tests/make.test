source [file join [file dirname [info script]] common.tcl]

test make-nokit {a kit that is not under PDK_ROOT stops the flow} -body {
    exec make -s -C $root KIT=nokit layout 2>@1
} -returnCodes error -match glob -result {*kit nokit is not under PDK_ROOT*}

cleanupTests
