#------------------------------------------------------------------------------
# capcc.tcl  Common-centroid array of MIM units
#------------------------------------------------------------------------------

namespace eval bohprim {}

proc bohprim::capcc_defaults {} {
    return {-unit cap_cmim -ratio required -size 2.2 -dummies required -rows 3 -dir .}
}

# array geometry in nm
proc bohprim::capcc_geometry {size} {
    set pitch_x [expr {$size + [bohprim::rule TM1_b]}]
    set pitch_y [expr {$size + [bohprim::rule Mim_b]}]
    set gap     [expr {[bohprim::rule TM1_b] - [bohprim::rule Mim_b]}]
    set grid    [bohprim::rule grid]

    # Where two nets meet in a column, each pad gives up half of TM1_b - Mim_b, so the two
    # TopMetal1 pads keep TM1_b.
    set trim    [expr {(($gap + 1) / 2 + $grid - 1) / $grid * $grid}]

    # The tie via (TopVia1 to Metal5) keeps 1.117 um from a MIM contact. Only Magic's DRC deck
    # names that spacing, so the number is written here and rounded up to the grid.
    set via        [expr {[bohprim::rule TV1_a] + 2 * [bohprim::rule TV1_c]}]
    set via_gap    [expr {(1117 + $grid - 1) / $grid * $grid}]
    set via_over   [expr {[bohprim::rule TV1_d] - [bohprim::rule TV1_c]}]
    set stripe_end [expr {$via_gap + $via + $via_over}]
    set bus_gap    [expr {$stripe_end + [bohprim::rule TM1_b]}]
    return [dict create size $size pitch_x $pitch_x pitch_y $pitch_y trim $trim \
        via $via via_gap $via_gap stripe_end $stripe_end bus_gap $bus_gap \
        bus [bohprim::rule TM1_a] top_via [expr {[bohprim::rule TV2_a] + 2 * [bohprim::rule TV2_c]}] \
        top_bus [bohprim::rule TM2_a]]
}

# symmetric column order
proc bohprim::capcc_order {ratio rows} {
    set middle {}
    set right  {}
    set left   {}
    set counts {}
    set index  0

    # columns split by side
    foreach count $ratio {
        incr index
        set tokens {}
        if {$count % $rows > 0} { lappend tokens [list $index [expr {$count % $rows}]] }
        for {set column 0} {$column < $count / $rows} {incr column} { lappend tokens [list $index $rows] }
        if {[llength $tokens] % 2 == 1} {
            lappend middle [list $count [lindex $tokens 0]]
            set tokens [lrange $tokens 1 end]
        }
        dict set right $index {}
        dict set left $index {}
        foreach {first second} $tokens {
            dict lappend right $index $first
            dict lappend left $index $second
        }
        dict set counts $index [expr {[llength $tokens] / 2}]
    }

    # middle block, smallest innermost
    set block {}
    foreach entry [lsort -integer -index 0 $middle] {
        set token [lindex $entry 1]
        if {[llength $block] % 2 == 0} {
            lappend block $token
        } else {
            set block [linsert $block 0 $token]
        }
    }

    # sides in proportion, mirrored
    set total 0
    dict for {index count} $counts { incr total $count }
    set placed {}
    dict for {index count} $counts { dict set placed $index 0 }
    set right_side {}
    set left_side  {}
    for {set step 1} {$step <= $total} {incr step} {
        set best     ""
        set best_lag 0
        dict for {index count} $counts {
            set lag [expr {double($count) * $step / $total - [dict get $placed $index]}]
            if {[dict get $placed $index] < $count && ($best eq "" || $lag > $best_lag)} {
                set best     $index
                set best_lag $lag
            }
        }
        set position [dict get $placed $best]
        lappend right_side [lindex [dict get $right $best] $position]
        set left_side [linsert $left_side 0 [lindex [dict get $left $best] $position]]
        dict incr placed $best
    }
    return [concat $left_side $block $right_side]
}

# buses by column count
proc bohprim::capcc_routes {order} {
    set counts {}
    foreach column $order {
        dict incr counts [lindex $column 0]
    }
    set ranked [lsort -integer -decreasing -stride 2 -index 1 $counts]
    set routes {}
    foreach {index count} $ranked route {bottom top upper} {
        if {$index ne ""} { dict set routes $index $route }
    }
    return $routes
}

# The units of a capacitor on the TopMetal2 bus take the middle rows, because its via can
# land anywhere in the column.
proc bohprim::capcc_rows {route units rows} {
    switch -- $route {
        bottom { set first 0 }
        top    { set first [expr {$rows - $units}] }
        upper  { set first [expr {($rows - $units) / 2}] }
    }
    set result {}
    for {set row $first} {$row < $first + $units} {incr row} { lappend result $row }
    return $result
}

proc bohprim::capcc_check {name argv} {
    set procname bohprim::capcc
    bohprim::check_cell_name $procname $name
    set options [bohprim::parse_opts $procname $argv [bohprim::capcc_defaults]]

    # unit device
    set unit [dict get $options unit]
    if {$unit ne "cap_cmim"} {
        bohprim::fail $procname "-unit $unit is not a MIM unit this proc draws (cap_cmim)"
    }

    # ratio entries
    set ratio {}
    set given [dict get $options ratio]
    if {[catch {llength $given} length] || $length < 2} {
        bohprim::fail $procname "-ratio {$given} is not a list of two or more capacitors"
    }
    if {$length > 3} {
        bohprim::fail $procname "-ratio {$given} has $length capacitors; the array routes three at most (two TopMetal1 buses, one TopMetal2 bus)"
    }
    foreach entry $given {
        if {![regexp {^[0-9]+$} $entry] || [bohprim::decimal $entry] < 1} {
            bohprim::fail $procname "-ratio {$given} holds $entry, which is not a positive whole number"
        }
        lappend ratio [bohprim::decimal $entry]
    }

    # dummy and row counts
    set dummies [bohprim::check_count $procname -dummies [dict get $options dummies] 0 ""]
    set rows    [bohprim::check_count $procname -rows [dict get $options rows] 1 ""]

    # unit size limits
    set size         [bohprim::check_length $procname -size [dict get $options size] "" ""]
    set minimum      [bohprim::rule Mim_a]
    set minimum_name Mim_a
    if {$size < [bohprim::rule TM1_a]} {
        set minimum      [bohprim::rule TM1_a]
        set minimum_name TM1_a
    }
    if {$size < $minimum} {
        bohprim::fail $procname "-size [dict get $options size] um is below $minimum_name = [bohprim::um $minimum] um"
    }
    if {$size * $size < [bohprim::area_rule_nm2 Mim_f]} {
        bohprim::fail $procname "-size [dict get $options size] um gives a unit under Mim_f = [dict get $bohprim::rules Mim_f] um^2"
    }
    if {$size * $size > [bohprim::area_rule_nm2 Mim_g]} {
        bohprim::fail $procname "-size [dict get $options size] um gives a unit over Mim_g = [dict get $bohprim::rules Mim_g] um^2"
    }

    # trimmed pads at net changes
    set geometry [bohprim::capcc_geometry $size]
    set order    [bohprim::capcc_order $ratio $rows]
    set routes   [bohprim::capcc_routes $order]
    foreach column $order {
        lassign $column index units
        if {$units == $rows} { continue }
        set route  [dict get $routes $index]
        set ends   [expr {$route eq "upper" && $units < $rows ? 2 : 1}]
        set pad    [expr {$units * $size + ($units - 1) * ([dict get $geometry pitch_y] - $size) - $ends * [dict get $geometry trim]}]
        set needed [expr {$route eq "upper" ? max([bohprim::rule TM1_a], [dict get $geometry top_via]) : [bohprim::rule TM1_a]}]
        if {$pad < $needed} {
            bohprim::fail $procname "-size [dict get $options size] um leaves capacitor $index a pad of [bohprim::um $pad] um where its column changes net, under [bohprim::um $needed] um (TM1_a, TM1_b, Mim_b, TV2_a + 2 TV2_c); a larger -size or another -rows is needed"
        }
    }

    # centroids near the centre
    set columns  [expr {[llength $order] + 2 * $dummies}]
    set centre_x [expr {($columns - 1) / 2.0}]
    set centre_y [expr {($rows - 1) / 2.0}]
    set sums     {}
    set position $dummies
    foreach column $order {
        lassign $column index units
        foreach row [bohprim::capcc_rows [dict get $routes $index] $units $rows] {
            dict lappend sums $index [list $position $row]
        }
        incr position
    }
    dict for {index places} $sums {
        set x 0.0
        set y 0.0
        foreach place $places {
            set x [expr {$x + [lindex $place 0]}]
            set y [expr {$y + [lindex $place 1]}]
        }
        set x [expr {$x / [llength $places]}]
        set y [expr {$y / [llength $places]}]
        if {abs($x - $centre_x) > 1.0 || abs($y - $centre_y) > 1.0} {
            bohprim::fail $procname "-ratio {$given} with -rows $rows puts capacitor $index's centroid [format %.2f [expr {$x - $centre_x}]] columns and [format %.2f [expr {$y - $centre_y}]] rows from the centre, more than one unit pitch"
        }
    }

    bohprim::check_dir $procname [dict get $options dir]
    return [dict create ratio $ratio rows $rows dummies $dummies size $size geometry $geometry \
        order $order routes $routes dir [dict get $options dir]]
}

# port order
proc bohprim::capcc_ports {count} {
    set ports {}
    for {set index 1} {$index <= $count} {incr index} { lappend ports C$index }
    lappend ports B
    return $ports
}

# one column of units
proc bohprim::capcc_column {geometry x column route rows} {
    dict with geometry {}
    lassign $column index units
    set top_row [expr {$rows - 1}]
    set y_top   [expr {$top_row * $pitch_y + $size}]

    # nets of the column's rows
    set nets {}
    set mine [expr {$index eq "dummy" ? {} : [bohprim::capcc_rows $route $units $rows]}]
    for {set row 0} {$row < $rows} {incr row} {
        lappend nets [expr {$row in $mine ? $index : "dummy"}]
    }

    # segments of one net
    set segments {}
    set start    0
    for {set row 1} {$row <= $rows} {incr row} {
        if {$row == $rows || [lindex $nets $row] ne [lindex $nets $start]} {
            lappend segments [list [lindex $nets $start] $start [expr {$row - 1}]]
            set start $row
        }
    }

    foreach segment $segments {
        lassign $segment net first last
        set bottom [expr {$first * $pitch_y}]
        set top    [expr {$last * $pitch_y + $size}]
        if {$first > 0}        { set bottom [expr {$bottom + $trim}] }
        if {$last < $top_row}  { set top    [expr {$top - $trim}] }

        # units, stripe, then contacts
        for {set row $first} {$row <= $last} {incr row} {
            set y1 [expr {$row * $pitch_y}]
            bohprim::paint_nm mimcap $x $y1 [expr {$x + $size}] [expr {$y1 + $size}]
        }
        set vias {}
        if {$net eq "dummy"} {
            if {$first == 0} {
                set via_top [expr {-$via_gap}]
                set stripe  [list $x [expr {-$stripe_end}] [expr {$x + $size}] $top]
                lappend vias via5 [list [expr {$x + ($size - $via) / 2}] [expr {$via_top - $via}] \
                    [expr {$x + ($size + $via) / 2}] $via_top]
            } else {
                set via_bottom [expr {$y_top + $via_gap}]
                set stripe     [list $x $bottom [expr {$x + $size}] [expr {$y_top + $stripe_end}]]
                lappend vias via5 [list [expr {$x + ($size - $via) / 2}] $via_bottom \
                    [expr {$x + ($size + $via) / 2}] [expr {$via_bottom + $via}]]
            }
        } else {
            switch -- $route {
                bottom { set stripe [list $x [expr {-$bus_gap}] [expr {$x + $size}] $top] }
                top    { set stripe [list $x $bottom [expr {$x + $size}] [expr {$y_top + $bus_gap}]] }
                upper  {
                    set stripe [list $x $bottom [expr {$x + $size}] $top]
                    set middle [expr {($bottom + $top) / 2}]
                    set half   [expr {$top_via / 2}]
                    lappend vias via6 [list [expr {$x + ($size - $top_via) / 2}] [expr {$middle - $half}] \
                        [expr {$x + ($size + $top_via) / 2}] [expr {$middle - $half + $top_via}]]
                    lappend vias metal7 [list [expr {$x + ($size - $top_bus) / 2}] [expr {$middle - $half}] \
                        [expr {$x + ($size + $top_bus) / 2}] [expr {$y_top + $bus_gap + $top_bus}]]
                }
            }
        }
        bohprim::paint_nm metal6 {*}$stripe
        for {set row $first} {$row <= $last} {incr row} {
            set y1 [expr {$row * $pitch_y}]
            bohprim::paint_nm mimcc $x [expr {max($y1, $bottom)}] [expr {$x + $size}] [expr {min($y1 + $size, $top)}]
        }
        foreach {layer box} $vias {
            bohprim::paint_nm $layer {*}$box
        }
    }
}

proc bohprim::capcc {name args} {
    set checked [bohprim::capcc_check $name $args]
    dict with checked {}
    set ports   [bohprim::capcc_ports [llength $ratio]]
    set pitch_x [dict get $geometry pitch_x]
    set pitch_y [dict get $geometry pitch_y]
    set bus_gap [dict get $geometry bus_gap]
    set bus     [dict get $geometry bus]
    set top_bus [dict get $geometry top_bus]
    set y_top   [expr {($rows - 1) * $pitch_y + $size}]

    bohprim::build_cell $name $dir {
        # pattern between dummy columns
        set columns {}
        for {set column 0} {$column < $dummies} {incr column} { lappend columns {dummy 0} }
        lappend columns {*}$order
        for {set column 0} {$column < $dummies} {incr column} { lappend columns {dummy 0} }
        set spans {}
        set x     0
        foreach column $columns {
            set index [lindex $column 0]
            set route [expr {$index eq "dummy" ? "" : [dict get $routes $index]}]
            bohprim::capcc_column $geometry $x $column $route $rows
            if {$index ne "dummy"} { dict lappend spans $index $x }
            incr x $pitch_x
        }
        set right [expr {$x - $pitch_x + $size}]

        # shared bottom plate
        set margin [expr {[dict get $geometry via_gap] + [dict get $geometry via]}]
        bohprim::paint_nm metal5 [expr {-[bohprim::rule Mim_c]}] [expr {-$margin}] \
            [expr {$right + [bohprim::rule Mim_c]}] [expr {$y_top + $margin}]

        # buses and labels
        dict for {index positions} $spans {
            set x1 [tcl::mathfunc::min {*}$positions]
            set x2 [expr {[tcl::mathfunc::max {*}$positions] + $size}]
            switch -- [dict get $routes $index] {
                bottom {
                    set box   [list $x1 [expr {-$bus_gap - $bus}] $x2 [expr {-$bus_gap}]]
                    set layer metal6
                }
                top {
                    set box   [list $x1 [expr {$y_top + $bus_gap}] $x2 [expr {$y_top + $bus_gap + $bus}]]
                    set layer metal6
                }
                upper {
                    set box   [list $x1 [expr {$y_top + $bus_gap}] $x2 [expr {$y_top + $bus_gap + $top_bus}]]
                    set layer metal7
                }
            }
            bohprim::paint_nm $layer {*}$box
            lassign $box bus_x1 bus_y1 - bus_y2
            set side [expr {$layer eq "metal7" ? $top_bus : $bus}]
            bohprim::port_nm C$index $layer $index $bus_x1 $bus_y1 [expr {$bus_x1 + $side}] $bus_y2
        }
        set corner [expr {-[bohprim::rule Mim_c]}]
        bohprim::port_nm B metal5 [expr {[llength $ratio] + 1}] $corner [expr {-$margin}] \
            [expr {$corner + [bohprim::rule M1_a] * 2}] [expr {-$margin + [bohprim::rule M1_a] * 2}]
    }

    # subcircuit and views
    set size_um    [bohprim::um $size]
    set definition [list ".subckt $name [join $ports { }]"]
    set index      0
    foreach count $ratio {
        incr index
        lappend definition "XC$index C$index B cap_cmim w=${size_um}u l=${size_um}u m=$count"
    }
    lappend definition .ends
    bohprim::write_definition_views $name $dir $ports $definition "bohprim::capcc"
    return [dict create order $order routes $routes]
}
