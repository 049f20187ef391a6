# route.tcl: wires, vias and port labels, painted in the edit cell, all coordinates in integer nm.
#
# Magic draws a via cut array inside a painted via area with a border of one grid step
# (the kit's Magic cifoutput, "squares-grid 5 190 220" for Via1 to Via4), so a single cut of
# side V1.a / Vn.a needs a painted area of that side plus two grid steps.

namespace eval bohprim {}

# Paint LAYER (a Magic type: metal1, metal2, nwell, ...) over the box x1 y1 x2 y2 (nm).
proc bohprim::paint_nm {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "bohprim: empty box $x1 $y1 $x2 $y2 for $layer"
    }
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    paint $layer
}

# Side of one via cut between metal(level) and metal(level+1), from the kit's rules.
proc bohprim::via_cut_nm {level} {
    return [expr {$level == 1 ? [bohprim::rule V1_a] : [bohprim::rule Vn_a]}]
}

# One via cut centred at (xc, yc) between metal(level) and metal(level+1). The metals around it
# are the caller's wires; their widths are chosen in the callers so that the enclosures V1.c,
# Vn.c (sides) and V1.c1, Vn.c1 (ends) hold.
proc bohprim::via_nm {level xc yc} {
    set half [expr {[bohprim::via_cut_nm $level] / 2 + [bohprim::rule grid]}]
    # cut sides are odd multiples of the grid (190 nm): centre on a half step, paint on the grid
    set x1 [expr {$xc - $half}]
    set y1 [expr {$yc - $half}]
    set side [expr {[bohprim::via_cut_nm $level] + 2 * [bohprim::rule grid]}]
    bohprim::paint_nm via$level $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
}

# Width of a wire on metal(level) that carries a via of the given level on its axis:
# the cut plus the side enclosure on both sides (V1.c for Metal1 under Via1, Vn.c otherwise),
# and never below the metal's minimum width (M1.a, Mn.a).
proc bohprim::wire_width_nm {metal} {
    if {$metal == 1} {
        set w [expr {[bohprim::rule V1_a] + 2 * [bohprim::rule V1_c]}]
        return [expr {max($w, [bohprim::rule M1_a])}]
    }
    set w [expr {[bohprim::rule Vn_a] + 2 * [bohprim::rule Vn_c]}]
    return [expr {max($w, [bohprim::rule Mn_a])}]
}

# How far a wire runs past the centre of its last via: half a cut plus the end enclosure.
proc bohprim::via_end_nm {metal} {
    set cut [expr {$metal == 1 ? [bohprim::rule V1_a] : [bohprim::rule Vn_a]}]
    set endc [expr {$metal == 1 ? [bohprim::rule V1_c1] : [bohprim::rule Vn_c1]}]
    return [expr {($cut + 1) / 2 + $endc}]
}

# Spacing between two wires of one metal (M1.b, Mn.b).
proc bohprim::metal_space_nm {metal} {
    return [expr {$metal == 1 ? [bohprim::rule M1_b] : [bohprim::rule Mn_b]}]
}

# A horizontal wire of metal(level) centred on yc from x1 to x2, of the via-carrying width.
proc bohprim::hwire_nm {metal x1 x2 yc} {
    set hw [expr {[bohprim::wire_width_nm $metal] / 2}]
    set w [bohprim::wire_width_nm $metal]
    bohprim::paint_nm metal$metal $x1 [expr {$yc - $hw}] $x2 [expr {$yc - $hw + $w}]
}

# A vertical wire of metal(level) centred on xc from y1 to y2.
proc bohprim::vwire_nm {metal xc y1 y2} {
    set hw [expr {[bohprim::wire_width_nm $metal] / 2}]
    set w [bohprim::wire_width_nm $metal]
    bohprim::paint_nm metal$metal [expr {$xc - $hw}] $y1 [expr {$xc - $hw + $w}] $y2
}

# A port label NAME on LAYER over the box, made a port with the given index (port order).
proc bohprim::port_nm {name layer index x1 y1 x2 y2} {
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    label $name c $layer
    port make $index
}
