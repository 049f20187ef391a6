#------------------------------------------------------------------------------
# draw_schematics.tcl  Pixel and bias schematics and symbols
#------------------------------------------------------------------------------

namespace eval draw {
    variable here     [file dirname [file normalize [info script]]]
    variable root     [file dirname $here]
    variable elements {}   ;# instance and text lines
    variable wires    {}   ;# segments {x1 y1 x2 y2}
    variable pins     {}   ;# pin points by instance
    variable count    0    ;# labels placed
    variable sizes    {}   ;# device sizes by name
    variable passives {}   ;# passive name to value
}

# pin offsets of sg13g2_pr symbols
set draw::symbols {
    nmos      {d {20 -30} g {-20 0} s {20 30}  b {20 0}}
    pmos      {d {20 30}  g {-20 0} s {20 -30} b {20 0}}
    capacitor {c0 {0 -30} c1 {0 30}}
    resistor  {p {0 -30}  m {0 30}}
    diode     {a {0 30}   k {0 -30}}
}

#------------------------------------------------------------------------------
# Sizes and values
#------------------------------------------------------------------------------

proc draw::read_sizes {} {
    variable root
    set channel [open [file join $root analysis sizes.tcl] r]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    interp eval $child $text
    set draw::sizes    [dict merge [interp eval $child {set sizes}] [interp eval $child {set masters}]]
    set draw::passives [interp eval $child {set passives}]
    interp delete $child
}

proc draw::size {name} {
    variable sizes
    if {![dict exists $sizes $name]} {
        error "draw: analysis/sizes.tcl has no device $name"
    }
    return [dict get $sizes $name]
}

proc draw::passive {name} {
    return [dict get $draw::passives $name value]
}

proc draw::um {value} {
    return "[format %g $value]u"
}

#------------------------------------------------------------------------------
# Device placement
#------------------------------------------------------------------------------

proc draw::reset {} {
    set draw::elements {}
    set draw::wires    {}
    set draw::pins     {}
    set draw::count    0
}

# xschem flip and rotation
proc draw::turn {dx dy rotation flip} {
    if {$flip} { set dx [expr {-$dx}] }
    switch -- $rotation {
        0 { return [list $dx $dy] }
        1 { return [list [expr {-$dy}] $dx] }
        2 { return [list [expr {-$dx}] [expr {-$dy}]] }
        3 { return [list $dy [expr {-$dx}]] }
    }
}

proc draw::place {name symbol kind x y rotation flip attributes} {
    variable symbols
    dict for {pin offset} [dict get $symbols $kind] {
        lassign [draw::turn {*}$offset $rotation $flip] dx dy
        dict set draw::pins $name $pin [list [expr {$x + $dx}] [expr {$y + $dy}]]
    }
    dict set draw::pins $name origin [list $x $y]
    lappend draw::elements "C {$symbol} $x $y $rotation $flip {name=$name\n[join $attributes \n]}"
}

# MOS from a sizes entry
proc draw::mos {name size x y {flip 0}} {
    set entry [draw::size $size]
    set type  [dict get $entry type]
    set kind  [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
    draw::place $name sg13g2_pr/$type.sym $kind $x $y 0 $flip [list \
        "l=[draw::um [dict get $entry l]]" "w=[draw::um [dict get $entry w]]" \
        ng=1 "m=[dict get $entry m]" model=$type spiceprefix=X]
}

# MIM capacitor in unit cells
proc draw::capacitor {name units x y {rotation 0}} {
    set side [draw::um [draw::passive unit_w]]
    draw::place $name sg13g2_pr/cap_cmim.sym capacitor $x $y $rotation 0 [list \
        model=cap_cmim w=$side l=$side m=[draw::passive $units] spiceprefix=X]
}

# The texts of the PDK symbol are hidden and two short ones are written,
# because it shows the resistance as a formula several hundred characters long.
proc draw::resistor {name x y} {
    set width  [draw::um [draw::passive rhigh_w]]
    set length [draw::um [expr {[draw::passive rhigh_l] / 2.0}]]
    draw::place $name sg13g2_pr/rhigh.sym resistor $x $y 0 0 [list \
        w=$width l=$length model=rhigh body=vss spiceprefix=X b=0 m=1 hide_texts=true]
    draw::text [expr {$x + 15}] [expr {$y - 20}] "$name rhigh" 0.2
    draw::text [expr {$x + 15}] [expr {$y - 5}] "$width / $length" 0.2
}

proc draw::photodiode {name x y} {
    set side [draw::um [draw::passive pd_side]]
    draw::place $name sg13g2_pr/dantenna.sym diode $x $y 0 0 [list \
        model=dantenna l=$side w=$side spiceprefix=X]
}

#------------------------------------------------------------------------------
# Wires and labels
#------------------------------------------------------------------------------

proc draw::at {name pin} {
    return [dict get $draw::pins $name $pin]
}

proc draw::shift {point dx dy} {
    lassign $point x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

proc draw::wire {args} {
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        lappend draw::wires [concat $from $to]
    }
}

proc draw::label {point net {side left}} {
    lassign $point x y
    set flip [expr {$side eq "right"}]
    incr draw::count
    lappend draw::elements "C {lab_pin.sym} $x $y 0 $flip {name=l$draw::count sig_type=std_logic lab=$net}"
}

# pin stub to a label
proc draw::stub {name pin net direction {length 20}} {
    set start [draw::at $name $pin]
    switch -- $direction {
        up    { set end [draw::shift $start 0 -$length] }
        down  { set end [draw::shift $start 0 $length] }
        left  { set end [draw::shift $start -$length 0] }
        right { set end [draw::shift $start $length 0] }
    }
    draw::wire $start $end
    draw::label $end $net [expr {$direction eq "left" ? "left" : "right"}]
}

# side of the bulk pin
proc draw::bulk_side {name} {
    lassign [draw::at $name b] bulk_x
    lassign [draw::at $name origin] x
    return [expr {$bulk_x > $x ? 1 : -1}]
}

# bulk tied to a pin
proc draw::tie {name {pin s}} {
    set side  [draw::bulk_side $name]
    set bulk  [draw::at $name b]
    set other [draw::at $name $pin]
    set bend  [draw::shift $bulk [expr {10 * $side}] 0]
    draw::wire $bulk $bend [list [lindex $bend 0] [lindex $other 1]] $other
}

# bulk wired to a label
proc draw::bulk {name net {direction down}} {
    set side  [draw::bulk_side $name]
    set bulk  [draw::at $name b]
    set bend  [draw::shift $bulk [expr {10 * $side}] 0]
    set end   [draw::shift $bend 0 [expr {$direction eq "down" ? 45 : -45}]]
    draw::wire $bulk $bend $end
    draw::label $end $net [expr {$side > 0 ? "right" : "left"}]
}

proc draw::text {x y text {size 0.5}} {
    lappend draw::elements "T {$text} $x $y 0 0 $size $size {}"
}

# port pins, one a row
proc draw::ports {x y ports} {
    set number 0
    foreach {net kind} $ports {
        incr number
        lappend draw::elements "C {$kind.sym} $x [expr {$y + 30 * ($number - 1)}] 0 0 {name=p$number lab=$net}"
    }
}

#------------------------------------------------------------------------------
# Logic gates
#------------------------------------------------------------------------------

# inverter, P over N
proc draw::inverter {p n x y in out {pmos_size Mlogp} {nmos_size Mlogn}} {
    draw::mos $p $pmos_size $x [expr {$y - 60}]
    draw::mos $n $nmos_size $x [expr {$y + 60}]
    draw::stub $p s vdd up
    draw::stub $n s vss down
    draw::tie $p
    draw::tie $n
    set gate [list [expr {$x - 20}] $y]
    draw::wire [draw::at $p g] $gate [draw::at $n g]
    draw::wire $gate [draw::shift $gate -40 0]
    draw::label [draw::shift $gate -40 0] $in left
    set drain [list [expr {$x + 20}] $y]
    draw::wire [draw::at $p d] $drain [draw::at $n d]
    draw::wire $drain [draw::shift $drain 40 0]
    draw::label [draw::shift $drain 40 0] $out right
}

# nMOS with labelled terminals
proc draw::gate_nmos {name size x y drain gate {source vss}} {
    draw::mos $name $size $x $y
    draw::stub $name d $drain up
    draw::stub $name g $gate left 40
    draw::stub $name s $source down
    draw::tie $name
}

# The latch is set and cleared by single nMOS devices on QB and Q, because the
# PSP models gave NaN on the floating middle node of a NOR stack. The reset
# path takes the buffered OUT, not Q, so that a set pulse too short to flip
# the latch cannot start a reset without an event.
proc draw::latch {number x y set clear q qb qbuffer out} {
    set a [expr {2 * $number - 1}]
    set b [expr {2 * $number}]
    draw::inverter Mlatp$a Ml${a}n $x $y $qb $q Mlatp
    draw::inverter Mlatp$b Ml${b}n [expr {$x + 220}] $y $q $qb Mlatp
    draw::gate_nmos Mset$a Mset [expr {$x + 440}] [expr {$y - 60}] $qb $set
    draw::gate_nmos Mset$b Mset [expr {$x + 440}] [expr {$y + 100}] $q $clear
    draw::inverter Mq${a}p Mq${a}n [expr {$x + 660}] $y $q $qbuffer
    draw::inverter Mq${b}p Mq${b}n [expr {$x + 880}] $y $qbuffer $out
}

#------------------------------------------------------------------------------
# Pixel schematic
#------------------------------------------------------------------------------

proc draw::pixel {ports} {
    draw::reset

    # port pins
    draw::text -480 -620 Ports
    draw::ports -420 -560 $ports

    # photoreceptor and photodiode
    draw::text 40 -620 Photoreceptor
    draw::mos Mpr Mpr 300 -400
    draw::stub Mpr s vdd up
    draw::stub Mpr g vb_pr left 40
    draw::tie Mpr
    draw::mos Mfb Mfb 150 -280 1
    draw::stub Mfb d vdd up
    draw::bulk Mfb vss up
    draw::mos Mn Mn 300 -130
    draw::stub Mn s vss down
    draw::tie Mn
    draw::photodiode Dpd 130 -20
    draw::stub Dpd a vss down
    draw::capacitor Cpr cpr_units 220 -190 2
    draw::wire [draw::at Mpr d] {320 -280} {320 -220} [draw::at Mn d]
    draw::wire [draw::at Mfb g] {220 -280} {320 -280}
    draw::wire {320 -280} {380 -280}
    draw::label {380 -280} vpr right
    draw::wire [draw::at Cpr c1] {220 -280}
    draw::wire [draw::at Mfb s] {130 -130} [draw::at Dpd k]
    draw::wire {130 -130} {220 -130} [draw::at Mn g]
    draw::wire [draw::at Cpr c0] {220 -130}
    draw::wire {130 -130} {70 -130}
    draw::label {70 -130} pd left

    # centre follower
    draw::text 520 -620 "Centre follower"
    draw::mos Msf1 Msf1 600 -400
    draw::stub Msf1 d vdd up
    draw::stub Msf1 g vpr left 40
    draw::bulk Msf1 vss down
    draw::mos Mb1 Mb1 600 -260
    draw::stub Mb1 g vb_sf1 left 40
    draw::stub Mb1 s vss down
    draw::tie Mb1
    draw::wire [draw::at Msf1 s] {620 -320} [draw::at Mb1 d]
    draw::wire {620 -320} {700 -320}
    draw::label {700 -320} vpp right

    # turned inverter and surround follower
    draw::text 820 -620 "Turned inverter and surround follower"
    draw::mos Md Md 900 -400
    draw::stub Md s vdd up
    draw::tie Md
    draw::mos Minv Minv 900 -260
    draw::stub Minv g vpp left 40
    draw::stub Minv s vss down
    draw::tie Minv
    draw::wire [draw::at Md d] {920 -320} [draw::at Minv d]
    draw::wire [draw::at Md g] {860 -400} {860 -340} {920 -340}
    draw::wire {920 -320} {1020 -320} {1020 -400}
    draw::label {1020 -320} vpm right
    draw::mos Msf2 Msf2 1120 -400
    draw::wire {1020 -400} [draw::at Msf2 g]
    draw::stub Msf2 d vdd up
    draw::bulk Msf2 vss down
    draw::mos Mb2 Mb2 1120 -260
    draw::stub Mb2 g vb_sf2 left 40
    draw::stub Mb2 s vss down
    draw::tie Mb2
    draw::wire [draw::at Msf2 s] {1140 -320} [draw::at Mb2 d]
    draw::wire {1140 -320} {1240 -320}
    draw::label {1240 -320} vs right

    # resistive network
    draw::text 820 -100 "Surround resistive network"
    foreach {first second middle end} {Re1 Re2 ne r_e Rn1 Rn2 nn r_n} x {900 1100} {
        draw::resistor $first $x 40
        draw::resistor $second $x 180
        draw::stub $first p vs up
        draw::wire [draw::at $first m] [list $x 110] [draw::at $second p]
        draw::label [list $x 110] $middle left
        draw::stub $second m $end down
    }

    # differencing amplifier
    draw::text 1420 -620 "Differencing amplifier"
    draw::capacitor C1 c1_units 1500 -330
    draw::stub C1 c0 vpp up
    draw::capacitor Ch ch_units 1600 -330
    draw::stub Ch c0 vs up
    draw::wire [draw::at C1 c1] {1500 -250} {1560 -250} {1600 -250} {1650 -250} {1720 -250}
    draw::wire [draw::at Ch c1] {1600 -250}
    draw::label {1650 -250} fl right
    draw::mos Mdp Mdp 1740 -250
    draw::stub Mdp s vdd up
    draw::tie Mdp
    draw::mos Mdn Mdn 1740 -130
    draw::stub Mdn g vb_dn left 40
    draw::stub Mdn s vss down
    draw::tie Mdn
    draw::wire [draw::at Mdp d] {1760 -190} [draw::at Mdn d]
    draw::wire {1760 -190} {1860 -190} {1920 -190}
    draw::label {1920 -190} vout right
    # C2 is turned to put fl on its bottom plate, because the PDK's MIM model
    # has a 55 mOhm resistor in series with the top plate, whose rounding error
    # on fl integrates to millivolts over the leak hold.
    draw::capacitor C2 c2_units 1700 -20 1
    draw::wire {1560 -250} {1560 -20} {1560 40} {1560 210} {1560 320}
    draw::wire {1560 -20} [draw::at C2 c1]
    draw::wire [draw::at C2 c0] {1860 -20} {1860 160}
    draw::wire {1860 -190} {1860 -20}
    draw::mos Mr Mr 1700 100
    draw::tie Mr d
    draw::stub Mr g rstb left 40
    draw::wire [draw::at Mr s] {1720 40} {1560 40}
    draw::wire [draw::at Mr d] {1720 160} {1860 160}
    draw::mos Mx Mx 1760 260
    draw::stub Mx g rstd left 40
    draw::bulk Mx vout down
    draw::wire [draw::at Mx s] {1780 210} {1560 210}
    draw::wire [draw::at Mx d] {1780 320} {1560 320}

    # ON and OFF comparators
    draw::text 2060 -620 Comparators
    draw::mos Mcon Mcon 2100 -250
    draw::stub Mcon s vdd up
    draw::stub Mcon g vout left 40
    draw::tie Mcon
    draw::mos Mson Mson 2100 -130
    draw::stub Mson g vb_on left 40
    draw::stub Mson s vss down
    draw::tie Mson
    draw::wire [draw::at Mcon d] {2120 -190} [draw::at Mson d]
    draw::wire {2120 -190} {2180 -190}
    draw::label {2180 -190} con right
    draw::mos Mcoff Mcoff 2300 -250
    draw::stub Mcoff s vdd up
    draw::stub Mcoff g vout left 40
    draw::tie Mcoff
    draw::mos Msoff Msoff 2300 -130
    draw::stub Msoff g vb_off left 40
    draw::stub Msoff s vss down
    draw::tie Msoff
    draw::wire [draw::at Mcoff d] {2320 -190} [draw::at Msoff d]
    draw::wire {2320 -190} {2380 -190}
    draw::label {2380 -190} coff right

    # event requests
    draw::text 2560 -620 "Event requests"
    draw::inverter Mi1p Mi1n 2640 -300 con onb
    draw::inverter Mi2p Mi2n 2860 -300 onb onr
    draw::inverter Mi3p Mi3n 2640 100 coff offr

    # event latches
    draw::text 3160 -620 "Event latches"
    draw::latch 1 3240 -300 onr clr onq onl onqb on
    draw::latch 2 3240 100 offr clr offq offl offqb off

    # self-timed reset
    draw::text 2560 260 "Clear and self-timed reset"
    draw::mos Mclr Mclr 2640 520
    draw::stub Mclr s vdd up
    draw::stub Mclr g vb_refr left 40
    draw::stub Mclr d clr_slow right
    draw::tie Mclr
    foreach name {Mc1n Mc2n Mc3n} gate {rstb onr offr} x {2640 2840 3040} {
        draw::gate_nmos $name Mlogn $x 700 clr_slow $gate
    }

    # Two inverters square clr_slow, because its pull-up raises it at the
    # refractory current, too slowly to overturn a latch outright.
    draw::inverter Mi7p Mi7n 2640 1000 clr_slow clrb
    draw::inverter Mi8p Mi8n 2860 1000 clrb clr
    draw::mos Mrefr Mrefr 3300 640
    draw::stub Mrefr s vdd up
    draw::stub Mrefr g vb_refr left 40
    draw::tie Mrefr
    set node {3320 700}
    draw::wire [draw::at Mrefr d] $node
    set previous $node
    foreach name {Mpd1 Mpd2 Mpd3} gate {on off rst} left {3300 3500 3700} {
        draw::mos $name Mlogn $left 760
        draw::stub $name g $gate left 40
        draw::stub $name s vss down
        draw::tie $name
        set top [list [expr {$left + 20}] 700]
        draw::wire [draw::at $name d] $top
        if {$top ne $previous} { draw::wire $previous $top }
        set previous $top
    }
    draw::wire $previous [draw::shift $previous 40 0]
    draw::label [draw::shift $previous 40 0] rn right
    draw::inverter Mi4p Mi4n 4000 700 rn rnb
    draw::inverter Mi5p Mi5n 4220 700 rnb rstb
    draw::inverter Mi6p Mi6n 4440 700 rstb rstd
    draw::text 3960 840 "rstb low closes Mr, rstd drives the dummy Mx" 0.3
}

#------------------------------------------------------------------------------
# Bias schematic
#------------------------------------------------------------------------------

proc draw::bias {ports} {
    draw::reset

    draw::text -300 -320 Ports
    draw::ports -240 -260 $ports

    # pMOS masters
    draw::text 0 -320 "pMOS masters, currents sunk by the testbench"
    foreach {name net} {Mbias_pr vb_pr Mbias_refr vb_refr} x {100 350} {
        draw::mos $name $name $x -160
        draw::stub $name s vdd up
        draw::tie $name
        draw::wire [draw::at $name g] [list [expr {$x - 40}] -160] [list [expr {$x - 40}] -110] \
            [list [expr {$x + 20}] -110]
        draw::wire [draw::at $name d] [list [expr {$x + 20}] -110] [list [expr {$x + 20}] -80]
        draw::label [list [expr {$x + 20}] -80] $net right
    }

    # nMOS masters
    draw::text 0 40 "nMOS masters, currents fed by the testbench"
    set x 100
    foreach {name net} {
        Mbias_sf1 vb_sf1 Mbias_sf2 vb_sf2 Mbias_dn vb_dn Mbias_on vb_on Mbias_off vb_off
    } {
        draw::mos $name $name $x 200
        draw::stub $name s vss down
        draw::tie $name
        draw::wire [draw::at $name g] [list [expr {$x - 40}] 200] [list [expr {$x - 40}] 150] \
            [list [expr {$x + 20}] 150]
        draw::wire [draw::at $name d] [list [expr {$x + 20}] 150] [list [expr {$x + 20}] 120]
        draw::label [list [expr {$x + 20}] 120] $net right
        incr x 250
    }
}

#------------------------------------------------------------------------------
# Schematic and symbol files
#------------------------------------------------------------------------------

# Wires are cut where another wire ends on them, so that xschem joins every
# junction at an endpoint whatever its rule for a touch mid-segment.
proc draw::split_wires {} {
    # wire endpoints
    set ends {}
    foreach wire $draw::wires {
        lassign $wire x1 y1 x2 y2
        dict set ends "$x1 $y1" 1
        dict set ends "$x2 $y2" 1
    }

    # cuts at endpoints
    set result {}
    foreach wire $draw::wires {
        lassign $wire x1 y1 x2 y2
        if {$x1 == $x2 && $y1 == $y2} continue
        if {$x1 != $x2 && $y1 != $y2} {
            error "draw: wire $wire is not straight"
        }
        set cuts [list [list $x1 $y1] [list $x2 $y2]]
        foreach point [dict keys $ends] {
            lassign $point x y
            if {$x1 == $x2 && $x == $x1 && $y > min($y1, $y2) && $y < max($y1, $y2)} {
                lappend cuts [list $x $y]
            } elseif {$y1 == $y2 && $y == $y1 && $x > min($x1, $x2) && $x < max($x1, $x2)} {
                lappend cuts [list $x $y]
            }
        }
        set cuts [lsort -unique -real -index [expr {$x1 == $x2}] $cuts]
        foreach from [lrange $cuts 0 end-1] to [lrange $cuts 1 end] {
            lappend result [concat $from $to]
        }
    }
    return [lsort -unique $result]
}

proc draw::write {path description} {
    set out "v {xschem version=3.4.7 file_version=1.2\n"
    append out "*[string repeat - 78]\n"
    append out "* [file tail $path]  $description\n"
    append out "*[string repeat - 78]\n"
    append out "}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    foreach wire [draw::split_wires] {
        append out "N $wire {}\n"
    }
    foreach element $draw::elements {
        append out "$element\n"
    }
    set channel [open $path w]
    puts -nonewline $channel $out
    close $channel
}

# subcircuit symbol
proc draw::symbol {path description ports right} {
    # pins by side
    set inputs  {}
    set outputs {}
    foreach {port kind} $ports {
        if {$port in $right} { lappend outputs $port } else { lappend inputs $port }
    }
    set directions {ipin in opin out iopin inout}
    set rows       [expr {max([llength $inputs], [llength $outputs])}]
    set half_width 80
    set top        -20
    set bottom     [expr {20 * $rows}]

    # header and outline
    set out "v {xschem version=3.4.7 file_version=1.2\n"
    append out "*[string repeat - 78]\n"
    append out "* [file tail $path]  $description\n"
    append out "*[string repeat - 78]\n"
    append out "}\nG {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append out "V {}\nS {}\nE {}\n"
    append out "L 4 -$half_width $top $half_width $top {}\n"
    append out "L 4 -$half_width $bottom $half_width $bottom {}\n"
    append out "L 4 -$half_width $top -$half_width $bottom {}\n"
    append out "L 4 $half_width $top $half_width $bottom {}\n"

    # Pin boxes go in port order, because xschem lists @pinlist in that order.
    foreach {port kind} $ports {
        set direction [dict get $directions $kind]
        if {[set row [lsearch -exact $inputs $port]] >= 0} {
            set y [expr {20 * $row}]
            append out "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append out "L 4 -100 $y -$half_width $y {}\n"
            append out "T {$port} [expr {-$half_width + 5}] [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        } else {
            set row [lsearch -exact $outputs $port]
            set y [expr {20 * $row}]
            append out "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$port dir=$direction}\n"
            append out "L 4 $half_width $y 100 $y {}\n"
            append out "T {$port} [expr {$half_width - 5}] [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        }
    }

    # name texts
    append out "T {@symname} -$half_width [expr {$top - 30}] 0 0 0.3 0.3 {}\n"
    append out "T {@name} -$half_width [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    set channel [open $path w]
    puts -nonewline $channel $out
    close $channel
}

#------------------------------------------------------------------------------
# Main program
#------------------------------------------------------------------------------

# output folder
set folder [expr {$argc > 0 ? [lindex $argv 0] : $draw::here}]
file mkdir $folder
draw::read_sizes

# ports in subcircuit order
set pixel_ports {
    vdd    iopin   vss    iopin   pd     iopin   on     opin    off    opin    rst    ipin
    vb_pr  ipin    vb_sf1 ipin    vb_sf2 ipin    vb_dn  ipin    vb_on  ipin    vb_off ipin
    vb_refr ipin   vs     iopin   r_e    iopin   r_n    iopin
}
set bias_ports {
    vdd    iopin   vss    iopin   vb_pr  opin    vb_sf1 opin    vb_sf2 opin    vb_dn  opin
    vb_on  opin    vb_off opin    vb_refr opin
}

# pixel schematic and symbol
draw::pixel $pixel_ports
draw::write [file join $folder csdvs_pixel.sch] "csdvs pixel, generated by xschem/draw_schematics.tcl"
draw::symbol [file join $folder csdvs_pixel.sym] "csdvs pixel symbol, generated by xschem/draw_schematics.tcl" \
    $pixel_ports {on off vs r_e r_n}

# bias schematic and symbol
draw::bias $bias_ports
draw::write [file join $folder csdvs_bias.sch] "csdvs bias masters, generated by xschem/draw_schematics.tcl"
draw::symbol [file join $folder csdvs_bias.sym] "csdvs bias symbol, generated by xschem/draw_schematics.tcl" \
    $bias_ports {vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr}
