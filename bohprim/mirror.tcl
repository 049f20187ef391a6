#------------------------------------------------------------------------------
# mirror.tcl  Current mirror of one reference and N outputs
#------------------------------------------------------------------------------

namespace eval bohprim {}

# The default finger of 1 um by 2 um is long enough to match at nA currents.
proc bohprim::mirror_defaults {} {
    return {-type required -ratio required -w 1 -l 2 -dummies required -dir .}
}

proc bohprim::mirror_check {name argv} {
    set procname bohprim::mirror
    bohprim::check_cell_name $procname $name
    set options [bohprim::parse_opts $procname $argv [bohprim::mirror_defaults]]
    lassign [bohprim::check_mos_finger $procname $options] type w l limits
    set dummies [bohprim::check_count $procname -dummies [dict get $options dummies] 0 [dict get $limits nfmax]]

    # ratio in two-finger units
    set ratio [dict get $options ratio]
    if {[catch {llength $ratio} count] || $count < 2} {
        bohprim::fail $procname "-ratio {$ratio} needs a reference and at least one output"
    }

    # decimal ratio entries
    set nfmax   [bohprim::limit [dict get $limits nfmax]]
    set decimal {}
    foreach units $ratio {
        if {![regexp {^[0-9]+$} $units] || [set units [bohprim::decimal $units]] < 1} {
            bohprim::fail $procname "-ratio {$ratio}: $units is not a positive whole number of units"
        }
        if {2 * $units > $nfmax} {
            bohprim::fail $procname "-ratio {$ratio}: $units units are [expr {2 * $units}] fingers, above [dict get $limits nfmax] = $nfmax"
        }
        lappend decimal $units
    }

    bohprim::check_dir $procname [dict get $options dir]
    return [dict create type $type w_nm $w l_nm $l dummies $dummies ratio $decimal \
        dir [dict get $options dir]]
}

proc bohprim::mirror_ports {outputs} {
    set ports {}
    for {set i 0} {$i <= $outputs} {incr i} { lappend ports D$i }
    return [concat $ports {S B}]
}

# Half a row is filled from the centre outward and mirrored into a palindrome, so every
# device has its centroid at the row's centre.
proc bohprim::mirror_letters {ratio} {
    set half  [lrepeat [lindex $ratio 0] R]
    set left  {}
    set total {}
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        lappend left  [lindex $ratio $i]
        lappend total [lindex $ratio $i]
    }

    # outputs by remaining share
    while {[tcl::mathop::+ {*}$left] > 0} {
        set best       -1
        set best_share -1.0
        foreach k [lsearch -all -not $left 0] {
            set share [expr {double([lindex $left $k]) / [lindex $total $k]}]
            if {$share > $best_share} { set best $k; set best_share $share }
        }
        lappend half O[expr {$best + 1}]
        lset left $best [expr {[lindex $left $best] - 1}]
    }
    return [concat [lreverse $half] $half]
}

proc bohprim::mirror {name args} {
    set checked [bohprim::mirror_check $name $args]
    dict with checked {}
    set outputs    [expr {[llength $ratio] - 1}]
    set letters    [bohprim::mirror_letters $ratio]
    set gate_nets  {R D0}
    set drain_nets {R D0}
    set drains     {}
    for {set i 1} {$i <= $outputs} {incr i} {
        dict set gate_nets  O$i D0
        dict set drain_nets O$i D$i
        lappend drains D$i
    }
    set sides [list [dict create top_gate D0 bottom_gate "" top {S D0} bottom $drains]]
    set spec  [dict create type $type w_nm $w_nm l_nm $l_nm dummies $dummies rows [list $letters] \
        gatenet $gate_nets drainnet $drain_nets src S body B sides $sides \
        ports [bohprim::mirror_ports $outputs]]

    # The views are judged before the drawing, so a refusal leaves nothing behind.
    set devices [list [dict create name XR model $type nets {D0 D0 S B} w_nm $w_nm l_nm $l_nm ng 1 \
        m [expr {2 * [lindex $ratio 0]}]]]
    for {set i 1} {$i <= $outputs} {incr i} {
        lappend devices [dict create name XO$i model $type nets [list D$i D0 S B] w_nm $w_nm \
            l_nm $l_nm ng 1 m [expr {2 * [lindex $ratio $i]}]]
    }
    if {$dummies > 0} {
        lappend devices [dict create name XDUM model $type nets {B B B B} w_nm $w_nm l_nm $l_nm ng 1 \
            m [expr {2 * $dummies}]]
    }
    bohprim::views_check $name [bohprim::mirror_ports $outputs] $devices

    set drawn [bohprim::build_cell $name $dir {bohprim::draw_rows $spec}]
    bohprim::write_views $name $dir [bohprim::mirror_ports $outputs] $devices bohprim::mirror
    return $drawn
}
