# lna_gm: Mm and Mex side by side in one row, with a dummy group at each end and a
# ptap guard ring on VSS. Mm and Mex share the drain mid. Mm's source is DEG, Mex's is VSS.

set w $size(Mex.w)
set l $size(Mex.l)
if {$size(Mm.w) != $w || $size(Mm.l) != $l} { error "lna_gm: Mm and Mex must have the same finger width and length" }
set mm_quarter [expr {$size(Mm.nf) / 4}]
set mex_half [expr {$size(Mex.nf) / 2}]
if {$mm_quarter * 4 != $size(Mm.nf) || $mex_half * 2 != $size(Mex.nf)} {
    error "lna_gm: Mm needs a multiple of 4 fingers and Mex a multiple of 2"
}

# Common-centroid row: A14 B12 A28 B12 A14 for 56 and 24 fingers, mirror-symmetric about
# the middle, so both devices share one centroid.
set row [list dummy 2 top  Mm $mm_quarter top  Mex $mex_half bottom \
              Mm [expr {2 * $mm_quarter}] top  Mex $mex_half bottom \
              Mm $mm_quarter top  dummy 2 top]
set gap 0.6
set x 0.0
set groups {}
set index 0
foreach {role nf side} $row {
    set name x${role}$index
    nmos_group $name $x $nf $w $l $side
    lappend groups [list $role $nf $x]
    set x [expr {$x + [group_width $nf] + $gap}]
    incr index
}
set row_end [expr {$x - $gap}]

# buses
set gate_y1 [expr {$w + 0.32}]
set gate_y2 [expr {$w + 0.62}]
set mid_y1  [expr {$w + 1.0}]
set mid_y2  [expr {$w + 1.6}]
set gex_y1 -0.42
set gex_y2 0.04
set vss_y1 -1.2
set vss_y2 -0.8
set deg_y1 -2.2
set deg_y2 -1.6

set mm_x {}
set mex_x {}
foreach group $groups {
    lassign $group role nf x0
    set x1 [expr {$x0 + 0.15}]
    set x2 [expr {$x0 + 0.51 * $nf + 0.15}]
    switch $role {
        Mm  { lappend mm_x $x1 $x2 }
        Mex { lappend mex_x $x1 $x2 }
    }
    if {$role eq "dummy"} continue
    set source_y1 [expr {$role eq "Mm" ? $deg_y1 : $vss_y1}]

    # A group right of the middle counts its strips from its right end, so that a group of
    # an odd count still mirrors its partner, drain for drain.
    set mirrored [expr {$x0 > $row_end / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $x0 $k]
        if {($mirrored ? $nf - $k : $k) % 2 == 0} {
            rect metal2 $sx $source_y1 [expr {$sx + 0.2}] 0.5
        } else {
            rect metal2 $sx [expr {$w}] [expr {$sx + 0.2}] $mid_y2
        }
    }
}
set mm_x [lsort -real $mm_x]
set mex_x [lsort -real $mex_x]
rect metal1 [lindex $mm_x 0] $gate_y1 [lindex $mm_x end] $gate_y2
rect metal1 [lindex $mex_x 0] $gex_y1 [lindex $mex_x end] $gex_y2
set bus_x1 [expr {[lindex $groups 1 2]}]
set bus_x2 [expr {[lindex $groups end-1 2] + [group_width [lindex $groups end-1 1]]}]
rect metal2 $bus_x1 $mid_y1 $bus_x2 $mid_y2
rect metal2 $bus_x1 $deg_y1 $bus_x2 $deg_y2

# guard ring
set ring_x1 -1.5
set ring_x2 [expr {$row_end + 1.5}]
set ring_y1 [expr {$deg_y1 - 1.0}]
set ring_y2 [expr {$mid_y2 + 1.0}]
tie_ring ptap $ring_x1 $ring_y1 $ring_x2 $ring_y2 0.5

# Mex sources to VSS, on metal1 under the DEG bus
foreach group $groups {
    lassign $group role nf x0
    if {$role ne "Mex"} continue
    set x1 [strip_x $x0 0]
    set x2 [expr {[strip_x $x0 $nf] + 0.2}]
    via1 $x1 $vss_y1 $x2 $vss_y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$ring_y1 + 0.25}] [expr {$x2 + 0.06}] $vss_y1
}

# Dummies: gate, source and drain all on VSS, so that LVS drops them as shorted devices.
foreach group [list [lindex $groups 0] [lindex $groups end]] side {left right} {
    lassign $group role nf x0
    for {set k 0} {$k <= $nf} {incr k} {
        set sx [strip_x $x0 $k]
        rect metal2 $sx 0.6 [expr {$sx + 0.2}] 1.6
    }
    rect metal2 [strip_x $x0 0] 0.9 [expr {[strip_x $x0 $nf] + 0.2}] 1.3
    if {$side eq "left"} {
        set edge_x $x0
        rect metal1 $edge_x 0.25 [expr {$edge_x + 0.3}] $gate_y2
        rect metal1 [expr {$ring_x1 + 0.4}] 0.9 [expr {$edge_x + 0.3}] 1.3
        rect metal1 $edge_x $gate_y1 [expr {$x0 + 0.51 * $nf + 0.15}] $gate_y2
    } else {
        set edge_x [expr {$x0 + [group_width $nf] - 0.3}]
        rect metal1 $edge_x 0.25 [expr {$edge_x + 0.3}] $gate_y2
        rect metal1 $edge_x 0.9 [expr {$ring_x2 - 0.4}] 1.3
        rect metal1 [expr {$x0 + 0.15}] $gate_y1 [expr {$edge_x + 0.3}] $gate_y2
    }
}

# pins
set mid_x [expr {($bus_x1 + $bus_x2) / 2.0}]
pin gate metal1 [lindex $mm_x 0] $gate_y1 [expr {[lindex $mm_x 0] + 0.4}] $gate_y2
pin gex metal1 [lindex $mex_x 0] $gex_y1 [expr {[lindex $mex_x 0] + 0.4}] $gex_y2
pin mid metal2 $bus_x1 $mid_y1 [expr {$bus_x1 + 0.6}] $mid_y2
pin DEG metal2 $bus_x1 $deg_y1 [expr {$bus_x1 + 0.6}] $deg_y2
pin VSS metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + 0.5}] [expr {$ring_y1 + 0.5}]
