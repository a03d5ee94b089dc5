namespace eval naklin::size {
    namespace import ::naklin::network::*
    variable boltzmann 1.380649e-23
    variable t0 290.0
    variable processes {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable supplies {1.2 1.26}
    variable rsh {typ 260.0 wcs 286.0 bcs 234.0}
    variable carea {typ 1.5e-15 wcs 1.65e-15 bcs 1.35e-15}
    variable cperimeter 40e-18
    variable cap_series 0.055
    variable cells {lna_gm lna_cg lna_bias lna_dac lna_steer lna}
}

# The targets file, read in a safe interpreter. Every key must be a number or a list of numbers.
proc naklin::size::read_targets {path} {
    set entries [naklin::array_of $path target "no targets file"]
    set targets [dict create]
    foreach {key value} $entries {
        foreach number $value {
            if {![string is double -strict $number]} { error "$path: target($key) = '$value' is not a number" }
        }
        dict set targets $key $value
    }
    set needed {f_low f_high f0 rs q supply headroom nf_db s21_db mu mu_band bond_wire finger length
        mcg_max mm_below_zero mex_fingers mex_share ibias is dac rbias rex mrc_w cex_share cin cdec
        rdec rl radd s21_reserve cb tone1 tone2 dac_w dac_l
        im3_check_spread im3_angle im3_bias mu_port}
    foreach key $needed {
        if {![dict exists $targets $key]} { error "$path: no target($key)" }
    }
    return $targets
}

# The [[corner]] tables of the specification.
# The [[table]] blocks of a TOML file, each a dict of its keys and the line it starts on.
# A value is a quoted string, a number, or a list or inline table kept as written.
proc naklin::size::read_blocks {path table missing} {
    set text [naklin::text $path $missing]
    set blocks {}
    set block ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$block ne ""} { lappend blocks $block }
            set block [expr {$line eq "\[\[$table\]\]" ? [dict create line $number] : ""}]
            continue
        }
        if {$block eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([-0-9.eE+]+|true|false)|(\[.*\]|\{.*\}))$} $line -> key text value raw]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set block $key [expr {$text ne "" ? $text : $value ne "" ? $value : $raw}]
    }
    if {$block ne ""} { lappend blocks $block }
    return $blocks
}

proc naklin::size::read_corners {path} {
    set corners [lmap block [read_blocks $path corner "no specification"] {
        dict remove [dict merge [dict create res typ cap typ] $block] line
    }]
    if {![llength $corners]} { error "$path: no \[\[corner\]\]" }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
        }
    }
    return $corners
}

# A bound (min or max) of a [[spec]] row of the specification, found by the row's name.
proc naklin::size::spec_limit {path row key} {
    set rows [lmap block [read_blocks $path spec "no specification"] {
        expr {[dict exists $block name] && [dict get $block name] eq $row ? $block : [continue]}
    }]
    if {![llength $rows]} { error "$path: no \[\[spec\]\] row named $row" }
    if {[llength $rows] > 1} { error "$path: two \[\[spec\]\] rows named $row" }
    set found [lindex $rows 0]
    if {![dict exists $found $key]} { error "$path: the row $row has no $key" }
    set value [dict get $found $key]
    if {![string is double -strict $value]} { error "$path:[dict get $found line]: $row $key = '$value' is not a number" }
    return $value
}

proc naklin::size::set_cap {design name value} {
    set side [cmim_side $value]
    dict set design $name.w $side
    dict set design $name.l $side
    return $design
}

# Capacitance added at the drain, damped by a small series resistor so that it does not
# leave the output nearly lossless near 10 GHz, where mu would fall toward 1.
proc naklin::size::set_drain {design targets value} {
    set design [set_cap $design Cadd $value]
    return [set_res $design Radd [dict get $targets radd] 40.0]
}

proc naklin::size::set_res {design name value width} {
    dict set design $name.w $width
    dict set design $name.l [rppd_length $value $width]
    return $design
}

proc naklin::size::corner_named {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "the specification has no corner $name"
}

# The smallest Mcg, in steps of two fingers, that leaves Mm the headroom at every corner.
proc naklin::size::choose_mcg {design targets curves corners} {
    set floor [dict get $targets headroom]
    set most [dict get $targets mcg_max]
    for {set nf 2} {$nf <= $most} {incr nf 2} {
        dict set design Mcg.nf $nf
        set pairs {}
        foreach corner $corners {
            set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
            # a Mcg so narrow that its current lies past the end of the curves has no headroom to give
            if {[catch {operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] \
                    [dict get $corner temp]} op]} {
                if {![string match "id_ua_um = * lies outside the table" $op]} { error $op }
                lappend pairs [dict get $corner name] -1.0
            } else {
                lappend pairs [dict get $corner name] [dict get $op headroom]
            }
        }
        if {![catch {least_headroom $pairs $floor}]} { return $nf }
    }
    lassign [lsort -real -stride 2 -index 1 $pairs] name headroom
    error [format "no Mcg up to %d fingers of %g um gives Mm %.0f mV of headroom at %s (%.1f mV at %d fingers)" \
        $most [dict get $targets finger] [expr {$floor * 1e3}] $name [expr {$headroom * 1e3}] $most]
}

# Mb's width that puts Mm at its budgeted current at tt.
proc naklin::size::choose_mb {design targets curves corner current} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set low 0.15
    set high 10.0
    for {set k 0} {$k < 40} {incr k} {
        dict set design Mb.w [expr {($low + $high) / 2.0}]
        set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
        if {[dict get $op im] > $current} { set low [dict get $design Mb.w] } else { set high [dict get $design Mb.w] }
    }
    return [expr {round(($low + $high) / 2.0 / 0.005) * 0.005}]
}

proc naklin::size::g3_zero {folder} {
    set path [file join $folder g3_zero.csv]
    foreach line [split [naklin::text $path "no g3 zero table"] \n] {
        lassign [split $line ,] length corner temp vgs
        if {[string is double -strict $length] && abs($length - 0.13) < 1e-6 && $corner eq "tt" && $temp eq "27"} {
            if {![string is double -strict $vgs]} { error "$path: g3 of sg13_lv_nmos has no zero at tt, 27 C" }
            return $vgs
        }
    }
    error "$path: no g3 zero at tt, 27 C for l = 0.13 um"
}

# The sizing, rule by rule, on the inputs that the leverage study commits (inputs: cgs, mcg,
# mex and s21_aim, the predicted S21 at ss_hot that the drain network keeps, and for the trim
# window and best_NAME of each sign-off corner; any left out falls back to the closed form). Returns the design and the figures the report needs.
# The sizing at the largest current of Mm that holds the supply aim at every process
# corner and temperature at 1.2 and 1.26 V, with Mex at its bias and the DAC counted.
proc naklin::size::choose {targets corners curves folder run {inputs {}}} {
    set overhead [expr {[dict get $targets ibias] + [dict get $targets dac]}]
    set current [expr {([dict get $targets supply] - $overhead) / (1.0 + [dict get $targets mex_share])}]
    set aim [dict get $targets supply]
    set found 0
    for {set pass 1} {$pass <= 6} {incr pass} {
        set chosen [choose_at $targets $corners $curves $folder $run $current $inputs]
        set worst [lindex [lsort -real -index 3 [supply_table [dict get $chosen design] $targets $curves]] end]
        if {[lindex $worst 3] <= $aim} { set found 1; break }
        set current [expr {$current * (1.0 - ([lindex $worst 3] - $aim) / [lindex $worst 3]) - 1e-6}]
    }
    if {!$found} {
        error [format "the supply stays above %.3f mA: %.3f mA at %s, %s C, %s V" [expr {$aim * 1e3}] \
            [expr {[lindex $worst 3] * 1e3}] {*}[lrange $worst 0 2]]
    }

    # the DAC string over the window
    set trim [trim [dict get $chosen design] $targets $corners $inputs]
    dict set chosen design [dict get $trim design]
    return [dict merge $chosen [dict create worst $worst passes $pass trim $trim inputs $inputs]]
}

# Predicted supply at every process corner and temperature at 1.2 and 1.26 V, with the
# resistors typical, as rows of process, temperature, supply voltage and current.
proc naklin::size::supply_table {design targets curves {mex ""}} {
    variable processes
    variable temperatures
    variable supplies
    set rows {}
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                set op [operating_point $design $targets [dict get $curves $process,$temp] $vdd typ $temp $mex]
                lappend rows [list $process $temp $vdd [dict get $op supply] [dict get $op im] [dict get $op iex]]
            }
        }
    }
    return $rows
}

proc naklin::size::choose_at {targets corners curves folder run current {inputs {}}} {
    set finger [dict get $targets finger]
    set length [dict get $targets length]
    set nominal [corner_named $corners tt]
    set tt [dict get $curves tt,27]
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set design [dict create]
    foreach device {Mm Mex Mcg Mb Mrc Mrep} { dict set design $device.l $length }

    # Mm: wide at the budgeted current, its VGS below the g3 zero at tt
    set zero [g3_zero $folder]
    set vgs [expr {$zero - [dict get $targets mm_below_zero]}]
    set density [expr {[dc $tt $vgs id_ua_um] * 1e-6}]
    set nf [expr {4 * max(1, round($current / ($density * $finger) / 4.0))}]
    dict set design Mm.w $finger
    dict set design Mm.nf $nf

    # Mex at a fifth of Mm's current, its bias a tap above the replica Mrep
    set nex [expr {[dict exists $inputs mex] ? [dict get $inputs mex] : [dict get $targets mex_fingers]}]
    set wex [expr {$nex * $finger}]
    dict set design Mex.w $finger
    dict set design Mex.nf $nex
    set vgs_ex [vgs_at $tt [expr {[dict get $targets mex_share] * $current / $wex}]]
    set rep [vgs_at $tt [expr {[dict get $targets is] / $wex}]]
    if {$vgs_ex <= $rep} { error "Mex's bias ([format %.3f $vgs_ex] V) lies below VGS of Mrep ([format %.3f $rep] V)" }
    dict set design Mrep.w $finger
    dict set design Mrep.nf $nex
    dict set design Mex.offset [expr {$vgs_ex - $rep}]
    set cgg_ex [expr {[lindex [ymatrix $tt [expr {[dict get $targets mex_share] * $current / $wex}] $wex $f0 $f0] 0 1] / $w0}]
    set share [dict get $targets cex_share]
    set design [set_cap $design Cex [expr {$share / (1.0 - $share) * $cgg_ex}]]

    # fixed passives and first guesses of the inductors
    set design [set_cap $design Cin [dict get $targets cin]]
    set design [set_cap $design Cdec [dict get $targets cdec]]
    set design [set_res $design Rdec [dict get $targets rdec] 10.0]
    set design [set_res $design RL [dict get $targets rl] 40.0]
    set design [set_res $design Rbias [dict get $targets rbias] 0.5]
    set design [set_cap $design Cb [dict get $targets cb]]
    set design [set_res $design Rex [dict get $targets rex] 0.5]
    set design [set_cap $design CGS 200e-15]
    set design [set_cap $design Cout 350e-15]
    dict set design LS 1.5e-9
    dict set design LG 10e-9
    dict set design LL 12e-9
    dict set design Mrc.w [dict get $targets mrc_w]
    dict set design Mrc.nf 1
    dict set design Mb.nf 1
    dict set design Mb.w [expr {$nf * $finger * [dict get $targets ibias] / $current}]
    dict set design Mcg.w $finger
    dict set design Mcg.nf 80

    # Rsub as drawn since the first cells, 5.0 kOhm at res_typ
    dict set design Rsub.w 0.5
    dict set design Rsub.l 9.6

    # switches, logic, the string current's mirror and the steering branch
    set design [fixed_devices $design $targets]
    dict set design steer_load [steer_load $design $targets $nominal $run]

    # Mcg from the headroom, Mb for the current, twice, since each moves `mid`
    dict set design mirror 1.0
    foreach pass {1 2} {
        dict set design Mcg.nf [expr {[dict exists $inputs mcg] ? [dict get $inputs mcg] : [choose_mcg $design $targets $curves $corners]}]
        dict set design Mb.w [choose_mb $design $targets $curves $nominal $current]
        dict set design mirror [calibrate_mirror $design $targets $curves $nominal $run]
        dict set design Mb.w [choose_mb $design $targets $curves $nominal $current]
    }
    dict set design Mb2.w [dict get $design Mb.w]

    # CGS for the lowest NF at ss_hot with the gain aim met there, or as the study chose it,
    # then LS, LG, LL and Cout. The gain is taken with Mex at the bottom of the DAC, so that
    # every code holds the aim, and the noise with Mex at its design bias.
    set hot [corner_named $corners ss_hot]
    set bottom [list offset [dac_floor $targets]]
    set aim [expr {[dict exists $inputs s21_aim] ? [dict get $inputs s21_aim] : [dict get $targets s21_db] + [dict get $targets s21_reserve]}]
    set best ""
    set scan {}
    set step 50e-15
    set candidates {}
    if {[dict exists $inputs cgs]} {
        set candidates [list [dict get $inputs cgs]]
        set passes {given}
    } else {
        for {set k 1} {$k <= 16} {incr k} { lappend candidates [expr {$k * $step}] }
        set passes {coarse fine}
    }
    foreach pass $passes {
        foreach cgs $candidates {
            set trial [match [set_cap $design CGS $cgs] $targets $curves $nominal]
            set nf_db [dict get [evaluate $trial $targets $curves $hot] noise nf_db]
            set s21 [dict get [evaluate $trial $targets $curves $hot 0 $bottom] s21_db]
            lappend scan [list $cgs $nf_db $s21]
            set ok [expr {$s21 >= $aim}]
            if {$best eq "" || ($ok && (![dict get $best ok] || $nf_db < [dict get $best nf_db])) ||
                (!$ok && ![dict get $best ok] && $s21 > [dict get $best s21])} {
                set best [dict create ok $ok nf_db $nf_db s21 $s21 design $trial cgs $cgs]
            }
        }
        set centre [dict get $best cgs]
        set candidates [list [expr {$centre - $step / 2.0}] [expr {$centre + $step / 2.0}]]
    }
    set design [dict get $best design]

    # surplus gain at ss_hot goes into capacitance at the drain
    if {[dict get $best ok]} {
        set low 0.0
        set high 2e-12
        for {set k 0} {$k < 10} {incr k} {
            set added [expr {($low + $high) / 2.0}]
            set trial [match [set_drain $design $targets $added] $targets $curves $nominal]
            if {[dict get [evaluate $trial $targets $curves $hot 0 $bottom] s21_db] >= $aim} { set low $added } else { set high $added }
        }
        if {$low >= 20e-15} { set design [match [set_drain $design $targets $low] $targets $curves $nominal] }
    }

    # the headroom again with the final inductors; a Mcg that the study chose must hold it
    set check [choose_mcg $design $targets $curves $corners]
    if {$check > [dict get $design Mcg.nf]} {
        if {[dict exists $inputs mcg]} {
            error "Mcg of [dict get $inputs mcg] fingers is below the headroom floor of $check fingers"
        }
        dict set design Mcg.nf $check
        set design [match $design $targets $curves $nominal]
    }
    return [dict create design $design scan $scan zero $zero current $current rep $rep]
}

# Devices that the sizing does not solve for: the switch tree and inverters of lna_dac, the
# EN_MAIN switch, the second mirror leg and the PMOS mirror of lna_bias, and lna_steer.
proc naklin::size::fixed_devices {design targets} {
    set length [dict get $targets length]
    set n [dict get $targets logic_n_w]
    set p [dict get $targets logic_p_w]
    set devices [list Meninv_n $n Meninv_p $p Men_n $n Men_p $p Mpull $n \
        Mstinv_n $n Mstinv_p $p Mst_n $n Mst_p $p Mhold $n]
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend devices Minv${bit}n $n Minv${bit}p $p
        for {set k 0} {$k < (16 >> $bit)} {incr k} { lappend devices Msel${bit}_$k [dict get $targets switch_w] }
    }
    foreach {device w} $devices {
        dict set design $device.w $w
        dict set design $device.l $length
    }
    foreach {device nf} {Mpd 2 Mps 1} {
        dict set design $device.w [dict get $targets mirror_p_w]
        dict set design $device.l [dict get $targets mirror_p_l]
        dict set design $device.nf $nf
    }
    dict set design Mb2.l $length
    dict set design Mrc2.w [dict get $targets mrc_w]
    dict set design Mrc2.l $length
    dict set design Msteer.w [dict get $targets finger]
    dict set design Msteer.l $length
    dict set design Msteer.nf [dict get $targets msteer_fingers]
    set design [set_cap $design Ccouple [dict get $targets ccouple]]
    return [set_res $design Rsd [dict get $targets rsd] 0.5]
}

# The load that lna_steer puts on the drain in the maximum mode, with Msteer's gate held at
# VSS, as a series R and C at f0 from an ngspice .ac at the corner. Msteer's junctions are
# not in the curves.
proc naklin::size::steer_load {design targets corner run} {
    set l [dict get $targets length]
    set f0 [dict get $targets f0]
    set lines [list "* steering branch off at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" ".temp [dict get $corner temp]" \
        "Vdrain drain 0 dc [dict get $corner vdd] ac 1" \
        "XCcouple drain sd cap_cmim w=[dict get $design Ccouple.w]u l=[dict get $design Ccouple.l]u" \
        "XMsteer sd 0 0 0 sg13_lv_nmos w=[dict get $design Msteer.w]u l=${l}u m=[dict get $design Msteer.nf]" \
        "XRsd sd 0 0 rppd w=[dict get $design Rsd.w]u l=[dict get $design Rsd.l]u b=0" \
        ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" "set wr_singlescale" \
        "option numdgt=15" "ac lin 1 $f0 $f0" "let z = -1 / i(Vdrain)" "let z_re = real(z)" "let z_im = imag(z)" \
        "wrdata steer.txt z_re z_im" ".endc" ".end" ""]
    set folder [file join [dict get $run work] steer]
    naklin::ngspice::batch [list [dict create folder $folder deck [join $lines \n] outputs steer.txt]] 1 [dict get $run kit]
    set z [read_results [file join $folder steer.txt] {z_re z_im}]
    if {[dict get $z z_im] >= 0} { error "the steering branch is not capacitive at f0: [dict get $z z_im] Ohm" }
    return [list [dict get $z z_re] [expr {-1.0 / (2.0 * acos(-1) * $f0 * [dict get $z z_im])}]]
}

# The lowest tap of the DAC that can be drawn: Is across the shortest segment 0, rounded up
# to 0.1 mV.
proc naklin::size::dac_floor {targets} {
    return [expr {ceil([dict get $targets is] * [rppd_value [dict get $targets dac_w] 0.5 typ 27.0] / 1e-4) * 1e-4}]
}

# LS and LG for the input, then LL and Cout for the output, twice, because the output
# network reaches back to the input through the gate-drain capacitance of Mm.
proc naklin::size::match {design targets curves corner} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    foreach pass {1 2} {
        set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
        set input [input_match $design $targets $tables $op $corner]
        foreach name {LS LG} { dict set design $name [format %.4g [dict get $input $name]] }
        set output [output_match $design $targets $tables $op $corner]
        dict set design LL [format %.4g [dict get $output LL]]
        set design [set_cap $design Cout [dict get $output Cout]]
    }
    return $design
}

# The corner of least headroom, from a list of corner and headroom pairs, or an error
# where it falls below the floor.
proc naklin::size::least_headroom {pairs floor} {
    if {![llength $pairs] || [llength $pairs] % 2} { error "no corner headroom to judge" }
    set worst ""
    foreach {name headroom} $pairs {
        if {![string is double -strict $headroom]} { error "headroom at $name is '$headroom', not a number" }
        if {$worst eq "" || $headroom < [lindex $worst 1]} { set worst [list $name $headroom] }
    }
    lassign $worst name headroom
    if {$headroom < $floor} {
        error [format "Mm has %.1f mV of headroom at %s, below %.0f mV" [expr {$headroom * 1e3}] $name [expr {$floor * 1e3}]]
    }
    return $worst
}

proc naklin::size::main {arguments} {
    variable processes
    variable temperatures
    variable supplies
    set options [naklin::options size [dict create -curves design/curves -targets design/targets.tcl \
        -spec signoff/lna.limits.toml -design design -out design/sizes.tcl \
        -report doc/sizing_report.rst -work build/size -jobs 1 -kit $naklin::ngspice::kit \
        -extracted build/extracted/lna_gm.spice -benches benches -leverage design/leverage.tcl] $arguments]
    set folder [dict get $options -curves]
    set targets [read_targets [dict get $options -targets]]
    set corners [read_corners [dict get $options -spec]]
    set curves [dict create]
    foreach process $processes {
        foreach temp $temperatures {
            dict set curves $process,$temp [curves $folder $process $temp]
        }
    }

    set run [dict create work [dict get $options -work] jobs [dict get $options -jobs] kit [dict get $options -kit]]
    set study [read_study [dict get $options -leverage]]
    set chosen [choose $targets $corners $curves $folder $run [dict get $study inputs]]
    set design [dict get $chosen design]
    file mkdir [file dirname [dict get $options -out]] [file dirname [dict get $options -report]]
    set trim [dict get $chosen trim]
    set codes [dict create]
    foreach corner $corners {
        dict set codes [dict get $corner name] [code_of $trim [dict get $corner name]]
    }
    write_sizes [dict get $options -out] $design $targets $codes

    # The written block must be the one that the study ran (design review RZ4).
    set differences [against_study [dict get $options -out] $study]
    if {[llength $differences]} {
        error "the sizes differ from the leverage study's candidate in [dict get $options -leverage]:\n  [join $differences "\n  "]"
    }

    # The checks simulate the hand-written netlists, so they must hold the new sizes.
    set differences [naklin::sizes::compare [naklin::sizes::read [dict get $options -out]] \
        [design_instances [dict get $options -design]]]
    if {[llength $differences]} {
        error "the hand-written netlists in [dict get $options -design] differ from the new sizes in\
            [dict get $options -out]:\n  [join $differences "\n  "]"
    }
    set checks [simulate $design $targets $corners [dict get $options -design] $run $codes]
    dict set checks codes $codes

    # the IM3 model against two-tone runs at tt, around the study's best bias there
    set nominal [corner_named $corners tt]
    set best [dict get $study inputs best_tt]
    set spread [dict get $targets im3_check_spread]
    dict set checks im3 [im3_check $design $targets $curves $nominal [dict get $options -design] $run \
        [list [expr {$best - $spread}] $best [expr {$best + $spread}]]]

    # the drawn gate of Mm against the schematic, at tt and ss_hot
    dict set checks gate [gate_study $design $targets $curves $corners [dict get $options -design] \
        [dict get $options -extracted] $run]
    # the benches of the specification at tt, with rfmode = 1 and 0
    dict set checks benches [bench_study $corners [dict get $options -design] [dict get $options -benches] $run]
    dict set checks limits [dict create nf_max [spec_limit [dict get $options -spec] nf_max max] \
        s11_max [spec_limit [dict get $options -spec] s11_max max]]
    write_report [dict get $options -report] $chosen $targets $corners $curves $checks
    puts "size: [dict get $options -out] and [dict get $options -report] written"
    return 0
}

# Every instance of the design's netlists, leaving out instances of the design's own cells.
proc naklin::size::design_instances {folder} {
    set all [dict create]
    set cells {}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        set text [naklin::text $path "no netlist"]
        foreach {- cell} [regexp -all -inline -line {^\s*\.subckt\s+(\S+)} $text] { lappend cells [string tolower $cell] }
        set all [dict merge $all [naklin::spice::instances $path]]
    }
    dict for {name instance} $all {
        if {[string tolower [dict get $instance model]] in $cells} { dict unset all $name }
    }
    return $all
}

# The leverage study's choices (its inputs of the sizing) and the chosen candidate's device
# values and values, from the file that `naklin leverage` writes.
proc naklin::size::read_study {path} {
    set choices [naklin::array_of $path choice "no leverage study"]
    set inputs [dict create]
    foreach key {cgs mcg mex s21_aim window best_tt best_ss_hot best_ff_cold} {
        if {![dict exists $choices $key]} { error "$path: no choice($key)" }
        foreach number [dict get $choices $key] {
            if {![string is double -strict $number]} { error "$path: choice($key) = '[dict get $choices $key]' is not a number" }
        }
        dict set inputs $key [dict get $choices $key]
    }
    if {[llength [dict get $inputs window]] != 2} { error "$path: choice(window) is not two ends" }
    foreach key {mcg mex} {
        if {![string is integer -strict [dict get $inputs $key]]} { error "$path: choice($key) is not a count of fingers" }
    }
    return [dict create path $path inputs $inputs sizes [naklin::sizes::read $path] \
        values [naklin::array_of $path value "no leverage study"]]
}

# Every size and value of a written sizes file against the study's candidate, each named where
# it differs or where one side lacks it.
proc naklin::size::against_study {path study} {
    set written [dict create size [naklin::sizes::read $path] value [naklin::array_of $path value "no sizes file"]]
    set theirs [dict create size [dict get $study sizes] value [dict get $study values]]
    set flat [dict create]
    foreach side {written theirs} {
        dict for {device params} [dict get [set $side] size] {
            dict for {param number} $params { dict set flat $device.$param $side $number }
        }
        dict for {name number} [dict get [set $side] value] { dict set flat $name $side $number }
    }
    set differences {}
    foreach name [lsort -dictionary [dict keys $flat]] {
        set entry [dict get $flat $name]
        if {![dict exists $entry written]} { lappend differences "$name: [dict get $entry theirs] in the study, not written here"; continue }
        if {![dict exists $entry theirs]} { lappend differences "$name: [dict get $entry written] here, not in the study"; continue }
        set a [dict get $entry written]
        set b [dict get $entry theirs]
        if {![string is double -strict $b]} { lappend differences "$name: '$b' in the study is not a number"; continue }
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} { lappend differences "$name: $a here, $b in the study" }
    }
    return $differences
}
