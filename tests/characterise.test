source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests characterise]
file delete -force $work
file mkdir $work
set probes $naklin::characterise::probes

proc at {table column vgs} {
    set columns [dict get $table columns]
    set index [lsearch -exact $columns $column]
    foreach row [dict get $table rows] {
        if {abs([lindex $row 0] - $vgs) < 1e-6} { return [lindex $row $index] }
    }
    error "no row at $vgs"
}

# The same sweep with one value changed, one line dropped, or the file cut short.
proc damaged {name change} {
    global work
    set handle [open $work/bsource/sweep.txt]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    switch -- $change {
        truncated { set lines [lrange $lines 0 100] }
        garbled { lset lines 50 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 50] {\11.2.3e-5}] }
        field { lset lines 50 "[lindex $lines 50] 7" }
        header { lset lines 0 "v-sweep current" }
        grid { lset lines 50 [regsub {^\s*\S+} [lindex $lines 50] 0.999] }
        empty { set lines {} }
    }
    set path $work/$name.txt
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

# A folder holding only a stand-in ngspice, put first on PATH.
proc with_ngspice {script body} {
    global env work cases
    set bin $work/bin_[file rootname [file tail $script]]
    file mkdir $bin
    file copy -force $cases/characterise/$script $bin/ngspice
    file attributes $bin/ngspice -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
    }
}

proc kit_job {name} {
    global work probes
    naklin::characterise::job $work/$name "kit device" {{.lib cornerMOSlv.lib mos_tt}} \
        "Xdut d g 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1" $probes 27
}

# hand calculation: I = 1e-4 (0.2 + v + 2 v^2 - 3 v^3 + 1.5 v^4 + 0.8 v^5)
set polynomial {1e-4*(0.2 + V(g) + 2*V(g)*V(g) - 3*V(g)*V(g)*V(g) + 1.5*V(g)*V(g)*V(g)*V(g) + 0.8*V(g)*V(g)*V(g)*V(g)*V(g))}
proc polynomial_gm {v} { expr {1e-4 * (1 + 4*$v - 9*$v**2 + 6*$v**3 + 4*$v**4)} }
proc polynomial_g2 {v} { expr {1e-4 * (2 - 9*$v + 9*$v**2 + 8*$v**3)} }
proc polynomial_g3 {v} { expr {1e-4 * (-3 + 6*$v + 8*$v**2)} }

test characterise-bsource {a B-source of known polynomial I(V) gives its gm, g2 and g3 within 1% at 0.6 V} -body {
    naklin::ngspice::batch [list [naklin::characterise::job $work/bsource "polynomial device" {} \
        "Bdut d 0 I = $polynomial" {} 27]]
    set sweep [naklin::characterise::read_sweep $work/bsource/sweep.txt {}]
    set derived [naklin::characterise::derivatives [dict get $sweep vgs] [dict get $sweep id]]
    set k [lsearch -real [dict get $derived vgs] 0.6]
    set gm [lindex [dict get $derived gm] $k]
    set g2 [lindex [dict get $derived g2] $k]
    set g3 [lindex [dict get $derived g3] $k]
    set gm_error [expr {$gm / [polynomial_gm 0.6] - 1}]
    set g2_error [expr {$g2 / [polynomial_g2 0.6] - 1}]
    set g3_error [expr {$g3 / [polynomial_g3 0.6] - 1}]
    expr {abs($gm_error) < 0.01 && abs($g2_error) < 0.01 && abs($g3_error) < 0.01 ? "ok" :
          "gm off by $gm_error, g2 off by $g2_error, g3 off by $g3_error"}
} -result ok

test characterise-committed {design/curves holds every corner and temperature, and a g3 zero for each} -body {
    set missing {}
    foreach corner $naklin::characterise::corners {
        foreach temp $naklin::characterise::temperatures {
            set name nmos_l130_${corner}_[naklin::characterise::temperature_name $temp].csv
            if {![file exists $root/design/curves/$name]} { lappend missing $name }
        }
    }
    set handle [open $root/design/curves/g3_zero.csv]
    set zeros [regexp -all -line -inline {^0\.130,\w+,-?\d+,[0-9.]+,} [read $handle]]
    close $handle
    list $missing [llength $zeros]
} -result {{} 15}

test characterise-gm-kit {numerical gm within 2% of the kit's gm at 0.60 V in each committed table} -body {
    set off {}
    foreach path [lsort [lsearch -all -inline -not [glob $root/design/curves/nmos_*.csv] *_vds.csv]] {
        if {[catch {naklin::characterise::check_gm [naklin::characterise::read_table $path]} message]} {
            lappend off "[file tail $path]: $message"
        }
    }
    list [llength [lsearch -all -inline -not [glob $root/design/curves/nmos_*.csv] *_vds.csv]] $off
} -result {30 {}}

test characterise-ft {ft of the table against the kit's own fug within 1% at 0.60 V} -body {
    set job [kit_job ft]
    dict set job deck [naklin::characterise::deck "kit device" {{.lib cornerMOSlv.lib mos_tt}} \
        "Xdut d g 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1" \
        [dict merge $probes {fug {@n.xdut.nsg13_lv_nmos[fug]}}] 27]
    naklin::ngspice::batch [list $job]
    set sweep [naklin::characterise::read_sweep $work/ft/sweep.txt [list {*}[dict keys $probes] fug]]
    set table [naklin::characterise::table $sweep 1.8]
    set k [lsearch -real [dict get $sweep vgs] 0.6]
    set ratio [expr {[at $table ft_ghz 0.6] * 1e9 / [lindex [dict get $sweep fug] $k]}]
    expr {abs($ratio - 1) < 0.01 ? "ok" : "ft / fug = $ratio"}
} -result ok

# A second simulation of the drain noise: ngspice's .noise on the same device, with the drain
# current sensed by a 0 V source and turned into a voltage by a noiseless 1 Ohm transresistance.
# It runs at 2.14 GHz, because at low frequency the flicker noise, which sid leaves out, dominates.
test characterise-sid {the table's drain noise density against a .noise run at tt, 27 C, 0.60 V, 2.14 GHz within 5% (3.1% measured)} -body {
    set deck [join [list "* drain noise" ".lib cornerMOSlv.lib mos_tt" ".temp 27" \
        "Vg g 0 dc 0.6 ac 1" "Vd dd 0 0.5" "Vsense dd d 0" "Xdut d g 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1" \
        "H1 out 0 Vsense 1" ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" \
        "set wr_singlescale" "option numdgt=15" "noise v(out) Vg lin 1 2.14e9 2.14e9" \
        "let sid = onoise_spectrum^2" "wrdata noise.txt sid" ".endc" ".end" ""] \n]
    naklin::ngspice::batch [list [dict create folder $work/sid deck $deck outputs noise.txt]]
    set lines [split [string trim [naklin::text $work/sid/noise.txt "no noise file"]] \n]
    set simulated [lindex [regexp -all -inline {\S+} [lindex $lines 1]] 1]
    set table [naklin::size::curves $root/design/curves tt 27]
    set listed [expr {[naklin::size::dc $table 0.6 sid_a2_hz_um] * 1.8}]
    set ratio [expr {$listed / $simulated}]
    expr {abs($ratio - 1) < 0.05 ? "ok" : "table / .noise = $ratio ($listed against $simulated A^2/Hz)"}
} -result ok

# vdsat, gds, gmb and the body-biased tables
proc committed {name} {
    global root
    naklin::characterise::read_table $root/design/curves/$name.csv
}

proc each_run {body} {
    foreach corner $naklin::characterise::corners {
        foreach temp $naklin::characterise::temperatures {
            uplevel 1 [list set run ${corner}_[naklin::characterise::temperature_name $temp]]
            uplevel 1 $body
        }
    }
}

test characterise-committed-new {design/curves holds a body-biased and an RF table for every corner and temperature, with their columns} -body {
    set wrong {}
    each_run {
        foreach {name columns count} [list nmos_l130_$run $naklin::characterise::columns 121 \
                nmos_l130_${run}_vsb500 $naklin::characterise::columns 121 \
                rf_l130_$run $naklin::characterise::rf_columns 61] {
            if {[catch {committed $name} table]} {
                lappend wrong $table
            } elseif {[join [dict get $table columns] ,] ne [join $columns ,] || [llength [dict get $table rows]] != $count} {
                lappend wrong "$name: [llength [dict get $table rows]] rows of [dict get $table columns]"
            }
        }
    }
    set wrong
} -result {}

test characterise-vdsat-op {vdsat of the tt, 27 C table at 0.6 V (0.186 V) equals the kit's vdss from an op run} -body {
    set deck [join {
        "* vdsat at one point"
        ".lib cornerMOSlv.lib mos_tt"
        ".temp 27"
        ".options reltol=1e-7 abstol=1e-16"
        "Vd d 0 0.5"
        "Vg g 0 0.6"
        "Xdut d g 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1"
        ".control"
        "set strict_errorhandling"
        "set wr_vecnames"
        "option numdgt=15"
        "op"
        "let vdsat = @n.xdut.nsg13_lv_nmos[vdss]"
        "wrdata op.txt vdsat"
        ".endc"
        ".end"
        ""} \n]
    naklin::ngspice::batch [list [dict create folder $work/vdsat deck $deck outputs op.txt]]
    lassign [split [string trim [naklin::text $work/vdsat/op.txt "no op file"]] \n] header values
    set op [lindex $values [lsearch -exact $header vdsat]]
    set table [at [committed nmos_l130_tt_27] vdsat_v 0.6]
    expr {abs($table / $op - 1) < 1e-5 && $table > 0.05 && $table < 0.4 ? "ok" : "table $table V, op $op V"}
} -result ok

test characterise-vdsat-rises {vdsat rises with VGS from 0.6 to 0.9 V in every committed table} -body {
    set falls {}
    foreach path [lsort [lsearch -all -inline -not [glob $root/design/curves/nmos_*.csv] *_vds.csv]] {
        set table [naklin::characterise::read_table $path]
        set before 0
        for {set millivolts 600} {$millivolts <= 900} {incr millivolts 10} {
            set vdsat [at $table vdsat_v [expr {$millivolts / 1000.0}]]
            if {$vdsat <= $before} { lappend falls "[file tail $path] at $millivolts mV" }
            set before $vdsat
        }
    }
    set falls
} -result {}

test characterise-body-effect {ID at VSB = 0.5 V is below ID at VSB = 0 at 0.6 V in every corner and temperature} -body {
    set wrong {}
    each_run {
        set plain [at [committed nmos_l130_$run] id_ua_um 0.6]
        set biased [at [committed nmos_l130_${run}_vsb500] id_ua_um 0.6]
        if {$biased >= $plain} { lappend wrong "$run: $biased uA/um at VSB = 0.5 V, $plain uA/um at VSB = 0" }
    }
    set wrong
} -result {}

# the RF tables
proc twoport_y {vgs} {
    set omega [expr {2 * acos(-1) * 2.14e9}]
    set feedback [list [expr {1 / 2e3}] [expr {$omega * 20e-15}]]
    lassign $feedback gf bf
    list [expr {1 / 1e3 + $gf}] [expr {$omega * 100e-15 + $bf}] \
        [expr {-$gf}] [expr {-$bf}] \
        [expr {-$gf + 4e-3 * $vgs}] [expr {-$bf}] \
        [expr {1 / 500.0 + $gf}] [expr {$omega * 50e-15 + $bf}]
}

# A pi of resistors and capacitors with a transconductance 4 mS/V * VGS from drain to ground,
# so y21 differs from y12 and from one VGS point to the next.
test characterise-rf-twoport {a known two-port through the RF deck, runner and reader gives its Y-parameters within 0.5% at every point} -body {
    set template [join {
        "Rin@name @g 0 1k"
        "Cin@name @g 0 100f"
        "Rfb@name @g @d 2k"
        "Cfb@name @g @d 20f"
        "Rout@name @d 0 500"
        "Cout@name @d 0 50f"
        "Bgm@name @d 0 I = 2m*V(@g)*V(@g)"} \n]
    naklin::ngspice::batch [list [naklin::characterise::rf_job $work/twoport "known two-port" {} $template 27]]
    set table [naklin::characterise::rf_table [naklin::characterise::read_rf $work/twoport/rf.txt] 1.8]
    set off {}
    foreach row [dict get $table rows] {
        set vgs [lindex $row 0]
        foreach value [lrange $row 1 end] want [twoport_y $vgs] column [lrange [dict get $table columns] 1 end] {
            set want [expr {$want / 1.8 * 1e3}]
            if {abs($value / $want - 1) > 0.005} { lappend off "$column at $vgs V: $value, not $want" }
        }
    }
    list [llength [dict get $table rows]] $off
} -result {61 {}}

test characterise-rf-gm {Re(y21) at 0.6 V, tt, 27 C (0.2014 mS/um) within 10% of the DC gm_kit (0.2015 mS/um)} -body {
    set y21 [at [committed rf_l130_tt_27] y21_re_ms_um 0.6]
    set gm [at [committed nmos_l130_tt_27] gm_kit_ms_um 0.6]
    expr {abs($y21 / $gm - 1) < 0.1 ? "ok" : "Re(y21) $y21, gm_kit $gm mS/um"}
} -result ok

test characterise-rf-cgg {Im(y11) / (2 pi 2.14 GHz) at 0.6 V, tt, 27 C (1.857 fF/um) above the rfmode = 0 cgg (1.616 fF/um)} -body {
    set cgg_rf [expr {[at [committed rf_l130_tt_27] y11_im_ms_um 0.6] * 1e-3 / (2 * acos(-1) * 2.14e9) * 1e15}]
    set cgg [at [committed nmos_l130_tt_27] cgg_ff_um 0.6]
    expr {$cgg_rf > $cgg ? "ok" : "rfmode = 1 $cgg_rf fF/um, rfmode = 0 $cgg fF/um"}
} -result ok

# damaged RF result files
proc damaged_rf {name change} {
    global work
    set handle [open $work/twoport/rf.txt]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    switch -- $change {
        truncated { set lines [lrange $lines 0 40] }
        garbled { lset lines 20 [regsub {^(\s*\S+\s+\S+\s+)\S+} [lindex $lines 20] {\1-4.5e-0x5}] }
    }
    set path $work/$name.txt
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

test characterise-rf-missing {a missing RF result file fails} -body {
    naklin::characterise::read_rf $work/no_rf.txt
} -returnCodes error -match glob -result {*no_rf.txt: no RF result file}

test characterise-rf-truncated {a truncated RF result file fails} -body {
    naklin::characterise::read_rf [damaged_rf rf_truncated truncated]
} -returnCodes error -match glob -result {*rf_truncated.txt: 40 points where the sweep has 61 (truncated)}

test characterise-rf-garbled {a garbled field of an RF result file fails with its line} -body {
    naklin::characterise::read_rf [damaged_rf rf_garbled garbled]
} -returnCodes error -match glob -result {*rf_garbled.txt:21: '-4.5e-0x5' is not a number}

# check_gm at the limit
proc gm_table {numerical kit} {
    dict create columns $naklin::characterise::columns \
        rows [list [list 0.600 10 10 $numerical $kit 1 1 1 0.2 0.01 0.02]]
}
test characterise-gm-high {numerical gm 2.05% above the kit's fails} -body {
    naklin::characterise::check_gm [gm_table 1.0205 1.0]
} -returnCodes error -result {numerical gm is +2.05% off the kit's gm at VGS = 0.600 V}

test characterise-gm-low {numerical gm 2.05% below the kit's fails} -body {
    naklin::characterise::check_gm [gm_table 0.9795 1.0]
} -returnCodes error -result {numerical gm is -2.05% off the kit's gm at VGS = 0.600 V}

test characterise-gm-inside {numerical gm 1.95% off passes} -body {
    format %.4f [naklin::characterise::check_gm [gm_table 1.0195 1.0]]
} -result 0.0195

test characterise-gm-no-row {a table without the check point fails} -body {
    naklin::characterise::check_gm [gm_table 1.0 1.0] 0.65
} -returnCodes error -result {the table has no row at VGS = 0.650 V}

test characterise-gm-no-column {a table without the kit's gm fails} -body {
    naklin::characterise::check_gm [dict create columns {vgs_v gm_ms_um} rows {{0.600 1}}]
} -returnCodes error -result {the table has no vgs_v, gm_ms_um or gm_kit_ms_um column}

# damaged sweep files
test characterise-sweep-missing {a missing sweep file fails} -body {
    naklin::characterise::read_sweep $work/nothing.txt {}
} -returnCodes error -match glob -result {*nothing.txt: no sweep file}

test characterise-sweep-truncated {a truncated sweep file fails} -body {
    naklin::characterise::read_sweep [damaged truncated truncated] {}
} -returnCodes error -match glob -result {*truncated.txt: 100 points where the sweep has 245 (truncated)}

test characterise-sweep-garbled {a garbled number fails with its line} -body {
    naklin::characterise::read_sweep [damaged garbled garbled] {}
} -returnCodes error -match glob -result {*garbled.txt:51: '1.2.3e-5' is not a number}

test characterise-sweep-field {a line with an extra field fails} -body {
    naklin::characterise::read_sweep [damaged field field] {}
} -returnCodes error -match glob -result {*field.txt:51: 3 fields where 2 were expected}

test characterise-sweep-header {a sweep with other vectors fails} -body {
    naklin::characterise::read_sweep [damaged header header] {}
} -returnCodes error -match glob -result {*header.txt: header is not 'v-sweep id'}

test characterise-sweep-grid {a point off the sweep's grid fails} -body {
    naklin::characterise::read_sweep [damaged grid grid] {}
} -returnCodes error -match glob -result {*grid.txt:51: VGS is 0.999, the sweep puts 0.235 V here}

test characterise-sweep-empty {an empty sweep file fails} -body {
    naklin::characterise::read_sweep [damaged empty empty] {}
} -returnCodes error -match glob -result {*empty.txt: header is not 'v-sweep id'}

test characterise-table-garbled {a committed table with a garbled value fails to read} -body {
    set path $work/table.csv
    naklin::characterise::write_table $path {test} {vgs_v id_ua_um} {{0.000 1} {0.010 x}}
    naklin::characterise::read_table $path
} -returnCodes error -match glob -result {*table.csv:4: 'x' is not a number}

# damaged copies of the committed tables, as the sizing reads them
proc curves_copy {name} {
    global root work
    set folder $work/$name
    file delete -force $folder
    file mkdir $folder
    foreach path [glob $root/design/curves/*.csv] { file copy $path $folder }
    return $folder
}

# Rewrites every line of a table that is not a comment with the command prefix $change,
# which takes the table's column names, the line's fields and the index of its row (-1 for
# the header line).
proc rewrite {path change} {
    set handle [open $path]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    set columns {}
    set row -1
    set result {}
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            if {$row == -1} { set columns [split $line ,] }
            set line [join [{*}$change $columns [split $line ,] $row] ,]
            incr row
        }
        lappend result $line
    }
    set handle [open $path w]
    puts $handle [join $result \n]
    close $handle
}

proc garble {columns fields row} {
    if {$row == 60} { lset fields 3 0.2o15 }
    return $fields
}

proc cut_short {columns fields row} {
    if {$row == 60} { set fields [lrange $fields 0 end-1] }
    return $fields
}

proc drop_column {name columns fields row} {
    set at [lsearch -exact $columns $name]
    if {$at < 0} { error "no column $name to drop" }
    return [lreplace $fields $at $at]
}

test characterise-curves-g2 {the sizing reads g2 from the committed tt, 27 C table, one value per row} -body {
    set tables [naklin::size::curves $root/design/curves tt 27]
    set g2 [naklin::size::column [dict get $tables dc] g2_ma_v2_um]
    list [llength $g2] [expr {[naklin::size::dc $tables 0.6 g2_ma_v2_um] > 0}]
} -result {121 1}

test characterise-curves-missing {a missing curve file fails with its name} -body {
    set folder [curves_copy curves_missing]
    file delete $folder/nmos_l130_tt_27_vsb500.csv
    naklin::size::curves $folder tt 27
} -returnCodes error -match glob -result {*/curves_missing/nmos_l130_tt_27_vsb500.csv: no table}

test characterise-curves-garbled {a curve table with a field that is not a number fails with its file and line} -body {
    set folder [curves_copy curves_garbled]
    rewrite $folder/nmos_l130_tt_27.csv garble
    naklin::size::curves $folder tt 27
} -returnCodes error -match glob -result {*/curves_garbled/nmos_l130_tt_27.csv:67: '0.2o15' is not a number}

test characterise-curves-short {a curve table with a row cut short fails with its file and line} -body {
    set folder [curves_copy curves_short]
    rewrite $folder/nmos_l130_tt_27.csv cut_short
    naklin::size::curves $folder tt 27
} -returnCodes error -match glob -result {*/curves_short/nmos_l130_tt_27.csv:67: 12 fields where 13 were expected}

test characterise-curves-no-g2 {a curve table without g2 fails where the sizing asks for it, naming the file and the column} -body {
    set folder [curves_copy curves_no_g2]
    rewrite $folder/nmos_l130_tt_27.csv {drop_column g2_ma_v2_um}
    set tables [naklin::size::curves $folder tt 27]
    naklin::size::column [dict get $tables dc] g2_ma_v2_um
} -returnCodes error -match glob -result {*/curves_no_g2/nmos_l130_tt_27.csv has no column g2_ma_v2_um}

# the runner
test characterise-nokit {a kit that is not on the machine fails clearly} -body {
    naklin::ngspice::batch [list [kit_job nokit]] 1 nokit
} -returnCodes error -match glob -result {kit nokit is not on this machine: no */nokit/libs.tech/ngspice/.spiceinit}

test characterise-nokit-command {naklin characterise -kit nokit exits 1 with the reason} -body {
    exec [info nameofexecutable] $root/bin/naklin characterise -kit nokit -out $work/nokit_out 2>@1
} -returnCodes error -match glob -result {naklin characterise: kit nokit is not on this machine*}

test characterise-no-ngspice {no ngspice on PATH fails clearly} -body {
    exec env PATH=$work/empty_path [info nameofexecutable] $root/bin/naklin characterise \
        -out $work/no_ngspice 2>@1
} -returnCodes error -match glob -result {naklin characterise: ngspice is not on PATH*}

test characterise-failed-run {an ngspice error names the run folder} -body {
    naklin::ngspice::batch [list [naklin::characterise::job $work/unknown "no device" {} \
        "Xdut d g 0 0 no_such_device" {} 27]]
} -returnCodes error -match regexp -result {^ngspice run \S+/unknown: .*[Ee]rror}

test characterise-crash {an ngspice that dies on a signal names the run folder} -body {
    with_ngspice crash.sh { naklin::ngspice::batch [list [kit_job crash]] }
} -returnCodes error -match glob -result {ngspice run */crash: crashed on signal SIGSEGV*}

test characterise-error-line {an error line fails the run even where ngspice exits with 0} -body {
    with_ngspice error_line.sh { naklin::ngspice::batch [list [kit_job error_line]] }
} -returnCodes error -match glob -result {ngspice run */error_line: error in ngspice.log, line 2: Error: no such vector id}

test characterise-no-output {a run that writes no sweep file fails} -body {
    with_ngspice no_output.sh { naklin::ngspice::batch [list [kit_job no_output]] }
} -returnCodes error -match glob -result {ngspice run */no_output: wrote no sweep.txt}

test characterise-shared-folder {two runs in one folder are refused} -body {
    naklin::ngspice::batch [list [kit_job same] [kit_job same]]
} -returnCodes error -match glob -result {two ngspice jobs share the run folder */same}

test characterise-unknown-option {an unknown option fails} -body {
    naklin::characterise::main {-corner tt}
} -returnCodes error -match glob -result {characterise: unknown option -corner*}

test characterise-lengths {the design's lengths, with 0.13 um always in} -body {
    naklin::characterise::design_lengths $root/design
} -result 0.130

# the g3 zero
proc crossing {g3} {
    set vgs {}
    set gm_id {}
    for {set k 0} {$k < [llength $g3]} {incr k} {
        lappend vgs [expr {0.1 * $k}]
        lappend gm_id [expr {20.0 - $k}]
    }
    set zero [naklin::characterise::zero_crossing $vgs $g3 $gm_id]
    if {![dict get $zero found]} { return none }
    format "%.3f %.2f %d" [dict get $zero vgs] [dict get $zero gm_id] [dict get $zero count]
}

test characterise-zero-steep-first {of two falls the steeper is taken, steep one first} -body {
    crossing {4 -4 -2 1 -1}
} -result {0.050 19.50 2}

test characterise-zero-steep-second {of two falls the steeper is taken, steep one second} -body {
    crossing {1 -1 -2 4 -4}
} -result {0.350 16.50 2}

test characterise-zero-none {a curve that never falls through zero is reported as none} -body {
    crossing {3 2 1 0.5 0.1}
} -result none

test characterise-zero-rising {a rise through zero is not a crossing} -body {
    crossing {-3 -1 1 3}
} -result none

cleanupTests
