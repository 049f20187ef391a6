#------------------------------------------------------------------------------
# test_mirror.tcl  Tests of the current mirror drawn in Magic
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

set grid_nm     [bohprim::rule grid]
set mirror_type sg13_hv_nmos

# ratio and dummy refusals

foreach {test_name what options message} [list \
    mirror-ratio-zero "an output of 0 units is no device" \
        {-ratio {1 0} -dummies 0} \
        "bohprim::mirror: -ratio {1 0}: 0 is not a positive whole number of units" \
    mirror-ratio-negative "an output of -2 units" \
        {-ratio {1 -2} -dummies 0} \
        "bohprim::mirror: -ratio {1 -2}: -2 is not a positive whole number of units" \
    mirror-ratio-fraction "1.5 units would be 3 fingers: a unit is two fingers sharing a drain" \
        {-ratio {1 1.5} -dummies 0} \
        "bohprim::mirror: -ratio {1 1.5}: 1.5 is not a positive whole number of units" \
    mirror-ratio-word "a word instead of a number" \
        {-ratio {1 two} -dummies 0} \
        "bohprim::mirror: -ratio {1 two}: two is not a positive whole number of units" \
    mirror-ratio-one-entry "a reference with no output is no mirror" \
        {-ratio {4} -dummies 0} \
        "bohprim::mirror: -ratio {4} needs a reference and at least one output" \
    mirror-dummies-missing "-dummies is required: a mirror without dummies must be asked for as -dummies 0" \
        {-ratio {1 4}} \
        "bohprim::mirror: option -dummies is required" \
    ] {
    set name [string map {- _} $test_name]
    test $test_name "$what: refused, nothing left" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir { bohprim::mirror $name -type $mirror_type {*}$options -dir $dir }
    } -result [list 1 $message {} {}]
}

# One type is enough here, because the mirror runs the checks of bohprim::pair, which
# test_pair.tcl tries on all four types.

set limits [bohprim::mos_limits $mirror_type]
foreach limit {lmin wmin lmax wmax} {
    lassign [limit_case $mirror_type $limit] option rule at_nm past_nm word
    set name mirror_${limit}_at
    test mirror-$limit-at "$mirror_type: $option at $rule = [bohprim::um $at_nm] um is drawn" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::mirror $name -type $mirror_type -ratio {1 1} $option [bohprim::um $at_nm] -dummies 0 -dir $dir
        bohtest::cell_files $dir $name
    } -result [list $name.mag $name.spice $name.sym]

    set name mirror_${limit}_past
    test mirror-$limit-past "$mirror_type: $option one grid step past $rule is refused, nothing left" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir {
            bohprim::mirror $name -type $mirror_type -ratio {1 1} $option [bohprim::um $past_nm] -dummies 0 -dir $dir
        }
    } -result [list 1 "bohprim::mirror: $option [bohprim::um $past_nm] um is $word $rule = [bohprim::um $at_nm] um" {} {}]
}

# finger limit of an entry

set rule  [dict get $limits nfmax]
set nfmax [bohprim::limit $rule]
set half  [expr {$nfmax / 2}]
set over  [expr {$half + 1}]

test mirror-ratio-at-nfmax "an output of nfmax / 2 = $half units ($nfmax fingers) is drawn" -setup {
    set name mirror_ratio_at_nfmax
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type $mirror_type -ratio [list 1 $half] -dummies 0 -dir $dir
    bohtest::cell_files $dir $name
} -result {mirror_ratio_at_nfmax.mag mirror_ratio_at_nfmax.spice mirror_ratio_at_nfmax.sym}

test mirror-ratio-output-past-nfmax "an output of $over units ([expr {2 * $over}] fingers) is refused, nothing left" -setup {
    set name mirror_ratio_output_past
    set dir  [bohtest::scratch $name]
} -body {
    bohtest::refusal $name $dir {
        bohprim::mirror $name -type $mirror_type -ratio [list 1 $over] -dummies 0 -dir $dir
    }
} -result [list 1 "bohprim::mirror: -ratio {1 $over}: $over units are [expr {2 * $over}] fingers, above $rule = $nfmax" {} {}]

test mirror-ratio-reference-past-nfmax "a reference of $over units is refused as an output is, nothing left" -setup {
    set name mirror_ratio_reference_past
    set dir  [bohtest::scratch $name]
} -body {
    bohtest::refusal $name $dir {
        bohprim::mirror $name -type $mirror_type -ratio [list $over 1] -dummies 0 -dir $dir
    }
} -result [list 1 "bohprim::mirror: -ratio {$over 1}: $over units are [expr {2 * $over}] fingers, above $rule = $nfmax" {} {}]

# dummy count

test mirror-dummies-at-nfmax "-dummies at $rule = $nfmax is drawn" -setup {
    set name mirror_dummies_at_nfmax
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type $mirror_type -ratio {1 1} -dummies $nfmax -dir $dir
    bohtest::cell_files $dir $name
} -result {mirror_dummies_at_nfmax.mag mirror_dummies_at_nfmax.spice mirror_dummies_at_nfmax.sym}

test mirror-dummies-past-nfmax "-dummies $rule + 1 is refused, nothing left" -setup {
    set name mirror_dummies_past_nfmax
    set dir  [bohtest::scratch $name]
} -body {
    bohtest::refusal $name $dir {
        bohprim::mirror $name -type $mirror_type -ratio {1 1} -dummies [expr {$nfmax + 1}] -dir $dir
    }
} -result [list 1 "bohprim::mirror: -dummies [expr {$nfmax + 1}] is above $rule = $nfmax" {} {}]

test mirror-ratio-decimal {-ratio {1 010} is ten units, drawn and written as 20 fingers} -setup {
    set name mirror_ratio_decimal
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type sg13_lv_nmos -ratio {1 010} -dummies 0 -dir $dir
    set stub [bohtest::read_file [file join $dir $name.spice]]
    set ext  [bohtest::ext_devices [bohtest::extract_cell $dir $name]]
    list [regexp -line {^XO1 .* m=20$} $stub] [llength $ext]
} -result {1 22}

test mirror-ratio-huge {an output of 20 digits is refused quoting it whole} -setup {
    set name mirror_ratio_huge
    set dir  [bohtest::scratch $name]
} -body {
    bohtest::refusal $name $dir {
        bohprim::mirror $name -type sg13_lv_nmos -ratio {1 99999999999999999999} -dummies 0 -dir $dir
    }
} -result [list 1 "bohprim::mirror: -ratio {1 99999999999999999999}: 99999999999999999999 units are 199999999999999999998 fingers, above nmos_maxNG = 100" {} {}]
