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
        rdec rl radd s21_reserve}
    foreach key $needed {
        if {![dict exists $targets $key]} { error "$path: no target($key)" }
    }
    return $targets
}

# The [[corner]] tables of the specification.
proc naklin::size::read_corners {path} {
    set text [naklin::text $path "no specification"]
    set corners {}
    set corner ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[string match {\[*} $line]} {
            if {$corner ne ""} { lappend corners $corner }
            set corner [expr {$line eq {[[corner]]} ? [dict create res typ cap typ] : ""}]
            continue
        }
        if {$corner eq ""} continue
        if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|([-0-9.eE+]+))$} $line -> key text value]} {
            error "$path:$number: cannot read '$line'"
        }
        dict set corner $key [expr {$text ne "" ? $text : $value}]
    }
    if {$corner ne ""} { lappend corners $corner }
    if {![llength $corners]} { error "$path: no \[\[corner\]\]" }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "$path: a corner has no $key" }
        }
    }
    return $corners
}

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
    return $tables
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
# operating point, scaled from f0 to f (imaginary parts in proportion to f).
proc naklin::size::ymatrix {tables density width f f0} {
    set vgs [vgs_at $tables $density]
    set rf [dict get $tables rf]
    set result {}
    foreach port {y11 y12 y21 y22} {
        set re [expr {[lookup $rf vgs_v $vgs ${port}_re_ms_um] * $width * 1e-3}]
        set im [expr {[lookup $rf vgs_v $vgs ${port}_im_ms_um] * $width * 1e-3 * $f / $f0}]
        lappend result [list $re $im]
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

# DC operating point at one process, temperature, supply and resistor corner.
proc naklin::size::operating_point {design targets tables vdd res temp} {
    set finger [dict get $targets finger]
    set wm [expr {[dict get $design Mm.nf] * $finger}]
    set wex [expr {[dict get $design Mex.nf] * $finger}]
    set wcg [expr {[dict get $design Mcg.nf] * $finger}]
    set rll [expr {2.0 * acos(-1) * [dict get $targets f0] * [dict get $design LL] / [dict get $targets q]}]
    set rl [rppd_value [dict get $design RL.w] [dict get $design RL.l] $res $temp]
    set rls [expr {2.0 * acos(-1) * [dict get $targets f0] * [dict get $design LS] / [dict get $targets q]}]

    # Mex at the tap of the replica: VGS of Mrep at Is plus Is across the tap resistor
    set is [dict get $targets is]
    set rep [vgs_at $tables [expr {$is / $finger}]]
    set tap [expr {$rep + $is * [rppd_value [dict get $design Rtap.w] [dict get $design Rtap.l] $res $temp]}]

    # mirror: Mb and Mm at one VGS, each corrected by gds / ID for its own VDS
    set mid [expr {$vdd - 0.6}]
    set nrep [expr {$vdd - 0.8}]
    for {set pass 0} {$pass < 30} {incr pass} {
        set vgs [mirror_vgs $tables [dict get $targets ibias] [dict get $design Mb.w] $nrep]
        set im [expr {[dc $tables $vgs id_ua_um] * 1e-6 * $wm * [vds_factor $tables $vgs $mid] * [dict get $design mirror]}]
        set iex [expr {[dc $tables $tap id_ua_um] * 1e-6 * $wex * [vds_factor $tables $tap $mid]}]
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
    return [dict create vgs_m $vgs im $im iex $iex vgs_ex $tap vgs_rep $rep mid $mid drain $drain \
        deg $deg vdsat_m $vdsat headroom [expr {$mid - $deg - $vdsat}] vgs_cg $vgs_cg nrep $nrep \
        supply [expr {$im + $iex + [dict get $targets ibias] + [dict get $targets dac]}]]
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

# Small-signal circuit of the signal path at frequency f. port1 and port2 say whether the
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
    lappend stamps \
        [list y gate deg [capacitor $w [cap_of $design CGS $cap]]] \
        [list y gate 0 [c [expr {1.0 / [res_of $design Rbias $res $temp]}]]] \
        [list device gate mid deg [ymatrix $tables [expr {[dict get $op im] / ([dict get $design Mm.nf] * $finger)}] \
            [expr {[dict get $design Mm.nf] * $finger}] $f $f0]] \
        [list y gate gex [series_rc $w $cap_series [cap_of $design Cex $cap]]] \
        [list y gex 0 [c [expr {1.0 / [res_of $design Rex $res $temp]}]]] \
        [list device gex mid 0 [ymatrix $tables [expr {[dict get $op iex] / ([dict get $design Mex.nf] * $finger)}] \
            [expr {[dict get $design Mex.nf] * $finger}] $f $f0]] \
        [list y deg 0 [series_rl $w [expr {$w0 * $ls / $q}] $ls]] \
        [list device 0 drain mid [ymatrix $tables [expr {([dict get $op im] + [dict get $op iex]) / ([dict get $design Mcg.nf] * $finger)}] \
            [expr {[dict get $design Mcg.nf] * $finger}] $f $f0]] \
        [list y drain 0 [series_rl $w [expr {$w0 * $ll / $q + [res_of $design RL $res $temp]}] $ll]]
    if {[dict exists $design Cadd.w]} {
        lappend stamps [list y drain 0 [series_rc $w [expr {$cap_series + [res_of $design Radd $res $temp]}] [cap_of $design Cadd $cap]]]
    }
    set nodes {rfin gate deg gex mid drain}
    if {$output eq "full"} {
        lappend stamps [list y drain out [series_rc $w $cap_series [cap_of $design Cout $cap]]]
        if {$port2} { lappend stamps [list y out 0 [c [expr {1.0 / $rs}]]] }
        lappend nodes out
    }
    if {$input eq "full"} { set nodes [linsert $nodes 0 in] }
    if {$input eq "gate"} { set nodes [lrange $nodes 1 end] }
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
    set dm [expr {[dict get $op im] / $wm}]
    set dex [expr {[dict get $op iex] / $wex}]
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
    foreach {name g d s density width} [list Mm gate mid deg $dm $wm Mex gex mid 0 $dex $wex Mcg 0 drain mid $dcg $wcg] {
        set vgs [vgs_at $tables $density]
        lappend sources $name $d $s [expr {[dc $tables $vgs sid_a2_hz_um] * $width}]
        if {$g ne "0"} {
            set y11 [lindex [ymatrix $tables $density $width $f $f] 0]
            lappend sources $name $g $s [expr {$kt * [lindex $y11 0]}]
        }
    }
    lappend sources rest gate 0 [expr {$kt / [res_of $design Rbias $res $ctemp]}]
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

# Figures of one sign-off corner for a design.
proc naklin::size::evaluate {design targets curves corner {noise 1}} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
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
proc naklin::size::band {design targets curves corner {ls_factor 1.0}} {
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set op [operating_point $design $targets $tables [dict get $corner vdd] [dict get $corner res] [dict get $corner temp]]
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

# The sizing, rule by rule. Returns the design and the figures the report needs.
# The sizing at the largest current of Mm that holds the supply aim at every process
# corner and temperature at 1.2 and 1.26 V, with Mex at its bias and the DAC counted.
proc naklin::size::choose {targets corners curves folder run} {
    set overhead [expr {[dict get $targets ibias] + [dict get $targets dac]}]
    set current [expr {([dict get $targets supply] - $overhead) / (1.0 + [dict get $targets mex_share])}]
    set aim [dict get $targets supply]
    for {set pass 1} {$pass <= 6} {incr pass} {
        set chosen [choose_at $targets $corners $curves $folder $run $current]
        set worst [lindex [lsort -real -index 3 [supply_table [dict get $chosen design] $targets $curves]] end]
        if {[lindex $worst 3] <= $aim} { return [dict merge $chosen [dict create worst $worst passes $pass]] }
        set current [expr {$current * (1.0 - ([lindex $worst 3] - $aim) / [lindex $worst 3]) - 1e-6}]
    }
    error [format "the supply stays above %.3f mA: %.3f mA at %s, %s C, %s V" [expr {$aim * 1e3}] \
        [expr {[lindex $worst 3] * 1e3}] {*}[lrange $worst 0 2]]
}

# Predicted supply at every process corner and temperature at 1.2 and 1.26 V, with the
# resistors typical, as rows of process, temperature, supply voltage and current.
proc naklin::size::supply_table {design targets curves} {
    variable processes
    variable temperatures
    variable supplies
    set rows {}
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                set op [operating_point $design $targets [dict get $curves $process,$temp] $vdd typ $temp]
                lappend rows [list $process $temp $vdd [dict get $op supply] [dict get $op im] [dict get $op iex]]
            }
        }
    }
    return $rows
}

proc naklin::size::choose_at {targets corners curves folder run current} {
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
    set nex [dict get $targets mex_fingers]
    set wex [expr {$nex * $finger}]
    dict set design Mex.w $finger
    dict set design Mex.nf $nex
    set vgs_ex [vgs_at $tt [expr {[dict get $targets mex_share] * $current / $wex}]]
    set rep [vgs_at $tt [expr {[dict get $targets is] / $finger}]]
    if {$vgs_ex <= $rep} { error "Mex's bias ([format %.3f $vgs_ex] V) lies below VGS of Mrep ([format %.3f $rep] V)" }
    dict set design Mrep.w $finger
    dict set design Mrep.nf 1
    set design [set_res $design Rtap [expr {($vgs_ex - $rep) / [dict get $targets is]}] 0.5]
    set cgg_ex [expr {[lindex [ymatrix $tt [expr {[dict get $targets mex_share] * $current / $wex}] $wex $f0 $f0] 0 1] / $w0}]
    set share [dict get $targets cex_share]
    set design [set_cap $design Cex [expr {$share / (1.0 - $share) * $cgg_ex}]]

    # fixed passives and first guesses of the inductors
    set design [set_cap $design Cin [dict get $targets cin]]
    set design [set_cap $design Cdec [dict get $targets cdec]]
    set design [set_res $design Rdec [dict get $targets rdec] 10.0]
    set design [set_res $design RL [dict get $targets rl] 40.0]
    set design [set_res $design Rbias [dict get $targets rbias] 0.5]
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

    # Mcg from the headroom, Mb for the current, twice, since each moves `mid`
    dict set design mirror 1.0
    foreach pass {1 2} {
        dict set design Mcg.nf [choose_mcg $design $targets $curves $corners]
        dict set design Mb.w [choose_mb $design $targets $curves $nominal $current]
        dict set design mirror [calibrate_mirror $design $targets $curves $nominal $run]
        dict set design Mb.w [choose_mb $design $targets $curves $nominal $current]
    }

    # CGS for the lowest NF at ss_hot with the gain aim met there, then LS, LG, LL and Cout
    set hot [corner_named $corners ss_hot]
    set aim [expr {[dict get $targets s21_db] + [dict get $targets s21_reserve]}]
    set best ""
    set scan {}
    set step 50e-15
    set candidates {}
    for {set k 1} {$k <= 16} {incr k} { lappend candidates [expr {$k * $step}] }
    foreach pass {coarse fine} {
        foreach cgs $candidates {
            set trial [match [set_cap $design CGS $cgs] $targets $curves $nominal]
            set figures [evaluate $trial $targets $curves $hot]
            set nf_db [dict get $figures noise nf_db]
            set s21 [dict get $figures s21_db]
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
            if {[dict get [evaluate $trial $targets $curves $hot 0] s21_db] >= $aim} { set low $added } else { set high $added }
        }
        if {$low >= 20e-15} { set design [match [set_drain $design $targets $low] $targets $curves $nominal] }
    }

    # the headroom again with the final inductors
    set check [choose_mcg $design $targets $curves $corners]
    if {$check > [dict get $design Mcg.nf]} {
        dict set design Mcg.nf $check
        set design [match $design $targets $curves $nominal]
    }
    return [dict create design $design scan $scan zero $zero current $current rep $rep]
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

# The hand-written signal path at one corner as a circuit for a bench: the kit's corner
# libraries, the netlists, the supply, the inductors as the lumped L and series R of the
# plan, and the bias currents as ideal sources from the supply. The RF input is the node
# src ahead of LG and the output is rfout. The VDD pin is fed through a bond wire of the
# given inductance, or directly.
proc naklin::size::circuit_text {design targets corner folder {bond 0.0}} {
    set q [dict get $targets q]
    set w0 [expr {2.0 * acos(-1) * [dict get $targets f0]}]
    set lines [list ".lib cornerMOSlv.lib mos_[dict get $corner process]" \
        ".lib cornerRES.lib res_[dict get $corner res]" \
        ".lib cornerCAP.lib cap_[dict get $corner cap]" \
        ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"]
    foreach cell {lna_gm lna_cg signal_path} {
        lappend lines ".include [file normalize [file join $folder $cell.spice]]"
    }
    lappend lines "Xsp rfin deg load rfout vddpin 0 ibias is signal_path" \
        "Vdd vdd 0 [dict get $corner vdd]"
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
    lappend lines "Ibias vdd ibias [dict get $targets ibias]" "Is vdd is [dict get $targets is]"
    return [join $lines \n]
}

# A bench deck with noiseless 50 Ohm ports, src driven with 1 V. analysis is the list of
# lines inside .control after the setup.
proc naklin::size::deck {design targets corner folder analysis {bond 0.0}} {
    set rs [dict get $targets rs]
    set lines [list "* signal path at [dict get $corner name]" \
        [circuit_text $design $targets $corner $folder $bond] ".temp [dict get $corner temp]" \
        "Vp1 p1 0 dc 0 ac 1" "Rp1 p1 src $rs noisy=0" "Rp2 rfout 0 $rs noisy=0" \
        ".control" "set num_threads=1" "set strict_errorhandling" "set wr_vecnames" \
        "set wr_singlescale" "option numdgt=15" {*}$analysis ".endc" ".end" ""]
    return [join $lines \n]
}

# A file of wrdata with one row: every expected name must be there, once, as a number.
# The first column is the scale that wrdata puts in front, and is not read.
proc naklin::size::read_results {path names} {
    set text [naklin::text $path "no results file"]
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} { error "$path: [llength $lines] lines where a header and one row were expected" }
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $header] != [llength $values]} { error "$path: [llength $values] values under [llength $header] names" }
    set result [dict create]
    foreach name [lrange $header 1 end] value [lrange $values 1 end] {
        if {![string is double -strict $value]} { error "$path: $name = '$value' is not a number" }
        if {[dict exists $result $name]} { error "$path: $name appears twice" }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} { error "$path: no $name" }
    }
    return $result
}

# Operating point and the small-signal figures at f0 of the hand-written signal path.
proc naklin::size::probe_job {design targets corner folder run} {
    variable boltzmann
    set mm {@n.xsp.xgm.xmm.nsg13_lv_nmos}
    set f0 [dict get $targets f0]
    set rs [dict get $targets rs]
    set analysis [list \
        "save all ${mm}\[gm\] ${mm}\[vdss\] ${mm}\[ids\] @n.xsp.xgm.xmex.nsg13_lv_nmos\[ids\]" \
        "op" \
        "let gm_m = ${mm}\[gm\]" "let vdsat_m = ${mm}\[vdss\]" "let im = ${mm}\[ids\]" \
        "let iex = @n.xsp.xgm.xmex.nsg13_lv_nmos\[ids\]" \
        "let v_mid = v(xsp.mid)" "let v_deg = v(deg)" "let supply = -i(Vdd)" \
        "wrdata op.txt gm_m vdsat_m im iex v_mid v_deg supply" \
        "ac lin 1 $f0 $f0" \
        "let iin = (v(p1) - v(src)) / $rs" \
        "let zin = v(src) / iin" "let zgate = v(xsp.gate) / iin" "let s21 = 2 * v(rfout)" \
        "let zin_re = real(zin)" "let zin_im = imag(zin)" \
        "let zgate_re = real(zgate)" "let zgate_im = imag(zgate)" \
        "let s21_re = real(s21)" "let s21_im = imag(s21)" \
        "wrdata ac.txt zin_re zin_im zgate_re zgate_im s21_re s21_im" \
        "noise v(rfout) Vp1 lin 1 $f0 $f0" \
        [format "let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * %.7g * 290 * $rs))" $boltzmann] \
        "wrdata noise.txt nf_db"]
    return [dict create folder $run deck [deck $design $targets $corner $folder $analysis] outputs {op.txt ac.txt noise.txt}]
}

proc naklin::size::probe_results {run} {
    set op [read_results [file join $run op.txt] {gm_m vdsat_m im iex v_mid v_deg supply}]
    set ac [read_results [file join $run ac.txt] {zin_re zin_im zgate_re zgate_im s21_re s21_im}]
    set noise [read_results [file join $run noise.txt] nf_db]
    return [dict merge $op $ac $noise]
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

# design/sizes.tcl. Sizes in um, inductors in H, bias currents in A.
proc naklin::size::write_sizes {path design targets} {
    set groups {
        lna_gm {Mm Mex}
        lna_cg {Mcg Rsub}
        input {Cin CGS Rbias}
        "Mex bias, the DAC stand-in" {Cex Rex Rtap Mrep}
        "mirror of Mm" {Mb Mrc}
        output {RL Cout Cadd Radd}
        "supply and Mcg gate decoupling" {Cdec Rdec}
    }
    set lines [list "# Device sizes of Naklin's LNA, generated by `naklin size` (naklin/size.tcl) from" \
        "# design/targets.tcl and design/curves, do not edit. Sizes in um, inductors in H and bias" \
        "# currents in A. The layouts read this file, and tests/sizes.test holds the hand-written" \
        "# SPICE equal to it." ""]
    foreach {group devices} $groups {
        lappend lines "# $group"
        foreach device $devices {
            foreach param {w l nf} {
                if {[dict exists $design $device.$param]} {
                    lappend lines [format "set size(%-10s %s" $device.$param) [number [dict get $design $device.$param]]]
                }
            }
        }
        lappend lines ""
    }
    lappend lines "# external inductors and bias currents"
    foreach name {LG LS LL} {
        lappend lines [format "set value(%-6s %.4g" $name) [dict get $design $name]]
    }
    lappend lines [format "set value(%-6s %.4g" IBIAS) [dict get $targets ibias]]
    lappend lines [format "set value(%-6s %.4g" IS) [dict get $targets is]]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

proc naklin::size::number {value} {
    if {$value == round($value)} { return [expr {int(round($value))}] }
    return [format %.6g $value]
}

proc naklin::size::main {arguments} {
    variable processes
    variable temperatures
    variable supplies
    set options [naklin::options size [dict create -curves design/curves -targets design/targets.tcl \
        -spec signoff/lna.limits.toml -design design -out design/sizes.tcl \
        -report doc/sizing_report.rst -work build/size -jobs 1 -kit $naklin::ngspice::kit] $arguments]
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
    set chosen [choose $targets $corners $curves $folder $run]
    set design [dict get $chosen design]
    file mkdir [file dirname [dict get $options -out]] [file dirname [dict get $options -report]]
    write_sizes [dict get $options -out] $design $targets

    # The checks simulate the hand-written netlists, so they must hold the new sizes.
    set differences [naklin::sizes::compare [naklin::sizes::read [dict get $options -out]] \
        [design_instances [dict get $options -design]]]
    if {[llength $differences]} {
        error "the hand-written netlists in [dict get $options -design] differ from the new sizes in\
            [dict get $options -out]:\n  [join $differences "\n  "]"
    }
    set checks [simulate $design $targets $corners [dict get $options -design] $run]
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

# The simulated checks of the sizing on the hand-written netlists: the operating point and
# the small-signal figures at f0 at each sign-off corner, and the supply at every process
# corner and temperature at 1.2 and 1.26 V.
proc naklin::size::simulate {design targets corners folder run} {
    variable processes
    variable temperatures
    variable supplies
    set list {}
    set runs [dict create]
    foreach corner $corners {
        set folder_run [file join [dict get $run work] probe_[dict get $corner name]]
        lappend list [probe_job $design $targets $corner $folder $folder_run]
        dict set runs probe,[dict get $corner name] $folder_run
    }
    foreach process $processes {
        foreach temp $temperatures {
            foreach vdd $supplies {
                set name ${process}_[naklin::characterise::temperature_name $temp]_[string map {. p} $vdd]
                set corner [dict create name $name process $process temp $temp vdd $vdd res typ cap typ]
                set folder_run [file join [dict get $run work] supply_$name]
                set analysis [list "op" "let supply = -i(Vdd)" "let im = @n.xsp.xgm.xmm.nsg13_lv_nmos\[ids\]" \
                    "let iex = @n.xsp.xgm.xmex.nsg13_lv_nmos\[ids\]" "let v_mid = v(xsp.mid)" \
                    "wrdata op.txt supply im iex v_mid"]
                lappend list [dict create folder $folder_run deck [deck $design $targets $corner $folder $analysis] outputs op.txt]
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
            lappend rf_jobs [naklin::rf::job [file join [dict get $run work] sparam_$name] "signal path at $name" \
                [circuit_text $design $targets $corner $folder $bond] {src rfout} \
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
            mu_low [naklin::rf::mu_at $result 0.1e9] s21_db $s21 port [expr {10.0 ** (-$s22 / 20.0)}]]
    }
    dict for {key folder_run} $runs {
        if {[string match probe,* $key]} {
            dict set results $key [probe_results $folder_run]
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

# Figures of the report at one sign-off corner: predicted, and simulated where a run gave them.
proc naklin::size::corner_figures {design targets curves corner checks} {
    set name [dict get $corner name]
    set finger [dict get $targets finger]
    set tables [dict get $curves [dict get $corner process],[dict get $corner temp]]
    set figures [evaluate $design $targets $curves $corner]
    set op [dict get $figures op]
    set wm [expr {[dict get $design Mm.nf] * $finger}]
    set probe [dict get $checks probe,$name]
    set zgate [list [dict get $probe zgate_re] [dict get $probe zgate_im]]
    set band [band $design $targets $curves $corner]
    set halved [band $design $targets $curves $corner 0.5]
    set result [dict create \
        gm [list [expr {[dc $tables [dict get $op vgs_m] gm_kit_ms_um] * $wm}] [expr {[dict get $probe gm_m] * 1e3}]] \
        ct [list [expr {[dict get $figures ct] * 1e12}] [expr {[gate_capacitance $zgate [dict get $design LS] [dict get $targets f0]] * 1e12}]] \
        rin [list [lindex [dict get $figures zin] 0] [dict get $probe zin_re]] \
        headroom [list [expr {[dict get $op headroom] * 1e3}] \
            [expr {([dict get $probe v_mid] - [dict get $probe v_deg] - [dict get $probe vdsat_m]) * 1e3}]] \
        s21 [list [dict get $figures s21_db] [db [expr {hypot([dict get $probe s21_re], [dict get $probe s21_im])}]]] \
        nf [list [dict get $figures noise nf_db] [dict get $probe nf_db]] \
        supply [list [expr {[dict get $op supply] * 1e3}] \
            [expr {([dict get $probe supply] + [dict get $targets dac] - [dict get $targets is]) * 1e3}]] \
        s11 [dict get $band s11_db] s22 [dict get $band s22_db] s11_halved [dict get $halved s11_db] \
        split [dict get $figures noise split] im [expr {[dict get $op im] * 1e3}] iex [expr {[dict get $op iex] * 1e3}] \
        vgs_m [dict get $op vgs_m] vgs_ex [dict get $op vgs_ex] mid [dict get $op mid]]
    foreach bond [dict get $targets bond_wire] {
        dict set result mu,$bond [dict get $checks sparam,$name,$bond]
    }

    # the hand formula of the gain, with Rt the tank resistance at the drain with no load
    set f0 [dict get $targets f0]
    set rs [dict get $targets rs]
    set tank [dict get [naklin::network::solve [circuit $design $targets $tables $op $corner $f0 1 1 full drain] \
        [dict create drain {1.0 0.0}]] drain]
    set rt [expr {1.0 / [lindex [inv $tank] 0]}]
    set xc [expr {1.0 / (2.0 * acos(-1) * $f0 * [dict get $figures ct])}]
    set gm [expr {[lindex [dict get $result gm] 0] * 1e-3}]
    dict set result gt [expr {10.0 * log10(($gm * $xc / (2.0 * $rs)) ** 2 * $rt * $rs)}]
    return $result
}

proc naklin::size::table_rst {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc naklin::size::pair {values format} {
    lassign $values predicted simulated
    return "[format $format $predicted] / [format $format $simulated]"
}

proc naklin::size::write_report {path chosen targets corners curves checks} {
    variable processes
    variable temperatures
    variable supplies
    set design [dict get $chosen design]
    set finger [dict get $targets finger]
    set f0 [dict get $targets f0]
    set w0 [expr {2.0 * acos(-1) * $f0}]
    set q [dict get $targets q]
    set nominal [corner_named $corners tt]
    set figures [dict create]
    foreach corner $corners {
        dict set figures [dict get $corner name] [corner_figures $design $targets $curves $corner $checks]
    }
    set names [lmap corner $corners { dict get $corner name }]
    set tt [dict get $figures tt]

    set lines [list "Sizing report" "=============" "" \
        "Generated by ``naklin size`` (naklin/size.tcl) from design/targets.tcl, the device curves in" \
        "design/curves and the corners of the specification, do not edit. A predicted figure comes" \
        "from the closed-form model of the size step, a simulated one from ngspice runs of the" \
        "hand-written netlists (design/lna_gm.spice, design/lna_cg.spice, design/signal_path.spice)" \
        "made by the same step. Inductors are a lumped L with a series R of Q = [format %g $q] at" \
        "[format %g [expr {$f0 / 1e9}]] GHz, the bias currents ideal sources, and the ports 50 Ohm." ""]

    # the design
    set zero [dict get $chosen zero]
    lappend lines "The design" "----------" "" \
        [format "Mm has %d fingers of %g um and carries %.3f mA at tt, where its VGS of %.3f V lies %.0f mV below" \
            [dict get $design Mm.nf] $finger [dict get $tt im] [dict get $tt vgs_m] [expr {($zero - [dict get $tt vgs_m]) * 1e3}]] \
        [format "the g3 zero of the curves (%.4f V). Mex has %d fingers with its source on VSS, and its gate sits" $zero [dict get $design Mex.nf]] \
        [format "on a tap %.1f mV above the replica Mrep, which gives it %.3f mA at tt, a fifth of Mm's current." \
            [expr {([dict get $tt vgs_ex] - [dict get $chosen rep]) * 1e3}] [dict get $tt iex]] \
        [format "Mcg has %d fingers, the smallest count that leaves Mm %.0f mV of headroom at every sign-off corner." \
            [dict get $design Mcg.nf] [expr {[dict get $targets headroom] * 1e3}]] \
        [format "The current of Mm was lowered in %d passes until the predicted supply held %.2f mA at every" \
            [dict get $chosen passes] [expr {[dict get $targets supply] * 1e3}]] \
        [format "process corner and temperature at 1.2 and 1.26 V (worst %s, %s C, %s V: %.3f mA)." {*}[lrange [dict get $chosen worst] 0 2] \
            [expr {[lindex [dict get $chosen worst] 3] * 1e3}]] \
        "CGS was chosen for the lowest predicted NF at ss_hot among values that reach" \
        [format "%.1f dB of S21 there, and the gain above that went into Cadd, which lowers LL." \
            [expr {[dict get $targets s21_db] + [dict get $targets s21_reserve]}]] ""

    set rows {}
    foreach {device kind} {Mm sg13_lv_nmos Mex sg13_lv_nmos Mcg sg13_lv_nmos Mb sg13_lv_nmos Mrc sg13_lv_nmos Mrep sg13_lv_nmos} {
        set nf [expr {[dict exists $design $device.nf] ? [dict get $design $device.nf] : 1}]
        lappend rows [list $device $kind [format "%d x %g / %g um" $nf [dict get $design $device.w] [dict get $design $device.l]] ""]
    }
    foreach device {Cin CGS Cex Cout Cadd Cdec} {
        if {![dict exists $design $device.w]} continue
        lappend rows [list $device cap_cmim [format "%g x %g um" [dict get $design $device.w] [dict get $design $device.l]] \
            [format "%.3f pF" [expr {[cap_of $design $device typ] * 1e12}]]]
    }
    foreach device {Rbias Rex Rtap RL Radd Rdec Rsub} {
        if {![dict exists $design $device.w]} continue
        set ohm [res_of $design $device typ 27]
        lappend rows [list $device rppd [format "%g x %g um" [dict get $design $device.w] [dict get $design $device.l]] \
            [format [expr {$ohm < 100 ? "%.1f Ohm" : "%.0f Ohm"}] $ohm]]
    }
    foreach device {LG LS LL} {
        lappend rows [list $device external [format "%.4g nH" [expr {[dict get $design $device] * 1e9}]] \
            [format "%.3g Ohm in series" [expr {$w0 * [dict get $design $device] / $q}]]]
    }
    lappend lines {*}[table_rst {device kind size "value at tt, typical"} $rows]

    # the sign-off corners
    lappend lines "Sign-off corners" "----------------" "" \
        "Each cell holds the predicted figure and, after the slash, the simulated one. The gate" \
        "capacitance Ct is taken from the impedance into the gate against LS, Ct = -1 / (w (Im Zgate - w LS))," \
        "in the model and in the .ac run alike. The supply counts IBIAS and the DAC string with its" \
        "mirrors ([format %.0f [expr {[dict get $targets dac] * 1e6}]] uA, of which the simulated run has only the string current)." ""
    set rows {}
    foreach {label key format} {
        "gm of Mm (mS)" gm %.2f
        "gate capacitance Cgs, as Ct (pF)" ct %.3f
        "input real part (Ohm)" rin %.1f
        "headroom of Mm (mV)" headroom %.0f
        "S21 at 2.14 GHz (dB)" s21 %.2f
        "NF at 2.14 GHz (dB)" nf %.2f
        "supply (mA)" supply %.3f} {
        set row [list $label]
        foreach name $names { lappend row [pair [dict get $figures $name $key] $format] }
        lappend rows $row
    }
    set row [list "S21 by GT = Gm^2 Rt Rs with Gm = gm Xc / (2 Rs), without Mex's gain or the loss at mid (dB)"]
    foreach name $names { lappend row [format %.2f [dict get $figures $name gt]] }
    lappend rows $row
    foreach {label key} {"highest S11 in the band (dB)" s11 "highest S22 in the band (dB)" s22 "highest S11 with LS halved (dB)" s11_halved} {
        set row [list "$label, predicted"]
        foreach name $names { lappend row [format %.1f [dict get $figures $name $key]] }
        lappend rows $row
    }
    foreach bond [dict get $targets bond_wire] {
        set row [list [format "lowest mu from 1 to 10 GHz, %g nH bond wire, simulated" [expr {$bond * 1e9}]]]
        foreach name $names {
            set mu [dict get $figures $name mu,$bond]
            lappend row [format "%.4f at %.2f GHz" [dict get $mu mu_min] [expr {[dict get $mu mu_frequency] / 1e9}]]
        }
        lappend rows $row
    }
    set row [list "inverse magnitude of S22 where mu is lowest, no bond wire, simulated"]
    foreach name $names { lappend row [format %.4f [dict get $figures $name mu,[lindex [dict get $targets bond_wire] 0] port]] }
    lappend rows $row
    set row [list "mu at 0.1 GHz, no bond wire, simulated"]
    foreach name $names { lappend row [format %.5f [dict get $figures $name mu,[lindex [dict get $targets bond_wire] 0] mu_low]] }
    lappend rows $row
    lappend lines {*}[table_rst [list figure {*}$names] $rows]

    lappend lines "Aims" "----" "" \
        "The sizing aims on the schematic at every sign-off corner, as a reserve for extraction, at" \
        [format "NF of at most %.1f dB, S21 of at least %.0f dB, a supply of at most %.1f mA and mu of at least" \
            [dict get $targets nf_db] [dict get $targets s21_db] [expr {[dict get $targets supply] * 1e3}]] \
        [format "%.2f from %g to %g GHz with every bond wire. Each cell gives the simulated figure and whether it" \
            [dict get $targets mu] {*}[lmap f [dict get $targets mu_band] { expr {$f / 1e9} }]] \
        "meets the aim. The limits of the specification are not these." ""
    set rows {}
    foreach {label key test format} {
        "NF (dB)" nf {$value <= [dict get $targets nf_db]} %.2f
        "S21 (dB)" s21 {$value >= [dict get $targets s21_db]} %.2f
        "supply (mA)" supply {$value <= [dict get $targets supply] * 1e3} %.3f} {
        set row [list $label]
        foreach name $names {
            set value [lindex [dict get $figures $name $key] 1]
            lappend row "[format $format $value] [expr $test ? {"met"} : {"missed"}]"
        }
        lappend rows $row
    }
    set row [list "lowest mu"]
    foreach name $names {
        set value [tcl::mathfunc::min {*}[lmap bond [dict get $targets bond_wire] { dict get $figures $name mu,$bond mu_min }]]
        lappend row "[format %.4f $value] [expr {$value >= [dict get $targets mu] ? "met" : "missed"}]"
    }
    lappend rows $row
    lappend lines {*}[table_rst [list aim {*}$names] $rows]

    lappend lines "The noise figure splits as follows, as parts of F - 1 at the corner temperature against" \
        "a source at 290 K (predicted). The gate noise of Mm and Mex is the thermal noise of the real part" \
        "of their gate admittance. The rest is RL, Rbias and Rex." ""
    set rows {}
    foreach part {LG Mm Mex LL Mcg LS rest} {
        set row [list $part]
        foreach name $names { lappend row [format %.3f [dict get $figures $name split $part]] }
        lappend rows $row
    }
    lappend lines {*}[table_rst [list "part of F - 1" {*}$names] $rows]

    # the supply at every process corner
    lappend lines "Supply" "------" "" \
        "Supply current in mA with Mex at its tap and the DAC counted, resistors typical, predicted and" \
        "simulated. Mm's current in mA follows in the last columns, which shows how far the mirror holds it." ""
    set rows {}
    foreach row [supply_table $design $targets $curves] {
        lassign $row process temp vdd supply im
        set run [dict get $checks supply,$process,$temp,$vdd]
        lappend rows [list $process $temp $vdd [format %.3f [expr {$supply * 1e3}]] \
            [format %.3f [expr {([dict get $run supply] + [dict get $targets dac] - [dict get $targets is]) * 1e3}]] \
            [format %.3f [expr {$im * 1e3}]] [format %.3f [expr {[dict get $run im] * 1e3}]]]
    }
    lappend lines {*}[table_rst {process "temp (C)" "VDD (V)" "supply, predicted" "supply, simulated" "Mm, predicted" "Mm, simulated"} $rows]

    # g3 of Mm
    lappend lines "g3 of Mm" "--------" "" \
        "g3 of the whole of Mm at its operating point (1.2 V, resistors typical), from the curves. Mm" \
        "sits below its g3 zero, where g3 is positive, the same sign as Mex in weak inversion. The size" \
        "step reports it and does not stop on it." ""
    set rows {}
    foreach process $processes {
        foreach temp $temperatures {
            set tables [dict get $curves $process,$temp]
            set op [operating_point $design $targets $tables 1.2 typ $temp]
            set g3 [expr {[dc $tables [dict get $op vgs_m] g3_ma_v3_um] * [dict get $design Mm.nf] * $finger}]
            lappend rows [list $process $temp [format %.3f [dict get $op vgs_m]] [format %+.2f $g3] \
                [expr {$g3 > 0 ? "positive" : "negative"}]]
        }
    }
    lappend lines {*}[table_rst {process "temp (C)" "VGS (V)" "g3 (mA/V^3)" sign} $rows]

    # the CGS scan
    lappend lines "CGS scan" "--------" "" "Predicted NF and S21 at ss_hot for each CGS tried, with Cadd left out." ""
    set rows {}
    foreach entry [lsort -real -index 0 [dict get $chosen scan]] {
        lassign $entry cgs nf s21
        lappend rows [list [format %.1f [expr {$cgs * 1e15}]] [format %.2f $nf] [format %.2f $s21]]
    }
    lappend lines {*}[table_rst {"CGS (fF)" "NF at ss_hot (dB)" "S21 at ss_hot (dB)"} $rows]

    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}
