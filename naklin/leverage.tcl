namespace eval naklin::leverage {
    # CGS of the gate-drive steps, beside the closed form's own CGS
    variable gate_steps {0.28e-12 0.32e-12 0.36e-12 0.40e-12 0.44e-12 0.48e-12 0.52e-12}
    # Mex bias as an offset above VGS(Mrep) at the corner: a coarse grid over span, widened in
    # coarse steps while the best lies on an end (never past reach), then finer steps around it
    variable span {0.100 0.300}
    variable coarse 0.025
    variable fine {0.010 0.005}
    variable reach {0.0 0.450}
    # NF kept for the input routing: 0.9 Ohm in the input path costs 0.05 dB at ss_hot
    variable reserve 0.05
    variable mex_widths {16 24 32}
    # the drain network solved for a lower predicted S21 at ss_hot than the closed form's aim, at
    # these gate drives
    variable drain_gates {0.32e-12 0.36e-12 0.40e-12 0.44e-12}
    variable drain_aims {11.0 10.5 10.0 9.5}
    variable mcg_step 8
    variable corners {tt ss_hot}
}

# The leverage study (outside CI): two-tone runs of the whole block with `vdac` from a DC
# source in a study deck, over the gate drive, Mcg and Mex's width, each candidate built by the
# size step's own closed form. It writes its table to -out and its choices, with the chosen
# candidate's device values, to -choices, which `naklin size` reads. Runs stay in -work, and a
# run whose deck has not changed and whose outputs are whole is not run again.
proc naklin::leverage::main {arguments} {
    set options [naklin::options leverage [dict create -curves build/curves -targets design/targets.tcl \
        -spec signoff/lna.limits.toml -design design -extracted build/extracted/lna_gm.spice \
        -work build/leverage -out doc/leverage.md -choices design/leverage.tcl -jobs 4 \
        -kit $naklin::ngspice::kit] $arguments]
    dict with options {}
    set -work [file normalize ${-work}]
    file mkdir ${-work}
    set study [context $options]
    set started [clock seconds]
    dict set study shift [extraction_shift $study]
    set bounds [bounds $study]

    # gate drive at the closed form's Mcg and Mex, then the drain network at a lower S21 aim
    set closed [candidate $study {}]
    set steps [list [dict create cgs [dict get $closed inputs_cgs]]]
    foreach cgs $naklin::leverage::gate_steps { lappend steps [dict create cgs $cgs] }
    foreach cgs $naklin::leverage::drain_gates {
        foreach aim $naklin::leverage::drain_aims { lappend steps [dict create cgs $cgs s21_aim $aim] }
    }
    set table [evaluate $study $steps]
    set best [best_counting $study $table]

    # Mcg from the headroom floor to the stability ceiling at the best step
    set floor [dict get $best mcg]
    set ceiling [mcg_ceiling $study $best]
    set middle [expr {2 * round(($floor + [dict get $ceiling mcg]) / 4.0)}]
    set steps {}
    foreach mcg [lsort -integer -unique [list $middle [dict get $ceiling mcg]]] {
        if {$mcg > $floor} { lappend steps [dict replace [step_inputs $best] mcg $mcg] }
    }
    set table [concat $table [evaluate $study $steps]]
    set best [best_counting $study $table]

    # Mex's width at the best step so far
    set steps {}
    foreach nf $naklin::leverage::mex_widths {
        set step [dict replace [step_inputs $best] mex $nf]
        if {![has_step $table $step]} { lappend steps $step }
    }
    set table [concat $table [evaluate $study $steps]]

    # the choice, ff_cold once on it, and the window over the three corners
    set lines [sweep_lines $table]
    set choice [commit $lines $bounds]
    set chosen [find_step $table [dict get $choice step]]
    set points [lmap point [naklin::size::trim_points [dict get $study corners]] {
        expr {[dict get $point name] in {tt ss_hot} ? [continue] : [dict get $point name]}
    }]
    set cold [evaluate $study [list [step_inputs $chosen]] $points]
    set window [window $study $chosen [lindex $cold 0]]
    set inputs [dict merge [step_inputs $chosen] [dict remove $window placed]]
    dict set inputs s21_aim [dict get $chosen s21_aim]
    set final [candidate $study $inputs]

    write_choices ${-choices} $study $final $inputs $started
    set handle [open ${-out} w]
    puts -nonewline $handle [report $study $table $lines $bounds $choice $ceiling [lindex $cold 0] $window $final $started]
    close $handle
    puts "naklin leverage: wrote ${-out} and ${-choices}"
    return 0
}

proc naklin::leverage::context {options} {
    dict with options {}
    set targets [naklin::size::read_targets ${-targets}]
    set corners [naklin::size::read_corners ${-spec}]
    set curves [dict create]
    foreach process $naklin::size::processes {
        foreach temp $naklin::size::temperatures {
            dict set curves $process,$temp [naklin::size::curves ${-curves} $process $temp]
        }
    }
    return [dict create targets $targets corners $corners curves $curves folder ${-curves} design ${-design} \
        extracted ${-extracted} spec ${-spec} work ${-work} jobs ${-jobs} kit ${-kit} \
        nf_limit [naklin::size::spec_limit ${-spec} nf_max max]]
}

# The name of a step's folder: CGS in fF, Mcg and Mex fingers.
proc naklin::leverage::label {inputs} {
    set name [format g%04.0f [expr {[dict get $inputs cgs] * 1e15}]]
    foreach {key letter} {mcg c mex x} {
        if {[dict exists $inputs $key]} { append name _$letter[dict get $inputs $key] }
    }
    if {[dict exists $inputs s21_aim]} { append name [format _s%03.0f [expr {[dict get $inputs s21_aim] * 10}]] }
    return $name
}

# A candidate built by the size step's own closed form on the inputs, with its netlists for the
# study: the design's cells at the candidate's sizes, and lna_dac without its switch tree and
# inverters, so that `vdac` is held by the deck's own source.
proc naklin::leverage::candidate {study inputs} {
    set name [expr {[dict exists $inputs cgs] ? [label $inputs] : "closed"}]
    if {[dict exists $inputs window]} { append name _final }
    set folder [file join [dict get $study work] $name]
    file mkdir $folder
    set run [dict create work [file join $folder size] jobs 1 kit [dict get $study kit]]
    # A candidate built by an earlier call on the same inputs is read back, not built again.
    set saved [file join $folder candidate.txt]
    if {[file isfile $saved] && [dict get [set earlier [naklin::text $saved ""]] inputs] eq $inputs} {
        set chosen [dict get $earlier chosen]
    } else {
        set chosen [naklin::size::choose [dict get $study targets] [dict get $study corners] [dict get $study curves] \
            [dict get $study folder] $run $inputs]
        set handle [open $saved w]
        puts -nonewline $handle [dict create inputs $inputs chosen $chosen]
        close $handle
    }
    set design [dict get $chosen design]
    set codes [dict get $chosen trim codes]
    naklin::size::write_sizes [file join $folder sizes.tcl] $design [dict get $study targets] $codes
    set sizes [naklin::sizes::read [file join $folder sizes.tcl]]
    set netlists [file join $folder netlist]
    file mkdir $netlists
    foreach cell $naklin::size::cells {
        set text [naklin::sizes::apply $sizes [naklin::text [file join [dict get $study design] $cell.spice] "no cell netlist"]]
        # Cadd and its damping resistor are drawn only where the sizing puts capacitance at the drain.
        if {$cell eq "lna"} {
            set kept {}
            foreach line [split $text \n] {
                if {[regexp {^X(Cadd|Radd)\s} $line]} continue
                lappend kept $line
                if {[regexp {^XCout\s} $line] && [dict exists $sizes Cadd]} {
                    lappend kept "XCadd drain cadd cap_cmim w=[dict get $sizes Cadd w]u l=[dict get $sizes Cadd l]u" \
                        "XRadd cadd VSS VSS rppd w=[dict get $sizes Radd w]u l=[dict get $sizes Radd l]u b=0"
                }
            }
            set text [join $kept \n]
        }
        if {$cell eq "lna_dac"} {
            set kept {}
            foreach line [split $text \n] {
                if {[regexp {^XM(inv|s)} $line]} continue
                lappend kept $line
            }
            set text [join $kept \n]
        }
        set handle [open [file join $netlists $cell.spice] w]
        puts -nonewline $handle "* study copy for naklin leverage: $cell of candidate $name, never the design\n$text"
        close $handle
    }
    # every device of the candidate drawn at its size, and nothing else, but the switch tree
    set drawn [dict filter $sizes script {device params} { expr {![regexp {^M(inv|sel)} $device]} }]
    set differences [naklin::sizes::compare $drawn [naklin::size::design_instances $netlists]]
    if {[llength $differences]} { error "the netlists of candidate $name differ from its sizes:\n  [join $differences "\n  "]" }
    return [dict create name $name folder $folder netlists $netlists design $design chosen $chosen \
        inputs $inputs inputs_cgs [naklin::size::cap_of $design CGS typ] sizes $sizes]
}

# The inputs that rebuild a step's candidate.
proc naklin::leverage::step_inputs {entry} {
    set inputs [dict create cgs [dict get $entry cgs] mcg [dict get $entry mcg] mex [dict get $entry mex]]
    if {[regexp {_s\d+$} [dict get $entry name]]} { dict set inputs s21_aim [dict get $entry s21_aim] }
    return $inputs
}

proc naklin::leverage::has_step {table step} {
    expr {[find_step $table [label $step] 0] ne ""}
}

# The entry of a step by its name, or an error.
proc naklin::leverage::find_step {table name {strict 1}} {
    foreach entry $table {
        if {[dict get $entry name] eq $name} { return $entry }
    }
    if {$strict} { error "no step $name in the study" }
    return ""
}

# The S-parameters of .ac runs, run only where their decks changed, as naklin::rf::measure
# gives them.
proc naklin::leverage::rf_results {study jobs} {
    run $study $jobs
    lmap job $jobs {
        set folder [dict get $job folder]
        set voltages [naklin::rf::read [file join $folder $naklin::rf::output]]
        dict merge [dict create folder $folder file [dict get $voltages file]] [naklin::rf::sparameters $voltages]
    }
}

proc naklin::leverage::run {study jobs} {
    if {![llength $jobs]} return
    naklin::proof::run [dict create jobs [dict get $study jobs] kit [dict get $study kit]] $jobs
}

# Each step at the given corners: VGS(Mrep), the Mex bias sweep and, at the best bias, the
# small-signal figures and mu. Every step is named by its inputs made whole (cgs, mcg, mex).
proc naklin::leverage::evaluate {study steps {corners ""}} {
    if {$corners eq ""} { set corners $naklin::leverage::corners }
    set built {}
    foreach step $steps {
        if {![dict exists $step mcg] || ![dict exists $step mex]} {
            set made [candidate $study $step]
            foreach {key device} {mcg Mcg.nf mex Mex.nf} {
                if {![dict exists $step $key]} { dict set step $key [dict get $made design $device] }
            }
        }
        # Mcg given from the start moves Mb and the mirror, and so the floor; a floor taken from the
        # closed form is raised to where the given Mcg holds it.
        for {set tries 0} {1} {incr tries} {
            set whole [dict create cgs [dict get $step cgs] mcg [dict get $step mcg] mex [dict get $step mex]]
            if {[dict exists $step s21_aim]} { dict set whole s21_aim [dict get $step s21_aim] }
            if {![catch {candidate $study $whole} made]} break
            if {$tries >= 3 || ![regexp {below the headroom floor of (\d+) fingers} $made -> floor]} { error $made }
            dict set step mcg $floor
        }
        lappend built $made
    }

    # VGS(Mrep) at each corner from an operating point with Mex off
    set jobs {}
    foreach made $built {
        foreach name $corners {
            lappend jobs [op_job $study $made $name]
        }
    }
    run $study $jobs
    set sweeps {}
    foreach made $built {
        foreach name $corners {
            set rep [dict get [naklin::size::read_results [file join [dict get $made folder] op_$name op.txt] vrep] vrep]
            lappend sweeps [dict create made $made corner $name rep $rep stage coarse results [dict create] \
                wanted [concat off [grid {*}$naklin::leverage::span $naklin::leverage::coarse]]]
        }
    }

    # the sweeps, all steps and corners in one batch a round
    while 1 {
        set jobs {}
        foreach sweep $sweeps {
            foreach offset [dict get $sweep wanted] { lappend jobs [twotone_job $study $sweep $offset] }
        }
        if {![llength $jobs]} break
        run $study $jobs
        set sweeps [lmap sweep $sweeps { advance [collect $study $sweep] }]
    }

    # the small-signal figures and mu at each corner's best bias
    set jobs {}
    set rf {}
    foreach sweep $sweeps {
        set best [best_offset [dict get $sweep results]]
        lappend jobs [probe_job $study $sweep $best]
        foreach bond [dict get $study targets bond_wire] { lappend rf [rf_job $study $sweep $best $bond] }
    }
    run $study $jobs
    set measured [rf_results $study $rf]

    set table {}
    set index 0
    foreach made $built {
        set targets [dict get $study targets]
        set aim [expr {[dict exists $made inputs s21_aim] ? [dict get $made inputs s21_aim] :
            [dict get $targets s21_db] + [dict get $targets s21_reserve]}]
        set entry [dict create name [label [dict get $made inputs]] cgs [dict get $made inputs cgs] \
            mcg [dict get $made design Mcg.nf] mex [dict get $made design Mex.nf] s21_aim $aim \
            design [dict get $made design] corners [dict create]]
        foreach name $corners {
            set sweep [lindex $sweeps $index]
            set best [best_offset [dict get $sweep results]]
            set probe [probe_results $study $sweep $best]
            set mus [lrange $measured [expr {$index * [llength [dict get $study targets bond_wire]]}] \
                [expr {($index + 1) * [llength [dict get $study targets bond_wire]] - 1}]]
            dict set entry corners $name [figures $study $sweep $best $probe $mus]
            incr index
        }
        lappend table $entry
    }
    return $table
}

# Offsets from low to high in steps, rounded to 0.1 mV.
proc naklin::leverage::grid {low high step} {
    set offsets {}
    for {set k 0} {$low + $k * $step <= $high + 1e-9} {incr k} {
        lappend offsets [format %.4f [expr {$low + $k * $step}]]
    }
    return $offsets
}

# A sign-off corner by its name, or one of the fifteen corner points at 1.2 V (process and
# temperature, resistors and capacitors typical) of the trim.
proc naklin::leverage::corner {study name} {
    foreach point [naklin::size::trim_points [dict get $study corners]] {
        if {[dict get $point name] eq $name} { return $point }
    }
    error "no corner or corner point $name"
}

proc naklin::leverage::op_job {study made name} {
    set corner [corner $study $name]
    set analysis [list "op" "let vrep = v(xlna.rep)" "let supply = -i(Vdd)" "wrdata op.txt vrep supply"]
    dict create folder [file join [dict get $made folder] op_$name] outputs op.txt \
        deck [naklin::size::deck [dict get $made design] [dict get $study targets] $corner [dict get $made netlists] \
            $analysis 0.0 off]
}

# The Mex bias of a sweep's offset: off, or the offset above VGS(Mrep) at the corner.
proc naklin::leverage::bias {sweep offset} {
    if {$offset eq "off"} { return off }
    list vgs [format %.4f [expr {[dict get $sweep rep] + $offset}]]
}

proc naklin::leverage::run_folder {sweep offset} {
    # not through expr, which would read a tag such as 0750 back as an octal number
    if {$offset eq "off"} { set tag off } else { set tag [format %04.0f [expr {$offset * 1e4}]] }
    file join [dict get $sweep made folder] [dict get $sweep corner]_$tag
}

proc naklin::leverage::twotone_job {study sweep offset} {
    set targets [dict get $study targets]
    set corner [corner $study [dict get $sweep corner]]
    set lines [split [naklin::size::circuit_text [dict get $sweep made design] $targets $corner \
        [dict get $sweep made netlists] 0.0 [bias $sweep $offset]] \n]
    naklin::twotone::job [run_folder $sweep $offset] "[dict get $sweep made name] at [dict get $corner name], Mex $offset" \
        $lines src rfout [dict get $corner temp] [dict create f1 [dict get $targets tone1] f2 [dict get $targets tone2]]
}

# The figures of the runs just made, kept in the sweep.
proc naklin::leverage::collect {study sweep} {
    set targets [dict get $study targets]
    foreach offset [dict get $sweep wanted] {
        set folder [run_folder $sweep $offset]
        # The analysis of a run in pure Tcl takes a second or more, so its figures are kept
        # beside the run and read back while they are newer than its samples.
        set kept [file join $folder figures.txt]
        if {[file isfile $kept] && [file mtime $kept] >= [file mtime [file join $folder samples.txt]]} {
            set figures [naklin::text $kept ""]
        } else {
            # A run that the two-tone checks refuse (its steps not uniform, say) gives no figure
            # at its bias, and the study names it in its report rather than stopping.
            if {[catch {naklin::twotone::analyse $folder [dict create f1 [dict get $targets tone1] f2 [dict get $targets tone2]]} figures]} {
                if {$offset eq "off"} { error $figures }
                dict lappend sweep failed [list $offset $figures]
                continue
            }
            dict set figures cpu_s [dict get [naklin::twotone::usage $folder] cpu_s]
            set handle [open $kept w]
            puts -nonewline $handle $figures
            close $handle
        }
        dict set sweep results $offset $figures
    }
    dict set sweep wanted {}
    return $sweep
}

# The next offsets of a sweep: the coarse grid widened while its best lies on an end, then one
# round of each finer step around the best, then none.
proc naklin::leverage::advance {sweep} {
    set results [dict get $sweep results]
    set best [best_offset $results]
    set tried [lsort -real [dict keys [dict remove $results off]]]
    lassign $naklin::leverage::reach lowest highest
    set step $naklin::leverage::coarse
    if {[dict get $sweep stage] eq "coarse"} {
        set wanted {}
        if {$best == [lindex $tried end] && $best + $step <= $highest + 1e-9} {
            set wanted [grid [expr {$best + $step}] [expr {min($best + 2 * $step, $highest)}] $step]
        } elseif {$best == [lindex $tried 0] && $best - $step >= $lowest - 1e-9} {
            set wanted [grid [expr {max($best - 2 * $step, $lowest)}] [expr {$best - $step}] $step]
        }
        set wanted [lmap offset $wanted { if {$offset in [failed_offsets $sweep]} continue; set offset }]
        if {[llength $wanted]} {
            dict set sweep wanted $wanted
            return $sweep
        }
        dict set sweep stage 0
    }
    set stage [dict get $sweep stage]
    if {$stage >= [llength $naklin::leverage::fine]} {
        dict set sweep wanted {}
        return $sweep
    }
    set step [lindex $naklin::leverage::fine $stage]
    set wanted {}
    foreach offset [list [expr {$best - $step}] [expr {$best + $step}]] {
        set offset [format %.4f $offset]
        if {$offset < $lowest - 1e-9 || [dict exists $results $offset] || $offset in [failed_offsets $sweep]} continue
        lappend wanted $offset
    }
    dict set sweep stage [expr {$stage + 1}]
    dict set sweep wanted $wanted
    return $sweep
}

proc naklin::leverage::failed_offsets {sweep} {
    if {![dict exists $sweep failed]} { return {} }
    lmap entry [dict get $sweep failed] { lindex $entry 0 }
}

# The offset of highest IIP3, Mex off left out; the lower of equal ones.
proc naklin::leverage::best_offset {results} {
    set best ""
    foreach offset [lsort -real [dict keys [dict remove $results off]]] {
        set iip3 [dict get $results $offset iip3_dbm]
        if {$best eq "" || $iip3 > [dict get $results $best iip3_dbm]} { set best $offset }
    }
    if {$best eq ""} { error "no bias of Mex was run" }
    return $best
}

# The operating point, S21, S11, the gate drive and NF at f0 at a bias. The gate drive is Mm's
# gate voltage per volt of source EMF (the deck's port source is the EMF behind 50 Ohm).
proc naklin::leverage::probe_job {study sweep offset} {
    set targets [dict get $study targets]
    set corner [corner $study [dict get $sweep corner]]
    set f0 [dict get $targets f0]
    set rs [dict get $targets rs]
    set analysis [list "op" "let supply = -i(Vdd)" "let vrep = v(xlna.rep)" "let v_mid = v(xlna.mid)" \
        "let iex = @n.xlna.xgm.xmex.nsg13_lv_nmos\[ids\]" "let im = @n.xlna.xgm.xmm.nsg13_lv_nmos\[ids\]" \
        "wrdata op.txt supply vrep v_mid iex im" "ac lin 1 $f0 $f0" "let iin = (v(p1) - v(src)) / $rs" \
        "let zin = v(src) / iin" "let zin_re = real(zin)" "let zin_im = imag(zin)" \
        "let drive_re = real(v(xlna.gate))" "let drive_im = imag(v(xlna.gate))" \
        "let s21_re = real(2 * v(rfout))" "let s21_im = imag(2 * v(rfout))" \
        "wrdata ac.txt zin_re zin_im drive_re drive_im s21_re s21_im" "noise v(rfout) Vp1 lin 1 $f0 $f0 1" \
        [format "let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * %.7g * 290 * $rs))" $naklin::size::boltzmann] \
        "wrdata noise.txt nf_db"]
    dict create folder [file join [dict get $sweep made folder] probe_[dict get $sweep corner]] \
        outputs {op.txt ac.txt noise.txt} \
        deck [naklin::size::deck [dict get $sweep made design] $targets $corner [dict get $sweep made netlists] \
            $analysis 0.0 [bias $sweep $offset]]
}

proc naklin::leverage::probe_results {study sweep offset} {
    set folder [file join [dict get $sweep made folder] probe_[dict get $sweep corner]]
    set op [naklin::size::read_results [file join $folder op.txt] {supply vrep v_mid iex im}]
    set ac [naklin::size::read_results [file join $folder ac.txt] {zin_re zin_im drive_re drive_im s21_re s21_im}]
    set noise [naklin::size::read_results [file join $folder noise.txt] nf_db]
    return [dict merge $op $ac $noise]
}

proc naklin::leverage::rf_job {study sweep offset bond} {
    set targets [dict get $study targets]
    set corner [corner $study [dict get $sweep corner]]
    naklin::rf::job [file join [dict get $sweep made folder] mu_[dict get $sweep corner]_[format %.0f [expr {$bond * 1e9}]]nh] \
        "[dict get $sweep made name] at [dict get $corner name]" \
        [naklin::size::circuit_text [dict get $sweep made design] $targets $corner [dict get $sweep made netlists] \
            $bond [bias $sweep $offset]] {src rfout} "dec 40 0.1g 10g [dict get $targets f0]" [dict get $corner temp]
}

# One corner's line of the table.
proc naklin::leverage::figures {study sweep best probe mus} {
    set targets [dict get $study targets]
    set rs [dict get $targets rs]
    set results [dict get $sweep results]
    set at [dict get $results $best]
    set zin [list [dict get $probe zin_re] [dict get $probe zin_im]]
    set s11 [naklin::size::db [naklin::network::mag [naklin::size::reflection $zin $rs]]]
    set phasor [dict get $at phasor_[dict get $at iip3_side]]
    set lowest ""
    set gap ""
    foreach result $mus {
        lassign [naklin::rf::mu_min $result {*}[dict get $targets mu_band]] mu at_f
        if {$lowest eq "" || $mu < $lowest} { set lowest $mu }
        set below [lindex [naklin::size::port_gap $result [lindex [dict get $targets mu_band] 0] \
            [dict get $targets mu] [dict get $targets mu_port]] 0]
        if {$gap eq "" || $below > $gap} { set gap $below }
    }
    set cpu 0.0
    dict for {offset figures} $results { set cpu [expr {$cpu + [dict get $figures cpu_s]}] }
    dict create drive_db [naklin::size::db [naklin::network::mag [list [dict get $probe drive_re] [dict get $probe drive_im]]]] \
        s21_db [naklin::size::db [naklin::network::mag [list [dict get $probe s21_re] [dict get $probe s21_im]]]] \
        s11_db $s11 nf_db [dict get $probe nf_db] supply_ma [expr {[dict get $probe supply] * 1e3}] \
        iex_ma [expr {[dict get $probe iex] * 1e3}] iip3_off_dbm [dict get $results off iip3_dbm] \
        iip3_best_dbm [dict get $at iip3_dbm] best_mv [expr {$best * 1e3}] rep_v [dict get $sweep rep] \
        phase_deg [naklin::im3::degrees $phasor] side [dict get $at iip3_side] mu_min $lowest mu_gap $gap \
        runs [dict size $results] cpu_s $cpu failed [expr {[dict exists $sweep failed] ? [dict get $sweep failed] : {}}] \
        curve [lmap offset [lsort -real [dict keys [dict remove $results off]]] {
            list [expr {$offset * 1e3}] [dict get $results $offset iip3_dbm]
        }]
}

# The stability ceiling of Mcg at a step: mu from 2 to 10 GHz and against 1/|S22| below, at tt,
# ss_hot and ff_cold with each bond wire, for Mcg from the step's own (the floor) up in steps of
# mcg_step fingers to mcg_max, with Mex at the step's best bias at tt and ss_hot (ff_cold takes
# tt's offset). The ceiling is the largest Mcg up to which every count holds the aim.
proc naklin::leverage::mcg_ceiling {study base} {
    variable mcg_step
    set targets [dict get $study targets]
    set floor [dict get $base mcg]
    set offsets [dict create tt [dict get $base corners tt best_mv] ss_hot [dict get $base corners ss_hot best_mv] \
        ff_cold [dict get $base corners tt best_mv]]
    set built {}
    for {set mcg $floor} {$mcg <= [dict get $targets mcg_max]} {incr mcg $mcg_step} {
        lappend built [candidate $study [dict replace [step_inputs $base] mcg $mcg]]
    }
    set jobs {}
    foreach made $built {
        foreach name {tt ss_hot ff_cold} { lappend jobs [op_job $study $made $name] }
    }
    run $study $jobs
    set rf {}
    foreach made $built {
        foreach name {tt ss_hot ff_cold} {
            set rep [dict get [naklin::size::read_results [file join [dict get $made folder] op_$name op.txt] vrep] vrep]
            set sweep [dict create made $made corner $name rep $rep]
            foreach bond [dict get $targets bond_wire] {
                lappend rf [rf_job $study $sweep [format %.4f [expr {[dict get $offsets $name] * 1e-3}]] $bond]
            }
        }
    }
    set measured [rf_results $study $rf]
    set rows {}
    set ceiling ""
    set holding 1
    set index 0
    foreach made $built {
        set lowest ""
        set gap ""
        foreach name {tt ss_hot ff_cold} {
            foreach bond [dict get $targets bond_wire] {
                set result [lindex $measured $index]
                incr index
                lassign [naklin::rf::mu_min $result {*}[dict get $targets mu_band]] mu at
                if {$lowest eq "" || $mu < [lindex $lowest 0]} { set lowest [list $mu $at $name $bond] }
                set below [lindex [naklin::size::port_gap $result [lindex [dict get $targets mu_band] 0] \
                    [dict get $targets mu] [dict get $targets mu_port]] 0]
                if {$gap eq "" || $below > $gap} { set gap $below }
            }
        }
        set holds [expr {[lindex $lowest 0] >= [dict get $targets mu] && $gap <= 0.0}]
        set mcg [dict get $made design Mcg.nf]
        lappend rows [list $mcg {*}$lowest $gap $holds]
        if {$holding && $holds} { set ceiling $mcg } else { set holding 0 }
    }
    if {$ceiling eq ""} { set ceiling $floor }
    return [dict create mcg $ceiling rows $rows floor $floor]
}
