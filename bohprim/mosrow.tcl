#------------------------------------------------------------------------------
# mosrow.tcl  Rows of MOS fingers routed to ports
#------------------------------------------------------------------------------

namespace eval bohprim {}

#------------------------------------------------------------------------------
# Islands
#------------------------------------------------------------------------------

# A drain strip between two devices breaks the diffusion.
proc bohprim::row_islands {letters drainnet source parity} {
    set count          [llength $letters]
    set islands        {}
    set island_letters {}
    set island_strips  {}
    set breaks         0
    for {set j 0} {$j <= $count} {incr j} {
        set left  [expr {$j > 0 ? [lindex $letters [expr {$j - 1}]] : ""}]
        set right [expr {$j < $count ? [lindex $letters $j] : ""}]
        if {$j % 2 == $parity} {
            lappend island_strips $source
        } elseif {$left eq "" || $right eq "" || $left eq $right} {
            lappend island_strips [dict get $drainnet [expr {$left ne "" ? $left : $right}]]
        } else {
            lappend island_strips [dict get $drainnet $left]
            lappend islands [list $island_letters $island_strips]
            set island_letters {}
            set island_strips  [list [dict get $drainnet $right]]
            incr breaks
        }
        if {$right ne ""} { lappend island_letters $right }
    }
    lappend islands [list $island_letters $island_strips]
    return [list $breaks $islands]
}

# fewer breaks wins; odd parity on a tie
proc bohprim::best_islands {letters drainnet source} {
    lassign [bohprim::row_islands $letters $drainnet $source 1] breaks_odd  islands_odd
    lassign [bohprim::row_islands $letters $drainnet $source 0] breaks_even islands_even
    return [expr {$breaks_even < $breaks_odd ? $islands_even : $islands_odd}]
}

# island width
proc bohprim::island_span_nm {geometry fingers} {
    return [expr {[dict get $geometry w1] + ($fingers - 1) * [dict get $geometry p]}]
}

# islands side by side
proc bohprim::islands_span_nm {islands geometry gap} {
    set span 0
    foreach island $islands {
        incr span [bohprim::island_span_nm $geometry [llength [lindex $island 0]]]
    }
    return [expr {$span + ([llength $islands] - 1) * $gap}]
}

# Each row's devices are centred on the widest row's and its end dummies
# stand where the widest row's do. Rows that break their diffusion unequally
# otherwise put dummy columns at a shared tap 0.05 um apart, under M2.b.
proc bohprim::row_places {islands widest geometry gap dummies} {
    set step   [expr {2 * [bohprim::rule grid]}]
    set inset  [expr {(($widest - [bohprim::islands_span_nm $islands $geometry $gap]) / 2 / $step) * $step}]
    set places {}
    set x      0
    if {$dummies > 0} {
        lappend places 0
        set x [expr {[bohprim::island_span_nm $geometry $dummies] + $gap}]
    }
    set first $x
    incr x $inset
    foreach island $islands {
        lappend places $x
        incr x [expr {[bohprim::island_span_nm $geometry [llength [lindex $island 0]]] + $gap}]
    }
    if {$dummies > 0} {
        lappend places [expr {$first + $widest + $gap}]
    }
    return $places
}

#------------------------------------------------------------------------------
# Taps and Metal1 patches
#------------------------------------------------------------------------------

# tap layers
proc bohprim::tap_types {type} {
    switch -- $type {
        sg13_lv_nmos { return {psd   psc} }
        sg13_lv_pmos { return {nsd   nsc} }
        sg13_hv_nmos { return {hvpsd hvpsc} }
        sg13_hv_pmos { return {hvnsd hvnsc} }
    }
}

# horizontal tap
proc bohprim::tap_nm {type x1 x2 yc} {
    lassign [bohprim::tap_types $type] diffusion contact_type
    set contact   [bohprim::rule Cnt_a]
    set enclosure [bohprim::rule Cnt_c]
    set height    [expr {$contact + 2 * $enclosure}]
    set bottom    [expr {$yc - $height / 2}]
    bohprim::paint_nm $diffusion $x1 $bottom $x2 [expr {$bottom + $height}]
    bohprim::paint_nm $contact_type [expr {$x1 + $enclosure}] [expr {$bottom + $enclosure}] \
        [expr {$x2 - $enclosure}] [expr {$bottom + $enclosure + $contact}]
    bohprim::hwire_nm 1 $x1 $x2 $yc
}

# minimum wire length
proc bohprim::min_length_nm {metal width_nm} {
    set rule     [expr {$metal == 1 ? "M1_d" : "Mn_d"}]
    set area_nm2 [bohprim::area_rule_nm2 $rule]
    set length   [expr {($area_nm2 + $width_nm - 1) / $width_nm}]
    set step     [expr {2 * [bohprim::rule grid]}]
    return [expr {(($length + $step - 1) / $step) * $step}]
}

# column Metal1 of M1.d area
proc bohprim::column_patch {x_column base geometry width} {
    set half_pad [expr {$width / 2}]
    set space    [bohprim::rule M1_b]
    set middle   [expr {$base + [dict get $geometry h] / 2}]
    set half     [expr {[bohprim::min_length_nm 1 $width] / 2}]
    set y1 [expr {max($middle - $half, $base + [dict get $geometry pc_lo] + $half_pad + $space)}]
    set y2 [expr {min($middle + $half, $base + [dict get $geometry pc_hi] - $half_pad - $space)}]
    if {$y2 > $y1} {
        bohprim::paint_nm metal1 [expr {$x_column - $width / 2}] $y1 \
            [expr {$x_column - $width / 2 + $width}] $y2
    }
}

#------------------------------------------------------------------------------
# Rows
#------------------------------------------------------------------------------

# rows of fingers, top row first
proc bohprim::draw_rows {spec} {
    dict with spec {}
    set metal1_space [bohprim::rule M1_b]
    set metal_space  [bohprim::rule Mn_b]
    set strap_width  [bohprim::wire_width_nm 1]
    set track_width  [bohprim::wire_width_nm 3]
    set track_pitch  [expr {$track_width + $metal_space}]
    set tap_metal    [bohprim::wire_width_nm 1]
    set stub_width   [bohprim::rule M1_a]
    set geometry     [bohprim::mos_geometry $type $w_nm $l_nm]
    set height       [dict get $geometry h]
    set island_gap   [expr {max([bohprim::rule Act_b], $metal_space)}]
    set via2_end     [bohprim::via_end_nm 2]

    set pieces       {}   ;# {net metal yc x1 x2}, horizontal
    set fingers      {}
    set row_places   {}
    set columns      {}   ;# {row xc net}
    set xmax         0
    set row_count    [llength $rows]

    # A pad that no strap takes still gets a stub of M1.d area on its own, so
    # the straps sit a Metal1 space beyond those stubs.
    set stub_length [bohprim::min_length_nm 1 $stub_width]
    set strap_gap [dict create \
        top    [expr {max($metal1_space, [dict get $geometry pc_hi] + $stub_length + $metal1_space - $height)}] \
        bottom [expr {max($metal1_space, $stub_length + $metal1_space - [dict get $geometry pc_lo])}]]

    # island edge to tap centre
    set row_plans {}
    for {set r 0} {$r < $row_count} {incr r} {
        set row_sides [lindex $sides $r]
        set plan {}
        foreach side {top bottom} {
            set track_count [llength [dict get $row_sides $side]]
            set gate_reach  [expr {[dict get $strap_gap $side] + $strap_width + $metal1_space + $tap_metal / 2}]
            set track_reach [expr {$metal_space + $track_count * $track_pitch}]
            dict set plan $side [expr {max($gate_reach, $track_reach)}]
        }
        lappend row_plans $plan
    }

    # tap and island heights, bottom up
    set tap_y    [list 0]
    set island_y {}
    for {set r [expr {$row_count - 1}]} {$r >= 0} {incr r -1} {
        set plan [lindex $row_plans $r]
        set base [expr {[lindex $tap_y end] + [dict get $plan bottom]}]
        set island_y [linsert $island_y 0 $base]
        lappend tap_y [expr {$base + $height + [dict get $plan top]}]
    }

    # islands of every row
    set row_islands {}
    set widest      0
    foreach letters $rows {
        set islands [bohprim::best_islands $letters $drainnet $src]
        lappend row_islands $islands
        set widest [expr {max($widest, [bohprim::islands_span_nm $islands $geometry $island_gap])}]
    }

    for {set r 0} {$r < $row_count} {incr r} {
        set base      [lindex $island_y $r]
        set row_sides [lindex $sides $r]
        set islands   [lindex $row_islands $r]
        set places    [bohprim::row_places $islands $widest $geometry $island_gap $dummies]
        lappend row_places $places
        if {$dummies > 0} {
            set dummy_strips [lrepeat [expr {$dummies + 1}] $body]
            set dummy_island [list [lrepeat $dummies DUMMY] $dummy_strips]
            set islands [concat [list $dummy_island] $islands [list $dummy_island]]
        }

        # islands left to right
        set k 0
        set gates_by_net {}
        foreach island $islands x $places {
            lassign $island island_letters island_strips
            set finger_count [llength $island_letters]
            set dummy  [expr {[lindex $island_letters 0] eq "DUMMY"}]
            set placed [bohprim::mos_island $type "f${r}_$k" $w_nm $l_nm $finger_count $x $base $dummy]
            set box    [dict get $placed bbox]
            incr k
            if {[lindex $box 0] != $x || [lindex $box 2] != $x + [bohprim::island_span_nm $geometry $finger_count]} {
                error "bohprim: the generator drew an island of $finger_count fingers from [bohprim::um [lindex $box 0]] to [bohprim::um [lindex $box 2]] um, not [bohprim::um [bohprim::island_span_nm $geometry $finger_count]] um from [bohprim::um $x] um"
            }

            foreach x_column [dict get $placed cols] {
                bohprim::column_patch $x_column $base $geometry $strap_width
            }

            if {$dummy} {
                # Gate, source and drain of a dummy join on Metal2 strips and
                # tie to both taps. One block wider than 5 um beside a column
                # would need the wide-metal space M2.f.
                set first_column [lindex [dict get $placed cols] 0]
                set last_column  [lindex [dict get $placed cols] end]
                set tap_low      [lindex $tap_y [expr {$row_count - 1 - $r}]]
                set tap_high     [lindex $tap_y [expr {$row_count - $r}]]
                foreach x_column [dict get $placed cols] {
                    bohprim::vwire_nm 2 $x_column [expr {$tap_low - $via2_end}] [expr {$tap_high + $via2_end}]
                    bohprim::via_nm 1 $x_column $tap_low
                    bohprim::via_nm 1 $x_column $tap_high
                }

                # pad rows on Metal2
                set join_height [expr {[bohprim::rule V1_a] + 2 * [bohprim::rule Vn_c1]}]
                set pad_rows [list [expr {$base + [dict get $geometry pc_lo]}] \
                                   [expr {$base + [dict get $geometry pc_hi]}]]
                foreach pad_y $pad_rows {
                    bohprim::paint_nm metal2 $first_column [expr {$pad_y - $join_height / 2}] \
                        $last_column [expr {$pad_y - $join_height / 2 + $join_height}]
                }

                # A dummy's pads carry Via1 and are wider than its gate, so at
                # short L two of them come closer than M1.b. A Metal1 bar
                # along each row of pads merges them.
                set dummy_gates [dict get $placed gates]
                if {[llength $dummy_gates] > 1} {
                    foreach pad_y $pad_rows {
                        bohprim::paint_nm metal1 [lindex $dummy_gates 0] [expr {$pad_y - $strap_width / 2}] \
                            [lindex $dummy_gates end] [expr {$pad_y - $strap_width / 2 + $strap_width}]
                    }
                }
            } else {
                foreach letter $island_letters gate_x [dict get $placed gates] {
                    dict lappend gates_by_net [dict get $gatenet $letter] $gate_x
                    lappend fingers [list $letter $r $gate_x [expr {$base + $height / 2}]]
                }
                foreach net $island_strips x_column [dict get $placed cols] {
                    lappend columns [list $r $x_column $net]
                }
            }
            set xmax [expr {max($xmax, [lindex $box 2])}]
        }

        # gate stubs and straps
        foreach side {top bottom} {
            set gate_net [dict get $row_sides ${side}_gate]
            if {$side eq "top"} {
                set pad_y    [expr {$base + [dict get $geometry pc_hi]}]
                set strap_y  [expr {$base + $height + [dict get $strap_gap top] + $strap_width / 2}]
                set stub_end [expr {$pad_y + $stub_length}]
            } else {
                set pad_y    [expr {$base + [dict get $geometry pc_lo]}]
                set strap_y  [expr {$base - [dict get $strap_gap bottom] - $strap_width / 2}]
                set stub_end [expr {$pad_y - $stub_length}]
            }

            # stubs of the other gate
            dict for {other_net other_gates} $gates_by_net {
                if {$other_net eq $gate_net} continue
                foreach gate_x $other_gates {
                    set x1 [expr {$gate_x - $stub_width / 2}]
                    bohprim::paint_nm metal1 $x1 [expr {min($pad_y, $stub_end)}] \
                        [expr {$x1 + $stub_width}] [expr {max($pad_y, $stub_end)}]
                }
            }

            # gate strap
            if {$gate_net eq "" || ![dict exists $gates_by_net $gate_net]} continue
            set gate_xs [lsort -integer [dict get $gates_by_net $gate_net]]
            foreach gate_x $gate_xs {
                set x1 [expr {$gate_x - $stub_width / 2}]
                bohprim::paint_nm metal1 $x1 [expr {min($pad_y, $strap_y)}] \
                    [expr {$x1 + $stub_width}] [expr {max($pad_y, $strap_y)}]
            }
            set left  [expr {[lindex $gate_xs 0] - $stub_width / 2}]
            set right [expr {[lindex $gate_xs end] + $stub_width / 2}]
            set right [expr {max($right, $left + [bohprim::min_length_nm 1 $strap_width])}]
            lappend pieces [list $gate_net 1 $strap_y $left $right]
        }

        # Metal3 tracks
        set track_y {}
        foreach side {top bottom} {
            set i 0
            foreach net [dict get $row_sides $side] {
                if {$side eq "top"} {
                    set y [expr {$base + $height + $metal_space + $track_width / 2 + $i * $track_pitch}]
                } else {
                    set y [expr {$base - $metal_space - $track_width / 2 - $i * $track_pitch}]
                }
                dict set track_y $net $y
                incr i
            }
        }

        # columns up to their tracks
        set track_x {}
        foreach column $columns {
            lassign $column column_row x_column net
            if {$column_row != $r} continue
            if {![dict exists $track_y $net]} {
                error "bohprim: net $net of row $r has no track"
            }
            set track  [dict get $track_y $net]
            set middle [expr {$base + $height / 2}]
            if {$track > $middle} {
                bohprim::vwire_nm 2 $x_column $middle [expr {$track + $via2_end}]
            } else {
                bohprim::vwire_nm 2 $x_column [expr {$track - $via2_end}] $middle
            }
            bohprim::via_nm 2 $x_column $track
            dict lappend track_x $net $x_column
        }
        dict for {net y} $track_y {
            if {![dict exists $track_x $net]} continue
            set xs    [lsort -integer [dict get $track_x $net]]
            set left  [expr {[lindex $xs 0] - $via2_end}]
            set right [expr {[lindex $xs end] + $via2_end}]
            set right [expr {max($right, $left + [bohprim::min_length_nm 3 $track_width])}]
            lappend pieces [list $net 3 $y $left $right]
        }
    }

    # Metal2 spines
    set spine_x0    [expr {$xmax + $metal_space + [bohprim::wire_width_nm 2] / 2}]
    set spine_pitch [expr {[bohprim::wire_width_nm 2] + $metal_space}]
    set pieces_by_net {}
    foreach piece $pieces { dict lappend pieces_by_net [lindex $piece 0] $piece }
    set spine_x {}
    set spines  0
    foreach {net net_pieces} $pieces_by_net {
        if {[llength $net_pieces] > 1 || $net eq $body} {
            dict set spine_x $net [expr {$spine_x0 + $spines * $spine_pitch}]
            incr spines
        }
    }
    if {![dict exists $spine_x $body]} {
        dict set spine_x $body [expr {$spine_x0 + $spines * $spine_pitch}]
        incr spines
    }
    set right_edge [expr {$spine_x0 + ($spines - 1) * $spine_pitch + [bohprim::via_end_nm 1]}]
    set right_edge [expr {max($right_edge, $xmax)}]

    # taps
    foreach y $tap_y {
        bohprim::tap_nm $type 0 $right_edge $y
        lappend pieces [list $body 1 $y 0 $right_edge]
    }

    # pieces to their spines
    set drawn {}
    foreach piece $pieces {
        lassign $piece net metal y x1 x2
        if {[dict exists $spine_x $net]} {
            set spine [dict get $spine_x $net]
            set x2 [expr {max($x2, $spine + [bohprim::via_end_nm $metal])}]
            bohprim::via_nm [expr {$metal == 1 ? 1 : 2}] $spine $y
        }
        if {!($net eq $body && $metal == 1 && $x1 == 0 && [lsearch -exact $tap_y $y] >= 0)} {
            bohprim::hwire_nm $metal $x1 $x2 $y
        }
        lappend drawn [list $net $metal $y $x1 $x2]
    }
    dict for {net spine} $spine_x {
        set ys {}
        foreach piece $pieces { if {[lindex $piece 0] eq $net} { lappend ys [lindex $piece 2] } }
        set ys [lsort -integer $ys]
        set y1 [expr {[lindex $ys 0] - $via2_end}]
        set y2 [expr {[lindex $ys end] + $via2_end}]

        # short spine
        set short [expr {[bohprim::min_length_nm 2 [bohprim::wire_width_nm 2]] - ($y2 - $y1)}]
        if {$short > 0} {
            set y2 [expr {$y2 + $short}]
        }
        bohprim::vwire_nm 2 $spine $y1 $y2
    }

    # n-well of a pMOS
    set tap_half [expr {([bohprim::rule Cnt_a] + 2 * [bohprim::rule Cnt_c]) / 2}]
    set bottom   [expr {[lindex $tap_y 0] - $tap_half}]
    set top      [expr {[lindex $tap_y end] + $tap_half}]
    if {[string match *pmos $type]} {
        if {[string match sg13_hv_* $type]} {
            set margin [expr {max([bohprim::rule NW_c1], [bohprim::rule NW_e1])}]
        } else {
            set margin [expr {max([bohprim::rule NW_c], [bohprim::rule NW_e])}]
        }
        bohprim::paint_nm nwell [expr {-$margin}] [expr {$bottom - $margin}] \
            [expr {$right_edge + $margin}] [expr {$top + $margin}]
    }

    # port labels
    set index 1
    foreach port $ports {
        set net   [lindex $port 0]
        set found 0
        foreach piece $drawn {
            lassign $piece piece_net metal y x1 x2
            if {$piece_net ne $net} continue
            set half [expr {[bohprim::wire_width_nm $metal] / 2}]
            bohprim::port_nm $net metal$metal $index $x1 [expr {$y - $half}] \
                [expr {$x1 + 2 * $half}] [expr {$y + $half}]
            set found 1
            break
        }
        if {!$found} { error "bohprim: port $net has no wire to carry its label" }
        incr index
    }
    return [dict create fingers $fingers places $row_places]
}
