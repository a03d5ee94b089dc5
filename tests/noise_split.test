source [file join [file dirname [info script]] common.tcl]

set inputs [file join $cases noise_split]

# 4 k 290 K 50 Ohm times the gain of 10 squared is 8.0078e-17 V2/Hz at the output.
test noise-split-parts {each element's share of F - 1, summed by part of the model} -body {
    set split [naklin::noise::contributions $inputs/good_raw.txt 50]
    list [lmap {part share} [dict get $split parts] { list $part [format %.4f $share] }] \
        [format %.3f [dict get $split nf_db]] [lsort [dict keys [dict get $split elements]]]
} -result {{{Mm 0.1998} {other 1.7983} {LG 0.1124}} 4.928 {n.xlna.xgm.xmm.nsg13_lv_nmos n.xlna.xsteer.xrsd.nr1 rlg}}

test noise-split-part-of {Mb and its second leg Mb2 fall in different parts} -body {
    lmap element {n.xlna.xbias.xmb.nsg13_lv_nmos n.xlna.xbias.xmb2.nsg13_lv_nmos rls n.xlna.xcg.xmcg.nsg13_lv_nmos r.xlna.xcin.r1} {
        naklin::noise::part_of $element
    }
} -result {rest other LS Mcg other}

test noise-split-instance {the instance path of an element, its device prefix and inner device taken off} -body {
    lmap element {n.xlna.xbias.xmen_p.nsg13_lv_pmos n.xlna.xrl.nr1 r.xlna.xcin.r1 rlg} { naklin::noise::instance $element }
} -result {xlna.xbias.xmen_p xlna.xrl xlna.xcin rlg}

test noise-split-largest {the largest share, in both orders} -body {
    list [naklin::noise::largest {a 0.1 b 0.3}] [naklin::noise::largest {b 0.3 a 0.1}]
} -result {b b}

test noise-split-largest-empty {no element to choose from fails} -body {
    naklin::noise::largest {}
} -returnCodes error -result {no elements to choose from}

test noise-split-garbled {a garbled value fails with its line} -body {
    naklin::noise::contributions $inputs/garbled_raw.txt 50
} -returnCodes error -match glob -result {*/garbled_raw.txt:26: value of onoise_n.xlna.xsteer.xrsd.nr1 expected, '	1.2O0000000000000e-08' found}

test noise-split-truncated {a file that ends before its last value fails} -body {
    naklin::noise::contributions $inputs/truncated_raw.txt 50
} -returnCodes error -match glob -result {*/truncated_raw.txt:28: value of onoise_rlg expected, '' found}

test noise-split-short-sum {elements that do not add up to the output noise fail} -body {
    naklin::noise::contributions $inputs/short_sum_raw.txt 50
} -returnCodes error -match glob -result {*/short_sum_raw.txt: the elements add up to 1.46e-16 V2/Hz at the output, not 1.69e-16 (-0.14 off, limit 1e-6)}

test noise-split-sum-limit {elements 0.8e-6 off the output noise in power pass, 2e-6 off fail} -body {
    list [format %.3f [dict get [naklin::noise::contributions $inputs/inside_sum_raw.txt 50] nf_db]] \
        [catch {naklin::noise::contributions $inputs/past_sum_raw.txt 50} message] $message
} -match glob -result {4.928 1 {*/past_sum_raw.txt: the elements add up to 1.69e-16 V2/Hz at the output, not 1.69000338e-16 (-2e-06 off, limit 1e-6)}}

test noise-split-no-inoise {a file without the input-referred noise fails} -body {
    naklin::noise::contributions $inputs/no_inoise_raw.txt 50
} -returnCodes error -match glob -result {*/no_inoise_raw.txt: no inoise_spectrum}

test noise-split-complex {a complex plot fails} -body {
    naklin::noise::contributions $inputs/complex_raw.txt 50
} -returnCodes error -match glob -result {*/complex_raw.txt: flags 'complex', a real plot was expected}

test noise-split-missing {a missing file fails} -body {
    naklin::noise::contributions $inputs/absent_raw.txt 50
} -returnCodes error -match glob -result {*/absent_raw.txt: no raw file}

cleanupTests
