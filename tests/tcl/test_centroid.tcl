#------------------------------------------------------------------------------
# test_centroid.tcl  Gate centroids of the drawn pair and mirror
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# The .ext scale is taken from the l= of the first device and the drawn L, so that Magic's
# units are not assumed.
proc bohtest::gates_of {dir name l_nm} {
    set devices [bohtest::ext_devices [bohtest::extract_cell $dir $name]]
    if {[llength $devices] == 0} { error "$name.ext has no device line" }
    set l_units [dict get [lindex $devices 0] l]
    if {($l_units * 1000) % $l_nm != 0} { error "$name.ext: l=$l_units is not a whole number of units per um" }
    set per_um [expr {$l_units * 1000 / $l_nm}]

    # matched gates, no dummies
    set gates {}
    foreach device $devices {
        if {[dict get $device l] != $l_units} { error "$name.ext: gates of unequal length" }
        if {[dict get $device gate] eq "B"} continue
        set drain [lsearch -inline -not -exact [dict get $device terms] S]
        lappend gates [dict create gate [dict get $device gate] drain $drain x [dict get $device x] y [dict get $device y]]
    }
    return [list $per_um $gates]
}

# gate count and coordinate sums
proc bohtest::gate_sums {gates key value} {
    set count 0
    set sum_x 0
    set sum_y 0
    foreach gate $gates {
        if {[dict get $gate $key] ne $value} continue
        incr count
        incr sum_x [dict get $gate x]
        incr sum_y [dict get $gate y]
    }
    return [list $count $sum_x $sum_y]
}

# Every gate of a cell here has one size, so the mean gate points give the gate-area centroids.
# Coordinates stay in the integer units of the file and an offset must be a whole nm, so that
# equal centroids compare exactly.
proc bohtest::centroid_offset_nm {per_um sums_a sums_b} {
    lassign $sums_a count_a a_sum_x a_sum_y
    lassign $sums_b count_b b_sum_x b_sum_y
    if {$count_a != $count_b || $count_a == 0} { return [list $count_a $count_b - -] }
    set offsets [list $count_a $count_b]
    foreach delta [list [expr {$b_sum_x - $a_sum_x}] [expr {$b_sum_y - $a_sum_y}]] {
        if {($delta * 1000) % ($count_a * $per_um) != 0} { error "offset $delta / $count_a units is not a whole nm" }
        lappend offsets [expr {$delta * 1000 / ($count_a * $per_um)}]
    }
    return $offsets
}

# drawn finger length
set centroid_l_nm 1000

# common-centroid patterns
foreach {test_name pattern nf} {centroid-abba ABBA 2 centroid-abba-baab ABBA/BAAB 4} {
    set name [string map {- _} $test_name]
    test $test_name "pair $pattern: GA and GB gates have one centroid, in x and y" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers $nf -centroid $pattern -dir $dir
        lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
        bohtest::centroid_offset_nm $per_um [bohtest::gate_sums $gates gate GA] [bohtest::gate_sums $gates gate GB]
    } -result [list $nf $nf 0 0]
}

# ABAB puts each B finger one finger pitch right of an A finger. The generator's lv nMOS pitch
# is L plus the source/drain length z2 = 0.38 um (sg13g2_moslv_mod.lib, subcircuit
# sg13_lv_nmos), so 1380 nm at L = 1 um.
test centroid-abab {pair ABAB: B's centroid lies one finger pitch (1380 nm) right of A's, y equal} -setup {
    set name centroid_abab
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABAB -dir $dir
    lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
    bohtest::centroid_offset_nm $per_um [bohtest::gate_sums $gates gate GA] [bohtest::gate_sums $gates gate GB]
} -result {2 2 1380 0}

# Reference and output share gate D0 and are told apart by drain (D0, D1). Their counts
# differ, so each sum is scaled by the other count to keep the comparison exact.
test centroid-mirror-1-4 {mirror {1 4}: reference and output gates have one x centroid (and y)} -setup {
    set name centroid_mirror_1_4
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type sg13_lv_nmos -ratio {1 4} -w 1 -l 1 -dummies 1 -dir $dir
    lassign [bohtest::gates_of $dir $name $centroid_l_nm] per_um gates
    lassign [bohtest::gate_sums $gates drain D0] reference_count reference_x reference_y
    lassign [bohtest::gate_sums $gates drain D1] output_count output_x output_y
    list $reference_count $output_count \
        [expr {$output_count * $reference_x == $reference_count * $output_x}] \
        [expr {$output_count * $reference_y == $reference_count * $output_y}]
} -result {2 8 1 1}
