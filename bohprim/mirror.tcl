# mirror.tcl: bohprim::mirror, a current mirror of one diode-connected reference and N outputs.
#
#   bohprim::mirror NAME -type TYPE -ratio {R0 R1 ...} [-w UM] [-l UM] -dummies N [-dir DIR]
#
# R0 is the reference's size in units, R1... the outputs'. A unit is two fingers of -w x -l
# that share one drain, so every device has an even number of fingers and the row can be a
# palindrome: each output's fingers lie symmetrically about the reference, which sits in the
# middle, and every device's centroid is the row's centre. Ports, in order: D0 (the reference's
# drain, which is also the common gate), D1 ... DN, S, B. Default finger 1 um x 2 um: long
# enough to match at the nA currents of the pixel's comparator sinks.

namespace eval bohprim {}

proc bohprim::mirror_defaults {} {
    return {-type required -ratio required -w 1 -l 2 -dummies required -dir .}
}

proc bohprim::mirror_check {name argv} {
    set P bohprim::mirror
    bohprim::check_cell_name $P $name
    set o [bohprim::parse_opts $P $argv [bohprim::mirror_defaults]]
    lassign [bohprim::check_mos_finger $P $o] type w l lim
    set dum [bohprim::check_count $P -dummies [dict get $o dummies] 0 [dict get $lim nfmax]]
    set ratio [dict get $o ratio]
    if {[catch {llength $ratio} n] || $n < 2} {
        bohprim::fail $P "-ratio {$ratio} needs a reference and at least one output"
    }
    set nfmax [bohprim::limit [dict get $lim nfmax]]
    foreach r $ratio {
        # decimal digits only, read as decimal (Tcl would read 010 as octal)
        if {![regexp {^[0-9]+$} $r] || [set r [scan $r %d]] < 1} {
            bohprim::fail $P "-ratio {$ratio}: $r is not a positive whole number of units"
        }
        if {2 * $r > $nfmax} {
            bohprim::fail $P "-ratio {$ratio}: $r units are [expr {2 * $r}] fingers, above [dict get $lim nfmax] = $nfmax"
        }
    }
    bohprim::check_dir $P [dict get $o dir]
    return [dict create type $type w_nm $w l_nm $l dummies $dum ratio $ratio dir [dict get $o dir]]
}

proc bohprim::mirror_ports {n_out} {
    set p {}
    for {set i 0} {$i <= $n_out} {incr i} { lappend p D$i }
    return [concat $p {S B}]
}

# Finger order of a mirror: half a row from the centre outward (the reference first, then the
# outputs taken in turn, each as often as its share of what is left), mirrored into a palindrome.
# Letters: R for the reference, O1 ... ON for the outputs.
proc bohprim::mirror_letters {ratio} {
    set half [lrepeat [lindex $ratio 0] R]
    set left {}
    set total {}
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        lappend left [lindex $ratio $i]
        lappend total [lindex $ratio $i]
    }
    while {[tcl::mathop::+ {*}$left] > 0} {
        set best -1
        set bestf -1.0
        foreach k [lsearch -all -not $left 0] {
            set f [expr {double([lindex $left $k]) / [lindex $total $k]}]
            if {$f > $bestf} { set best $k; set bestf $f }
        }
        lappend half O[expr {$best + 1}]
        lset left $best [expr {[lindex $left $best] - 1}]
    }
    set outward [lreverse $half]
    return [concat $outward $half]
}

proc bohprim::mirror {name args} {
    set c [bohprim::mirror_check $name $args]
    dict with c {}
    set n_out [expr {[llength $ratio] - 1}]
    set letters [bohprim::mirror_letters $ratio]
    set gatenet {R D0}
    set drainnet {R D0}
    set outs {}
    for {set i 1} {$i <= $n_out} {incr i} {
        dict set gatenet O$i D0
        dict set drainnet O$i D$i
        lappend outs D$i
    }
    set sides [list [dict create top_gate D0 bottom_gate "" top {S D0} bottom $outs]]
    set spec [dict create type $type w_nm $w_nm l_nm $l_nm dummies $dummies rows [list $letters] \
        gatenet $gatenet drainnet $drainnet src S body B sides $sides \
        ports [bohprim::mirror_ports $n_out]]
    set drawn [bohprim::build_cell $name $dir {bohprim::draw_rows $spec}]
    set devices [list [dict create name XR model $type nets {D0 D0 S B} w_nm $w_nm l_nm $l_nm ng 1 \
        m [expr {2 * [lindex $ratio 0]}]]]
    for {set i 1} {$i <= $n_out} {incr i} {
        lappend devices [dict create name XO$i model $type nets [list D$i D0 S B] w_nm $w_nm \
            l_nm $l_nm ng 1 m [expr {2 * [lindex $ratio $i]}]]
    }
    if {$dummies > 0} {
        lappend devices [dict create name XDUM model $type nets {B B B B} w_nm $w_nm l_nm $l_nm ng 1 \
            m [expr {2 * $dummies}]]
    }
    bohprim::write_views $name $dir [bohprim::mirror_ports $n_out] $devices bohprim::mirror
    return $drawn
}
