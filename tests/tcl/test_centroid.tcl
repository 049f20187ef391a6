# test_centroid.tcl: the gate centroids of the drawn pair and mirror, read from Magic's extraction.
# Each "device msubckt" line of NAME.ext gives a point of one gate region (x y x+1 y+1). All
# gates of a cell here have one size, so the difference of the means of these points is the
# difference of the gate-area centroids. A common-centroid pattern must put both devices' centroids
# on one point, or a gradient across the cell mismatches them. Dummy devices (gate B) are left out.
# Coordinates are kept in the file's integer units and compared through sums, so "equal" is exact.

namespace import -force ::tcltest::*

# Extract cell NAME (already drawn into DIR) and return its devices with their gate net,
# their drain (the terminal that is not S) and the scale in .ext units per um, taken from the
# l= of the first device and the drawn L (L_NM): the test does not assume Magic's units.
proc bohtest::gates_of {dir name l_nm} {
    set devs [bohtest::ext_devices [bohtest::extract_cell $dir $name]]
    if {[llength $devs] == 0} { error "$name.ext has no device line" }
    set l_units [dict get [lindex $devs 0] l]
    if {($l_units * 1000) % $l_nm != 0} { error "$name.ext: l=$l_units is not a whole number of units per um" }
    set per_um [expr {$l_units * 1000 / $l_nm}]
    set out {}
    foreach d $devs {
        if {[dict get $d l] != $l_units} { error "$name.ext: gates of unequal length" }
        if {[dict get $d gate] eq "B"} continue
        set drain [lsearch -inline -not -exact [dict get $d terms] S]
        lappend out [dict create gate [dict get $d gate] drain $drain x [dict get $d x] y [dict get $d y]]
    }
    return [list $per_um $out]
}

# Count and coordinate sums of the gates whose KEY (gate or drain) is VALUE: {n sum_x sum_y}.
proc bohtest::gate_sums {gates key value} {
    set n 0
    set sx 0
    set sy 0
    foreach g $gates {
        if {[dict get $g $key] ne $value} continue
        incr n
        incr sx [dict get $g x]
        incr sy [dict get $g y]
    }
    return [list $n $sx $sy]
}

# Centroid of B minus centroid of A, in nm, for two groups of N gates each, as
# {n_a n_b dx_nm dy_nm}; an offset that is not a whole nm is an error rather than rounded.
proc bohtest::centroid_offset_nm {per_um sums_a sums_b} {
    lassign $sums_a na sxa sya
    lassign $sums_b nb sxb syb
    if {$na != $nb || $na == 0} { return [list $na $nb - -] }
    set out [list $na $nb]
    foreach d [list [expr {$sxb - $sxa}] [expr {$syb - $sya}]] {
        if {($d * 1000) % ($na * $per_um) != 0} { error "offset $d / $na units is not a whole nm" }
        lappend out [expr {$d * 1000 / ($na * $per_um)}]
    }
    return $out
}

# 1 um x 1 um lv nMOS fingers: the drawn L (1 um) gives the .ext scale.
set centroid_l_nm 1000

foreach {tname pattern nf} {centroid-abba ABBA 2 centroid-abba-baab ABBA/BAAB 4} {
    set name [string map {- _} $tname]
    test $tname "pair $pattern: GA and GB gates have one centroid, in x and y" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers $nf -centroid $pattern -dir $dir
        lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
        bohtest::centroid_offset_nm $per_um [bohtest::gate_sums $gates gate GA] [bohtest::gate_sums $gates gate GB]
    } -result [list $nf $nf 0 0]
}

# ABAB is not common-centroid: each B finger lies one finger pitch right of an A finger, so B's
# centroid lies one pitch right of A's. Finger pitch of the kit generator's lv nMOS: L plus the
# source/drain length between two gates, z2 = 0.38 um (sg13g2_moslv_mod.lib, subcircuit
# sg13_lv_nmos, comment "MOS-Subckt with D/S-overlap possibility"): 1 um + 0.38 um = 1380 nm.
test centroid-abab {pair ABAB: B's centroid lies one finger pitch (1380 nm) right of A's, y equal} -setup {
    set name centroid_abab
    set dir [bohtest::scratch $name]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABAB -dir $dir
    lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
    bohtest::centroid_offset_nm $per_um [bohtest::gate_sums $gates gate GA] [bohtest::gate_sums $gates gate GB]
} -result {2 2 1380 0}

# Mirror {1 4}: the reference (drain D0, 2 fingers) and the output (drain D1, 8 fingers) share
# gate D0; they are told apart by drain. Different counts: compare n_out x sum_ref with
# n_ref x sum_out, which is exact.
test centroid-mirror-1-4 {mirror {1 4}: reference and output gates have one x centroid (and y)} -setup {
    set name centroid_mirror_1_4
    set dir [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type sg13_lv_nmos -ratio {1 4} -w 1 -l 1 -dummies 1 -dir $dir
    lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
    lassign [bohtest::gate_sums $gates drain D0] nr sxr syr
    lassign [bohtest::gate_sums $gates drain D1] no sxo syo
    list $nr $no [expr {$no * $sxr == $nr * $sxo}] [expr {$no * $syr == $nr * $syo}]
} -result {2 8 1 1}
