#------------------------------------------------------------------------------
# draw_schematics.tcl  Pixel and bias schematics and symbols
#------------------------------------------------------------------------------

namespace eval draw {
    variable here     [file dirname [file normalize [info script]]]
    variable root     [file dirname $here]
    variable elements {}   ;# instance and text lines
    variable wires    {}   ;# segments as {x1 y1 x2 y2}
    variable pins     {}   ;# instance to pin to {x y}
    variable count    0    ;# labels placed
    variable sizes    {}   ;# device name to type, size and count
    variable passives {}   ;# passive name to value
}

# Pin places of the kit symbols at rotation 0, from sg13g2_pr/*.sym.
set draw::symbols {
    nmos  {d {20 -30} g {-20 0} s {20 30}  b {20 0}}
    pmos  {d {20 30}  g {-20 0} s {20 -30} b {20 0}}
    cap   {c0 {0 -30} c1 {0 30}}
    res   {p {0 -30}  m {0 30}}
    diode {a {0 30}   k {0 -30}}
}

#------------------------------------------------------------------------------
# Inputs
#------------------------------------------------------------------------------

proc draw::read_sizes {} {
    variable root
    set channel [open [file join $root analysis sizes.tcl] r]
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    interp eval $child $text
    set draw::sizes    [interp eval $child {set sizes}]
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

# micrometre text of a number
proc draw::um {value} {
    return "[format %g $value]u"
}

#------------------------------------------------------------------------------
# Placement
#------------------------------------------------------------------------------

proc draw::reset {} {
    set draw::elements {}
    set draw::wires    {}
    set draw::pins     {}
    set draw::count    0
}

# pin offset after flip and rotation, as xschem applies them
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

# MOS device NAME sized as the sizes entry SIZE
proc draw::mos {name size x y {flip 0}} {
    set entry [draw::size $size]
    set type  [dict get $entry type]
    set kind  [expr {[string match *pmos $type] ? "pmos" : "nmos"}]
    draw::place $name sg13g2_pr/$type.sym $kind $x $y 0 $flip [list \
        "l=[draw::um [dict get $entry l]]" "w=[draw::um [dict get $entry w]]" \
        ng=1 "m=[dict get $entry m]" model=$type spiceprefix=X]
}

# MIM capacitor of UNITS pixel units
proc draw::cap {name units x y {rotation 0}} {
    set side [draw::um [draw::passive unit_w]]
    draw::place $name sg13g2_pr/cap_cmim.sym cap $x $y $rotation 0 [list \
        model=cap_cmim w=$side l=$side m=[draw::passive $units] spiceprefix=X]
}

# The kit symbol shows its resistance as an unevaluated formula several
# hundred units long, so its texts are hidden and a short one is written.
proc draw::res {name x y} {
    set width  [draw::um [draw::passive rhigh_w]]
    set length [draw::um [expr {[draw::passive rhigh_l] / 2.0}]]
    draw::place $name sg13g2_pr/rhigh.sym res $x $y 0 0 [list \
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
# Wiring
#------------------------------------------------------------------------------

proc draw::at {name pin} {
    return [dict get $draw::pins $name $pin]
}

proc draw::shift {point dx dy} {
    lassign $point x y
    return [list [expr {$x + $dx}] [expr {$y + $dy}]]
}

# wire through POINTS
proc draw::wire {args} {
    foreach from [lrange $args 0 end-1] to [lrange $args 1 end] {
        lappend draw::wires [concat $from $to]
    }
}

# lab_pin at POINT, its text on SIDE
proc draw::label {point net {side left}} {
    lassign $point x y
    set flip [expr {$side eq "right"}]
    incr draw::count
    lappend draw::elements "C {lab_pin.sym} $x $y 0 $flip {name=l$draw::count sig_type=std_logic lab=$net}"
}

# pin of NAME wired LENGTH toward DIRECTION to a label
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

# side of the bulk pin, 1 right of the channel and -1 left
proc draw::bulk_side {name} {
    lassign [draw::at $name b] bx
    lassign [draw::at $name origin] x
    return [expr {$bx > $x ? 1 : -1}]
}

# bulk wired to PIN of the same device
proc draw::tie {name {pin s}} {
    set side  [draw::bulk_side $name]
    set bulk  [draw::at $name b]
    set other [draw::at $name $pin]
    set bend  [draw::shift $bulk [expr {10 * $side}] 0]
    draw::wire $bulk $bend [list [lindex $bend 0] [lindex $other 1]] $other
}

# bulk wired to a label of NET below or above the device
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

# port pins in port order, one a row
proc draw::ports {x y ports} {
    set number 0
    foreach {net kind} $ports {
        incr number
        lappend draw::elements "C {$kind.sym} $x [expr {$y + 30 * ($number - 1)}] 0 0 {name=p$number lab=$net}"
    }
}

#------------------------------------------------------------------------------
# Gates
#------------------------------------------------------------------------------

# inverter P over N at output row Y
proc draw::inverter {p n x y in out {psize Mlogp} {nsize Mlogn}} {
    draw::mos $p $psize $x [expr {$y - 60}]
    draw::mos $n $nsize $x [expr {$y + 60}]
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

# nMOS NAME of SIZE at X, Y, its drain, gate and source on labels
proc draw::gate_nmos {name size x y drain gate {source vss}} {
    draw::mos $name $size $x $y
    draw::stub $name d $drain up
    draw::stub $name g $gate left 40
    draw::stub $name s $source down
    draw::tie $name
}

# Latch of two weak cross-coupled inverters, Q set high by SET through an
# nMOS on QB and cleared by CLEAR through an nMOS on Q, and buffered by two
# inverters to OUT. It has no series stack: the PSP models gave NaN on the
# floating middle node of a NOR stack. The reset path takes OUT, not Q, so a
# set pulse too short to flip the latch cannot start a reset without an event.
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
# Pixel
#------------------------------------------------------------------------------

proc draw::pixel {ports} {
    draw::reset

    # ports
    draw::text -480 -620 Ports
    draw::ports -420 -560 $ports

    # photoreceptor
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
    draw::cap Cpr cpr_units 220 -190 2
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
    draw::text 820 -620 "Surround: turned inverter and follower"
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
    draw::text 820 -100 "Surround: resistive network"
    foreach {first second middle end} {Re1 Re2 ne r_e Rn1 Rn2 nn r_n} x {900 1100} {
        draw::res $first $x 40
        draw::res $second $x 180
        draw::stub $first p vs up
        draw::wire [draw::at $first m] [list $x 110] [draw::at $second p]
        draw::label [list $x 110] $middle left
        draw::stub $second m $end down
    }

    # differencing amplifier
    draw::text 1420 -620 "Differencing amplifier"
    draw::cap C1 c1_units 1500 -330
    draw::stub C1 c0 vpp up
    draw::cap Ch ch_units 1600 -330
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
    # C2 turned so that fl is its bottom plate: the kit's MIM model puts a
    # 55 mOhm resistor in series with the top plate, and on fl its rounding
    # error integrates to millivolts over the leak hold.
    draw::cap C2 c2_units 1700 -20 1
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

    # comparators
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

    # The pull-up raises clr_slow at the refractory current, too slowly to
    # overturn a latch outright, so two inverters square it.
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
# Bias
#------------------------------------------------------------------------------

proc draw::bias {ports} {
    draw::reset

    draw::text -300 -320 Ports
    draw::ports -240 -260 $ports

    # pMOS masters
    draw::text 0 -320 "pMOS masters, currents sunk by the bench"
    foreach {name size net} {Mbias_pr Mpr vb_pr Mbias_refr Mrefr vb_refr} x {100 350} {
        draw::mos $name $size $x -160
        draw::stub $name s vdd up
        draw::tie $name
        draw::wire [draw::at $name g] [list [expr {$x - 40}] -160] [list [expr {$x - 40}] -110] \
            [list [expr {$x + 20}] -110]
        draw::wire [draw::at $name d] [list [expr {$x + 20}] -110] [list [expr {$x + 20}] -80]
        draw::label [list [expr {$x + 20}] -80] $net right
    }

    # nMOS masters
    draw::text 0 40 "nMOS masters, currents fed by the bench"
    set x 100
    foreach {name size net} {
        Mbias_sf1 Mb1 vb_sf1 Mbias_sf2 Mb2 vb_sf2 Mbias_dn Mdn vb_dn
        Mbias_on Mson vb_on Mbias_off Msoff vb_off
    } {
        draw::mos $name $size $x 200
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
# Output
#------------------------------------------------------------------------------

# Wires are cut where another wire ends on them, so every junction is an
# endpoint and xschem joins it whatever its rule for a touch mid-segment.
proc draw::split_wires {} {
    set ends {}
    foreach wire $draw::wires {
        lassign $wire x1 y1 x2 y2
        dict set ends "$x1 $y1" 1
        dict set ends "$x2 $y2" 1
    }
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

# symbol with the pins of RIGHT on the right and the others on the left, in
# the order of PORTS, a list of name and pin symbol
proc draw::symbol {path description ports right} {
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
    append out "T {@symname} -$half_width [expr {$top - 30}] 0 0 0.3 0.3 {}\n"
    append out "T {@name} -$half_width [expr {$bottom + 5}] 0 0 0.2 0.2 {}\n"
    set channel [open $path w]
    puts -nonewline $channel $out
    close $channel
}

#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------

# The schematics go next to this script, or into the folder given.
set folder [expr {$argc > 0 ? [lindex $argv 0] : $draw::here}]
file mkdir $folder
draw::read_sizes

# ports in order, each with its pin symbol
set pixel_ports {
    vdd    iopin   vss    iopin   pd     iopin   on     opin    off    opin    rst    ipin
    vb_pr  ipin    vb_sf1 ipin    vb_sf2 ipin    vb_dn  ipin    vb_on  ipin    vb_off ipin
    vb_refr ipin   vs     iopin   r_e    iopin   r_n    iopin
}
set bias_ports {
    vdd    iopin   vss    iopin   vb_pr  opin    vb_sf1 opin    vb_sf2 opin    vb_dn  opin
    vb_on  opin    vb_off opin    vb_refr opin
}

draw::pixel $pixel_ports
draw::write [file join $folder csdvs_pixel.sch] "csdvs pixel, generated by xschem/draw_schematics.tcl"
draw::symbol [file join $folder csdvs_pixel.sym] "csdvs pixel symbol, generated by xschem/draw_schematics.tcl" \
    $pixel_ports {on off vs r_e r_n}

draw::bias $bias_ports
draw::write [file join $folder csdvs_bias.sch] "csdvs bias masters, generated by xschem/draw_schematics.tcl"
draw::symbol [file join $folder csdvs_bias.sym] "csdvs bias symbol, generated by xschem/draw_schematics.tcl" \
    $bias_ports {vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr}
