#------------------------------------------------------------------------------
# test_sizes.tcl  Finger step and narrow-finger pad geometry
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

set grid_nm [bohprim::rule grid]
set step_nm [expr {2 * $grid_nm}]
set types   {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

proc bohtest::step_refusal {procname opt value} {
    return "$procname: $opt $value um is not on a 0.01 um step (2 grid); the kit's generator draws a finger about its centre and would draw another size"
}

# L on and off the step
foreach type $types {
    set lmin_nm [bohprim::limit [dict get [bohprim::mos_limits $type] lmin]]
    set on      [bohprim::um [expr {$lmin_nm + $step_nm}]]
    set off     [bohprim::um [expr {$lmin_nm + $grid_nm}]]

    set name sizes_${type}_l_on_step
    test sizes-$type-l-on-step "$type: -l $on um, on the 10 nm step, is drawn" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::pair $name -type $type -w 1 -l $on -fingers 1 -centroid AB -dir $dir
        bohtest::cell_files $dir $name
    } -result [list $name.mag $name.spice $name.sym]

    set name sizes_${type}_l_off_step
    test sizes-$type-l-off-step "$type: -l $off um, one grid step off, is refused naming the grid" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir {
            bohprim::pair $name -type $type -w 1 -l $off -fingers 1 -centroid AB -dir $dir
        }
    } -result [list 1 [bohtest::step_refusal bohprim::pair -l $off] {} {}]
}

# W off the step
foreach {tname procname options} {
    sizes-w-off-step-pair   pair   {-type sg13_hv_nmos -w 0.305 -l 1 -fingers 1 -centroid AB}
    sizes-w-off-step-mirror mirror {-type sg13_lv_pmos -ratio {1 1} -w 1.005 -dummies 0}
} {
    set name [string map {- _} $tname]
    test $tname "$procname: -w [dict get $options -w] um is refused naming the grid" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir { bohprim::$procname $name {*}$options -dir $dir }
    } -result [list 1 [bohtest::step_refusal bohprim::$procname -w [dict get $options -w]] {} {}]
}

test sizes-l-off-step-mirror {mirror: -l 2.005 um is refused naming the grid} -setup {
    set name sizes_l_off_step_mirror
    set dir [bohtest::scratch $name]
} -body {
    bohtest::refusal $name $dir {
        bohprim::mirror $name -type sg13_lv_nmos -ratio {1 1} -l 2.005 -dummies 0 -dir $dir
    }
} -result [list 1 [bohtest::step_refusal bohprim::mirror -l 2.005] {} {}]

test sizes-step-check {the step check alone: at the step, one grid step past, both sizes} -body {
    list [catch {bohprim::check_finger_step bohprim::pair -w 440}] \
         [catch {bohprim::check_finger_step bohprim::pair -w 445}] \
         [catch {bohprim::check_finger_step bohprim::pair -l 10000}] \
         [catch {bohprim::check_finger_step bohprim::pair -l 9995}]
} -result {0 1 0 1}

# Pads move out when the generator's column Metal1 holds less than M1.d,
# which 0.44 um columns hold exactly and 0.43 um columns do not.
foreach type $types {
    set lmin_nm [bohprim::limit [dict get [bohprim::mos_limits $type] lmin]]

    test sizes-$type-pads-stay "$type: 0.44 um fingers keep the generator's pads" -body {
        set g [bohprim::mos_geometry $type 440 $lmin_nm]
        list [dict get $g gap] \
             [expr {[bohprim::column_area_nm2 $g] >= [bohprim::area_rule_nm2 M1_d]}]
    } -result {{} 1}

    test sizes-$type-pads-move "$type: 0.43 um fingers move the pads out, room for an M1.d column" -body {
        set g [bohprim::mos_geometry $type 430 $lmin_nm]
        list [expr {[dict get $g gap] > [bohprim::gen_default_gap]}] \
             [expr {[dict get $g pc_hi] - [dict get $g pc_lo] >= [bohprim::pad_span_nm]}]
    } -result {1 1}
}

test sizes-pads-least-width {0.15 um lv fingers at 1 um: pads far enough apart for an M1.d column} -body {
    set g [bohprim::mos_geometry sg13_lv_nmos 150 1000]
    expr {[dict get $g pc_hi] - [dict get $g pc_lo] >= [bohprim::pad_span_nm]}
} -result 1

test sizes-geometry-nokit {a type the kit's generator does not know is an error, not a geometry} -body {
    catch {bohprim::mos_geometry nokit_nmos 1000 1000} msg
} -result 1

test sizes-area-rule-not-area {an area rule whose value is text is an error naming it} -setup {
    set path [bohtest::write_file [file join [bohtest::scratch sizes_area] area.json] \
        "\{\"drc_rules\": \{\"grid\": 0.005, \"Nokit_d\": \"No value\"\}\}"]
    bohprim::rules_load $path
} -body {
    bohprim::area_rule_nm2 Nokit_d
} -cleanup {
    bohtest::reload_rules
} -returnCodes error -match glob -result {bohprim: rule Nokit_d = No value in *area.json is not an area}

test sizes-area-rule-value {M1.d reads as square nanometres} -body {
    bohprim::area_rule_nm2 M1_d
} -result 90000
