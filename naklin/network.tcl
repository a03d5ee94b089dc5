namespace eval naklin::network {
    namespace export c add sub mul div inv conj mag mag2 scale capacitor series_rl series_rc
}

# Complex numbers are {re im} pairs, in double precision.
proc naklin::network::c {re {im 0.0}} { return [list [expr {double($re)}] [expr {double($im)}]] }
proc naklin::network::add {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {double($ar) + $br}] [expr {double($ai) + $bi}]]
}
proc naklin::network::sub {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {double($ar) - $br}] [expr {double($ai) - $bi}]]
}
proc naklin::network::mul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {double($ar) * $br - double($ai) * $bi}] [expr {double($ar) * $bi + double($ai) * $br}]]
}
proc naklin::network::div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {double($br) * $br + double($bi) * $bi}]
    if {$d == 0.0} { error "complex division by zero" }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}
proc naklin::network::inv {a} { return [div {1.0 0.0} $a] }
proc naklin::network::conj {a} { lassign $a re im; return [list [expr {double($re)}] [expr {-double($im)}]] }
proc naklin::network::mag {a} { lassign $a re im; return [expr {hypot($re, $im)}] }
proc naklin::network::mag2 {a} { lassign $a re im; return [expr {double($re) * $re + double($im) * $im}] }
proc naklin::network::scale {a k} { lassign $a re im; return [list [expr {double($re) * $k}] [expr {double($im) * $k}]] }

# Admittances at angular frequency w.
proc naklin::network::capacitor {w c} { return [list 0.0 [expr {$w * $c}]] }
proc naklin::network::series_rl {w r l} { return [inv [list $r [expr {$w * $l}]]] }
proc naklin::network::series_rc {w r c} { return [inv [list $r [expr {-1.0 / ($w * $c)}]]] }

# A small-signal circuit: a dict with nodes (names, ground is 0) and a list of stamps.
#   y A B Y          admittance Y between A and B
#   device G D S Y   a transistor, Y the 2x2 common-source Y-matrix {y11 y12 y21 y22}
proc naklin::network::circuit {nodes stamps} {
    set index [dict create]
    foreach node $nodes { dict set index $node [dict size $index] }
    return [dict create index $index stamps $stamps]
}

proc naklin::network::matrix {circuit} {
    set index [dict get $circuit index]
    set size [dict size $index]
    set row [lrepeat $size {0.0 0.0}]
    set m [lrepeat $size $row]
    foreach stamp [dict get $circuit stamps] {
        switch -- [lindex $stamp 0] {
            y {
                lassign $stamp - a b y
                foreach {p q sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
                    if {$p eq "0" || $q eq "0"} continue
                    set i [dict get $index $p]
                    set j [dict get $index $q]
                    lset m $i $j [add [lindex $m $i $j] [scale $y $sign]]
                }
            }
            device {
                lassign $stamp - g d s ymatrix
                lassign $ymatrix y11 y12 y21 y22
                # currents into g and d from v(g)-v(s) and v(d)-v(s); the source takes the rest
                set rows [list $g [list $y11 $y12] $d [list $y21 $y22] \
                    $s [list [scale [add $y11 $y21] -1] [scale [add $y12 $y22] -1]]]
                foreach {node pair} $rows {
                    if {$node eq "0"} continue
                    set i [dict get $index $node]
                    lassign $pair yg yd
                    foreach {col y} [list $g $yg $d $yd $s [scale [add $yg $yd] -1]] {
                        if {$col eq "0"} continue
                        set j [dict get $index $col]
                        lset m $i $j [add [lindex $m $i $j] $y]
                    }
                }
            }
            default { error "unknown stamp [lindex $stamp 0]" }
        }
    }
    return $m
}

# Node voltages for currents injected into nodes (a dict node -> complex current).
proc naklin::network::solve {circuit injections} {
    set index [dict get $circuit index]
    set m [matrix $circuit]
    set size [llength $m]
    set rhs [lrepeat $size {0.0 0.0}]
    dict for {node current} $injections {
        if {$node eq "0"} continue
        set i [dict get $index $node]
        lset rhs $i [add [lindex $rhs $i] $current]
    }

    # Gaussian elimination with partial pivoting
    for {set k 0} {$k < $size} {incr k} {
        set pivot $k
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            if {[mag2 [lindex $m $i $k]] > [mag2 [lindex $m $pivot $k]]} { set pivot $i }
        }
        if {[mag2 [lindex $m $pivot $k]] == 0.0} { error "the circuit is singular at node [lindex [dict keys $index] $k]" }
        if {$pivot != $k} {
            set swap [lindex $m $k]; lset m $k [lindex $m $pivot]; lset m $pivot $swap
            set swap [lindex $rhs $k]; lset rhs $k [lindex $rhs $pivot]; lset rhs $pivot $swap
        }
        for {set i [expr {$k + 1}]} {$i < $size} {incr i} {
            set factor [div [lindex $m $i $k] [lindex $m $k $k]]
            if {[mag2 $factor] == 0.0} continue
            for {set j $k} {$j < $size} {incr j} {
                lset m $i $j [sub [lindex $m $i $j] [mul $factor [lindex $m $k $j]]]
            }
            lset rhs $i [sub [lindex $rhs $i] [mul $factor [lindex $rhs $k]]]
        }
    }
    set v [lrepeat $size {0.0 0.0}]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set sum [lindex $rhs $i]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set sum [sub $sum [mul [lindex $m $i $j] [lindex $v $j]]]
        }
        lset v $i [div $sum [lindex $m $i $i]]
    }
    set result [dict create]
    dict for {node i} $index { dict set result $node [lindex $v $i] }
    return $result
}
