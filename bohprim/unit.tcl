# unit.tcl: one MOS device (an island of fingers) placed through the kit's own generator,
# magic::gencell sg13g2::<type>, and the measured geometry of its fingers.
#
# The generator's geometry (finger pitch, dogbone, contact rows) depends on W and L in ways its
# own code decides, so it is measured, not recomputed: a 1-finger and a 2-finger probe are drawn
# in a scratch cell and their bounding boxes give the width of one finger, the finger pitch and
# the height. The generator centres each finger in its pitch, so gate k of an island sits at
# x0 + w1/2 + k p and source/drain column j at x0 + w1/2 + (j - 1/2) p.

namespace eval bohprim {
    variable geometry_cache [dict create]
}

# Options every island is drawn with: separate gates (conn_gates 0, our straps join them),
# poly contacts at both ends, Metal2 over every source/drain column (our routing goes up from
# Metal2), no Metal2 on gates (gate straps are Metal1), no guard ring (our taps are drawn apart).
proc bohprim::gen_options {dummy} {
    return [list conn_gates 0 topc 1 botc 1 full_metal 1 guard 0 m 1 doports 0 \
        viasrc 100 viadrn 100 viagate [expr {$dummy ? 100 : 0}]]
}

proc bohprim::bbox_nm {} {
    lassign [box values] x1 y1 x2 y2
    return [list [bohprim::nm $x1] [bohprim::nm $y1] [bohprim::nm $x2] [bohprim::nm $y2]]
}

# Draw a generator instance with its lower-left corner at (x, y) nm in the edit cell.
proc bohprim::gen_mos {type inst w_nm l_nm nf x_nm y_nm dummy} {
    box values [bohprim::um $x_nm] [bohprim::um $y_nm] [bohprim::um $x_nm] [bohprim::um $y_nm]
    magic::gencell sg13g2::$type $inst w [bohprim::um $w_nm] l [bohprim::um $l_nm] nf $nf \
        {*}[bohprim::gen_options $dummy]
    select cell $inst
    set bb [bohprim::bbox_nm]
    select clear
    return $bb
}

# Width of one finger (w1), finger pitch (p) and height (h) of islands of this type and size.
proc bohprim::mos_geometry {type w_nm l_nm} {
    variable geometry_cache
    set key [list $type $w_nm $l_nm]
    if {[dict exists $geometry_cache $key]} { return [dict get $geometry_cache $key] }
    set here [cellname list self]
    set probe bohprim_probe
    cellname create $probe
    load $probe
    set b1 [bohprim::gen_mos $type probe1 $w_nm $l_nm 1 0 0 0]
    set b2 [bohprim::gen_mos $type probe2 $w_nm $l_nm 2 0 0 0]
    set w1 [expr {[lindex $b1 2] - [lindex $b1 0]}]
    set w2 [expr {[lindex $b2 2] - [lindex $b2 0]}]
    set h [expr {[lindex $b1 3] - [lindex $b1 1]}]
    set probecells [lsort -unique [list [instance list celldef probe1] [instance list celldef probe2]]]
    # the poly contacts at the two ends of a gate: flatten the probe and take the bounding box
    # of its poly-contact paint (the pads need not sit at the instance's edge: thick-oxide
    # devices carry a wider well and oxide margin)
    select top cell
    flatten ${probe}_flat
    load ${probe}_flat
    select top cell
    select clear
    select area pc
    lassign [select bbox] px1 py1 px2 py2
    select clear
    load $here
    cellname delete ${probe}_flat
    cellname delete $probe
    foreach c $probecells { catch {cellname delete $c} }
    # pad centres above the island's lower edge: contact edge + Cnt.a / 2
    set ca2 [expr {[bohprim::rule Cnt_a] / 2}]
    set pc_lo [expr {[bohprim::nm $py1] - [lindex $b1 1] + $ca2}]
    set pc_hi [expr {[bohprim::nm $py2] - [lindex $b1 1] - $ca2}]
    set g [dict create w1 $w1 p [expr {$w2 - $w1}] h $h pc_lo $pc_lo pc_hi $pc_hi]
    dict set geometry_cache $key $g
    return $g
}

# Place an island of nf fingers with its lower-left at (x, y). Returns a dict with the bounding
# box and the x centres of its gates and of its source/drain columns (nf + 1 of them).
proc bohprim::mos_island {type inst w_nm l_nm nf x_nm y_nm dummy} {
    set g [bohprim::mos_geometry $type $w_nm $l_nm]
    set bb [bohprim::gen_mos $type $inst $w_nm $l_nm $nf $x_nm $y_nm $dummy]
    set x0 [lindex $bb 0]
    set w1 [dict get $g w1]
    set p [dict get $g p]
    if {$w1 % 2 != 0 || $p % 2 != 0} {
        error "bohprim: generator geometry w1 = $w1 nm, p = $p nm is not on a 2 nm step"
    }
    set gates {}
    set cols {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x0 + $w1 / 2 + $k * $p}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        lappend cols [expr {$x0 + $w1 / 2 + $j * $p - $p / 2}]
    }
    return [dict create bbox $bb gates $gates cols $cols]
}

# Island width for nf fingers.
proc bohprim::island_width {type w_nm l_nm nf} {
    set g [bohprim::mos_geometry $type $w_nm $l_nm]
    return [expr {[dict get $g w1] + ($nf - 1) * [dict get $g p]}]
}
