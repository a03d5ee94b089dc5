# The block at one corner as a circuit for a bench: the kit's corner libraries, the netlists,
# the supply, the inductors as the lumped L and series R of the plan, and IBIAS as an ideal
# source from the supply, in the maximum mode. The RF input is the node src ahead of LG and
# the output is rfout. The VDD pin is fed through a bond wire of the given inductance, or
# directly. mex = {code K} sets TRIM0 to TRIM3. {vgs V} and off hold `vdac` with a bench
# source at V or at VSS, against the switch tree at code 0, which moves only the string.
proc naklin::size::circuit_text {design targets corner folder {bond 0.0} {mex ""}} {
    variable cells
    set q [dict get $targets q]
    set vdd [dict get $corner vdd]
    set w0 [expr {2.0 * acos(-1) * [dict get $targets f0]}]
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"]
    foreach cell $cells {
        lappend lines ".include [file normalize [file join $folder $cell.spice]]"
    }
    lappend lines "Xlna vddpin 0 rfin deg load rfout ibias en_main 0 0 trim0 trim1 trim2 trim3 lna" \
        "Vdd vdd 0 $vdd" "Ven en_main 0 $vdd"
    if {$bond > 0} {
        lappend lines "Lbond vdd vddpin $bond"
    } else {
        lappend lines "Vbond vdd vddpin 0"
    }
    foreach {name a b value} [list LG src rfin [dict get $design LG] LS deg 0 [dict get $design LS] \
                                  LL vdd load [dict get $design LL]] {
        lappend lines "L$name $a ${name}_r $value" \
            [format "R$name ${name}_r $b %.6g" [expr {$w0 * $value / $q}]]
    }
    lappend lines "Ibias vdd ibias [dict get $targets ibias]"
    set code 0
    switch -- [lindex $mex 0] {
        code {
            set code [lindex $mex 1]
            if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "no tap $code on the DAC string" }
        }
        vgs { lappend lines [format "Vmex xlna.vdac 0 %.6f" [lindex $mex 1]] }
        off { lappend lines "Vmex xlna.vdac 0 0" }
        default { error "no bias of Mex given for the bench ('$mex')" }
    }
    for {set bit 0} {$bit < 4} {incr bit} {
        lappend lines "Vtrim$bit trim$bit 0 [expr {($code >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# A bench deck with noiseless 50 Ohm ports, src driven with 1 V. analysis is the list of
# lines inside .control after the setup.
proc naklin::size::deck {design targets corner folder analysis {bond 0.0} {mex ""}} {
    set rs [dict get $targets rs]
    set lines [list "* lna at [dict get $corner name]" \
        [circuit_text $design $targets $corner $folder $bond $mex] ".temp [dict get $corner temp]" \
        "Vp1 p1 0 dc 0 ac 1" "Rp1 p1 src $rs noisy=0" "Rp2 rfout 0 $rs noisy=0" \
        ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" \
        "set wr_singlescale" "option numdgt=15" {*}$analysis ".endc" ".end" ""]
    return [join $lines \n]
}

# A file of wrdata with one row: every expected name must be there, once, as a number.
# The first column is the scale that wrdata puts in front, and is read only with scale.
proc naklin::size::read_results {path names {scale 0}} {
    set text [naklin::text $path "no results file"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} { error "$path: [llength $lines] lines where a header and one row were expected" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $header] != [llength $values]} { error "$path: [llength $values] values under [llength $header] names" }
    set result [dict create]
    set first [expr {$scale ? 0 : 1}]
    foreach name [lrange $header $first end] value [lrange $values $first end] {
        if {![string is double -strict $value]} { error "$path: $name = '$value' is not a number" }
        if {[dict exists $result $name]} { error "$path: $name appears twice" }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} { error "$path: no $name" }
    }
    return $result
}

# Operating point and the small-signal figures at f0 of the block, with Mex as mex says.
proc naklin::size::probe_job {design targets corner folder run mex} {
    variable boltzmann
    set mm {@n.xlna.xgm.xmm.nsg13_lv_nmos}
    set f0 [dict get $targets f0]
    set rs [dict get $targets rs]
    set analysis [list \
        "save all ${mm}\[gm\] ${mm}\[vdss\] ${mm}\[ids\] @n.xlna.xgm.xmex.nsg13_lv_nmos\[ids\]" \
        "op" \
        "let gm_m = ${mm}\[gm\]" "let vdsat_m = ${mm}\[vdss\]" "let im = ${mm}\[ids\]" \
        "let iex = @n.xlna.xgm.xmex.nsg13_lv_nmos\[ids\]" \
        "let v_mid = v(xlna.mid)" "let v_deg = v(deg)" "let supply = -i(Vdd)" \
        "wrdata op.txt gm_m vdsat_m im iex v_mid v_deg supply" \
        "ac lin 1 $f0 $f0" \
        "let iin = (v(p1) - v(src)) / $rs" \
        "let zin = v(src) / iin" "let zgate = v(xlna.gate) / iin" "let s21 = 2 * v(rfout)" \
        "let zin_re = real(zin)" "let zin_im = imag(zin)" \
        "let zgate_re = real(zgate)" "let zgate_im = imag(zgate)" \
        "let s21_re = real(s21)" "let s21_im = imag(s21)" \
        "wrdata ac.txt zin_re zin_im zgate_re zgate_im s21_re s21_im" \
        "noise v(rfout) Vp1 lin 1 $f0 $f0 1" \
        [format "let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * %.7g * 290 * $rs))" $boltzmann] \
        "wrdata noise.txt nf_db" \
        "set filetype=ascii" "write noise.raw"]
    return [dict create folder $run deck [deck $design $targets $corner $folder $analysis 0.0 $mex] \
        outputs {op.txt ac.txt noise.txt noise.raw}]
}

proc naklin::size::probe_results {run rs} {
    set op [read_results [file join $run op.txt] {gm_m vdsat_m im iex v_mid v_deg supply}]
    set ac [read_results [file join $run ac.txt] {zin_re zin_im zgate_re zgate_im s21_re s21_im}]
    set noise [read_results [file join $run noise.txt] nf_db]
    set contributions [naklin::noise::contributions [file join $run noise.raw] $rs]
    if {abs([dict get $contributions nf_db] - [dict get $noise nf_db]) > 1e-6} {
        error "$run: NF of the contributions [dict get $contributions nf_db] dB, of the run [dict get $noise nf_db] dB"
    }
    return [dict merge $op $ac $noise [dict create noise_parts [dict get $contributions parts] \
        noise_elements [dict get $contributions elements]]]
}

# Predicted against simulated: the relative difference, or an error past the limit.
proc naklin::size::agree {name predicted measured limit} {
    foreach value [list $predicted $measured] {
        if {![string is double -strict $value]} { error "$name: '$value' is not a number" }
    }
    if {$measured == 0} { error "$name: the simulated value is zero" }
    set ratio [expr {double($predicted) / $measured - 1.0}]
    if {abs($ratio) > $limit} {
        error [format "%s: predicted %.4g against %.4g simulated, %+.1f%% (limit %.0f%%)" \
            $name $predicted $measured [expr {100.0 * $ratio}] [expr {100.0 * $limit}]]
    }
    return $ratio
}

# Predicted against simulated in the same unit: the difference, or an error past the limit.
proc naklin::size::near {name predicted measured limit} {
    foreach value [list $predicted $measured] {
        if {![string is double -strict $value]} { error "$name: '$value' is not a number" }
    }
    set difference [expr {double($predicted) - $measured}]
    if {abs($difference) > $limit} {
        error [format "%s: predicted %.4g against %.4g simulated, %+.4g off (limit %g)" \
            $name $predicted $measured $difference $limit]
    }
    return $difference
}

# The simulated checks of the sizing on the hand-written netlists: the operating point and
# the small-signal figures at f0 at each sign-off corner at its predicted code, and the supply
# at every process corner and temperature at 1.2 and 1.26 V at the top code.
proc naklin::size::simulate {design targets corners folder run codes} {
    variable processes
    variable temperatures
    variable supplies
    set list {}
    set runs [dict create]
    foreach corner $corners {
        set folder_run [file join [dict get $run work] probe_[dict get $corner name]]
        lappend list [probe_job $design $targets $corner $folder $folder_run [list code [dict get $codes [dict get $corner name]]]]
        dict set runs probe,[dict get $corner name] $folder_run
    }
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                set name ${process}_[naklin::characterise::temperature_name $temp]_[string map {. p} $vdd]
                set corner [dict create name $name process $process temp $temp vdd $vdd res typ cap typ]
                set folder_run [file join [dict get $run work] supply_$name]
                set analysis [list "op" "let supply = -i(Vdd)" "let im = @n.xlna.xgm.xmm.nsg13_lv_nmos\[ids\]" \
                    "let iex = @n.xlna.xgm.xmex.nsg13_lv_nmos\[ids\]" "let v_mid = v(xlna.mid)" \
                    "wrdata op.txt supply im iex v_mid"]
                lappend list [dict create folder $folder_run deck [deck $design $targets $corner $folder $analysis 0.0 {code 15}] \
                    outputs op.txt]
                dict set runs supply,$process,$temp,$vdd $folder_run
            }
        }
    }
    naklin::ngspice::batch $list [dict get $run jobs] [dict get $run kit]

    # S-parameters and mu with the VDD pin fed through each bond wire
    set rf_jobs {}
    set rf_keys {}
    foreach corner $corners {
        foreach bond [dict get $targets bond_wire] {
            set name [dict get $corner name]_[format %.0f [expr {$bond * 1e9}]]nh
            lappend rf_jobs [naklin::rf::job [file join [dict get $run work] sparam_$name] "lna at $name" \
                [circuit_text $design $targets $corner $folder $bond [list code [dict get $codes [dict get $corner name]]]] {src rfout} \
                "dec 40 0.1g 10g [dict get $targets f0]" [dict get $corner temp]]
            lappend rf_keys sparam,[dict get $corner name],$bond
        }
    }
    set measured [naklin::rf::measure $rf_jobs [dict get $run jobs] [dict get $run kit]]

    set results [dict create]
    foreach key $rf_keys result $measured {
        lassign [naklin::rf::mu_min $result {*}[dict get $targets mu_band]] lowest at
        set s21 [naklin::rf::mu_at $result [dict get $targets f0] s21_db]
        set s22 [naklin::rf::mu_at $result $at s22_db]
        dict set results $key [dict create mu_min $lowest mu_frequency $at \
            mu_low [naklin::rf::mu_at $result 0.1e9] s21_db $s21 port [expr {10.0 ** (-$s22 / 20.0)}] \
            port_gap [port_gap $result [lindex [dict get $targets mu_band] 0] [dict get $targets mu] \
                [dict get $targets mu_port]]]
    }
    dict for {key folder_run} $runs {
        if {[string match probe,* $key]} {
            dict set results $key [probe_results $folder_run [dict get $targets rs]]
        } else {
            dict set results $key [read_results [file join $folder_run op.txt] {supply im iex v_mid}]
        }
    }
    return $results
}

# The ratio of Mm's current in an ngspice operating point of the mirror at tt to the closed
# form. Mb is one narrow finger and its replica holds its drain well below `mid`, and
# neither lies in the curves, which hold 1.8 um fingers at VDS = 0.5 V.
proc naklin::size::calibrate_mirror {design targets curves corner run} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
    set l [dict get $targets length]
    set lines [list "* mirror of Mm at [dict get $corner name]" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]" \
        "Vdd vdd 0 [dict get $corner vdd]" "Ibias vdd nin [dict get $targets ibias]" \
        "XMrc nin vdd nrep 0 sg13_lv_nmos w=[dict get $design Mrc.w]u l=${l}u" \
        "XMb nrep nin 0 0 sg13_lv_nmos w=[dict get $design Mb.w]u l=${l}u" \
        [format "Vmid mid 0 %.6f" [dict get $op mid]] [format "Vdeg deg 0 %.6f" [dict get $op deg]] \
        "XMm mid nin deg 0 sg13_lv_nmos w=[dict get $targets finger]u l=${l}u m=[dict get $design Mm.nf]" \
        ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" "set wr_singlescale" \
        "option numdgt=15" "op" "let im = -i(Vmid)" "wrdata mirror.txt im" ".endc" ".end" ""]
    set folder [file join [dict get $run work] mirror]
    naklin::ngspice::batch [list [dict create folder $folder deck [join $lines \n] outputs mirror.txt]] 1 [dict get $run kit]
    set simulated [dict get [read_results [file join $folder mirror.txt] im] im]
    return [expr {[dict get $design mirror] * $simulated / [dict get $op im]}]
}

# The second simulation of the IM3 model: two-tone runs of the block at tt with Mex off
# and at biases spread around the predicted best, each giving the IM3 phasors referred to the
# fundamentals by the direct DFT, beside the model's phasors at the same bias. Two more runs
# with Mex off show what the model leaves out: one with the body of Mcg held to its source at
# RF by a bench capacitor, as the model has it, and one with rfmode = 0 on every device.
proc naklin::size::im3_check {design targets curves corner folder run offsets} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set options [dict create f1 [dict get $targets tone1] f2 [dict get $targets tone2]]
    set quasistatic [file join [dict get $run work] quasistatic]
    file mkdir $quasistatic
    foreach cell {lna_gm lna_cg} {
        set handle [open [file join $quasistatic $cell.spice] w]
        puts $handle "* $cell without rfmode, written by naklin::size::im3_check from [file join $folder $cell.spice]"
        puts -nonewline $handle [naklin::gate::without_rfmode [file join $folder $cell.spice]]
        close $handle
    }
    foreach cell $naklin::size::cells {
        if {$cell ni {lna_gm lna_cg}} { file copy -force [file join $folder $cell.spice] [file join $quasistatic $cell.spice] }
    }

    set jobs {}
    set cases {}
    foreach bias [linsert $offsets 0 off] {
        if {$bias eq "off"} {
            set mex off
        } else {
            set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] \
                [dict get $corner temp] [list offset $bias]]
            set mex [list vgs [dict get $op vgs_ex]]
        }
        lappend cases [list bias $bias $folder $mex {}]
    }
    lappend cases [list body off $folder off {Cbody xlna.bcg xlna.mid 1n}] [list quasistatic off $quasistatic off {}]
    foreach entry $cases {
        lassign $entry kind bias netlists mex extra
        set name twotone_[dict get $corner name]_${kind}_[expr {$bias eq "off" ? "off" : [format %.0fmv [expr {$bias * 1e3}]]}]
        set lines [split [circuit_text $design $targets $corner $netlists 0.0 $mex] \n]
        if {$extra ne ""} { lappend lines $extra }
        lappend jobs [naklin::twotone::job [file join [dict get $run work] $name] "lna at $name" \
            $lines src rfout [dict get $corner temp] $options]
    }
    naklin::ngspice::batch $jobs [dict get $run jobs] [dict get $run kit]

    set rows {}
    set diagnostics [dict create]
    foreach entry $cases job $jobs {
        lassign $entry kind bias
        set simulated [naklin::twotone::analyse [dict get $job folder] $options]
        if {$kind ne "bias"} {
            dict set diagnostics $kind $simulated
            continue
        }
        set mex [expr {$bias eq "off" ? "off" : [list offset $bias]}]
        set predicted [at_bias $design $targets $curves $corner $mex]
        lappend rows [dict create bias $bias simulated $simulated predicted $predicted \
            vgs_ex [dict get $predicted op vgs_ex]]
    }
    return [dict create rows $rows diagnostics $diagnostics]
}

# The gate of the drawn Mm against the schematic at rfmode = 1 and 0, at the operating point
# that the model gives at tt and at ss_hot, with Mex at the design's bias. The difference at
# ss_hot, as a capacitance and a series resistance at the gate, is put into the model to see
# what it does to NF there.
proc naklin::size::gate_study {design targets curves corners folder extracted run} {
    set netlists [naklin::gate::variants [file join $folder lna_gm.spice] $extracted \
        [file join [dict get $run work] gate]]
    set result [dict create]
    foreach name {tt ss_hot} {
        set corner [corner_named $corners $name]
        set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
        set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
        set operating [dict create gate [expr {[dict get $op vgs_m] + [dict get $op deg]}] DEG [dict get $op deg] \
            mid [dict get $op mid] gex [dict get $op vgs_ex]]
        set measured [naklin::gate::measure $netlists $operating $corner [file join [dict get $run work] gate_$name] \
            [dict get $run jobs]]
        set differences [naklin::gate::differences $measured]
        dict set result $name [dict create operating $operating measured $measured differences $differences]
    }
    set hot [corner_named $corners ss_hot]
    set shift [dict get $result ss_hot differences extracted_minus_rfmode1]
    set with $design
    dict set with gate_extra [list [expr {[dict get $shift c_ff] * 1e-15}] [dict get $shift r_ohm]]
    dict set result nf_schematic [dict get [evaluate $design $targets $curves $hot] noise nf_db]
    dict set result nf_extracted [dict get [evaluate $with $targets $curves $hot] noise nf_db]
    return $result
}

# Below the band of the mu aim, mu of the DC-blocked output tends to 1/|S22|, which no core can
# change, so there the aim is the lower of the mu aim and 1/|S22| less the port allowance.
# Returns the largest shortfall of mu under that below the frequency, and where it falls.
proc naklin::size::port_gap {result below aim allowance} {
    set largest ""
    foreach pair [naklin::rf::points $result mu] s22 [naklin::rf::points $result s22_db] {
        lassign $pair frequency mu
        if {$frequency >= $below} continue
        set bound [expr {min($aim, 10.0 ** (-[lindex $s22 1] / 20.0) - $allowance)}]
        set gap [expr {$bound - $mu}]
        if {$largest eq "" || $gap > [lindex $largest 0]} { set largest [list $gap $frequency] }
    }
    if {$largest eq ""} { error "no swept point below [format %.3g $below] Hz" }
    return $largest
}

# The sparam and supply benches of the specification on the block at tt, as drawn (rfmode = 1
# on Mm, Mex and Mcg) and with rfmode = 0 on every device, through the same lines that
# signoff runs; the noise bench at every sign-off corner; and the sparam bench with LS halved
# at every sign-off corner, the figure that the planted fault ls_halved must move.
proc naklin::size::bench_study {corners folder benches run} {
    variable cells
    set corner [corner_named $corners tt]
    set quasistatic [file join [dict get $run work] benches_rfmode0]
    file mkdir $quasistatic
    foreach cell $cells {
        if {$cell ni {lna_gm lna_cg}} {
            file copy -force [file join $folder $cell.spice] [file join $quasistatic $cell.spice]
            continue
        }
        set handle [open [file join $quasistatic $cell.spice] w]
        puts -nonewline $handle [naklin::gate::without_rfmode [file join $folder $cell.spice]]
        close $handle
    }
    set names [dict create sparam {s21_db s11_db_max s22_db_max mu_min mu_min_ghz trim_code} \
        supply {idd_ma idd_atten_ma trim_code} noise {nf_db trim_code}]
    set jobs {}
    set keys {}
    foreach {variant netlists} [list rfmode1 $folder rfmode0 $quasistatic] {
        foreach bench {sparam supply} {
            set deck [naklin::bench::deck [naklin::bench::read [file join $benches $bench.sp]] $corner \
                [naklin::bench::design_cells $netlists]]
            lappend jobs [naklin::bench::job [file join [dict get $run work] bench_${bench}_$variant] $deck \
                [dict get $names $bench]]
            lappend keys $variant,$bench
        }
    }
    set halved [ls_halved [naklin::bench::read [file join $benches sparam.sp]]]
    foreach corner $corners {
        set name [dict get $corner name]
        lappend jobs [naklin::bench::job [file join [dict get $run work] bench_noise_$name] \
            [naklin::bench::deck [naklin::bench::read [file join $benches noise.sp]] $corner \
                [naklin::bench::design_cells $folder]] [dict get $names noise]]
        lappend keys noise,$name
        lappend jobs [naklin::bench::job [file join [dict get $run work] bench_ls_halved_$name] \
            [naklin::bench::deck $halved $corner [naklin::bench::design_cells $folder]] [dict get $names sparam]]
        lappend keys ls_halved,$name
    }
    set result [dict create]
    foreach key $keys figures [naklin::bench::measure $jobs [dict get $run jobs] [dict get $run kit]] {
        dict set result $key $figures
    }
    return $result
}

# A bench with LS halved in its literal .param line.
proc naklin::size::ls_halved {bench} {
    set block [dict get $bench block]
    if {![regexp -line -nocase {^(\.param\s.*\mls\s*=\s*)(\S+)(.*)$} $block -> before value after]} {
        error "[dict get $bench path]: no literal .param ls"
    }
    set halved [format %.6g [expr {[naklin::spice::number $value] / 2.0}]]
    set line [string cat $before $halved $after]
    regsub -line -nocase {^\.param\s.*\mls\s*=.*$} $block [string map {\\ \\\\ & \\&} $line] block
    return [dict replace $bench block $block]
}
