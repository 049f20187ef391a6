#------------------------------------------------------------------------------
# test_capcc.tcl  MIM array options, pattern and views
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# capacitor centroids in pitches
proc bohtest::capcc_centroids {ratio rows dummies} {
    set order    [bohprim::capcc_order $ratio $rows]
    set routes   [bohprim::capcc_routes $order]
    set columns  [expr {[llength $order] + 2 * $dummies}]
    set places   {}
    set position $dummies
    foreach column $order {
        lassign $column index units
        foreach row [bohprim::capcc_rows [dict get $routes $index] $units $rows] {
            dict lappend places $index [list $position $row]
        }
        incr position
    }
    set result {}
    foreach index [lsort -integer [dict keys $places]] {
        set x 0.0
        set y 0.0
        foreach place [dict get $places $index] {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        set count [llength [dict get $places $index]]
        lappend result [list $index [expr {$x / $count - ($columns - 1) / 2.0}] \
            [expr {$y / $count - ($rows - 1) / 2.0}] $count]
    }
    return $result
}

# centred flags and unit counts
proc bohtest::capcc_centred {centroids} {
    set verdict {}
    foreach entry $centroids {
        lassign $entry index dx dy count
        lappend verdict [list $index $count [expr {abs($dx) <= 1.0 && abs($dy) <= 1.0}]]
    }
    return $verdict
}

#------------------------------------------------------------------------------
# Unit pattern
#------------------------------------------------------------------------------

test capcc-centroid-two {20:1 on three rows: each capacitor's centroid within one pitch} -body {
    bohtest::capcc_centred [bohtest::capcc_centroids {20 1} 3 1]
} -result {{1 20 1} {2 1 1}}

test capcc-centroid-three {60:58:3 on seven rows: each capacitor's centroid within one pitch} -body {
    bohtest::capcc_centred [bohtest::capcc_centroids {60 58 3} 7 1]
} -result {{1 60 1} {2 58 1} {3 3 1}}

test capcc-pattern-symmetric {full columns of two equal capacitors mirror about the middle} -body {
    set order [bohprim::capcc_order {6 6} 3]
    list $order [expr {[lreverse $order] eq $order}]
} -result {{{2 3} {1 3} {1 3} {2 3}} 1}

test capcc-pattern-spread {two large capacitors alternate column by column} -body {
    set capacitors [lmap column [bohprim::capcc_order {24 24} 3] { lindex $column 0 }]
    set runs       0
    for {set i 1} {$i < [llength $capacitors]} {incr i} {
        if {[lindex $capacitors $i] eq [lindex $capacitors [expr {$i - 1}]]} { incr runs }
    }
    list [llength $capacitors] [expr {$runs <= 1}]
} -result {16 1}

test capcc-centroid-refused {a single unit four rows from the middle is refused} -setup {
    set dir [bohtest::scratch capcc_centroid]
} -body {
    lrange [bohtest::refusal capcc_centroid $dir {
        bohprim::capcc capcc_centroid -ratio {1 20} -dummies 1 -rows 9 -dir $dir
    }] 0 1
} -match glob -result {1 {bohprim::capcc: -ratio {1 20} with -rows 9 puts capacitor 1's centroid * rows from the centre, more than one unit pitch}}

#------------------------------------------------------------------------------
# Unit size
#------------------------------------------------------------------------------

test capcc-size-at-limit {full columns at exactly TM1_a are drawn} -setup {
    set dir [bohtest::scratch capcc_size_at]
} -body {
    bohprim::capcc capcc_size_at -ratio {3 3} -size 1.64 -dummies 0 -rows 3 -dir $dir
    bohtest::cell_files $dir capcc_size_at
} -result {capcc_size_at.mag capcc_size_at.spice capcc_size_at.sym}

test capcc-size-past-limit {one grid step under TM1_a is refused, naming it} -setup {
    set dir [bohtest::scratch capcc_size_past]
} -body {
    lrange [bohtest::refusal capcc_size_past $dir {
        bohprim::capcc capcc_size_past -ratio {3 3} -size 1.635 -dummies 0 -rows 3 -dir $dir
    }] 0 3
} -result {1 {bohprim::capcc: -size 1.635 um is below TM1_a = 1.64 um} {} {}}

# The pad is trimmed by 0.52 um on one side, which leaves 2.16 - 0.52 = 1.64 um.
test capcc-size-split-at-limit {a column that changes net at a size just wide enough is drawn} -setup {
    set dir [bohtest::scratch capcc_split_at]
} -body {
    dict get [bohprim::capcc capcc_split_at -ratio {20 1} -size 2.16 -dummies 1 -rows 3 -dir $dir] routes
} -result {1 bottom 2 top}

test capcc-size-split-past-limit {one grid step narrower leaves a pad under TM1_a, refused} -setup {
    set dir [bohtest::scratch capcc_split_past]
} -body {
    lrange [bohtest::refusal capcc_split_past $dir {
        bohprim::capcc capcc_split_past -ratio {20 1} -size 2.155 -dummies 1 -rows 3 -dir $dir
    }] 0 1
} -match glob -result {1 {bohprim::capcc: -size 2.155 um leaves capacitor * a pad of 1.635 um where its column changes net, under 1.64 um*}}

# The third capacitor's pad is trimmed at both ends and carries TopVia2, so
# a one-unit partial column needs 1.9 + 2 x 0.52 = 2.94 um.
test capcc-size-third-at-limit {a third capacitor with a one-unit partial column at 2.94 um is drawn} -setup {
    set dir [bohtest::scratch capcc_third_at]
} -body {
    dict get [bohprim::capcc capcc_third_at -ratio {23 27 17} -size 2.94 -dummies 1 -rows 2 -dir $dir] routes
} -result {2 bottom 1 top 3 upper}

test capcc-size-third-past-limit {one grid step narrower leaves the third pad under TV2_a + 2 TV2_c, refused} -setup {
    set dir [bohtest::scratch capcc_third_past]
} -body {
    lrange [bohtest::refusal capcc_third_past $dir {
        bohprim::capcc capcc_third_past -ratio {23 27 17} -size 2.935 -dummies 1 -rows 2 -dir $dir
    }] 0 1
} -result {1 {bohprim::capcc: -size 2.935 um leaves capacitor 3 a pad of 1.895 um where its column changes net, under 1.9 um (TM1_a, TM1_b, Mim_b, TV2_a + 2 TV2_c); a larger -size or another -rows is needed}}

#------------------------------------------------------------------------------
# Refused options
#------------------------------------------------------------------------------

test capcc-ratio-zero {a ratio with a zero is refused} -body {
    lindex [bohtest::refusal capcc_zero [bohtest::scratch capcc_zero] {
        bohprim::capcc capcc_zero -ratio {20 0} -dummies 1 -dir [bohtest::scratch capcc_zero]
    }] 1
} -result {bohprim::capcc: -ratio {20 0} holds 0, which is not a positive whole number}

test capcc-ratio-negative {a ratio with a negative entry is refused} -body {
    lindex [bohtest::refusal capcc_negative [bohtest::scratch capcc_negative] {
        bohprim::capcc capcc_negative -ratio {20 -1} -dummies 1 -dir [bohtest::scratch capcc_negative]
    }] 1
} -result {bohprim::capcc: -ratio {20 -1} holds -1, which is not a positive whole number}

test capcc-ratio-fraction {a ratio with a fraction is refused} -body {
    lindex [bohtest::refusal capcc_fraction [bohtest::scratch capcc_fraction] {
        bohprim::capcc capcc_fraction -ratio {20 1.5} -dummies 1 -dir [bohtest::scratch capcc_fraction]
    }] 1
} -result {bohprim::capcc: -ratio {20 1.5} holds 1.5, which is not a positive whole number}

test capcc-ratio-one {a single capacitor is refused} -body {
    lindex [bohtest::refusal capcc_one [bohtest::scratch capcc_one] {
        bohprim::capcc capcc_one -ratio {20} -dummies 1 -dir [bohtest::scratch capcc_one]
    }] 1
} -result {bohprim::capcc: -ratio {20} is not a list of two or more capacitors}

test capcc-ratio-four {four capacitors are refused, naming the buses} -body {
    lindex [bohtest::refusal capcc_four [bohtest::scratch capcc_four] {
        bohprim::capcc capcc_four -ratio {4 4 4 4} -dummies 1 -dir [bohtest::scratch capcc_four]
    }] 1
} -result {bohprim::capcc: -ratio {4 4 4 4} has 4 capacitors; the array routes three at most (two TopMetal1 buses, one TopMetal2 bus)}

test capcc-unit-rf {a unit other than cap_cmim is refused} -body {
    lindex [bohtest::refusal capcc_rf [bohtest::scratch capcc_rf] {
        bohprim::capcc capcc_rf -unit cap_rfcmim -ratio {20 1} -dummies 1 -dir [bohtest::scratch capcc_rf]
    }] 1
} -result {bohprim::capcc: -unit cap_rfcmim is not a MIM unit this proc draws (cap_cmim)}

test capcc-rows-zero {no rows is refused} -body {
    lindex [bohtest::refusal capcc_rows [bohtest::scratch capcc_rows] {
        bohprim::capcc capcc_rows -ratio {20 1} -dummies 1 -rows 0 -dir [bohtest::scratch capcc_rows]
    }] 0
} -result 1

#------------------------------------------------------------------------------
# Cell views
#------------------------------------------------------------------------------

test capcc-views-agree {symbol, stub and layout ports agree, on metal, top plates first} -setup {
    set dir [bohtest::scratch capcc_views]
} -body {
    bohprim::capcc capcc_views -ratio {20 1} -dummies 1 -rows 3 -dir $dir
    set labels [bohtest::mag_ports [file join $dir capcc_views.mag]]
    list [bohprim::read_sym_pins [file join $dir capcc_views.sym]] \
        [bohprim::read_stub_ports [file join $dir capcc_views.spice]] \
        [lmap label $labels { lindex $label 0 }] [lmap label $labels { lindex $label 1 }]
} -result {{C1 C2 B} {C1 C2 B} {C1 C2 B} {metal6 metal6 metal5}}

test capcc-stub-units {the stub counts each capacitor's units} -setup {
    set dir [bohtest::scratch capcc_stub]
} -body {
    bohprim::capcc capcc_stub -ratio {60 58 3} -dummies 1 -rows 7 -dir $dir
    lrange [bohprim::read_stub_definition [file join $dir capcc_stub.spice]] 1 end-1
} -result {{XC1 C1 B cap_cmim w=2.2u l=2.2u m=60} {XC2 C2 B cap_cmim w=2.2u l=2.2u m=58} {XC3 C3 B cap_cmim w=2.2u l=2.2u m=3}}
