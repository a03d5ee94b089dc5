# Curves of one process and temperature: the DC tables at VSB = 0 and 0.5 V and the RF table.
proc naklin::size::curves {folder process temp} {
    set name [naklin::characterise::temperature_name $temp]
    set tables [dict create]
    foreach {key file} [list dc nmos_l130_${process}_$name.csv vsb nmos_l130_${process}_${name}_vsb500.csv \
                            rf rf_l130_${process}_$name.csv] {
        set table [naklin::characterise::read_table [file join $folder $file]]
        set data [dict create]
        foreach heading [dict get $table columns] {
            set at [lsearch -exact [dict get $table columns] $heading]
            dict set data $heading [lmap row [dict get $table rows] { lindex $row $at }]
        }
        dict set table data $data
        dict set table path [file join $folder $file]
        dict set tables $key $table
    }
    dict set tables vds [grid_table [file join $folder nmos_l130_${process}_${name}_vds.csv]]
    return $tables
}

# A table on a grid of VGS and VDS, read back with its grid checked: every VDS row holds the
# same rising VGS points.
proc naklin::size::grid_table {path} {
    set table [naklin::characterise::read_table $path]
    set columns [dict get $table columns]
    foreach name {vgs_v vds_v} {
        if {$name ni $columns} { error "$path has no column $name" }
    }
    set at_vgs [lsearch -exact $columns vgs_v]
    set at_vds [lsearch -exact $columns vds_v]
    set rows [lsort -real -index $at_vgs [lsort -real -index $at_vds [dict get $table rows]]]
    set vgs [lsort -real -unique [lmap row $rows { lindex $row $at_vgs }]]
    set vds [lsort -real -unique [lmap row $rows { lindex $row $at_vds }]]
    if {[llength $vgs] * [llength $vds] != [llength $rows] || [llength $vgs] < 2 || [llength $vds] < 2} {
        error "$path: [llength $rows] rows do not fill a grid of [llength $vgs] VGS by [llength $vds] VDS points"
    }
    set cells [dict create]
    foreach row $rows {
        dict set cells [format %.4f [lindex $row $at_vgs]],[format %.4f [lindex $row $at_vds]] $row
    }
    if {[dict size $cells] != [llength $rows]} { error "$path: a grid point appears twice" }
    return [dict create path $path columns $columns vgs $vgs vds $vds cells $cells]
}

# Columns of a grid table at a VGS and VDS, by bilinear interpolation, held inside the grid.
proc naklin::size::grid_at {table vgs vds names} {
    set xs [dict get $table vgs]
    set ys [dict get $table vds]
    set vgs [expr {min(max($vgs, [lindex $xs 0]), [lindex $xs end])}]
    set vds [expr {min(max($vds, [lindex $ys 0]), [lindex $ys end])}]
    set i [expr {min([bracket $xs $vgs], [llength $xs] - 2)}]
    set j [expr {min([bracket $ys $vds], [llength $ys] - 2)}]
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]; set y1 [lindex $ys $j+1]
    set u [expr {($vgs - $x0) / ($x1 - $x0)}]
    set v [expr {($vds - $y0) / ($y1 - $y0)}]
    set result {}
    foreach name $names {
        set k [lsearch -exact [dict get $table columns] $name]
        if {$k < 0} { error "[dict get $table path] has no column $name" }
        set sum 0.0
        foreach {x y weight} [list $x0 $y0 [expr {(1 - $u) * (1 - $v)}] $x1 $y0 [expr {$u * (1 - $v)}] \
                                   $x0 $y1 [expr {(1 - $u) * $v}] $x1 $y1 [expr {$u * $v}]] {
            set row [dict get [dict get $table cells] [format %.4f $x],[format %.4f $y]]
            set sum [expr {$sum + $weight * [lindex $row $k]}]
        }
        lappend result $sum
    }
    return $result
}

proc naklin::size::column {table name} {
    if {![dict exists $table data $name]} { error "[dict get $table path] has no column $name" }
    return [dict get $table data $name]
}

# y at x by linear interpolation between the rows of a table, whose x rises row by row.
# With a rising y column as x it gives the inverse, such as VGS at a current density.
proc naklin::size::lookup {table xname x yname} {
    set xs [column $table $xname]
    set k [bracket $xs $x]
    if {$k < 0} { error "$xname = [format %.4g $x] lies outside the table" }
    set ys [column $table $yname]
    set x0 [lindex $xs $k]
    set x1 [lindex $xs $k+1]
    return [expr {[lindex $ys $k] + ($x - $x0) / ($x1 - $x0) * ([lindex $ys $k+1] - [lindex $ys $k])}]
}

# The index k of a rising list with v between elements k and k + 1, or -1.
proc naklin::size::bracket {values v} {
    set low 0
    set high [expr {[llength $values] - 1}]
    if {$high < 1 || $v < [lindex $values 0] || $v > [lindex $values $high]} { return -1 }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $values $middle] <= $v} { set low $middle } else { set high $middle }
    }
    return $low
}

# VGS of a device carrying a current density (A per um) at VSB = 0, or at the given VSB
# by linear interpolation between the tables at 0 and 0.5 V.
proc naklin::size::vgs_at {tables density {vsb 0.0}} {
    set at0 [lookup [dict get $tables dc] id_ua_um [expr {$density * 1e6}] vgs_v]
    if {$vsb == 0.0} { return $at0 }
    set at5 [lookup [dict get $tables vsb] id_ua_um [expr {$density * 1e6}] vgs_v]
    return [expr {$at0 + ($at5 - $at0) * $vsb / 0.5}]
}

proc naklin::size::dc {tables vgs name} {
    return [lookup [dict get $tables dc] vgs_v $vgs $name]
}

# The common-source Y-matrix of a device of the given width at the current density of its
# operating point, scaled from f0 to f. The imaginary parts go in proportion to f, and the
# real parts of y11 and y12, which come from the gate network, with f squared.
proc naklin::size::ymatrix {tables density width f f0} {
    return [ymatrix_at $tables [vgs_at $tables $density] $width $f $f0]
}

# The same at a VGS, held inside the RF table, whose lowest row stands in for a device that is off.
proc naklin::size::ymatrix_at {tables vgs width f f0} {
    set rf [dict get $tables rf]
    set rows [column $rf vgs_v]
    set vgs [expr {min(max($vgs, [lindex $rows 0]), [lindex $rows end])}]
    set result {}
    foreach port {y11 y12 y21 y22} {
        set re [expr {[lookup $rf vgs_v $vgs ${port}_re_ms_um] * $width * 1e-3}]
        if {$port in {y11 y12}} { set re [expr {$re * ($f / $f0) ** 2}] }
        set im [expr {[lookup $rf vgs_v $vgs ${port}_im_ms_um] * $width * 1e-3 * $f / $f0}]
        lappend result [list $re $im]
    }
    return $result
}

# g1, g2 and g3 of a device of the given width at a VGS, from the DC tables at VSB = 0 and,
# for a body bias, interpolated toward the table at 0.5 V.
proc naklin::size::coefficients {tables vgs width {vsb 0.0}} {
    set result {}
    foreach name {gm_ms_um g2_ma_v2_um g3_ma_v3_um} {
        set at0 [lookup [dict get $tables dc] vgs_v $vgs $name]
        if {$vsb != 0.0} {
            set at5 [lookup [dict get $tables vsb] vgs_v $vgs $name]
            set at0 [expr {$at0 + ($at5 - $at0) * $vsb / 0.5}]
        }
        lappend result [expr {$at0 * $width * 1e-3}]
    }
    return $result
}

# Drawn passives at a corner, from the kit's models. A cap_cmim has an area and a perimeter
# term and 55 mOhm in series. An rppd has its sheet resistance per corner over w + 6 nm and
# two heads of 35 Ohm um / w each, with their own temperature coefficients.
proc naklin::size::cmim_value {w l cap} {
    variable carea
    variable cperimeter
    return [expr {[dict get $carea $cap] * $w * $l + $cperimeter * 2.0 * ($w + $l)}]
}

proc naklin::size::cmim_side {c} {
    variable carea
    variable cperimeter
    set a [dict get $carea typ]
    set side [expr {(-4.0 * $cperimeter + sqrt(16.0 * $cperimeter ** 2 + 4.0 * $a * $c)) / (2.0 * $a)}]
    return [expr {round($side / 0.005) * 0.005}]
}

proc naklin::size::rppd_value {w l res temp} {
    variable rsh
    set dt [expr {$temp - 27.0}]
    set body [expr {[dict get $rsh $res] * $l / ($w + 0.006) * (1.0 + 170e-6 * $dt + 0.4e-6 * $dt * $dt)}]
    set heads [expr {2.0 * 35.0 / $w * (1.0 - 950e-6 * $dt)}]
    return [expr {$body + $heads}]
}

proc naklin::size::rppd_length {r w} {
    variable rsh
    set l [expr {($r - 70.0 / $w) * ($w + 0.006) / [dict get $rsh typ]}]
    if {$l < 0.5} { error "an rppd of [format %.4g $r] Ohm needs a wider bar than $w um" }
    return [expr {round($l / 0.005) * 0.005}]
}

# DC operating point at one process, temperature, supply and resistor corner. The gate of Mex
# sits on a tap of the DAC string above the replica Mrep, which carries Is: by default the
# design's own bias, Mex.offset above VGS(Mrep), or as mex says, off, {code K} for tap K of
# the drawn string, {offset V} above VGS(Mrep) at typical resistors, or {vgs V}. An offset
# follows the rppd of the string with the corner and the temperature.
proc naklin::size::operating_point {design targets tables vdd res temp {mex ""}} {
    set finger [dict get $targets finger]
    set wm [expr {[dict get $design Mm.nf] * $finger}]
    set wex [expr {[dict get $design Mex.nf] * $finger}]
    set wcg [expr {[dict get $design Mcg.nf] * $finger}]
    set rll [expr {2.0 * acos(-1) * [dict get $targets f0] * [dict get $design LL] / [dict get $targets q]}]
    set rl [rppd_value [dict get $design RL.w] [dict get $design RL.l] $res $temp]
    set rls [expr {2.0 * acos(-1) * [dict get $targets f0] * [dict get $design LS] / [dict get $targets q]}]

    # Mex on its tap
    set is [dict get $targets is]
    set rep [vgs_at $tables [expr {$is / ([dict get $design Mrep.nf] * $finger)}]]
    if {$mex eq ""} { set mex [list offset [dict get $design Mex.offset]] }
    switch -- [lindex $mex 0] {
        off { set tap "" }
        code { set tap [expr {$rep + $is * [string_below $design [lindex $mex 1] $res $temp]}] }
        offset { set tap [expr {$rep + [lindex $mex 1] * [string_factor $targets $res $temp]}] }
        vgs { set tap [lindex $mex 1] }
        default { error "unknown bias of Mex '$mex'" }
    }

    # mirror: Mb and Mm at one VGS, each corrected by gds / ID for its own VDS
    set mid [expr {$vdd - 0.6}]
    set nrep [expr {$vdd - 0.8}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set vgs [mirror_vgs $tables [dict get $targets ibias] [dict get $design Mb.w] $nrep]
        set im [expr {[dc $tables $vgs id_ua_um] * 1e-6 * $wm * [vds_factor $tables $vgs $mid] * [dict get $design mirror]}]
        set iex [expr {$tap eq "" ? 0.0 : [dc $tables $tap id_ua_um] * 1e-6 * $wex * [vds_factor $tables $tap $mid]}]
        set icg [expr {$im + $iex}]
        set drain [expr {$vdd - $icg * ($rll + $rl)}]
        set vgs_cg [vgs_at $tables [expr {$icg / $wcg}] [expr {max($mid, 0.0)}]]
        set new_mid [expr {$vdd - $vgs_cg}]
        set rc [vgs_at $tables [expr {[dict get $targets ibias] / [dict get $targets mrc_w]}] [expr {max($nrep, 0.0)}]]
        set nrep [expr {min($vdd - $rc, $vgs - 0.05)}]
        if {abs($new_mid - $mid) < 1e-6} { set mid $new_mid; break }
        set mid $new_mid
    }
    set deg [expr {$im * $rls}]
    set vdsat [dc $tables $vgs vdsat_v]
    return [dict create vgs_m $vgs im $im iex $iex vgs_ex [expr {$tap eq "" ? 0.0 : $tap}] mex_on [expr {$tap ne ""}] \
        vgs_rep $rep mid $mid drain $drain deg $deg vdsat_m $vdsat headroom [expr {$mid - $deg - $vdsat}] \
        vgs_cg $vgs_cg nrep $nrep supply [expr {$im + $iex + [dict get $targets ibias] + [dict get $targets dac]}]]
}

# The resistance of the DAC string below tap k at a corner, segments 0 to k.
proc naklin::size::string_below {design code res temp} {
    if {![string is integer -strict $code] || $code < 0 || ![dict exists $design Rdac$code.w]} {
        error "the DAC string has no tap $code"
    }
    set total 0.0
    for {set k 0} {$k <= $code} {incr k} {
        set total [expr {$total + [res_of $design Rdac$k $res $temp]}]
    }
    return $total
}

# How far the string's rppd moves from typical at 27 C, taken on a segment of the mean length.
proc naklin::size::string_factor {targets res temp} {
    set w [dict get $targets dac_w]
    set l [dict get $targets dac_l]
    return [expr {[rppd_value $w $l $res $temp] / [rppd_value $w $l typ 27.0]}]
}

proc naklin::size::vds_factor {tables vgs vds} {
    set id [dc $tables $vgs id_ua_um]
    set gds [dc $tables $vgs gds_ms_um]
    return [expr {1.0 + $gds * 1e3 / $id * ($vds - 0.5)}]
}

# VGS at which a diode of width w carries the reference at a drain voltage vds.
proc naklin::size::mirror_vgs {tables ibias w vds} {
    set low 0.2
    set high 1.0
    for {set k 0} {$k < 36} {incr k} {
        set vgs [expr {($low + $high) / 2.0}]
        set i [expr {[dc $tables $vgs id_ua_um] * 1e-6 * $w * [vds_factor $tables $vgs $vds]}]
        if {$i > $ibias} { set high $vgs } else { set low $vgs }
    }
    return $vgs
}

# Small-signal circuit of the LNA in the maximum mode at frequency f. port1 and port2 say whether the
# 50 Ohm terminations are in, input says how far the input network reaches (full with
# the source and LG, rfin from the RFIN pin, or gate), and output whether Cout and the
# load are in (full) or the drain ends the circuit (drain).
proc naklin::size::circuit {design targets tables op corner f {port1 1} {port2 1} {input full} {output full}} {
    set w [expr {2.0 * acos(-1) * $f}]
    set f0 [dict get $targets f0]
    set q [dict get $targets q]
    set rs [dict get $targets rs]
    set finger [dict get $targets finger]
    variable cap_series
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set temp [dict get $corner temp]
    set ls [dict get $design LS]
    set lg [dict get $design LG]
    set ll [dict get $design LL]
    set w0 [expr {2.0 * acos(-1) * $f0}]

    set stamps {}
    switch -- $input {
        full {
            if {$port1} { lappend stamps [list y in 0 [c [expr {1.0 / $rs}]]] }
            lappend stamps [list y in rfin [series_rl $w [expr {$w0 * $lg / $q}] $lg]]
        }
        rfin {}
        gate {}
        default { error "unknown input '$input'" }
    }
    if {$input ne "gate"} {
        lappend stamps [list y rfin gate [series_rc $w $cap_series [cap_of $design Cin $cap]]]
    }
    set nodes {rfin gate deg gex mid drain bias nrep}

    # Mm, and the stand-in for what the drawn gate adds, a series resistance and a capacitance
    # to VSS at the inner gate
    set inner gate
    if {[dict exists $design gate_extra]} {
        lassign [dict get $design gate_extra] extra_c extra_r
        set inner gi
        lappend nodes gi
        lappend stamps [list y gate gi [c [expr {1.0 / $extra_r}]]] [list y gi 0 [capacitor $w $extra_c]]
    }
    lappend stamps \
        [list y gate deg [capacitor $w [cap_of $design CGS $cap]]] \
        [list device $inner mid deg [ymatrix $tables [expr {[dict get $op im] / ([dict get $design Mm.nf] * $finger)}] \
            [expr {[dict get $design Mm.nf] * $finger}] $f $f0]]

    # mirror: Rbias to the diode Mb under its replica Mrc, the gate of Mb decoupled by Cb
    lappend stamps \
        [list y gate bias [c [expr {1.0 / [res_of $design Rbias $res $temp]}]]] \
        [list device bias nrep 0 [ymatrix_at $tables [dict get $op vgs_m] [dict get $design Mb.w] $f $f0]] \
        [list device 0 bias nrep [ymatrix $tables [expr {[dict get $targets ibias] / [dict get $design Mrc.w]}] \
            [dict get $design Mrc.w] $f $f0]]
    if {[dict exists $design Cb.w]} {
        lappend stamps [list y bias 0 [series_rc $w $cap_series [cap_of $design Cb $cap]]]
    }

    # Mex, whose gate follows the gate of Mm through Cex and sits on the DAC through Rex
    lappend stamps \
        [list y gate gex [series_rc $w $cap_series [cap_of $design Cex $cap]]] \
        [list y gex 0 [c [expr {1.0 / [res_of $design Rex $res $temp]}]]] \
        [list device gex mid 0 [ymatrix_at $tables [dict get $op vgs_ex] [expr {[dict get $design Mex.nf] * $finger}] $f $f0]] \
        [list y deg 0 [series_rl $w [expr {$w0 * $ls / $q}] $ls]] \
        [list device 0 drain mid [ymatrix $tables [expr {([dict get $op im] + [dict get $op iex]) / ([dict get $design Mcg.nf] * $finger)}] \
            [expr {[dict get $design Mcg.nf] * $finger}] $f $f0]] \
        [list y drain 0 [series_rl $w [expr {$w0 * $ll / $q + [res_of $design RL $res $temp]}] $ll]]
    if {[dict exists $design Cadd.w]} {
        lappend stamps [list y drain 0 [series_rc $w [expr {$cap_series + [res_of $design Radd $res $temp]}] [cap_of $design Cadd $cap]]]
    }
    if {[dict exists $design steer_load]} {
        lappend stamps [list y drain 0 [series_rc $w {*}[dict get $design steer_load]]]
    }
    if {$output eq "full"} {
        lappend stamps [list y drain out [series_rc $w $cap_series [cap_of $design Cout $cap]]]
        if {$port2} { lappend stamps [list y out 0 [c [expr {1.0 / $rs}]]] }
        lappend nodes out
    }
    if {$input eq "full"} { set nodes [linsert $nodes 0 in] }
    if {$input eq "gate"} { set nodes [lrange $nodes 1 end] }
    if {![dict exists $design Mb.w]} { error "the design has no mirror (Mb)" }
    return [naklin::network::circuit $nodes $stamps]
}

proc naklin::size::cap_of {design name cap} {
    return [cmim_value [dict get $design $name.w] [dict get $design $name.l] $cap]
}

proc naklin::size::res_of {design name res temp} {
    return [rppd_value [dict get $design $name.w] [dict get $design $name.l] $res $temp]
}

proc naklin::size::reflection {z rs} {
    return [div [sub $z [c $rs]] [add $z [c $rs]]]
}

proc naklin::size::db {magnitude} { return [expr {20.0 * log10($magnitude)}] }

# Small-signal figures at one frequency: S21, S11, S22, the input impedance and the
# impedance into the gate.
proc naklin::size::sparameters {design targets tables op corner f} {
    set rs [dict get $targets rs]
    set drive [naklin::network::solve [circuit $design $targets $tables $op $corner $f] [dict create in [c [expr {1.0 / $rs}]]]]
    set s21 [scale [dict get $drive out] 2.0]
    set zin [dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f 0 1] [dict create in {1.0 0.0}]] in]
    set zout [dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f 1 0] [dict create out {1.0 0.0}]] out]
    set zgate [dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f 1 1 gate] [dict create gate {1.0 0.0}]] gate]
    return [dict create s21 $s21 s11 [reflection $zin $rs] s22 [reflection $zout $rs] zin $zin zgate $zgate]
}

# The capacitance that the gate presents against LS, as a bench measures it from the
# impedance into the gate: Ct = -1 / (w (Im Zgate - w LS)).
proc naklin::size::gate_capacitance {zgate ls f} {
    set w [expr {2.0 * acos(-1) * $f}]
    return [expr {-1.0 / ($w * ([lindex $zgate 1] - $w * $ls))}]
}

# Noise figure at f0 with its split. The source sits at 290 K and everything else at the
# corner temperature. Each source is a current between two nodes, taken to the output.
proc naklin::size::noise {design targets tables op corner} {
    variable boltzmann
    variable t0
    set f [dict get $targets f0]
    set w [expr {2.0 * acos(-1) * $f}]
    set q [dict get $targets q]
    set rs [dict get $targets rs]
    set finger [dict get $targets finger]
    set temp [expr {[dict get $corner temp] + 273.15}]
    set res [dict get $corner res]
    set ctemp [dict get $corner temp]
    set circuit [circuit $design $targets $tables $op $corner $f]
    set kt [expr {4.0 * $boltzmann * $temp}]

    set wm [expr {[dict get $design Mm.nf] * $finger}]
    set wex [expr {[dict get $design Mex.nf] * $finger}]
    set wcg [expr {[dict get $design Mcg.nf] * $finger}]
    set dcg [expr {([dict get $op im] + [dict get $op iex]) / $wcg}]

    set sources {}
    lappend sources source in 0 [expr {4.0 * $boltzmann * $t0 / $rs}]
    foreach {name a b l} [list LG in rfin [dict get $design LG] LS deg 0 [dict get $design LS] LL drain 0 [dict get $design LL]] {
        set r [expr {$w * $l / $q}]
        set total [expr {$name eq "LL" ? $r + [res_of $design RL $res $ctemp] : $r}]
        set y [series_rl $w $total $l]
        lappend sources $name $a $b [expr {$kt * $r * [mag2 $y]}]
        if {$name eq "LL"} {
            lappend sources rest $a $b [expr {$kt * [res_of $design RL $res $ctemp] * [mag2 $y]}]
        }
    }
    set inner [expr {[dict exists $design gate_extra] ? "gi" : "gate"}]
    set devices [list Mm $inner mid deg [dict get $op vgs_m] $wm Mcg 0 drain mid [vgs_at $tables $dcg] $wcg \
        Mb bias nrep 0 [dict get $op vgs_m] [dict get $design Mb.w]]
    if {[dict get $op mex_on]} { lappend devices Mex gex mid 0 [dict get $op vgs_ex] $wex }
    foreach {name g d s vgs width} $devices {
        lappend sources [expr {$name eq "Mb" ? "rest" : $name}] $d $s [expr {[dc $tables $vgs sid_a2_hz_um] * $width}]
        if {$g ni {0 bias}} {
            set y11 [lindex [ymatrix_at $tables $vgs $width $f $f] 0]
            lappend sources $name $g $s [expr {$kt * [lindex $y11 0]}]
        }
    }
    if {[dict exists $design gate_extra] && [lindex [dict get $design gate_extra] 1] > 0} {
        lappend sources Mm gate gi [expr {$kt / [lindex [dict get $design gate_extra] 1]}]
    }
    lappend sources rest gate bias [expr {$kt / [res_of $design Rbias $res $ctemp]}]
    lappend sources rest gex 0 [expr {$kt / [res_of $design Rex $res $ctemp]}]

    set split [dict create]
    set reference 0.0
    foreach {name a b psd} $sources {
        set v [naklin::network::solve $circuit [dict create $a {1.0 0.0} $b {-1.0 0.0}]]
        set power [expr {$psd * [mag2 [dict get $v out]]}]
        if {$name eq "source"} { set reference $power; continue }
        if {![dict exists $split $name]} { dict set split $name 0.0 }
        dict set split $name [expr {[dict get $split $name] + $power}]
    }
    set total 0.0
    dict for {name power} $split {
        dict set split $name [expr {$power / $reference}]
        set total [expr {$total + $power / $reference}]
    }
    return [dict create nf_db [expr {10.0 * log10(1.0 + $total)}] split $split]
}

# Input match at one corner: LS from the real part and LG from the resonance, for the CGS
# and Cin in the design. The impedance from the RFIN pin is taken with LG out, and LG's
# reactance and its loss at Q are added in closed form.
proc naklin::size::input_match {design targets tables op corner} {
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set q [dict get $targets q]
    set rs [dict get $targets rs]
    set low 0.02e-9
    set high 10e-9
    for {set k 0} {$k < 32} {incr k} {
        set ls [expr {sqrt($low * $high)}]
        dict set design LS $ls
        set zr [dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f0 0 1 rfin] \
            [dict create rfin {1.0 0.0}]] rfin]
        set lg [expr {-[lindex $zr 1] / $w0}]
        set real [expr {[lindex $zr 0] + $w0 * $lg / $q}]
        if {$real > $rs} { set high $ls } else { set low $ls }
    }
    if {$lg <= 0} { error "the input cannot be matched: LG would be [format %.3g $lg] H" }
    if {$high >= 10e-9 * 0.999 || $low <= 0.02e-9 * 1.001} { error "no LS from 0.02 to 10 nH gives a real part of $rs Ohm" }
    return [dict create LS $ls LG $lg]
}

# Output match at one corner: LL resonates the drain and Cout takes the tank down to the
# load, so that S22 is zero at f0. Of the two LL that give a real part of Rs, the smaller
# (inductive side) is the one that Cout can turn.
proc naklin::size::output_match {design targets tables op corner} {
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set rs [dict get $targets rs]
    set zd {}
    set drain {{ll} {
        upvar design design targets targets tables tables op op corner corner f0 f0
        dict set design LL $ll
        dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f0 1 1 full drain] \
            [dict create drain {1.0 0.0}]] drain
    } ::naklin::size}

    # LL at resonance, where the drain turns from inductive to capacitive
    set low 0.1e-9
    set high 1e-6
    if {[lindex [apply $drain $high] 1] > 0} { error "the drain does not resonate with LL up to 1 uH" }
    for {set k 0} {$k < 32} {incr k} {
        set ll [expr {sqrt($low * $high)}]
        if {[lindex [apply $drain $ll] 1] < 0} { set high $ll } else { set low $ll }
    }
    set resonance $low
    if {[lindex [apply $drain $resonance] 0] < $rs} { error "the tank is below $rs Ohm at resonance" }

    set low 0.1e-9
    set high $resonance
    for {set k 0} {$k < 32} {incr k} {
        set ll [expr {($low + $high) / 2.0}]
        set zd [apply $drain $ll]
        if {[lindex $zd 0] > $rs} { set high $ll } else { set low $ll }
    }
    if {[lindex $zd 1] <= 0} { error "the drain is not inductive where its real part is $rs Ohm" }
    return [dict create LL $ll Cout [expr {1.0 / ($w0 * [lindex $zd 1])}]]
}

# Figures of one sign-off corner for a design.
proc naklin::size::evaluate {design targets curves corner {noise 1} {mex ""}} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp] $mex]
    set f0 [dict get $targets f0]
    set at [sparameters $design $targets $tables $op $corner $f0]
    set figures [dict create op $op s21_db [db [mag [dict get $at s21]]] zin [dict get $at zin] \
        ct [gate_capacitance [dict get $at zgate] [dict get $design LS] $f0]]
    if {$noise} {
        dict set figures noise [noise $design $targets $tables $op $corner]
    }
    return $figures
}

# Highest |S11| and |S22| over the band, in dB, with LS as in the design or halved.
proc naklin::size::band {design targets curves corner {ls_factor 1.0} {mex ""}} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp] $mex]
    dict set design LS [expr {[dict get $design LS] * $ls_factor}]
    set s11 -1e9
    set s22 -1e9
    set low [dict get $targets f_low]
    set high [dict get $targets f_high]
    for {set k 0} {$k <= 12} {incr k} {
        set f [expr {$low + ($high - $low) * $k / 12.0}]
        set at [sparameters $design $targets $tables $op $corner $f]
        set s11 [expr {max($s11, [db [mag [dict get $at s11]]])}]
        set s22 [expr {max($s22, [db [mag [dict get $at s22]]])}]
    }
    return [dict create s11_db $s11 s22_db $s22]
}
