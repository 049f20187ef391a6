#------------------------------------------------------------------------------
# photodiode.tcl  n+ to p-substrate photodiode in a ptap ring
#------------------------------------------------------------------------------

namespace eval bohprim {}

proc bohprim::photodiode_defaults {} {
    return {-w required -l required -dir .}
}

proc bohprim::photodiode_ports {} { return {K SUB} }

proc bohprim::photodiode_check {name argv} {
    set procname bohprim::photodiode
    bohprim::check_cell_name $procname $name
    set options [bohprim::parse_opts $procname $argv [bohprim::photodiode_defaults]]
    set w       [bohprim::check_length $procname -w [dict get $options w] dantenna_minW dantenna_maxW]
    set l       [bohprim::check_length $procname -l [dict get $options l] dantenna_minL dantenna_maxL]
    bohprim::check_dir $procname [dict get $options dir]
    return [dict create w_nm $w l_nm $l dir [dict get $options dir]]
}

# diode to ring space
proc bohprim::photodiode_ring_space {} {
    set inset [expr {[bohprim::rule Cnt_c] - [bohprim::rule M1_c1]}]
    return [expr {max([bohprim::rule Act_b], \
        [bohprim::rule pSD_d] + [bohprim::rule pSD_c1], \
        [bohprim::rule M1_b] - $inset)}]
}

# The diode is painted as ndiode instead of through the PDK's dantenna generator, because the
# generator contacts the whole diode and covers it with Metal1 and Metal2, which would shade it.
# One contact column on its left edge leaves the rest open to light.
proc bohprim::photodiode_draw {w l} {
    set enclosure [bohprim::rule Cnt_c]
    set contact   [bohprim::rule Cnt_a]
    set endcap    [bohprim::rule M1_c1]
    set cut_space [bohprim::rule Cnt_b]
    set space     [bohprim::photodiode_ring_space]
    lassign [bohprim::guardring_min_width] width

    # diode inside the ring
    set x0 [expr {$space + $width}]
    set y0 $x0
    set x1 [expr {$x0 + $w}]
    set y1 [expr {$y0 + $l}]
    bohprim::paint_nm ndiode $x0 $y0 $x1 $y1

    # cathode contact column
    set contact_x1 [expr {$x0 + $enclosure}]
    set contact_x2 [expr {$contact_x1 + $contact}]
    set contact_y1 [expr {$y0 + $enclosure}]
    set contact_y2 [expr {$y1 - $enclosure}]
    bohprim::paint_nm ndiodecont $contact_x1 $contact_y1 $contact_x2 $contact_y2

    # Metal1 is grown past the contact by M1_c1 all round, because Magic draws the contact's
    # own Metal1 flush with its outer cuts.
    set cathode [list [expr {$contact_x1 - $endcap}] [expr {$contact_y1 - $endcap}] \
        [expr {$contact_x2 + $endcap}] [expr {$contact_y2 + $endcap}]]
    bohprim::paint_nm metal1 {*}$cathode

    # substrate ring
    set ring_x2 [expr {$x1 + $space + $width}]
    set ring_y2 [expr {$y1 + $space + $width}]
    foreach side [bohprim::guardring_sides 0 0 $ring_x2 $ring_y2 $width] {
        bohprim::paint_nm psubdiff {*}$side
        bohprim::paint_nm metal1   {*}$side
    }

    # Ring contact columns stop a cut space short of the rows, so the two cut arrays keep Cnt_b.
    set inner [expr {$width - 2 * $enclosure}]
    bohprim::paint_nm psubdiffcont $enclosure $enclosure [expr {$ring_x2 - $enclosure}] [expr {$enclosure + $inner}]
    bohprim::paint_nm psubdiffcont $enclosure [expr {$ring_y2 - $enclosure - $inner}] \
        [expr {$ring_x2 - $enclosure}] [expr {$ring_y2 - $enclosure}]
    set column_bottom [expr {$width + $cut_space}]
    set column_top    [expr {$ring_y2 - $width - $cut_space}]
    if {$column_top > $column_bottom} {
        bohprim::paint_nm psubdiffcont $enclosure $column_bottom [expr {$enclosure + $inner}] $column_top
        bohprim::paint_nm psubdiffcont [expr {$ring_x2 - $enclosure - $inner}] $column_bottom \
            [expr {$ring_x2 - $enclosure}] $column_top
    }

    # port labels
    bohprim::port_nm K   metal1 1 {*}$cathode
    bohprim::port_nm SUB metal1 2 0 0 $width $width
    return [dict create width_nm $ring_x2 height_nm $ring_y2 space_nm $space ring_nm $width]
}

proc bohprim::photodiode {name args} {
    set checked [bohprim::photodiode_check $name $args]
    dict with checked {}

    set ports      [bohprim::photodiode_ports]
    set definition [list ".subckt $name [join $ports { }]" \
        "XD SUB K dantenna w=[bohprim::um $w_nm]u l=[bohprim::um $l_nm]u" .ends]
    set drawn [bohprim::build_cell $name $dir [list bohprim::photodiode_draw $w_nm $l_nm]]
    bohprim::write_definition_views $name $dir $ports $definition bohprim::photodiode
    return [dict merge $drawn [dict create cell $name w_nm $w_nm l_nm $l_nm]]
}
