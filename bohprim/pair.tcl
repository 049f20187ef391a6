# pair.tcl: bohprim::pair, two matched MOS devices A and B with interleaved fingers.
#
#   bohprim::pair NAME -type TYPE -w UM -l UM -fingers N -centroid PATTERN [-dummies N] [-dir DIR]
#
# -w is the width of one finger, -l its length; A and B have -fingers fingers each. PATTERN
# places the fingers left to right: ABBA, ABAB, or rows joined by "/" (ABBA/BAAB, top row
# first). Sources are shared; ports, in order: DA DB GA GB S B (B is the body: the n-well tie of
# a pMOS, the substrate tie of an nMOS). -dummies N adds N dummy fingers at each end of every
# row, tied to the body. Writes NAME.mag, NAME.sym and NAME.spice into DIR.

namespace eval bohprim {}

proc bohprim::pair_defaults {} {
    return {-type required -w required -l required -fingers required -centroid required
            -dummies 0 -dir .}
}

# Judge every option; returns the checked values (lengths in nm) or raises the first refusal.
proc bohprim::pair_check {name argv} {
    set P bohprim::pair
    bohprim::check_cell_name $P $name
    set o [bohprim::parse_opts $P $argv [bohprim::pair_defaults]]
    lassign [bohprim::check_mos_finger $P $o] type w l lim
    set nf [bohprim::check_count $P -fingers [dict get $o fingers] 1 [dict get $lim nfmax]]
    set dum [bohprim::check_count $P -dummies [dict get $o dummies] 0 [dict get $lim nfmax]]
    set pat [dict get $o centroid]
    if {![regexp {^[AB]+(/[AB]+)*$} $pat]} {
        bohprim::fail $P "-centroid $pat is not a pattern of A and B (rows joined by /)"
    }
    set rows {}
    foreach row [split $pat /] { lappend rows [split $row ""] }
    set letters [join $rows ""]
    set total [string length [string map {/ ""} $pat]]
    if {$total != 2 * $nf} {
        bohprim::fail $P "-centroid $pat has $total fingers, not 2 x -fingers = [expr {2 * $nf}]"
    }
    set na [regexp -all A $pat]
    if {$na != $nf} {
        bohprim::fail $P "-centroid $pat gives A $na fingers and B [expr {$total - $na}]; each needs -fingers = $nf"
    }
    set len0 [llength [lindex $rows 0]]
    foreach row $rows {
        if {[llength $row] != $len0} {
            bohprim::fail $P "-centroid $pat has rows of unequal length"
        }
    }
    bohprim::check_dir $P [dict get $o dir]
    return [dict create type $type w_nm $w l_nm $l nf $nf dummies $dum rows $rows dir [dict get $o dir]]
}

proc bohprim::pair_ports {} { return {DA DB GA GB S B} }

proc bohprim::pair {name args} {
    set c [bohprim::pair_check $name $args]
    dict with c {}
    # each row: the device of its first finger gets the top gate strap and its drain track
    # goes on top with the source; the other device takes the bottom side
    set sides {}
    foreach row $rows {
        set t [lindex $row 0]
        set b [expr {$t eq "A" ? "B" : "A"}]
        lappend sides [dict create top_gate G$t bottom_gate G$b top [list D$t S] bottom [list D$b]]
    }
    set spec [dict create type $type w_nm $w_nm l_nm $l_nm dummies $dummies rows $rows \
        gatenet {A GA B GB} drainnet {A DA B DB} src S body B sides $sides \
        ports [bohprim::pair_ports]]
    set drawn [bohprim::build_cell $name $dir {bohprim::draw_rows $spec}]
    set devices [list \
        [dict create name XA model $type nets {DA GA S B} w_nm $w_nm l_nm $l_nm ng 1 m $nf] \
        [dict create name XB model $type nets {DB GB S B} w_nm $w_nm l_nm $l_nm ng 1 m $nf]]
    if {$dummies > 0} {
        set nd [expr {2 * $dummies * [llength $rows]}]
        lappend devices [dict create name XDUM model $type nets {B B B B} w_nm $w_nm l_nm $l_nm ng 1 m $nd]
    }
    bohprim::write_views $name $dir [bohprim::pair_ports] $devices bohprim::pair
    return $drawn
}
