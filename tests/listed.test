source [file join [file dirname [info script]] common.tcl]
source [file join $root tests listed.tcl]

set source {
test alpha-one {one} -body { list } -result {}
    test beta {two} -body { list } -result {}
test gamma {three} -body { list } -result {}
}

proc output {args} {
    join [lmap name $args { string cat "==== $name some description FAILED\n==== $name FAILED" }] \n
}

test listed-read {the naklin:test rows of a pending list, and no other} -body {
    listed::read [file join $cases listed pending.txt]
} -result {alpha-one beta}

test listed-read-missing {a missing pending list fails} -body {
    listed::read [file join $cases listed nothing.txt]
} -returnCodes error -match glob -result {no pending list */nothing.txt}

test listed-read-garbled {a row without its reason fails} -body {
    listed::read [file join $cases listed garbled.txt]
} -returnCodes error -match glob -result {*garbled.txt:1: cannot read 'naklin:test:alpha-one'}

test listed-cases {the cases a file defines} -body {
    listed::cases $source
} -result {alpha-one beta gamma}

test listed-judge-miss {a listed failure is a miss, an unlisted one counts} -body {
    listed::judge {alpha-one} [output gamma alpha-one] $source
} -result {misses alpha-one counted gamma passing {}}

test listed-judge-order {the same in the other order of the output} -body {
    listed::judge {alpha-one} [output alpha-one gamma] $source
} -result {misses alpha-one counted gamma passing {}}

test listed-judge-passing {a listed case of the file that passes must lose its row} -body {
    listed::judge {alpha-one beta} [output beta] $source
} -result {misses beta counted {} passing alpha-one}

test listed-judge-other-file {a listed case of another file is not judged here} -body {
    listed::judge {delta} [output gamma] $source
} -result {misses {} counted gamma passing {}}

test listed-failures-start-line {the opening line of a failed case, with its description, is not read twice} -body {
    listed::failures [output beta beta]
} -result {beta}

cleanupTests
