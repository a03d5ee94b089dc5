namespace eval naklin::characterise {
    variable corners {tt ss ff sf fs}
    variable temperatures {-40 27 85}
    variable vds 0.5
    variable body_bias 0.5
    variable finger 1.8
    variable start -0.010
    variable step 0.005
    variable points 245
    variable every 2
    variable check_vgs 0.60
    variable gm_limit 0.02
    variable columns {vgs_v id_ua_um gm_id_v gm_ms_um gm_kit_ms_um cgg_ff_um ft_ghz g2_ma_v2_um
        g3_ma_v3_um vdsat_v gds_ms_um gmb_ms_um sid_a2_hz_um}
    variable probes {
        gm_kit {@n.xdut.nsg13_lv_nmos[gm]}
        cgg {@n.xdut.nsg13_lv_nmos[cgg] + @n.xdut.nsg13_lv_nmos[cgsol] + @n.xdut.nsg13_lv_nmos[cgdol]}
        vdsat {@n.xdut.nsg13_lv_nmos[vdss]}
        gds {@n.xdut.nsg13_lv_nmos[gds]}
        gmb {@n.xdut.nsg13_lv_nmos[gmb]}
        sid {@n.xdut.nsg13_lv_nmos[sid]}
    }
    variable rf_frequency 2.14e9
    variable rf_start 0.300
    variable rf_step 0.010
    variable rf_points 61
    variable rf_vectors {y11r y11i y12r y12i y21r y21i y22r y22i}
    variable rf_columns {vgs_v y11_re_ms_um y11_im_ms_um y12_re_ms_um y12_im_ms_um
        y21_re_ms_um y21_im_ms_um y22_re_ms_um y22_im_ms_um}

    # nested sweep of VGS and VDS, and its table
    variable nested_vgs_start 0.280
    variable nested_vgs_points 129
    variable nested_vds_start 0.150
    variable nested_vds_step 0.0125
    variable nested_vds_points 57
    variable nested_table_vgs {0.300 0.010 61}
    variable nested_table_vds {0.250 0.025 21}
    variable nested_columns {vgs_v vds_v id_ua_um gm_ms_um gds_ms_um g2_ma_v2_um x11_ma_v2_um go2_ma_v2_um
        g3_ma_v3_um x21_ma_v3_um x12_ma_v3_um go3_ma_v3_um}
    variable nested_orders {0 0 1 0 0 1 2 0 1 1 0 2 3 0 2 1 1 2 0 3}
    variable nested_limits {id_ua_um 0.01 gm_ms_um 0.01 g2_ma_v2_um 0.01 g3_ma_v3_um 0.01 gds_ms_um 0.02}
}

# One DC sweep of VGS at fixed VDS. The device sits between d, g and ground, and the probes
# are vectors saved beside the drain current. Tolerances are tight because g3 is a third
# derivative: at the default reltol single points are off by about 1e-3, and at -40 C the
# weak-inversion current needs abstol below 1e-15. With a body bias the device's body goes
# to node b, which is held $vsb below the grounded source.
proc naklin::characterise::deck {title library device probes temp {vsb 0}} {
    variable vds
    variable start
    variable step
    variable points
    set stop [format %.3f [expr {$start + ($points - 1) * $step}]]
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16" "Vd d 0 $vds" "Vg g 0 0"
    if {$vsb != 0} { lappend lines "Vb b 0 [expr {-$vsb}]" }
    lappend lines $device \
        ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15"
    set saved {i(Vd)}
    foreach {name expression} $probes {
        foreach vector [regexp -all -inline {@[^\s\]]+\]} $expression] { lappend saved $vector }
    }
    lappend lines "save [join [lsort -unique $saved]]" "dc Vg $start $stop $step" "let id = -i(Vd)"
    foreach {name expression} $probes { lappend lines "let $name = $expression" }
    lappend lines "wrdata sweep.txt id [join [dict keys $probes]]" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::job {folder title library device probes temp {vsb 0}} {
    return [dict create folder $folder deck [deck $title $library $device $probes $temp $vsb] \
        outputs sweep.txt]
}

# Y-parameters at one frequency by an .ac run, without a control loop. Every VGS point has
# two copies of the two-port, one driven at the gate and one at the drain, each with its own
# sources, so one .ac gives every column. The current into a port is minus the current of
# its source. The template is the two-port of one copy, with @name, @g and @d standing for
# its name, gate node and drain node, and its source and body on ground.
proc naklin::characterise::rf_deck {title library template temp} {
    variable vds
    variable rf_frequency
    variable rf_start
    variable rf_step
    variable rf_points
    variable rf_vectors
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16"
    for {set k 0} {$k < $rf_points} {incr k} {
        set vgs [format %.3f [expr {$rf_start + $k * $rf_step}]]
        foreach port {1 2} {
            set name ${k}p$port
            lappend lines "Vg$name g$name 0 dc $vgs ac [expr {$port == 1}]" \
                "Vd$name d$name 0 dc $vds ac [expr {$port == 2}]" \
                [string map [list @name $name @g g$name @d d$name] $template]
        }
    }
    lappend lines ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" \
        "ac lin 1 $rf_frequency $rf_frequency"

    # one vector per column, one entry per VGS point, with VGS as the scale
    lappend lines "let vgs = vector($rf_points)"
    for {set k 0} {$k < $rf_points} {incr k} {
        lappend lines "let vgs\[$k\] = [format %.3f [expr {$rf_start + $k * $rf_step}]]"
    }
    foreach {parameter prefix port} {y11 Vg 1 y12 Vg 2 y21 Vd 1 y22 Vd 2} {
        foreach {part function} {r real i imag} {
            lappend lines "let $parameter$part = vector($rf_points)"
            for {set k 0} {$k < $rf_points} {incr k} {
                lappend lines "let $parameter$part\[$k\] = ${function}(-i($prefix${k}p$port))"
            }
        }
    }
    lappend lines "setscale vgs" "wrdata rf.txt [join $rf_vectors]" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::rf_job {folder title library template temp} {
    return [dict create folder $folder deck [rf_deck $title $library $template $temp] outputs rf.txt]
}

# One nested DC sweep, VGS inside and VDS outside, in one ngspice process. The VGS step is
# that of the plain sweep, and both ranges reach two steps past the table on each side.
proc naklin::characterise::nested_deck {title library device temp} {
    variable step
    variable nested_vgs_start
    variable nested_vgs_points
    variable nested_vds_start
    variable nested_vds_step
    variable nested_vds_points
    set vgs_stop [format %.3f [expr {$nested_vgs_start + ($nested_vgs_points - 1) * $step}]]
    set vds_stop [format %.4f [expr {$nested_vds_start + ($nested_vds_points - 1) * $nested_vds_step}]]
    set lines [list "* $title"]
    foreach line $library { lappend lines $line }
    lappend lines ".temp $temp" ".options reltol=1e-7 abstol=1e-16" "Vd d 0 0" "Vg g 0 0" $device \
        ".control" "set num_threads=1" "set strict_errorhandling" \
        "set wr_vecnames" "set wr_singlescale" "option numdgt=15" "save i(Vd) d" \
        "dc Vg $nested_vgs_start $vgs_stop $step Vd $nested_vds_start $vds_stop $nested_vds_step" \
        "let id = -i(Vd)" "let vds = v(d)" "wrdata nested.txt id vds" ".endc" ".end" ""
    return [join $lines \n]
}

proc naklin::characterise::nested_job {folder title library device temp} {
    return [dict create folder $folder deck [nested_deck $title $library $device $temp] outputs nested.txt]
}

proc naklin::characterise::temperature_name {temp} {
    return [string map {- m} $temp]
}

# Lengths of sg13_lv_nmos in the design's netlists, in um, with 0.13 um always in.
proc naklin::characterise::design_lengths {folder} {
    set lengths {0.130}
    foreach path [lsort [glob -nocomplain -directory $folder *.spice]] {
        dict for {name instance} [naklin::spice::instances $path] {
            if {[dict get $instance model] ne "sg13_lv_nmos"} continue
            if {![dict exists $instance params l]} { error "$path: $name has no l=" }
            lappend lengths [format %.3f [expr {[dict get $instance params l] * 1e6}]]
        }
    }
    return [lsort -real -unique $lengths]
}

proc naklin::characterise::main {arguments} {
    variable corners
    variable temperatures
    variable finger
    variable probes
    variable vds
    variable body_bias
    variable rf_frequency
    variable step
    variable nested_vds_step
    set options [naklin::options characterise [dict create -out design/curves -work build/characterise \
        -jobs 1 -kit $naklin::ngspice::kit -design design -lengths ""] $arguments]
    set lengths [dict get $options -lengths]
    if {$lengths eq ""} { set lengths [design_lengths [dict get $options -design]] }
    foreach length $lengths {
        if {![string is double -strict $length] || $length <= 0} { error "characterise: length '$length' is not a positive number" }
    }

    # per length, corner and temperature a DC run at each body bias, an RF run and a nested run
    set jobs {}
    set runs {}
    foreach length $lengths {
        set tag l[format %.0f [expr {$length * 1000}]]
        foreach corner $corners {
            foreach temp $temperatures {
                set base ${tag}_${corner}_[temperature_name $temp]
                set title "sg13_lv_nmos L = $length um, mos_$corner, $temp C"
                set library [list ".lib cornerMOSlv.lib mos_$corner"]
                foreach vsb [list 0 $body_bias] {
                    if {$vsb == 0} {
                        set name nmos_$base
                        set device "Xdut d g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1"
                        set run_title $title
                    } else {
                        set name nmos_${base}_vsb[format %.0f [expr {$vsb * 1000}]]
                        set device "Xdut d g 0 b sg13_lv_nmos w=${finger}u l=${length}u ng=1"
                        set run_title "$title, VSB = $vsb V"
                    }
                    set folder [file join [dict get $options -work] $name]
                    lappend jobs [job $folder $run_title $library $device $probes $temp $vsb]
                    lappend runs [list dc $name $folder $length $corner $temp $vsb]
                }
                set name rf_$base
                set folder [file join [dict get $options -work] $name]
                lappend jobs [rf_job $folder "$title, rfmode = 1" $library \
                    "X@name @d @g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1 rfmode=1" $temp]
                lappend runs [list rf $name $folder $length $corner $temp 0]

                set name nmos_${base}_vds
                set folder [file join [dict get $options -work] $name]
                lappend jobs [nested_job $folder "$title, VGS and VDS swept" $library \
                    "Xdut d g 0 0 sg13_lv_nmos w=${finger}u l=${length}u ng=1" $temp]
                lappend runs [list nested $name $folder $length $corner $temp 0]
            }
        }
    }
    naklin::ngspice::batch $jobs [dict get $options -jobs] [dict get $options -kit]

    # tables of every run, and the g3 zero of each run without body bias
    set generated "generated by `naklin characterise` (naklin/characterise.tcl), do not edit"
    set tables {}
    set zeros {}
    set plain {}
    foreach run $runs {
        lassign $run kind name folder length corner temp vsb
        set part "sg13_lv_nmos w = $finger um, l = $length um, ng = 1"
        set bias "cornerMOSlv mos_$corner, $temp C, VDS = $vds V"
        if {$kind eq "nested"} {
            set sweep [read_nested [file join $folder nested.txt]]
            if {[catch {nested_table $sweep $finger} table]} { error "$folder: $table" }
            if {[catch {check_nested $table [dict get $plain $length,$corner,$temp]} message]} { error "$folder: $message" }
            lappend tables $name.csv [list \
                [list $generated "$part, cornerMOSlv mos_$corner, $temp C, VSB = 0" \
                     "per um of width, from a nested DC sweep of VGS in [format %g [expr {$step * 1e3}]] mV and VDS in [format %g [expr {$nested_vds_step * 1e3}]] mV steps by five-point central differences" \
                     "I(vgs + a, vds + b) = I + gm a + gds b + g2 a^2 + x11 a b + go2 b^2 + g3 a^3 + x21 a^2 b + x12 a b^2 + go3 b^3"] \
                [dict get $table columns] [dict get $table rows]]
            continue
        }
        if {$kind eq "rf"} {
            set table [rf_table [read_rf [file join $folder rf.txt]] $finger]
            lappend tables $name.csv [list \
                [list $generated \
                     "$part, rfmode = 1, $bias, VSB = 0, f = [format %.2f [expr {$rf_frequency / 1e9}]] GHz" \
                     "common-source Y-parameters from an .ac run, port 1 the gate and port 2 the drain, in mS per um of width" \
                     "valid for $finger um fingers only, because the gate resistance does not scale per um with the finger width"] \
                [dict get $table columns] [dict get $table rows]]
            continue
        }

        set sweep [read_sweep [file join $folder sweep.txt] [dict keys $probes]]
        if {[catch {table $sweep $finger} table]} { error "$folder: $table" }
        if {[catch {check_gm $table} message]} { error "$folder: $message" }
        set body [expr {$vsb == 0 ? "VSB = 0" : "VSB = $vsb V (body at [expr {-$vsb}] V)"}]
        lappend tables $name.csv [list \
            [list $generated "$part, $bias, $body" \
                 "per um of width; gm from the swept current, gm_kit from the model's operating point, cgg with overlaps, ft = gm / (2 pi cgg), g2 = ID'' / 2, g3 = ID''' / 6" \
                 "vdsat_v is the model's vdss in V; gds_ms_um and gmb_ms_um are the model's operating-point gds and gmb per um of width" \
                 "sid_a2_hz_um is the model's drain current noise density per um of width, in A^2/Hz"] \
            [dict get $table columns] [dict get $table rows]]
        if {$vsb != 0} continue
        dict set plain $length,$corner,$temp $table

        set derived [dict get $table derived]
        set gm_id {}
        foreach id [dict get $derived id] gm [dict get $derived gm] { lappend gm_id [expr {$gm / $id}] }
        set zero [zero_crossing [dict get $derived vgs] [dict get $derived g3] $gm_id]
        if {[dict get $zero found]} {
            set id_at [interpolate [dict get $derived vgs] [dict get $derived id] [dict get $zero vgs]]
            lappend zeros [list $length $corner $temp [format %.4f [dict get $zero vgs]] \
                [format %.4g [dict get $zero gm_id]] [format %.4g [expr {$id_at / $finger * 1e6}]] \
                [dict get $zero count]]
        } else {
            lappend zeros [list $length $corner $temp none none none 0]
        }
    }

    # replace the old tables only once every run has passed
    set out [dict get $options -out]
    file mkdir $out
    foreach old [glob -nocomplain -directory $out nmos_*.csv rf_*.csv g3_zero.csv] { file delete $old }
    foreach {file content} $tables {
        write_table [file join $out $file] {*}$content
    }
    write_table [file join $out g3_zero.csv] [list $generated \
        "VGS, gm/ID and ID/W where g3 of sg13_lv_nmos falls through zero, VDS = $vds V" \
        "where g3 falls through zero more than once the steepest fall is given; none means it never does between 0 and 1.2 V"] \
        {length_um corner temp_c vgs_v gm_id_v id_ua_um falling_crossings} $zeros
    puts "characterise: [llength $runs] ngspice runs, [expr {[llength $tables] / 2}] tables and g3_zero.csv in $out"
    return 0
}
