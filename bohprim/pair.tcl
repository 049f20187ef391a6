#------------------------------------------------------------------------------
# pair.tcl  Matched MOS pair with interleaved fingers
#------------------------------------------------------------------------------

namespace eval bohprim {}

proc bohprim::pair_defaults {} {
    return {-type required -w required -l required -fingers required -centroid required
            -dummies 0 -dir .}
}

proc bohprim::pair_check {name argv} {
    set procname bohprim::pair
    bohprim::check_cell_name $procname $name
    set options [bohprim::parse_opts $procname $argv [bohprim::pair_defaults]]
    lassign [bohprim::check_mos_finger $procname $options] type w l limits
    set nf      [bohprim::check_count $procname -fingers [dict get $options fingers] 1 [dict get $limits nfmax]]
    set dummies [bohprim::check_count $procname -dummies [dict get $options dummies] 0 [dict get $limits nfmax]]

    # centroid pattern
    set pattern [dict get $options centroid]
    if {![regexp {^[AB]+(/[AB]+)*$} $pattern]} {
        bohprim::fail $procname "-centroid $pattern is not a pattern of A and B (rows joined by /)"
    }
    set rows {}
    foreach row [split $pattern /] { lappend rows [split $row ""] }
    set total [string length [string map {/ ""} $pattern]]
    if {$total != 2 * $nf} {
        bohprim::fail $procname "-centroid $pattern has $total fingers, not 2 x -fingers = [expr {2 * $nf}]"
    }
    set count_a [regexp -all A $pattern]
    if {$count_a != $nf} {
        bohprim::fail $procname "-centroid $pattern gives A $count_a fingers and B [expr {$total - $count_a}]; each needs -fingers = $nf"
    }
    set length [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $length} {
            bohprim::fail $procname "-centroid $pattern has rows of unequal length"
        }
    }

    bohprim::check_dir $procname [dict get $options dir]
    return [dict create type $type w_nm $w l_nm $l nf $nf dummies $dummies rows $rows \
        dir [dict get $options dir]]
}

proc bohprim::pair_ports {} { return {DA DB GA GB S B} }

proc bohprim::pair {name args} {
    set checked [bohprim::pair_check $name $args]
    dict with checked {}

    # The first finger's device takes the top strap and its drain track goes on
    # top with the source.
    set sides {}
    foreach row $rows {
        set top    [lindex $row 0]
        set bottom [expr {$top eq "A" ? "B" : "A"}]
        lappend sides [dict create top_gate G$top bottom_gate G$bottom \
            top [list D$top S] bottom [list D$bottom]]
    }
    set spec [dict create type $type w_nm $w_nm l_nm $l_nm dummies $dummies rows $rows \
        gatenet {A GA B GB} drainnet {A DA B DB} src S body B sides $sides \
        ports [bohprim::pair_ports]]

    # views judged before drawing
    set devices [list \
        [dict create name XA model $type nets {DA GA S B} w_nm $w_nm l_nm $l_nm ng 1 m $nf] \
        [dict create name XB model $type nets {DB GB S B} w_nm $w_nm l_nm $l_nm ng 1 m $nf]]
    if {$dummies > 0} {
        set dummy_count [expr {2 * $dummies * [llength $rows]}]
        lappend devices [dict create name XDUM model $type nets {B B B B} w_nm $w_nm l_nm $l_nm \
            ng 1 m $dummy_count]
    }
    bohprim::views_check $name [bohprim::pair_ports] $devices

    set drawn [bohprim::build_cell $name $dir {bohprim::draw_rows $spec}]
    bohprim::write_views $name $dir [bohprim::pair_ports] $devices bohprim::pair
    return $drawn
}
