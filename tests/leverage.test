source [file join [file dirname [info script]] common.tcl]

set table [naklin::text $cases/leverage_steps.txt "no sweep lines"]
set bounds {gain_min 1.0 s21_min 11.0 s21_tt_min 11.2 supply_max 1.9 mu_min 1.02 mu_gap 0.0 nf_max 2.9}

# The lines of the named steps, in the order given.
proc steps {args} {
    global table
    set kept {}
    foreach name $args {
        foreach line [split $table \n] {
            if {[lindex $line 0] eq $name} { lappend kept $line }
        }
    }
    join $kept \n
}

proc refusals {text name} {
    global bounds
    foreach row [dict get [naklin::leverage::judge $text $bounds] rows] {
        if {[dict get $row name] eq $name} { return [dict get $row refused] }
    }
    error "no row $name"
}

test leverage-best-wins {of two steps under the bounds, the one higher at the worse corner wins, in both orders} -body {
    list [dict get [naklin::leverage::choose [steps a b] $bounds] step] [dict get [naklin::leverage::choose [steps b a] $bounds] step]
} -result {b b}

test leverage-bound-s21 {a higher step with S21 under the bound at ss_hot is refused, and the bound named} -body {
    list [dict get [naklin::leverage::choose [steps c_s21 b] $bounds] step] [refusals [steps c_s21 b] c_s21]
} -result {b {{S21 10.50 dB at ss_hot, below 11.0 dB}}}

test leverage-bound-s21-tt {a higher step with S21 under the bound at tt is refused, and the bound named} -body {
    set text [string map {"c_s21 tt drive_db=-0.5 s21_db=11.5" "c_s21 tt drive_db=-0.5 s21_db=11.1"
        "c_s21 ss_hot drive_db=-0.5 s21_db=10.5" "c_s21 ss_hot drive_db=-0.5 s21_db=11.5"} [steps c_s21 b]]
    list [dict get [naklin::leverage::choose $text $bounds] step] [refusals $text c_s21]
} -result {b {{S21 11.10 dB at tt, below 11.2 dB for the mismatch samples}}}

test leverage-bound-nf {a higher step with NF over the bound at ss_hot is refused, and the bound named} -body {
    list [dict get [naklin::leverage::choose [steps b e_nf] $bounds] step] [refusals [steps b e_nf] e_nf]
} -result {b {{NF 2.950 dB at ss_hot, above 2.900 dB}}}

test leverage-bound-supply {a higher step with the supply over the bound at tt is refused, and the bound named} -body {
    list [dict get [naklin::leverage::choose [steps f_supply b] $bounds] step] [refusals [steps f_supply b] f_supply]
} -result {b {{supply 1.950 mA at tt at the best bias, above 1.90 mA}}}

test leverage-bound-mu {a higher step with mu under the aim or under 1/|S22| is refused, and the bound named} -body {
    list [dict get [naklin::leverage::choose [steps g_mu h_gap b] $bounds] step] [refusals [steps g_mu b] g_mu] \
        [refusals [steps h_gap b] h_gap]
} -result {b {{mu 1.0100 at ss_hot, below 1.02}} {{mu 0.0020 under the bound of 1/|S22| at ss_hot}}}

test leverage-gain-0.9 {a step whose Mex gains 0.9 dB at ss_hot does not count, whatever its IIP3} -body {
    set judged [naklin::leverage::judge [steps d_gain b] $bounds]
    list [dict get $judged chosen] [dict get [lindex [dict get $judged rows] 0] counts] [refusals [steps d_gain b] d_gain]
} -result {b 0 {{Mex gains 0.90 dB over Mex off at ss_hot, below 1.0 dB}}}

test leverage-worse-corner {the worse of tt and ss_hot ranks, whichever corner it is, in every order} -body {
    set chosen {}
    foreach order {{x_even y_ss_high z_tt_high} {y_ss_high z_tt_high x_even} {z_tt_high x_even y_ss_high}} {
        lappend chosen [dict get [naklin::leverage::choose [steps {*}$order] $bounds] step]
    }
    set rows [dict get [naklin::leverage::judge [steps y_ss_high z_tt_high] $bounds] rows]
    list $chosen [lmap row $rows { format %.1f [dict get $row worse] }]
} -result {{x_even x_even x_even} {7.0 7.0}}

test leverage-none {where no step meets the bounds the choice fails and names each step's refusal} -body {
    naklin::leverage::choose [steps c_s21 d_gain] $bounds
} -returnCodes error -match glob -result {no step meets the bounds:*c_s21: S21 10.50 dB*d_gain: Mex gains 0.90 dB*}

test leverage-line-missing-key {a sweep line without one of its figures fails} -body {
    naklin::leverage::judge [regsub {nf_db=\S+ } [steps b] ""] $bounds
} -returnCodes error -match glob -result {sweep line 1: no nf_db for b at tt}

test leverage-line-garbled {a figure that is not a number fails} -body {
    naklin::leverage::judge [string map {s21_db=11.5 s21_db=11.5dB} [steps b]] $bounds
} -returnCodes error -result {sweep line 1: s21_db = '11.5dB' is not a number}

test leverage-line-unreadable {a word that is not key=value fails} -body {
    naklin::leverage::judge [string map {s21_db=11.5 "s21_db 11.5"} [steps b]] $bounds
} -returnCodes error -match glob -result {sweep line 1: cannot read 's21_db'}

test leverage-line-missing-corner {a step without its ss_hot line fails} -body {
    naklin::leverage::judge [lindex [split [steps a] \n] 0] $bounds
} -returnCodes error -result {step a has no sweep line at ss_hot}

test leverage-line-twice {a second line for one step and corner fails} -body {
    naklin::leverage::judge [steps a a] $bounds
} -returnCodes error -result {sweep line 3: a second line for a at tt}

test leverage-line-empty {no sweep line at all fails} -body {
    naklin::leverage::judge "# nothing\n" $bounds
} -returnCodes error -result {no sweep line}

test leverage-bounds-missing {bounds without the NF bound fail} -body {
    naklin::leverage::judge [steps a] [dict remove $bounds nf_max]
} -returnCodes error -result {the bounds give no number for nf_max}

test leverage-lines-round-trip {the study's own lines read back as written} -body {
    set entry [dict create name g0440_c44_x24 corners [dict create tt [dict create drive_db -0.5 s21_db 9.5 s11_db -20 \
        nf_db 2.7 supply_ma 1.8 iip3_off_dbm 5 iip3_best_dbm 16.25 best_mv 190 phase_deg 12 mu_min 1.03 mu_gap -0.001 cpu_s 400]]]
    dict get [naklin::leverage::read_lines [naklin::leverage::sweep_lines [list $entry]]] g0440_c44_x24 tt iip3_best_dbm
} -result 16.25

test leverage-half-step {the IIP3 lost half a step off the best, the worse side, by linear interpolation} -body {
    format %.3f [naklin::leverage::half_step_loss {{170 10.0} {180 16.0} {190 12.0}} 180 10]
} -result 3.000

test leverage-half-step-order {the same with the sides swapped} -body {
    format %.3f [naklin::leverage::half_step_loss {{170 12.0} {180 16.0} {190 10.0}} 180 10]
} -result 3.000

test leverage-half-step-no-best {a curve without the best bias fails} -body {
    naklin::leverage::half_step_loss {{170 12.0} {190 10.0}} 180 10
} -returnCodes error -result {the curve has no point at the best bias 180 mV}

test leverage-grid {the coarse grid in 0.1 mV} -body {
    naklin::leverage::grid 0.1 0.15 0.025
} -result {0.1000 0.1250 0.1500}

test leverage-advance-widen {a best on the top end widens the coarse grid upward, then the fine steps follow} -body {
    set sweep [dict create stage coarse results [dict create off {iip3_dbm 1} 0.1000 {iip3_dbm 2} 0.1250 {iip3_dbm 3}]]
    set first [dict get [naklin::leverage::advance $sweep] wanted]
    dict set sweep results 0.1500 {iip3_dbm 2.5}
    dict set sweep results 0.1750 {iip3_dbm 2}
    set sweep [naklin::leverage::advance $sweep]
    list $first [dict get $sweep wanted] [dict get [naklin::leverage::advance [dict set sweep results 0.1150 {iip3_dbm 1}]] wanted]
} -result {{0.1500 0.1750} {0.1150 0.1350} {0.1200 0.1300}}

test leverage-advance-widen-down {a best on the bottom end widens the coarse grid downward} -body {
    set sweep [dict create stage coarse results [dict create off {iip3_dbm 1} 0.1000 {iip3_dbm 3} 0.1250 {iip3_dbm 2}]]
    dict get [naklin::leverage::advance $sweep] wanted
} -result {0.0500 0.0750}

test leverage-best-offset {the offset of highest IIP3, Mex off left out, in either order of the keys} -body {
    list [naklin::leverage::best_offset {off {iip3_dbm 9} 0.1 {iip3_dbm 2} 0.2 {iip3_dbm 3}}] \
        [naklin::leverage::best_offset {0.2 {iip3_dbm 3} off {iip3_dbm 9} 0.1 {iip3_dbm 2}}]
} -result {0.2 0.2}

test leverage-best-offset-none {a sweep with Mex off alone fails} -body {
    naklin::leverage::best_offset {off {iip3_dbm 9}}
} -returnCodes error -result {no bias of Mex was run}

test leverage-commit-bounds {where a step counts and meets every bound, it is committed by the bounds} -body {
    set committed [naklin::leverage::commit [steps d_gain b a] $bounds]
    list [dict get $committed step] [dict get $committed rule]
} -result {b bounds}

test leverage-commit-gain {where no step counts, the best of those that miss only Mex's gain is committed, and the rule says so} -body {
    set text [string map {"iip3_off_dbm=3 " "iip3_off_dbm=7.5 " "iip3_off_dbm=5 " "iip3_off_dbm=7.2 "} [steps a b c_s21]]
    set committed [naklin::leverage::commit $text $bounds]
    list [dict get $committed step] [dict get $committed rule]
} -result {b gain}

test leverage-commit-none {where every step misses a bound other than Mex's gain, the commit fails} -body {
    naklin::leverage::commit [steps c_s21 e_nf] $bounds
} -returnCodes error -match glob -result {no step meets the bounds:*}

cleanupTests
