#------------------------------------------------------------------------------
# route.tcl  Wires, vias and port labels in integer nm
#------------------------------------------------------------------------------

namespace eval bohprim {}

# painted box
proc bohprim::paint_nm {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "bohprim: empty box $x1 $y1 $x2 $y2 for $layer"
    }
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    paint $layer
}

# via cut side
proc bohprim::via_cut_nm {level} {
    return [expr {$level == 1 ? [bohprim::rule V1_a] : [bohprim::rule Vn_a]}]
}

# One cut is painted two grid steps wider than its side, because Magic draws the cuts inside a
# via area with a border of one grid step (cifoutput "squares-grid 5 190 220" for Via1 to Via4).
# The cut side is an odd multiple of the grid, so the centre lies on a half step and the paint
# on the grid.
proc bohprim::via_nm {level xc yc} {
    set half [expr {[bohprim::via_cut_nm $level] / 2 + [bohprim::rule grid]}]
    set x1   [expr {$xc - $half}]
    set y1   [expr {$yc - $half}]
    set side [expr {[bohprim::via_cut_nm $level] + 2 * [bohprim::rule grid]}]
    bohprim::paint_nm via$level $x1 $y1 [expr {$x1 + $side}] [expr {$y1 + $side}]
}

# via-carrying wire width
proc bohprim::wire_width_nm {metal} {
    if {$metal == 1} {
        set width [expr {[bohprim::rule V1_a] + 2 * [bohprim::rule V1_c]}]
        return [expr {max($width, [bohprim::rule M1_a])}]
    }
    set width [expr {[bohprim::rule Vn_a] + 2 * [bohprim::rule Vn_c]}]
    return [expr {max($width, [bohprim::rule Mn_a])}]
}

# wire end past via
proc bohprim::via_end_nm {metal} {
    set cut           [expr {$metal == 1 ? [bohprim::rule V1_a] : [bohprim::rule Vn_a]}]
    set end_enclosure [expr {$metal == 1 ? [bohprim::rule V1_c1] : [bohprim::rule Vn_c1]}]
    return [expr {($cut + 1) / 2 + $end_enclosure}]
}

# metal spacing
proc bohprim::metal_space_nm {metal} {
    return [expr {$metal == 1 ? [bohprim::rule M1_b] : [bohprim::rule Mn_b]}]
}

# horizontal wire
proc bohprim::hwire_nm {metal x1 x2 yc} {
    set half_width [expr {[bohprim::wire_width_nm $metal] / 2}]
    set width      [bohprim::wire_width_nm $metal]
    bohprim::paint_nm metal$metal $x1 [expr {$yc - $half_width}] $x2 [expr {$yc - $half_width + $width}]
}

# vertical wire
proc bohprim::vwire_nm {metal xc y1 y2} {
    set half_width [expr {[bohprim::wire_width_nm $metal] / 2}]
    set width      [bohprim::wire_width_nm $metal]
    bohprim::paint_nm metal$metal [expr {$xc - $half_width}] $y1 [expr {$xc - $half_width + $width}] $y2
}

# port label
proc bohprim::port_nm {name layer index x1 y1 x2 y2} {
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    label $name c $layer
    port make $index
}
