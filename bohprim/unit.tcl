#------------------------------------------------------------------------------
# unit.tcl  One MOS island through the PDK generator
#------------------------------------------------------------------------------

namespace eval bohprim {
    variable geometry_cache [dict create]
}

# Gates are left unjoined (conn_gates 0), because the row's own straps join them.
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

# painted layer bounding box
proc bohprim::paint_bbox_nm {layer x1 y1 x2 y2} {
    box values [bohprim::um $x1] [bohprim::um $y1] [bohprim::um $x2] [bohprim::um $y2]
    select clear
    select area $layer
    set found [select bbox]
    select clear
    if {$found eq "" || [lindex $found 2] <= [lindex $found 0]} { return "" }
    return [lmap value $found { bohprim::nm $value }]
}

# one generator instance
proc bohprim::gen_mos {type instance w_nm l_nm nf x_nm y_nm dummy {gap ""}} {
    box values [bohprim::um $x_nm] [bohprim::um $y_nm] [bohprim::um $x_nm] [bohprim::um $y_nm]
    magic::gencell sg13g2::$type $instance w [bohprim::um $w_nm] l [bohprim::um $l_nm] nf $nf \
        {*}[bohprim::gen_options $dummy $gap]
    select cell $instance
    set bbox [bohprim::bbox_nm]
    select clear
    return $bbox
}

# default gate to contact gap
proc bohprim::gen_default_gap {} {
    return [bohprim::nm [dict get $sg13g2::ruleset gate_to_polycont]]
}

# The island geometry is measured on probes instead of recomputed, because the generator
# derives it from W and L in ways of its own.
proc bohprim::probe_geometry {type w_nm l_nm gap} {
    set here   [cellname list self]
    set probe  bohprim_probe
    set before [cellname list allcells]
    cellname create $probe
    load $probe
    set code [catch {bohprim::probe_measure $type $w_nm $l_nm $gap $probe} result options]

    # remove scratch cells
    load $here
    bohprim::delete_new_cells $before
    return -options $options $result
}

proc bohprim::probe_measure {type w_nm l_nm gap probe} {
    set one_finger  [bohprim::gen_mos $type probe1 $w_nm $l_nm 1 0 0 0 $gap]
    set two_fingers [bohprim::gen_mos $type probe2 $w_nm $l_nm 2 0 0 0 $gap]
    lassign $one_finger x0 y0 x1 y1
    set single_width [expr {$x1 - $x0}]
    set pitch        [expr {[lindex $two_fingers 2] - [lindex $two_fingers 0] - $single_width}]
    set height       [expr {$y1 - $y0}]

    select top cell
    flatten ${probe}_flat
    load ${probe}_flat

    # Pads are searched for, because thick oxide puts a margin between them and the island edge.
    lassign [bohprim::paint_bbox_nm pc $x0 $y0 [expr {$x0 + $single_width}] $y1] -> pad_lo -> pad_hi

    # left source/drain column
    set gate_left [expr {$x0 + $single_width / 2 - $l_nm / 2}]
    set inset     [expr {[bohprim::rule Cnt_a] + [bohprim::rule M1_c1]}]
    set column    [bohprim::paint_bbox_nm metal1 $x0 [expr {$pad_lo + $inset}] \
        $gate_left [expr {$pad_hi - $inset}]]
    if {$column eq ""} {
        error "bohprim: the generator drew no Metal1 on the source/drain column of $type [bohprim::um $w_nm]/[bohprim::um $l_nm]"
    }
    lassign $column column_x1 column_y1 column_x2 column_y2

    # heights from the island's lower edge
    set half_contact [expr {[bohprim::rule Cnt_a] / 2}]
    return [dict create w1 $single_width p $pitch h $height gap $gap \
        pc_lo      [expr {$pad_lo - $y0 + $half_contact}] \
        pc_hi      [expr {$pad_hi - $y0 - $half_contact}] \
        column_w   [expr {$column_x2 - $column_x1}] \
        column_lo  [expr {$column_y1 - $y0}] \
        column_hi  [expr {$column_y2 - $y0}]]
}

# source/drain column Metal1 area
proc bohprim::column_area_nm2 {geometry} {
    return [expr {[dict get $geometry column_w] \
        * ([dict get $geometry column_hi] - [dict get $geometry column_lo])}]
}

# pad span for M1.d
proc bohprim::pad_span_nm {} {
    set metal [bohprim::wire_width_nm 1]
    return [expr {[bohprim::min_length_nm 1 $metal] + 2 * [bohprim::rule M1_b] + $metal}]
}

# A narrow finger's source/drain Metal1 holds less than M1.d, so its island is drawn with the
# pads moved out until a column of M1.d area fits M1.b clear of both pads, each pad taken as
# tall as one that carries Via1.
proc bohprim::mos_geometry {type w_nm l_nm} {
    variable geometry_cache
    set key [list $type $w_nm $l_nm]
    if {[dict exists $geometry_cache $key]} { return [dict get $geometry_cache $key] }

    set geometry [bohprim::probe_geometry $type $w_nm $l_nm ""]
    if {[bohprim::column_area_nm2 $geometry] < [bohprim::area_rule_nm2 M1_d]} {
        set wanted [bohprim::pad_span_nm]

        # The generator adds its own growth for narrow fingers at the default distance only,
        # so the move is measured again and topped up.
        set grid [bohprim::rule grid]
        set gap  [bohprim::gen_default_gap]
        for {set try 0} {$try < 4} {incr try} {
            set short [expr {$wanted - ([dict get $geometry pc_hi] - [dict get $geometry pc_lo])}]
            if {$short <= 0} break
            incr gap [expr {(($short + 2 * $grid - 1) / (2 * $grid)) * $grid}]
            set geometry [bohprim::probe_geometry $type $w_nm $l_nm $gap]
        }
        if {[dict get $geometry pc_hi] - [dict get $geometry pc_lo] < $wanted} {
            error "bohprim: pads of $type [bohprim::um $w_nm]/[bohprim::um $l_nm] did not move out to [bohprim::um $wanted] um"
        }
    }
    dict set geometry_cache $key $geometry
    return $geometry
}

# one island and its centres
proc bohprim::mos_island {type instance w_nm l_nm nf x_nm y_nm dummy} {
    set geometry     [bohprim::mos_geometry $type $w_nm $l_nm]
    set bbox         [bohprim::gen_mos $type $instance $w_nm $l_nm $nf $x_nm $y_nm $dummy [dict get $geometry gap]]
    set x0           [lindex $bbox 0]
    set single_width [dict get $geometry w1]
    set pitch        [dict get $geometry p]
    if {$single_width % 2 != 0 || $pitch % 2 != 0} {
        error "bohprim: generator geometry w1 = $single_width nm, p = $pitch nm is not on a 2 nm step"
    }

    # gate and column centres
    set gates   {}
    set columns {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x0 + $single_width / 2 + $k * $pitch}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        lappend columns [expr {$x0 + $single_width / 2 + $j * $pitch - $pitch / 2}]
    }
    return [dict create bbox $bbox gates $gates cols $columns]
}
