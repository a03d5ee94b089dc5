source [file join [file dirname [info script]] common.tcl]

set work [file join $root build tests characterise_vds]
file delete -force $work
file mkdir $work

proc committed {name} {
    global root
    naklin::characterise::read_table $root/design/curves/$name.csv
}

proc row_at {table vgs vds} {
    foreach row [dict get $table rows] {
        if {abs([lindex $row 0] - $vgs) < 1e-6 && abs([lindex $row 1] - $vds) < 1e-6} { return $row }
    }
    error "no row at $vgs V, $vds V"
}

# hand calculation: I = 1e-4 sum of a vgs^m vds^n over the terms {a m n}, and its Taylor
# coefficient c(p, q) = 1e-4 sum of a C(m, p) C(n, q) vgs^(m - p) vds^(n - q)
set terms {{0.2 0 0} {1 1 0} {2 2 0} {-3 3 0} {1.5 4 0} {0.8 5 0} {0.5 0 1} {-1.2 0 2} {1.2 0 3}
    {-0.4 0 4} {0.3 0 5} {1.5 1 1} {2.5 2 1} {-1.8 1 2} {0.6 2 2}}

# the terms up to the fourth power, on which every five-point difference is exact
set quartic [lmap term $terms { if {[lindex $term 1] == 5 || [lindex $term 2] == 5} continue; set term }]

proc power {node exponent} {
    if {$exponent == 0} { return 1 }
    join [lrepeat $exponent V($node)] *
}

proc polynomial {terms} {
    set parts {}
    foreach term $terms {
        lassign $term a m n
        lappend parts "$a*[power g $m]*[power d $n]"
    }
    return "1e-4*([join $parts { + }])"
}

proc choose {n k} {
    set result 1
    for {set i 0} {$i < $k} {incr i} { set result [expr {$result * ($n - $i) / ($i + 1)}] }
    return $result
}

proc coefficient {terms p q vgs vds} {
    set sum 0.0
    foreach term $terms {
        lassign $term a m n
        if {$m < $p || $n < $q} continue
        set sum [expr {$sum + $a * [choose $m $p] * [choose $n $q] * $vgs ** ($m - $p) * $vds ** ($n - $q)}]
    }
    return [expr {1e-4 * $sum}]
}

# Every table column against its hand value, in the table's units for a width of 1 um.
proc off_hand {table terms vgs vds limit} {
    set row [row_at $table $vgs $vds]
    set off {}
    foreach {column p q} {id_ua_um 0 0 gm_ms_um 1 0 gds_ms_um 0 1 g2_ma_v2_um 2 0 x11_ma_v2_um 1 1
            go2_ma_v2_um 0 2 g3_ma_v3_um 3 0 x21_ma_v3_um 2 1 x12_ma_v3_um 1 2 go3_ma_v3_um 0 3} {
        set at [lsearch -exact [dict get $table columns] $column]
        if {$at < 0} {
            lappend off "no column $column"
            continue
        }
        set value [lindex $row $at]
        set want [expr {[coefficient $terms $p $q $vgs $vds] * ($p + $q == 0 ? 1e6 : 1e3)}]
        if {abs($value / $want - 1) > $limit} { lappend off "$column: $value, not $want" }
    }
    return $off
}

test characterise_vds-bsource {a B-source of known polynomial I(vgs, vds) gives every coefficient within 1% at 0.60 V, 0.50 V} -body {
    naklin::ngspice::batch [list [naklin::characterise::nested_job $work/bsource "polynomial device" {} \
        "Bdut d 0 I = [polynomial $terms]" 27]]
    set table [naklin::characterise::nested_table [naklin::characterise::read_nested $work/bsource/nested.txt] 1.0]
    off_hand $table $terms 0.6 0.5 0.01
} -result {}

# The same polynomial sampled in Tcl on the grid of the deck, without ngspice.
proc sampled {terms {vgs_start ""}} {
    if {$vgs_start eq ""} { set vgs_start $naklin::characterise::nested_vgs_start }
    set sweep [dict create vgs {} vds {} id {}]
    for {set k 0} {$k < $naklin::characterise::nested_vgs_points} {incr k} {
        dict lappend sweep vgs [expr {$vgs_start + $k * $naklin::characterise::step}]
    }
    for {set k 0} {$k < $naklin::characterise::nested_vds_points} {incr k} {
        dict lappend sweep vds [expr {$naklin::characterise::nested_vds_start + $k * $naklin::characterise::nested_vds_step}]
    }
    foreach vds [dict get $sweep vds] {
        foreach vgs [dict get $sweep vgs] { dict lappend sweep id [coefficient $terms 0 0 $vgs $vds] }
    }
    return $sweep
}

# The table holds six digits, so 1e-5 is the rounding of the table and no more.
test characterise_vds-stencils {a quartic polynomial sampled in Tcl gives every coefficient within 1e-5 at three grid points} -body {
    set table [naklin::characterise::nested_table [sampled $quartic] 1.0]
    list [llength [dict get $table rows]] [off_hand $table $quartic 0.6 0.5 1e-5] \
        [off_hand $table $quartic 0.3 0.25 1e-5] [off_hand $table $quartic 0.9 0.25 1e-5]
} -result {1281 {} {} {}}

test characterise_vds-short-sweep {a sweep that starts one step above 0.290 V, too late for the lowest VGS of the table, fails} -body {
    naklin::characterise::nested_table [sampled $terms 0.295] 1.0
} -returnCodes error -result {VGS = 0.300 V has no five-point stencil in the nested sweep}

test characterise_vds-least-sweep {a sweep that starts at 0.290 V, two steps below the table, gives the table} -body {
    llength [dict get [naklin::characterise::nested_table [sampled $terms 0.290] 1.0] rows]
} -result 1281

test characterise_vds-negative {a current that is not positive at a table point fails} -body {
    naklin::characterise::nested_table [sampled {{-0.35 0 0} {1 1 0}}] 1.0
} -returnCodes error -result {drain current is not positive at VGS = 0.300 V, VDS = 0.250 V}

test characterise_vds-stencil-order {a fourth-order stencil is refused} -body {
    naklin::characterise::stencil 4 0.005
} -returnCodes error -result {no five-point stencil of order 4}

# the committed tables
test characterise_vds-committed {design/curves holds a VDS table for every corner and temperature, on the grid of 0.30 to 0.90 V and 0.25 to 0.75 V} -body {
    set wrong {}
    foreach corner $naklin::characterise::corners {
        foreach temp $naklin::characterise::temperatures {
            set name nmos_l130_${corner}_[naklin::characterise::temperature_name $temp]_vds
            if {[catch {committed $name} table]} {
                lappend wrong $table
                continue
            }
            set rows [dict get $table rows]
            set ends [list [lrange [lindex $rows 0] 0 1] [lrange [lindex $rows end] 0 1]]
            if {[join [dict get $table columns] ,] ne [join $naklin::characterise::nested_columns ,]
                    || [llength $rows] != 1281 || $ends ne {{0.300 0.250} {0.900 0.750}}} {
                lappend wrong "$name: [llength $rows] rows from [join $ends { to }] of [dict get $table columns]"
            }
        }
    }
    set wrong
} -result {}

test characterise_vds-committed-dc {at tt, 27 C, 0.60 V, 0.50 V the VDS table holds ID, gm, g2 and g3 within 1% and gds within 2% of the DC table} -body {
    set vds [committed nmos_l130_tt_27_vds]
    set plain [committed nmos_l130_tt_27]
    set row [row_at $vds 0.6 0.5]
    set off {}
    foreach {column limit} {id_ua_um 0.01 gm_ms_um 0.01 g2_ma_v2_um 0.01 g3_ma_v3_um 0.01 gds_ms_um 0.02} {
        set value [lindex $row [lsearch -exact [dict get $vds columns] $column]]
        set reference {}
        foreach line [dict get $plain rows] {
            if {abs([lindex $line 0] - 0.6) < 1e-6} { set reference [lindex $line [lsearch -exact [dict get $plain columns] $column]] }
        }
        if {$reference eq "" || abs($value / $reference - 1) > $limit} { lappend off "$column: $value against '$reference'" }
    }
    set off
} -result {}

test characterise_vds-committed-check {every committed VDS table passes the step's own check against its DC table} -body {
    set failed {}
    foreach path [lsort [glob $root/design/curves/nmos_*_vds.csv]] {
        set plain [string map {_vds.csv .csv} $path]
        if {[catch {naklin::characterise::check_nested [naklin::characterise::read_table $path] \
                [naklin::characterise::read_table $plain]} message]} {
            lappend failed "[file tail $path]: $message"
        }
    }
    list [llength [glob $root/design/curves/nmos_*_vds.csv]] $failed
} -result {15 {}}

# check_nested at its limits
proc pair {id gm g2 g3 gds} {
    set nested [dict create columns $naklin::characterise::nested_columns \
        rows [list [list 0.600 0.475 1 1 1 1 1 1 1 1 1 1] [list 0.600 0.500 $id $gm $gds $g2 1 1 $g3 1 1 1]]]
    set plain [dict create columns $naklin::characterise::columns \
        rows [list [list 0.590 9 9 9 9 9 9 9 9 9 9 9 9] [list 0.600 1 10 1 1 1 1 1 1 0.2 1 1 1e-24]]]
    list $nested $plain
}

proc check {args} {
    set ratios [naklin::characterise::check_nested {*}[pair {*}$args]]
    dict map {column ratio} $ratios { format %.4f $ratio }
}

test characterise_vds-id-high {ID 1.05% above the DC table fails} -body {
    check 1.0105 1 1 1 1
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: id_ua_um +1.05% (limit 1%)}

test characterise_vds-id-low {ID 1.05% below the DC table fails} -body {
    check 0.9895 1 1 1 1
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: id_ua_um -1.05% (limit 1%)}

test characterise_vds-inside {ID, gm, g2 and g3 0.95% off and gds 1.95% off pass} -body {
    check 1.0095 0.9905 1.0095 0.9905 1.0195
} -result {id_ua_um 0.0095 gm_ms_um -0.0095 g2_ma_v2_um 0.0095 g3_ma_v3_um -0.0095 gds_ms_um 0.0195}

test characterise_vds-each {gm, g2 and g3 1.05% off fail, each in both signs} -body {
    set messages {}
    foreach arguments {{1 1.0105 1 1 1} {1 0.9895 1 1 1} {1 1 1.0105 1 1} {1 1 0.9895 1 1}
            {1 1 1 1.0105 1} {1 1 1 0.9895 1}} {
        catch {check {*}$arguments} message
        lappend messages [lindex [split $message :] end]
    }
    set messages
} -result {{ gm_ms_um +1.05% (limit 1%)} { gm_ms_um -1.05% (limit 1%)} { g2_ma_v2_um +1.05% (limit 1%)} { g2_ma_v2_um -1.05% (limit 1%)} { g3_ma_v3_um +1.05% (limit 1%)} { g3_ma_v3_um -1.05% (limit 1%)}}

test characterise_vds-gds-high {gds 2.05% above the kit's fails} -body {
    check 1 1 1 1 1.0205
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: gds_ms_um +2.05% (limit 2%)}

test characterise_vds-gds-low {gds 2.05% below the kit's fails} -body {
    check 1 1 1 1 0.9795
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: gds_ms_um -2.05% (limit 2%)}

test characterise_vds-two-off {two columns off are both named, the smaller first} -body {
    check 1.012 1 1 1 0.97
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: id_ua_um +1.20% (limit 1%), gds_ms_um -3.00% (limit 2%)}

test characterise_vds-two-off-swapped {two columns off are both named, the larger first} -body {
    check 1.03 1 1 1 0.979
} -returnCodes error -result {the VDS table is off the DC table at VGS = 0.600 V, VDS = 0.500 V: id_ua_um +3.00% (limit 1%), gds_ms_um -2.10% (limit 2%)}

test characterise_vds-no-row {a VDS table without the check point fails} -body {
    lassign [pair 1 1 1 1 1] nested plain
    naklin::characterise::check_nested $nested $plain 0.6 0.45
} -returnCodes error -result {the VDS table has no row at VGS = 0.600 V, VDS = 0.450 V}

test characterise_vds-no-dc-row {a DC table without the check point fails} -body {
    lassign [pair 1 1 1 1 1] nested plain
    dict set plain rows [lrange [dict get $plain rows] 0 0]
    naklin::characterise::check_nested $nested $plain
} -returnCodes error -result {the DC table has no row at VGS = 0.600 V}

test characterise_vds-no-column {a DC table without gds fails} -body {
    lassign [pair 1 1 1 1 1] nested plain
    dict set plain columns [lreplace [dict get $plain columns] 10 10 gds_kit]
    naklin::characterise::check_nested $nested $plain
} -returnCodes error -result {the DC table has no column gds_ms_um}

test characterise_vds-zero {a zero in the DC table fails} -body {
    lassign [pair 1 1 1 1 1] nested plain
    dict set plain rows [list [list 0.600 0 10 1 1 1 1 1 1 0.2 1 1 1e-24]]
    naklin::characterise::check_nested $nested $plain
} -returnCodes error -result {id_ua_um is zero in the DC table at VGS = 0.600 V}

# damaged nested sweep files, from the B-source run
proc damaged {name change} {
    global work
    set handle [open $work/bsource/nested.txt]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    switch -- $change {
        truncated { set lines [lrange $lines 0 7000] }
        garbled { lset lines 3000 [regsub {^(\s*\S+\s+)\S+} [lindex $lines 3000] {\11.2.3e-5}] }
        field { lset lines 3000 "[lindex $lines 3000] 7" }
        header { lset lines 0 "v-sweep id" }
        vgs { lset lines 3000 [regsub {^\s*\S+} [lindex $lines 3000] 0.999] }
        vds { lset lines 3000 [regsub {\S+\s*$} [lindex $lines 3000] 0.4875] }
        extra { lappend lines [lindex $lines end] }
        blank { set lines [linsert $lines 130 ""] }
        empty { set lines {} }
    }
    set path $work/$name.txt
    set handle [open $path w]
    puts -nonewline $handle [join $lines \n]
    close $handle
    return $path
}

test characterise_vds-sweep-file {the B-source's file holds every point of the grid once, VGS fastest} -body {
    set sweep [naklin::characterise::read_nested $work/bsource/nested.txt]
    list [llength [dict get $sweep vgs]] [llength [dict get $sweep vds]] [llength [dict get $sweep id]] \
        [format %.3f [lindex [dict get $sweep vgs] end]] [format %.4f [lindex [dict get $sweep vds] end]]
} -result {129 57 7353 0.920 0.8500}

test characterise_vds-missing {a missing nested sweep file fails naming it} -body {
    naklin::characterise::read_nested $work/nothing.txt
} -returnCodes error -match glob -result {*/nothing.txt: no nested sweep file}

test characterise_vds-truncated {a truncated nested sweep file fails naming it} -body {
    naklin::characterise::read_nested [damaged truncated truncated]
} -returnCodes error -match glob -result {*/truncated.txt: 7000 points where the sweep has 7353 (truncated)}

test characterise_vds-garbled {a garbled number fails naming the file and line} -body {
    naklin::characterise::read_nested [damaged garbled garbled]
} -returnCodes error -match glob -result {*/garbled.txt:3001: '1.2.3e-5' is not a number}

test characterise_vds-field {a line with an extra field fails} -body {
    naklin::characterise::read_nested [damaged field field]
} -returnCodes error -match glob -result {*/field.txt:3001: 4 fields where 3 were expected}

test characterise_vds-header {a file with other vectors fails} -body {
    naklin::characterise::read_nested [damaged header header]
} -returnCodes error -match glob -result {*/header.txt: header is not 'v-sweep id vds'}

test characterise_vds-off-vgs {a point off the grid in VGS fails} -body {
    naklin::characterise::read_nested [damaged vgs vgs]
} -returnCodes error -match glob -result {*/vgs.txt:3001: VGS is 0.999, the sweep puts 0.440 V here}

test characterise_vds-off-vds {a point off the grid in VDS fails} -body {
    naklin::characterise::read_nested [damaged vds vds]
} -returnCodes error -match glob -result {*/vds.txt:3001: VDS is 0.4875, the sweep puts 0.4375 V here}

test characterise_vds-extra {a point more than the grid holds fails} -body {
    naklin::characterise::read_nested [damaged extra extra]
} -returnCodes error -match glob -result {*/extra.txt: 7354 points where the sweep has 7353}

test characterise_vds-blank {a blank line between two VDS blocks fails} -body {
    naklin::characterise::read_nested [damaged blank blank]
} -returnCodes error -match glob -result {*/blank.txt:131: 0 fields where 3 were expected}

test characterise_vds-empty {an empty file fails} -body {
    naklin::characterise::read_nested [damaged empty empty]
} -returnCodes error -match glob -result {*/empty.txt: header is not 'v-sweep id vds'}

# the kit's device
proc kit_job {name} {
    global work
    naklin::characterise::nested_job $work/$name "kit device" {{.lib cornerMOSlv.lib mos_tt}} \
        "Xdut d g 0 0 sg13_lv_nmos w=1.8u l=0.13u ng=1" 27
}

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test characterise_vds-deterministic {two nested runs of the kit's device give the same file and table, byte for byte} -body {
    naklin::ngspice::batch [list [kit_job first] [kit_job second]] 2
    foreach name {first second} {
        set table [naklin::characterise::nested_table [naklin::characterise::read_nested $work/$name/nested.txt] 1.8]
        naklin::characterise::write_table $work/$name.csv {test} [dict get $table columns] [dict get $table rows]
    }
    list [expr {[contents $work/first/nested.txt] eq [contents $work/second/nested.txt]}] \
        [expr {[contents $work/first.csv] eq [contents $work/second.csv]}]
} -result {1 1}

test characterise_vds-kit-committed {the nested run of the kit's device gives the committed tt, 27 C table} -body {
    set table [naklin::characterise::nested_table [naklin::characterise::read_nested $work/first/nested.txt] 1.8]
    expr {[dict get $table rows] eq [dict get [committed nmos_l130_tt_27_vds] rows]}
} -result 1

# the step, with a stand-in ngspice for the nested runs
proc with_ngspice {script body} {
    global env work cases
    set real [naklin::ngspice::executable]
    set bin $work/bin_[file rootname [file tail $script]]
    file mkdir $bin
    file copy -force $cases/characterise/$script $bin/ngspice
    file attributes $bin/ngspice -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin:$saved
    set env(REAL_NGSPICE) $real
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
        unset env(REAL_NGSPICE)
    }
}

proc old_tables {name} {
    global work
    set out $work/$name
    file mkdir $out
    naklin::characterise::write_table $out/nmos_l130_tt_27_vds.csv {old} {vgs_v vds_v} {{0.300 0.250}}
    return $out
}

test characterise_vds-step-run-fails {a failed nested run stops the step with its folder named, and the old table stays} -body {
    set out [old_tables out_fails]
    with_ngspice nested_fails.sh {
        catch {naklin::characterise::main [list -out $out -work $work/runs_fails -jobs 1 -lengths 0.13]} message
    }
    list [string match {ngspice run */runs_fails/nmos_l130_tt_m40_vds: exited with status 1*} $message] \
        [glob -tails -directory $out *] [contents $out/nmos_l130_tt_27_vds.csv]
} -result [list 1 nmos_l130_tt_27_vds.csv "# old\nvgs_v,vds_v\n0.300,0.250\n"]

test characterise_vds-step-garbled {a garbled nested sweep file stops the step after every run has passed, naming the file, and the old table stays} -body {
    set out [old_tables out_garbled]
    with_ngspice nested_garbled.sh {
        catch {naklin::characterise::main [list -out $out -work $work/runs_garbled -jobs 3 -lengths 0.13]} message
    }
    list $message [glob -tails -directory $out *] [contents $out/nmos_l130_tt_27_vds.csv]
} -match glob -result [list "*/runs_garbled/nmos_l130_tt_m40_vds/nested.txt:2: '1.2.3e-06' is not a number" \
    nmos_l130_tt_27_vds.csv "# old\nvgs_v,vds_v\n0.300,0.250\n"]

cleanupTests
