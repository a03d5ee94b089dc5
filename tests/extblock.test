source [file join [file dirname [info script]] common.tcl]

set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
set work [makeDirectory extblock_work]
exec $python $cases/extblock_cases.py $work

proc extblock {gds} {
    global python root
    exec $python $root/layout/extblock.py $gds 2>@1
}

proc shapes_on {gds layer datatype} {
    global python
    exec $python -c "import sys, klayout.db as db
l = db.Layout(); l.read(sys.argv\[1\]); i = l.find_layer($layer, $datatype)
print(0 if i is None else sum(1 for _ in l.top_cell().begin_shapes_rec(i)))" $gds
}

test extblock-covers {an rppd gets EXTBlock equal to its pSD} -body {
    file copy -force $work/with_psd.gds $work/covered.gds
    extblock $work/covered.gds
    list [shapes_on $work/covered.gds 111 0] [shapes_on $work/covered.gds 14 0]
} -result {1 1}

test extblock-no-psd {an rppd without pSD fails} -body {
    extblock $work/bare.gds
} -returnCodes error -match glob -result {*has PolyRes but no pSD*}

test extblock-no-rppd {a layout without rppd is left alone} -body {
    file copy -force $work/no_rppd.gds $work/untouched.gds
    list [extblock $work/untouched.gds] [shapes_on $work/untouched.gds 111 0]
} -match glob -result {{*has no rppd} 0}

test extblock-garbled {a file that is not GDS fails} -body {
    set handle [open $work/garbled.gds w]
    puts $handle "not a layout"
    close $handle
    extblock $work/garbled.gds
} -returnCodes error -match glob -result {*}

test extblock-missing {a missing file fails} -body {
    extblock $work/absent.gds
} -returnCodes error -match glob -result {*}

removeDirectory extblock_work
cleanupTests
