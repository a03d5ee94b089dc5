# lna_cg: the common-gate device Mcg in its own p-well, isolated from the substrate by
# nBuLay and an n-well ring on VDD. A ptap ring contacts the p-well to bcg, and Rsub
# takes bcg to VSS beside the isolation.

set w $size(Mcg.w)
set nf $size(Mcg.nf)
if {$nf % 2 != 0} { error "lna_cg: Mcg needs an even number of fingers" }

# Mcg, source strips down to mid and drain strips up to drain
nmos_group xMcg 0 $nf $w $size(Mcg.l) top
set width [group_width $nf]
set drain_y1 [expr {$w + 1.0}]
set drain_y2 [expr {$w + 1.6}]
set mid_y1 -1.4
set mid_y2 -0.8
for {set k 0} {$k <= $nf} {incr k} {
    set sx [strip_x 0 $k]
    if {$k % 2 == 0} {
        rect metal2 $sx $mid_y1 [expr {$sx + 0.2}] 0.5
    } else {
        rect metal2 $sx $w [expr {$sx + 0.2}] $drain_y2
    }
}
rect metal2 0 $drain_y1 $width $drain_y2
rect metal2 0 $mid_y1 $width $mid_y2

# gate bar, taken out to the VDD ring on metal2
set gate_y1 [expr {$w + 0.32}]
set gate_y2 [expr {$w + 0.62}]
rect metal1 -0.9 $gate_y1 [expr {0.51 * $nf + 0.15}] $gate_y2
via1 -0.9 $gate_y1 -0.5 $gate_y2

# isolated p-well: inner ptap ring (bcg), n-well ring on VDD over the nBuLay edge
set in_x1 -2.4
set in_y1 [expr {$mid_y1 - 1.5}]
set in_x2 [expr {$width + 1.5}]
set in_y2 [expr {$drain_y2 + 1.5}]
set nw_x1 [expr {$in_x1 - 3.0}]
set nw_y1 [expr {$in_y1 - 3.0}]
set nw_x2 [expr {$in_x2 + 3.0}]
set nw_y2 [expr {$in_y2 + 3.0}]
rect dnwell [expr {$nw_x1 + 1.0}] [expr {$nw_y1 + 1.0}] [expr {$nw_x2 - 1.0}] [expr {$nw_y2 - 1.0}]
rect pwell [expr {$nw_x1 + 2.0}] [expr {$nw_y1 + 2.0}] [expr {$nw_x2 - 2.0}] [expr {$nw_y2 - 2.0}]
ring nwell $nw_x1 $nw_y1 $nw_x2 $nw_y2 2.0
tie_ring ntap [expr {$nw_x1 + 0.5}] [expr {$nw_y1 + 0.5}] [expr {$nw_x2 - 0.5}] [expr {$nw_y2 - 0.5}] 1.0
tie_ring ptap $in_x1 $in_y1 $in_x2 $in_y2 0.5

set vdd_x [expr {$nw_x1 + 0.8}]
rect metal2 $vdd_x $gate_y1 -0.5 $gate_y2
via1 $vdd_x $gate_y1 [expr {$vdd_x + 0.4}] $gate_y2

# Rsub beside the isolation, in its own VSS tie ring
set rsub_x [expr {$nw_x2 + 2.55}]
set rsub_y -2.0
device rppd xRsub $rsub_x $rsub_y w $size(Rsub.w) l $size(Rsub.l) bar 0 guard 0 doports 0
set rsub_top [expr {$rsub_y + $size(Rsub.l) + 0.86}]
set vss_x1 [expr {$rsub_x - 1.5}]
set vss_x2 [expr {$rsub_x + $size(Rsub.w) + 1.5}]
set vss_y1 [expr {$rsub_y - 1.5}]
set vss_y2 [expr {$rsub_top + 1.5}]
tie_ring ptap $vss_x1 $vss_y1 $vss_x2 $vss_y2 0.5

# bcg to the bottom of Rsub on metal2, the top of Rsub to the VSS ring on metal1
set bcg_y1 [expr {$rsub_y + 0.005}]
set bcg_y2 [expr {$rsub_y + 0.375}]
via1 [expr {$in_x2 - 0.39}] $bcg_y1 [expr {$in_x2 - 0.11}] $bcg_y2
rect metal2 [expr {$in_x2 - 0.45}] $bcg_y1 [expr {$rsub_x + 0.43}] $bcg_y2
rect metal2 [expr {$rsub_x + 0.07}] [expr {$rsub_top - 0.375}] [expr {$rsub_x + 0.43}] [expr {$rsub_top + 0.1}]
rect metal1 [expr {$rsub_x + 0.02}] [expr {$rsub_top - 0.335}] [expr {$vss_x2 - 0.1}] [expr {$rsub_top - 0.045}]

# pins
pin drain metal2 0 $drain_y1 0.6 $drain_y2
pin mid metal2 0 $mid_y1 0.6 $mid_y2
pin bcg metal1 $in_x1 $in_y1 [expr {$in_x1 + 0.5}] [expr {$in_y1 + 0.5}]
pin VDD metal1 [expr {$nw_x1 + 0.5}] [expr {$nw_y1 + 0.5}] [expr {$nw_x1 + 1.5}] [expr {$nw_y1 + 1.5}]
pin VSS metal1 $vss_x1 $vss_y1 [expr {$vss_x1 + 0.5}] [expr {$vss_y1 + 0.5}]
