namespace eval naklin::im3 {
    namespace import ::naklin::network::*
}

# Third-order intermodulation of a weakly nonlinear circuit by the method of nonlinear currents
# (Volterra series to third order). The linear circuit at any frequency comes from the command
# prefix builder, called with the frequency. Each nonlinear device is a dict with gate, drain
# and source nodes and the Taylor coefficients of its drain current beyond the linear part
# that the circuit already carries, in a = vgs and b = vds:
#   g2 a^2 + x11 a b + go2 b^2 + g3 a^3 + x21 a^2 b + x12 a b^2 + go3 b^3
# g2 and g3 are needed, the terms in b default to zero. Two tones of the phasor current
# amplitude drive flow into the node input, f1 below f2.
#
# Phasors are peak amplitudes. The difference product is taken at f2 - f1, so the lower
# product 2 f1 - f2 sees it conjugated, as in the analysis of Aparin and Larson.
#
# Returns the output phasors at f1, f2, 2 f1 - f2 (low) and 2 f2 - f1 (high), each IM3 product
# referred to the fundamentals, X3 / (X1^2 conj(X2)) in 1/V^2, and with split, the part of
# each product that each device's third-order current gives, split into its cubic terms and
# the interaction of its second-order terms with the second-order voltages.
proc naklin::im3::products {builder devices input drive output f1 f2 {split 0}} {
    variable optional
    if {!($f2 > $f1 && $f1 > 0)} { error "two tones need 0 < f1 < f2, not f1 = $f1 and f2 = $f2" }
    set names {}
    set checked {}
    foreach device $devices {
        foreach key {name gate drain source g2 g3} {
            if {![dict exists $device $key]} { error "a nonlinear device has no $key: $device" }
        }
        foreach key {x11 go2 x21 x12 go3} {
            if {![dict exists $device $key]} { dict set device $key 0.0 }
        }
        foreach key {g2 g3 x11 go2 x21 x12 go3} {
            if {![string is double -strict [dict get $device $key]]} {
                error "[dict get $device name]: $key = '[dict get $device $key]' is not a number"
            }
        }
        if {[dict get $device name] in $names} { error "two nonlinear devices are named [dict get $device name]" }
        lappend names [dict get $device name]
        lappend checked $device
    }
    set devices $checked

    # first order
    foreach {tone f} [list 1 $f1 2 $f2] {
        set circuit [built $builder $f]
        check_nodes $circuit $devices [list $input $output]
        set first($tone) [naklin::network::solve $circuit [dict create $input $drive]]
    }
    foreach device $devices {
        set name [dict get $device name]
        foreach tone {1 2} {
            set a($tone,$name) [control $first($tone) $device gate]
            set b($tone,$name) [control $first($tone) $device drain]
        }
    }

    # second order at the difference and at twice each tone
    foreach {key f} [list difference [expr {$f2 - $f1}] double1 [expr {2.0 * $f1}] double2 [expr {2.0 * $f2}]] {
        set currents [dict create]
        foreach device $devices {
            set name [dict get $device name]
            set va [list $a(1,$name) $a(2,$name)]
            set vb [list $b(1,$name) $b(2,$name)]
            set i [scale [square $key $va $va] [dict get $device g2]]
            set i [add $i [scale [square $key $va $vb] [dict get $device x11]]]
            set i [add $i [scale [square $key $vb $vb] [dict get $device go2]]]
            set currents [inject $currents $device $i]
        }
        set solution [naklin::network::solve [built $builder $f] $currents]
        foreach device $devices {
            set name [dict get $device name]
            set a2($key,$name) [control $solution $device gate]
            set b2($key,$name) [control $solution $device drain]
        }
    }

    # third order
    set result [dict create]
    foreach {product f} [list low [expr {2.0 * $f1 - $f2}] high [expr {2.0 * $f2 - $f1}]] {
        set circuit [built $builder $f]
        set total [dict create]
        set parts [dict create]
        foreach device $devices {
            set name [dict get $device name]
            set va [list $a(1,$name) $a(2,$name)]
            set vb [list $b(1,$name) $b(2,$name)]
            set wa [list $a2(difference,$name) $a2(double1,$name) $a2(double2,$name)]
            set wb [list $b2(difference,$name) $b2(double1,$name) $b2(double2,$name)]
            set cubic [scale [cube $product $va $va $va] [dict get $device g3]]
            set cubic [add $cubic [scale [cube $product $va $va $vb] [dict get $device x21]]]
            set cubic [add $cubic [scale [cube $product $va $vb $vb] [dict get $device x12]]]
            set cubic [add $cubic [scale [cube $product $vb $vb $vb] [dict get $device go3]]]
            set mixed [scale [mix $product $va $wa] [expr {2.0 * [dict get $device g2]}]]
            set mixed [add $mixed [scale [add [mix $product $va $wb] [mix $product $vb $wa]] [dict get $device x11]]]
            set mixed [add $mixed [scale [mix $product $vb $wb] [expr {2.0 * [dict get $device go2]}]]]
            set total [inject $total $device [add $cubic $mixed]]
            if {$split} {
                set transfer [dict get [naklin::network::solve $circuit [inject {} $device {1.0 0.0}]] $output]
                dict set parts $name [dict create cubic [mul $transfer $cubic] interaction [mul $transfer $mixed]]
            }
        }
        dict set result $product [dict get [naklin::network::solve $circuit $total] $output]
        if {$split} { dict set result parts_$product $parts }
    }
    set x1 [dict get $first(1) $output]
    set x2 [dict get $first(2) $output]
    dict set result tone1 $x1
    dict set result tone2 $x2
    dict set result phasor_low [div [dict get $result low] [mul [mul $x1 $x1] [conj $x2]]]
    dict set result phasor_high [div [dict get $result high] [mul [mul $x2 $x2] [conj $x1]]]
    return $result
}

# The phasor of the product of two first-order signals x and y, each given by its phasors
# at f1 and f2, at f2 - f1 (difference), 2 f1 (double1) or 2 f2 (double2).
proc naklin::im3::square {key x y} {
    lassign $x x1 x2
    lassign $y y1 y2
    switch -- $key {
        difference { return [scale [add [mul $x2 [conj $y1]] [mul $y2 [conj $x1]]] 0.5] }
        double1 { return [scale [mul $x1 $y1] 0.5] }
        double2 { return [scale [mul $x2 $y2] 0.5] }
    }
    error "unknown second-order product $key"
}

# The phasor of the product of three first-order signals at 2 f1 - f2 (low) or 2 f2 - f1 (high).
proc naklin::im3::cube {product x y z} {
    lassign $x x1 x2
    lassign $y y1 y2
    lassign $z z1 z2
    if {$product eq "high"} {
        lassign [list $x2 $x1 $y2 $y1 $z2 $z1] x1 x2 y1 y2 z1 z2
    }
    set sum [mul [mul $x1 $y1] [conj $z2]]
    set sum [add $sum [mul [mul $x1 [conj $y2]] $z1]]
    set sum [add $sum [mul [mul [conj $x2] $y1] $z1]]
    return [scale $sum 0.25]
}

# The phasor of a first-order signal x times a second-order one w (phasors at the difference,
# 2 f1 and 2 f2) at 2 f1 - f2 (low) or 2 f2 - f1 (high).
proc naklin::im3::mix {product x w} {
    lassign $x x1 x2
    lassign $w difference double1 double2
    if {$product eq "low"} {
        return [scale [add [mul $x1 [conj $difference]] [mul [conj $x2] $double1]] 0.5]
    }
    return [scale [add [mul $x2 $difference] [mul [conj $x1] $double2]] 0.5]
}

proc naklin::im3::built {builder f} {
    set circuit [{*}$builder $f]
    if {![dict exists $circuit index] || ![dict exists $circuit stamps]} { error "the builder gave no circuit at $f Hz" }
    return $circuit
}

proc naklin::im3::check_nodes {circuit devices nodes} {
    set index [dict get $circuit index]
    foreach device $devices {
        foreach key {gate drain source} { lappend nodes [dict get $device $key] }
    }
    foreach node $nodes {
        if {$node ne "0" && ![dict exists $index $node]} { error "node $node is not in the circuit" }
    }
}

# vgs (terminal gate) or vds (terminal drain) of a device from node voltages.
proc naklin::im3::control {solution device terminal} {
    set node [dict get $device $terminal]
    set v [expr {$node eq "0" ? {0.0 0.0} : [dict get $solution $node]}]
    set vs [expr {[dict get $device source] eq "0" ? {0.0 0.0} : [dict get $solution [dict get $device source]]}]
    return [sub $v $vs]
}

# A drain current i leaves the drain node and enters the source node.
proc naklin::im3::inject {currents device i} {
    foreach {node sign} [list [dict get $device drain] -1.0 [dict get $device source] 1.0] {
        if {$node eq "0"} continue
        set before [expr {[dict exists $currents $node] ? [dict get $currents $node] : {0.0 0.0}}]
        dict set currents $node [add $before [scale $i $sign]]
    }
    return $currents
}

# IIP3 in dBm of available power from a source of resistance rs, from the referred IM3 phasor
# and the gain h, the output phasor per volt of source EMF at the tone.
proc naklin::im3::iip3_dbm {phasor h rs} {
    set size [expr {[mag $phasor] * [mag2 $h]}]
    if {$size <= 0.0} { error "the IM3 product is zero, so IIP3 is not finite" }
    return [expr {10.0 * log10(1.0 / (8.0 * $rs * $size)) + 30.0}]
}

# Angle of a complex number in degrees, from -180 to 180.
proc naklin::im3::degrees {z} {
    lassign $z re im
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}
