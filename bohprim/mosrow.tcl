# mosrow.tcl: rows of MOS fingers with shared sources, routed to ports; used by pair and mirror.
#
# A row is a list of finger letters (A B B A). Each finger is one gate; the diffusion strips
# between fingers alternate source and drain. Two neighbouring fingers share a source strip,
# or share a drain strip when both belong to the same device; where a drain strip would have to
# belong to two devices, the diffusion is broken into islands. Of the two ways to put the
# sources (on even or on odd strips) the one with fewer breaks is taken (ABBA: D_A S D_B S D_A).
#
# Routing, bottom to top of a row (top side shown; the bottom side is its mirror image):
#   island (the kit generator's fingers; Metal2 over every source/drain column)
#   gate straps on Metal1, joined to the poly contacts of their fingers by short stubs
#   tracks on Metal3, one per drain or source net, joined to the Metal2 columns by Via2
#   the substrate or well tie (tap) on Metal1, shared with the next row
# Nets made of more than one piece (a net on two rows, a diode-connected mirror's gate and
# drain, the top and bottom taps) are joined by vertical Metal2 spines at the right-hand side.
# Dummy fingers are islands of their own at both ends of a row, with gate, source and drain
# joined on Metal2 and tied to the body: sharing a diffusion strip with the matched device
# would hang an off transistor on one drain only, a leak of nA at ff_85 in a circuit biased at
# nA ("Design review of the architecture", P2).

namespace eval bohprim {}

# Strip nets of one row for a choice of source parity. Returns {breaks islands}, where islands
# is a list of {letters strips}.
proc bohprim::row_islands {letters drainnet src parity} {
    set n [llength $letters]
    set islands {}
    set cur_letters {}
    set cur_strips {}
    set breaks 0
    for {set j 0} {$j <= $n} {incr j} {
        set left [expr {$j > 0 ? [lindex $letters [expr {$j - 1}]] : ""}]
        set right [expr {$j < $n ? [lindex $letters $j] : ""}]
        if {$j % 2 == $parity} {
            lappend cur_strips $src
        } elseif {$left eq "" || $right eq "" || $left eq $right} {
            lappend cur_strips [dict get $drainnet [expr {$left ne "" ? $left : $right}]]
        } else {
            # a drain strip between two devices: end this island, start the next one
            lappend cur_strips [dict get $drainnet $left]
            lappend islands [list $cur_letters $cur_strips]
            set cur_letters {}
            set cur_strips [list [dict get $drainnet $right]]
            incr breaks
        }
        if {$right ne ""} { lappend cur_letters $right }
    }
    lappend islands [list $cur_letters $cur_strips]
    return [list $breaks $islands]
}

proc bohprim::best_islands {letters drainnet src} {
    lassign [bohprim::row_islands $letters $drainnet $src 1] b1 i1
    lassign [bohprim::row_islands $letters $drainnet $src 0] b0 i0
    return [expr {$b0 < $b1 ? $i0 : $i1}]
}

# Tap (substrate or well tie) diffusion and contact types of a MOS type, as the kit's generator
# draws its guard rings (plus_diff_type, plus_contact_type).
proc bohprim::tap_types {type} {
    switch -- $type {
        sg13_lv_nmos { return {psd psc} }
        sg13_lv_pmos { return {nsd nsc} }
        sg13_hv_nmos { return {hvpsd hvpsc} }
        sg13_hv_pmos { return {hvnsd hvnsc} }
    }
}

# A horizontal tap from x1 to x2 centred on yc: diffusion of Cnt.a + 2 Cnt.c, one row of
# contacts, and Metal1 wide enough to land a Via1 (V1.a + 2 V1.c).
proc bohprim::tap_nm {type x1 x2 yc} {
    lassign [bohprim::tap_types $type] diff cont
    set ca [bohprim::rule Cnt_a]
    set cc [bohprim::rule Cnt_c]
    set th [expr {$ca + 2 * $cc}]
    set yb [expr {$yc - $th / 2}]
    bohprim::paint_nm $diff $x1 $yb $x2 [expr {$yb + $th}]
    bohprim::paint_nm $cont [expr {$x1 + $cc}] [expr {$yb + $cc}] [expr {$x2 - $cc}] [expr {$yb + $cc + $ca}]
    bohprim::hwire_nm 1 $x1 $x2 $yc
}

# Shortest length of a wire of the given width that meets the metal's minimum area (M1.d, Mn.d).
proc bohprim::min_length_nm {metal width_nm} {
    set rule [expr {$metal == 1 ? "M1_d" : "Mn_d"}]
    set area_nm2 [bohprim::area_rule_nm2 $rule]
    set len [expr {($area_nm2 + $width_nm - 1) / $width_nm}]
    set grid [bohprim::rule grid]
    return [expr {(($len + 2 * $grid - 1) / (2 * $grid)) * 2 * $grid}]
}

# Metal1 along a source/drain column at x = xc of an island at y = yi: the minimum-area length
# (M1.d over the via-carrying width), centred on the island, cut back to stay M1.b from the
# inner edges of the poly-contact pads at both ends of the gates. A pad is taken as tall as a
# Metal1 wire that carries a Via1 (the generator draws a dummy's pads so, with Via1 on them).
proc bohprim::column_patch {xc yi geo gw} {
    set ca2 [expr {$gw / 2}]
    set m1b [bohprim::rule M1_b]
    set ym [expr {$yi + [dict get $geo h] / 2}]
    set half [expr {[bohprim::min_length_nm 1 $gw] / 2}]
    set y1 [expr {max($ym - $half, $yi + [dict get $geo pc_lo] + $ca2 + $m1b)}]
    set y2 [expr {min($ym + $half, $yi + [dict get $geo pc_hi] - $ca2 - $m1b)}]
    if {$y2 > $y1} {
        bohprim::paint_nm metal1 [expr {$xc - $gw / 2}] $y1 [expr {$xc - $gw / 2 + $gw}] $y2
    }
}

# Draw rows of fingers into the edit cell, lower-left near (0, 0).
#   spec: dict with keys
#     type w_nm l_nm dummies
#     rows      list of rows, top row first, each a list of letters
#     gatenet   dict letter -> gate net
#     drainnet  dict letter -> drain net
#     src body  source and body nets
#     sides     list per row of dict {top_gate NET bottom_gate NET top {NETS} bottom {NETS}}
#               (gate nets on Metal1 straps, the other nets on Metal3 tracks)
#     ports     list of {net layer-of-label} in port order (the label goes on the net's first piece)
# Returns a dict: fingers (list of {letter row x_nm y_nm}), bbox.
proc bohprim::draw_rows {spec} {
    dict with spec {}
    set grid [bohprim::rule grid]
    set m1b [bohprim::rule M1_b]
    set mnb [bohprim::rule Mn_b]
    set gw [bohprim::wire_width_nm 1]
    set tw [bohprim::wire_width_nm 3]
    set tpitch [expr {$tw + $mnb}]
    set tap_m1 [bohprim::wire_width_nm 1]
    set stubw [bohprim::rule M1_a]
    set geo [bohprim::mos_geometry $type $w_nm $l_nm]
    set h [dict get $geo h]
    set gap [expr {max([bohprim::rule Act_b], $mnb)}]
    set vend2 [bohprim::via_end_nm 2]

    set pieces {}      ;# {net metal yc x1 x2}  horizontal pieces, for spines and labels
    set fingers {}
    set colwork {}     ;# {xc net side ylo yhi} columns to extend
    set rowgeo {}
    set xmax 0
    set nrows [llength $rows]

    # A poly contact pad that no strap takes is still given a stub of Metal1 long enough to meet
    # the minimum area on its own (M1.d over a stub of M1.a), so a small pad never stands alone.
    # The straps sit a Metal1 space beyond those stubs, or beyond the island, whichever is further.
    set stub_len [bohprim::min_length_nm 1 $stubw]
    set strap_gap [dict create \
        top [expr {max($m1b, [dict get $geo pc_hi] + $stub_len + $m1b - $h)}] \
        bottom [expr {max($m1b, $stub_len + $m1b - [dict get $geo pc_lo])}]]
    # vertical plan of each row: distance from island edge to the tap centre on each side
    set rowplan {}
    for {set r 0} {$r < $nrows} {incr r} {
        set sd [lindex $sides $r]
        set plan {}
        foreach side {top bottom} {
            set ntr [llength [dict get $sd $side]]
            set d_gate [expr {[dict get $strap_gap $side] + $gw + $m1b + $tap_m1 / 2}]
            set d_trk [expr {$mnb + $ntr * $tpitch}]
            dict set plan $side [expr {max($d_gate, $d_trk)}]
        }
        lappend rowplan $plan
    }
    # tap centres, bottom row first: the tap between two rows is shared
    set ytap [list 0]
    set island_y {}
    for {set r [expr {$nrows - 1}]} {$r >= 0} {incr r -1} {
        set plan [lindex $rowplan $r]
        set yb [lindex $ytap end]
        set yi [expr {$yb + [dict get $plan bottom]}]
        set island_y [linsert $island_y 0 $yi]
        lappend ytap [expr {$yi + $h + [dict get $plan top]}]
    }
    # ytap: bottom-most tap first; island_y: top row first

    for {set r 0} {$r < $nrows} {incr r} {
        set letters [lindex $rows $r]
        set yi [lindex $island_y $r]
        set sd [lindex $sides $r]
        set islands [bohprim::best_islands $letters $drainnet $src]
        if {$dummies > 0} {
            set dum [lrepeat [expr {$dummies + 1}] $body]
            set islands [linsert $islands 0 [list [lrepeat $dummies DUMMY] $dum]]
            lappend islands [list [lrepeat $dummies DUMMY] $dum]
        }
        set x 0
        set k 0
        set gates_of {}   ;# gate net -> list of gate x
        foreach isl $islands {
            lassign $isl ilet istr
            set nf [llength $ilet]
            set dummy [expr {[lindex $ilet 0] eq "DUMMY"}]
            set g [bohprim::mos_island $type "f${r}_$k" $w_nm $l_nm $nf $x $yi $dummy]
            incr k
            set bb [dict get $g bbox]
            # a column of one or two contacts can hold less Metal1 than M1.d asks: lengthen it
            # along the column, but never nearer than M1.b to the poly-contact pads
            foreach xc [dict get $g cols] {
                bohprim::column_patch $xc $yi $geo $gw
            }
            if {$dummy} {
                # gate, source and drain joined on Metal2 and tied to both taps: a strip on each
                # column from tap to tap, and one along each row of gate pads (the generator puts
                # Via1 and Metal2 on a dummy's pads). Strips, not one block: a block wider than
                # 5 um beside a column would need the wide-metal space M2.f.
                set c0 [lindex [dict get $g cols] 0]
                set c1 [lindex [dict get $g cols] end]
                set ve [bohprim::via_end_nm 2]
                set ylo [lindex $ytap [expr {$nrows - 1 - $r}]]
                set yhi [lindex $ytap [expr {$nrows - $r}]]
                foreach xc [dict get $g cols] {
                    # each strip runs an end enclosure (Vn.c1) past the Via1 at each tap
                    bohprim::vwire_nm 2 $xc [expr {$ylo - $ve}] [expr {$yhi + $ve}]
                    bohprim::via_nm 1 $xc $ylo
                    bohprim::via_nm 1 $xc $yhi
                }
                # as tall as the generator's Metal2 on a pad (V1.a with Vn.c1 above and below),
                # so the join leaves no notch beside the pads
                set jh [expr {[bohprim::rule V1_a] + 2 * [bohprim::rule Vn_c1]}]
                foreach ypad [list [expr {$yi + [dict get $geo pc_lo]}] [expr {$yi + [dict get $geo pc_hi]}]] {
                    bohprim::paint_nm metal2 $c0 [expr {$ypad - $jh / 2}] $c1 [expr {$ypad - $jh / 2 + $jh}]
                }
                # A dummy's pads carry Via1 and are wider than the gate, so at
                # short L two neighbours come closer than M1.b. One Metal1 bar
                # along each row of pads merges them.
                set dummy_gates [dict get $g gates]
                if {[llength $dummy_gates] > 1} {
                    foreach ypad [list [expr {$yi + [dict get $geo pc_lo]}] [expr {$yi + [dict get $geo pc_hi]}]] {
                        bohprim::paint_nm metal1 [lindex $dummy_gates 0] [expr {$ypad - $gw / 2}] \
                            [lindex $dummy_gates end] [expr {$ypad - $gw / 2 + $gw}]
                    }
                }
            } else {
                foreach letter $ilet xg [dict get $g gates] {
                    dict lappend gates_of [dict get $gatenet $letter] $xg
                    lappend fingers [list $letter $r $xg [expr {$yi + $h / 2}]]
                }
                foreach net $istr xc [dict get $g cols] {
                    lappend colwork [list $r $xc $net]
                }
            }
            set x [expr {[lindex $bb 2] + $gap}]
            set xmax [expr {max($xmax, [lindex $bb 2])}]
        }
        # gate stubs and straps
        foreach side {top bottom} {
            set gnet [dict get $sd ${side}_gate]
            if {$side eq "top"} {
                set ypc [expr {$yi + [dict get $geo pc_hi]}]
                set yc [expr {$yi + $h + [dict get $strap_gap top] + $gw / 2}]
                set yfree [expr {$ypc + $stub_len}]
            } else {
                set ypc [expr {$yi + [dict get $geo pc_lo]}]
                set yc [expr {$yi - [dict get $strap_gap bottom] - $gw / 2}]
                set yfree [expr {$ypc - $stub_len}]
            }
            # stubs on the pads of the other gates on this side, ending short of the strap
            dict for {othernet oxs} $gates_of {
                if {$othernet eq $gnet} continue
                foreach xg $oxs {
                    set x1 [expr {$xg - $stubw / 2}]
                    bohprim::paint_nm metal1 $x1 [expr {min($ypc, $yfree)}] [expr {$x1 + $stubw}] [expr {max($ypc, $yfree)}]
                }
            }
            # a row may hold no finger of this side's gate net (a row of one device, AA/BB)
            if {$gnet eq "" || ![dict exists $gates_of $gnet]} continue
            set xs [lsort -integer [dict get $gates_of $gnet]]
            foreach xg $xs {
                set x1 [expr {$xg - $stubw / 2}]
                bohprim::paint_nm metal1 $x1 [expr {min($ypc, $yc)}] [expr {$x1 + $stubw}] [expr {max($ypc, $yc)}]
            }
            set xl [expr {[lindex $xs 0] - $stubw / 2}]
            set xr [expr {[lindex $xs end] + $stubw / 2}]
            set xr [expr {max($xr, $xl + [bohprim::min_length_nm 1 $gw])}]
            lappend pieces [list $gnet 1 $yc $xl $xr]
        }
        # tracks: y centre of each track net in this row
        set trk_y {}
        foreach side {top bottom} {
            set i 0
            foreach net [dict get $sd $side] {
                if {$side eq "top"} {
                    set yc [expr {$yi + $h + $mnb + $tw / 2 + $i * $tpitch}]
                } else {
                    set yc [expr {$yi - $mnb - $tw / 2 - $i * $tpitch}]
                }
                dict set trk_y $net $yc
                incr i
            }
        }
        # columns: Metal2 from the island's middle to the net's track, Via2 there
        set trk_x {}
        foreach cw $colwork {
            lassign $cw cr xc net
            if {$cr != $r} continue
            if {![dict exists $trk_y $net]} {
                error "bohprim: net $net of row $r has no track"
            }
            set yt [dict get $trk_y $net]
            set ym [expr {$yi + $h / 2}]
            if {$yt > $ym} {
                bohprim::vwire_nm 2 $xc $ym [expr {$yt + $vend2}]
            } else {
                bohprim::vwire_nm 2 $xc [expr {$yt - $vend2}] $ym
            }
            bohprim::via_nm 2 $xc $yt
            dict lappend trk_x $net $xc
        }
        dict for {net yc} $trk_y {
            if {![dict exists $trk_x $net]} continue
            set xs [lsort -integer [dict get $trk_x $net]]
            set xl [expr {[lindex $xs 0] - $vend2}]
            set xr [expr {[lindex $xs end] + $vend2}]
            set xr [expr {max($xr, $xl + [bohprim::min_length_nm 3 $tw])}]
            lappend pieces [list $net 3 $yc $xl $xr]
        }
    }

    # spines: one per net with more than one piece, right of the widest row; taps are pieces of
    # the body net. Each piece is drawn once, reaching its spine if it has one.
    set xs0 [expr {$xmax + $mnb + [bohprim::wire_width_nm 2] / 2}]
    set spitch [expr {[bohprim::wire_width_nm 2] + $mnb}]
    set nets {}
    foreach p $pieces { dict lappend nets [lindex $p 0] $p }
    set spine_x {}
    set s 0
    foreach {net plist} $nets {
        if {[llength $plist] > 1 || $net eq $body} {
            dict set spine_x $net [expr {$xs0 + $s * $spitch}]
            incr s
        }
    }
    if {![dict exists $spine_x $body]} {
        dict set spine_x $body [expr {$xs0 + $s * $spitch}]
        incr s
    }
    set xright [expr {$xs0 + ($s - 1) * $spitch + [bohprim::via_end_nm 1]}]
    set xright [expr {max($xright, $xmax)}]

    # taps across the whole width, pieces of the body net
    foreach yt $ytap {
        bohprim::tap_nm $type 0 $xright $yt
        lappend pieces [list $body 1 $yt 0 $xright]
    }
    set drawn {}
    foreach p $pieces {
        lassign $p net metal yc x1 x2
        if {[dict exists $spine_x $net]} {
            set xsp [dict get $spine_x $net]
            set x2 [expr {max($x2, $xsp + [bohprim::via_end_nm $metal])}]
            bohprim::via_nm [expr {$metal == 1 ? 1 : 2}] $xsp $yc
        }
        if {!($net eq $body && $metal == 1 && $x1 == 0 && [lsearch -exact $ytap $yc] >= 0)} {
            bohprim::hwire_nm $metal $x1 $x2 $yc
        }
        lappend drawn [list $net $metal $yc $x1 $x2]
    }
    dict for {net xsp} $spine_x {
        set ys {}
        foreach p $pieces { if {[lindex $p 0] eq $net} { lappend ys [lindex $p 2] } }
        set ys [lsort -integer $ys]
        set e [bohprim::via_end_nm 2]
        set y1 [expr {[lindex $ys 0] - $e}]
        set y2 [expr {[lindex $ys end] + $e}]
        # a spine between two close pieces is short: keep Metal2's minimum area (Mn.d)
        set short [expr {[bohprim::min_length_nm 2 [bohprim::wire_width_nm 2]] - ($y2 - $y1)}]
        if {$short > 0} {
            set y2 [expr {$y2 + $short}]
        }
        bohprim::vwire_nm 2 $xsp $y1 $y2
    }

    # the n-well of a pMOS covers islands and taps with NW.c (Activ) / NW.e (tap) enclosure
    set tapd [expr {([bohprim::rule Cnt_a] + 2 * [bohprim::rule Cnt_c]) / 2}]
    set ybot [expr {[lindex $ytap 0] - $tapd}]
    set ytop [expr {[lindex $ytap end] + $tapd}]
    if {[string match *pmos $type]} {
        # thin oxide: NW.c (Activ), NW.e (tie); thick oxide: NW.c1, NW.e1
        if {[string match sg13_hv_* $type]} {
            set e [expr {max([bohprim::rule NW_c1], [bohprim::rule NW_e1])}]
        } else {
            set e [expr {max([bohprim::rule NW_c], [bohprim::rule NW_e])}]
        }
        bohprim::paint_nm nwell [expr {-$e}] [expr {$ybot - $e}] [expr {$xright + $e}] [expr {$ytop + $e}]
    }

    # port labels, on the first piece of each port net, at its left end
    set idx 1
    foreach pt $ports {
        set net [lindex $pt 0]
        set found 0
        foreach p $drawn {
            lassign $p pnet metal yc x1 x2
            if {$pnet ne $net} continue
            set hw [expr {[bohprim::wire_width_nm $metal] / 2}]
            bohprim::port_nm $net metal$metal $idx $x1 [expr {$yc - $hw}] [expr {$x1 + 2 * $hw}] [expr {$yc + $hw}]
            set found 1
            break
        }
        if {!$found} { error "bohprim: port $net has no wire to carry its label" }
        incr idx
    }
    return [dict create fingers $fingers]
}
