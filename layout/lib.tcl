# Drawing helpers shared by the cell scripts. Coordinates are in um.

proc um {x} { return "${x}um" }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# a closed ring of one layer, outer edge at the given box
proc ring {layer x1 y1 x2 y2 width} {
    set xi1 [expr {$x1 + $width}]
    set yi1 [expr {$y1 + $width}]
    set xi2 [expr {$x2 - $width}]
    set yi2 [expr {$y2 - $width}]
    rect $layer $x1 $y1 $x2 $yi1
    rect $layer $x1 $yi2 $x2 $y2
    rect $layer $x1 $yi1 $xi1 $yi2
    rect $layer $xi2 $yi1 $x2 $yi2
}

# A substrate or well tie ring: the diffusion, a contact row inset by 0.12 um, and metal1
# over the full width. Magic places cuts up to the edge of a contact area, so the contact
# must not reach the edge of the diffusion.
proc tie_ring {kind x1 y1 x2 y2 width} {
    ring $kind $x1 $y1 $x2 $y2 $width
    ring ${kind}c [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}] [expr {$width - 0.24}]
    ring metal1 $x1 $y1 $x2 $y2 $width
}

# Via1 on the given box, with metal1 and metal2 carried 0.06 um past it, because Magic
# places the cuts right up to the edge of a contact area.
proc via1 {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect metal2 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
    rect m2c $x1 $y1 $x2 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.1 0 0 0 c $layer
    port make
}

# Place a generated device with its lower-left corner at (x, y) and return its name.
proc device {kind name x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sg13g2::$kind $name {*}$args
    return $name
}

# nMOS finger group as Magic's generator draws it at nf fingers, l = 0.13 um. The
# contact strips lie on a 0.51 um pitch, the even ones being the source side.
set finger(pitch) 0.51
set finger(end) 0.30
proc group_width {nf} {
    global finger
    return [expr {$nf * $finger(pitch) + $finger(end)}]
}
proc strip_x {x0 k} {
    global finger
    return [expr {$x0 + 0.05 + $k * $finger(pitch)}]
}

# Groups are placed so that their diffusion runs from y = 0.18 to 0.18 + w. With the gate
# bar at the bottom the generator draws the diffusion 0.19 um higher, so that group is
# placed 0.19 um lower.
proc nmos_group {name x nf w l gate_side} {
    if {$l != 0.13} { error "$name: the finger geometry here is Magic's at l = 0.13 um, not $l" }
    set common [list w $w l $l nf $nf guard 0 doports 0 conn_gates 1 \
                    viagate 0 viasrc 100 viadrn 100]
    if {$gate_side eq "top"} {
        device sg13_lv_nmos $name $x 0 {*}$common topc 1 botc 0
    } else {
        device sg13_lv_nmos $name $x -0.19 {*}$common topc 0 botc 1
    }
}

# The GDS is written flat, and before the DRC run: once Magic has loaded its DRC CIF style,
# it writes an rppd without its pSD, even after switching back to the gdsii style.
proc finish {cell} {
    select top cell
    flatten $cell
    load $cell
    select top cell
    gds write build/gds/$cell.gds
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts stderr "$cell: Magic finds $errors DRC errors"
        foreach {why boxes} [drc listall why] { puts stderr "  $why: [lrange $boxes 0 3]" }
        file delete build/gds/$cell.gds
        quit -noprompt
        exit 1
    }
}
