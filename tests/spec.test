source [file join [file dirname [info script]] common.tcl]

set inputs [file join $cases spec]
set limits [file join $root signoff lna.limits.toml]

test spec-limit {bounds of rows of the specification, beside rows with lists and corners} -body {
    list [naklin::size::spec_limit $limits nf_max max] [naklin::size::spec_limit $limits s11_max max] \
        [naklin::size::spec_limit $limits s21_min min] [naklin::size::spec_limit $limits rsub_gain min]
} -result {3.0 -10 10 6}

test spec-limit-no-bound {a row without the bound asked for fails} -body {
    naklin::size::spec_limit $limits nf_max min
} -returnCodes error -match glob -result {*/lna.limits.toml: the row nf_max has no min}

test spec-limit-no-row {a row that is not there fails} -body {
    naklin::size::spec_limit $limits nf_typ max
} -returnCodes error -match glob -result {*/lna.limits.toml: no \[\[spec\]\] row named nf_typ}

test spec-limit-garbled {a bound that is not a number fails with its line} -body {
    naklin::size::spec_limit $inputs/limits_garbled.toml nf_max max
} -returnCodes error -match glob -result {*/limits_garbled.toml:11: cannot read 'max = 3.O'}

test spec-limit-twice {two rows of one name fail} -body {
    naklin::size::spec_limit $inputs/limits_twice.toml nf_max max
} -returnCodes error -match glob -result {*/limits_twice.toml: two \[\[spec\]\] rows named nf_max}

test spec-limit-unread {a line that is not a key and a value fails with its line} -body {
    naklin::size::spec_limit $inputs/limits_unread.toml nf_max max
} -returnCodes error -match glob -result {*/limits_unread.toml:5: cannot read 'max 3.0'}

test spec-limit-missing {a missing specification fails} -body {
    naklin::size::spec_limit $inputs/absent.toml nf_max max
} -returnCodes error -match glob -result {*/absent.toml: no specification}

cleanupTests
