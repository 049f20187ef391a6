#------------------------------------------------------------------------------
# unit.tcl  One MOS island through the kit generator
#------------------------------------------------------------------------------

namespace eval bohprim {
    variable geometry_cache [dict create]
}

# Gates are left apart (our straps join them) and every source/drain column
# carries Metal2. GAP is the generator's gate-to-poly-contact distance in nm, or
# "" for its own default.
proc bohprim::gen_options {dummy gap} {
    set options [list conn_gates 0 topc 1 botc 1 full_metal 1 guard 0 m 1 doports 0 \
        viasrc 100 viadrn 100 viagate [expr {$dummy ? 100 : 0}]]
    if {$gap ne ""} {
        lappend options gate_to_polycont [bohprim::um $gap]
    }
    return $options
}

proc bohprim::bbox_nm {} {
    lassign [box values] x1 y1 x2 y2
    return [list [bohprim::nm $x1] [bohprim::nm $y1] [bohprim::nm $x2] [bohprim::nm $y2]]
}

# Bounding box in nm of LAYER painted inside the box, or "" when there is none.
proc bohprim::paint_bbox_nm {layer x1 y1 x2 y2} {
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [lindex $found 2] <= [lindex $found 0]} { return "" }
    return [lmap v $found { bohprim::nm $v }]
}

# generator instance, lower-left at (x, y)
proc bohprim::gen_mos {type inst w_nm l_nm nf x_nm y_nm dummy {gap ""}} {
    box values [bohprim::um $x_nm] [bohprim::um $y_nm] [bohprim::um $x_nm] [bohprim::um $y_nm]
    magic::gencell sg13g2::$type $inst w [bohprim::um $w_nm] l [bohprim::um $l_nm] nf $nf \
        {*}[bohprim::gen_options $dummy $gap]
    select cell $inst
    set bb [bohprim::bbox_nm]
    select clear
    return $bb
}

# The generator's own gate-to-poly-contact distance in nm.
proc bohprim::gen_default_gap {} {
    return [bohprim::nm [dict get $sg13g2::ruleset gate_to_polycont]]
}

# Measure a 1-finger and a 2-finger probe drawn in a scratch cell. The
# generator decides its geometry from W and L in ways of its own, so it is
# measured, not recomputed. Heights are taken from the island's lower edge.
proc bohprim::probe_geometry {type w_nm l_nm gap} {
    set here  [cellname list self]
    set probe bohprim_probe
    set before [cellname list allcells]
    cellname create $probe
    load $probe
    set code [catch {bohprim::probe_measure $type $w_nm $l_nm $gap $probe} result options]

    # scratch cells go, also after a failed draw
    load $here
    bohprim::delete_new_cells $before
    return -options $options $result
}

proc bohprim::probe_measure {type w_nm l_nm gap probe} {
    set b1 [bohprim::gen_mos $type probe1 $w_nm $l_nm 1 0 0 0 $gap]
    set b2 [bohprim::gen_mos $type probe2 $w_nm $l_nm 2 0 0 0 $gap]
    lassign $b1 x0 y0 x1 y1
    set w1 [expr {$x1 - $x0}]
    set p  [expr {[lindex $b2 2] - [lindex $b2 0] - $w1}]
    set h  [expr {$y1 - $y0}]

    select top cell
    flatten ${probe}_flat
    load ${probe}_flat

    # poly-contact pads: thick oxide leaves a margin, so not at the edge
    lassign [bohprim::paint_bbox_nm pc $x0 $y0 [expr {$x0 + $w1}] $y1] -> pad_lo -> pad_hi

    # left source/drain column, clear of the gate and of the pads' Metal1
    set gate_left [expr {$x0 + $w1 / 2 - $l_nm / 2}]
    set inset [expr {[bohprim::rule Cnt_a] + [bohprim::rule M1_c1]}]
    set column [bohprim::paint_bbox_nm metal1 $x0 [expr {$pad_lo + $inset}] \
        $gate_left [expr {$pad_hi - $inset}]]
    if {$column eq ""} {
        error "bohprim: the generator drew no Metal1 on the source/drain column of $type [bohprim::um $w_nm]/[bohprim::um $l_nm]"
    }
    lassign $column cx1 cy1 cx2 cy2

    # pad centres: contact edge + Cnt.a / 2
    set half_contact [expr {[bohprim::rule Cnt_a] / 2}]
    return [dict create w1 $w1 p $p h $h gap $gap \
        pc_lo      [expr {$pad_lo - $y0 + $half_contact}] \
        pc_hi      [expr {$pad_hi - $y0 - $half_contact}] \
        column_w   [expr {$cx2 - $cx1}] \
        column_lo  [expr {$cy1 - $y0}] \
        column_hi  [expr {$cy2 - $y0}]]
}

# generator's Metal1 on a source/drain column
proc bohprim::column_area_nm2 {geometry} {
    return [expr {[dict get $geometry column_w] \
        * ([dict get $geometry column_hi] - [dict get $geometry column_lo])}]
}

# pad centre to pad centre for a column of M1.d area, M1.b clear of pads with Via1
proc bohprim::pad_span_nm {} {
    set metal [bohprim::wire_width_nm 1]
    return [expr {[bohprim::min_length_nm 1 $metal] + 2 * [bohprim::rule M1_b] + $metal}]
}

# Width of one finger (w1), finger pitch (p), height (h), pad centres (pc_lo,
# pc_hi) and the gate-to-poly-contact distance to draw with (gap).
#
# A narrow finger's source/drain Metal1 holds less than M1.d, and the pads at
# the default distance leave no room to lengthen it. Such islands are drawn
# with the pads moved out far enough for a column of M1.d area, M1.b clear of
# both pads, taking each pad as tall as one that carries Via1.
proc bohprim::mos_geometry {type w_nm l_nm} {
    variable geometry_cache
    set key [list $type $w_nm $l_nm]
    if {[dict exists $geometry_cache $key]} { return [dict get $geometry_cache $key] }

    set g [bohprim::probe_geometry $type $w_nm $l_nm ""]
    if {[bohprim::column_area_nm2 $g] < [bohprim::area_rule_nm2 M1_d]} {
        set wanted [bohprim::pad_span_nm]
        # The generator adds its own growth for narrow fingers at the default
        # distance only, so the move is measured again and topped up.
        set grid [bohprim::rule grid]
        set gap  [bohprim::gen_default_gap]
        for {set try 0} {$try < 4} {incr try} {
            set short [expr {$wanted - ([dict get $g pc_hi] - [dict get $g pc_lo])}]
            if {$short <= 0} break
            incr gap [expr {(($short + 2 * $grid - 1) / (2 * $grid)) * $grid}]
            set g [bohprim::probe_geometry $type $w_nm $l_nm $gap]
        }
        if {[dict get $g pc_hi] - [dict get $g pc_lo] < $wanted} {
            error "bohprim: pads of $type [bohprim::um $w_nm]/[bohprim::um $l_nm] did not move out to [bohprim::um $wanted] um"
        }
    }
    dict set geometry_cache $key $g
    return $g
}

# Island of nf fingers, lower-left at (x, y): its bounding box and the x
# centres of its gates and of its nf + 1 source/drain columns. The generator
# centres each finger in its pitch.
proc bohprim::mos_island {type inst w_nm l_nm nf x_nm y_nm dummy} {
    set g  [bohprim::mos_geometry $type $w_nm $l_nm]
    set bb [bohprim::gen_mos $type $inst $w_nm $l_nm $nf $x_nm $y_nm $dummy [dict get $g gap]]
    set x0 [lindex $bb 0]
    set w1 [dict get $g w1]
    set p  [dict get $g p]
    if {$w1 % 2 != 0 || $p % 2 != 0} {
        error "bohprim: generator geometry w1 = $w1 nm, p = $p nm is not on a 2 nm step"
    }
    set gates {}
    set cols  {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x0 + $w1 / 2 + $k * $p}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        lappend cols [expr {$x0 + $w1 / 2 + $j * $p - $p / 2}]
    }
    return [dict create bbox $bb gates $gates cols $cols]
}
