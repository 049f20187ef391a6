#------------------------------------------------------------------------------
# test_pair.tcl  Matched pair drawn in Magic
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

set grid_nm [bohprim::rule grid]

# small pair options
proc bohtest::pair_opts {type changes} {
    set options [dict create -type $type -w 1 -l 1 -fingers 1 -centroid AB]
    foreach {option value} $changes { dict set options $option $value }
    return $options
}

# W and L limits, at and past

foreach type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    foreach limit {lmin wmin lmax wmax} {
        lassign [limit_case $type $limit] option rule at_nm past_nm word
        set name pair_${type}_${limit}_at
        test pair-$type-$limit-at "$type: $option at $rule = [bohprim::um $at_nm] um is drawn" -setup {
            set dir [bohtest::scratch $name]
        } -body {
            bohprim::pair $name {*}[bohtest::pair_opts $type [list $option [bohprim::um $at_nm]]] -dir $dir
            bohtest::cell_files $dir $name
        } -result [list $name.mag $name.spice $name.sym]

        set name pair_${type}_${limit}_past
        test pair-$type-$limit-past "$type: $option one grid step past $rule is refused, nothing left" -setup {
            set dir [bohtest::scratch $name]
        } -body {
            bohtest::refusal $name $dir {
                bohprim::pair $name {*}[bohtest::pair_opts $type [list $option [bohprim::um $past_nm]]] -dir $dir
            }
        } -result [list 1 "bohprim::pair: $option [bohprim::um $past_nm] um is $word $rule = [bohprim::um $at_nm] um" {} {}]
    }
}

# finger and dummy counts
# The pattern always has 2 x -fingers letters, so only the count is at fault.

foreach type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    set rule  [dict get [bohprim::mos_limits $type] nfmax]
    set nfmax [bohprim::limit $rule]
    set past  [expr {$nfmax + 1}]

    set name pair_${type}_nfmax_at
    test pair-$type-fingers-at "$type: -fingers at $rule = $nfmax is drawn" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::pair $name {*}[bohtest::pair_opts $type [list -fingers $nfmax -centroid [bohtest::pattern $nfmax]]] -dir $dir
        bohtest::cell_files $dir $name
    } -result [list $name.mag $name.spice $name.sym]

    set name pair_${type}_nfmax_past
    test pair-$type-fingers-past "$type: -fingers $rule + 1 is refused, nothing left" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir {
            bohprim::pair $name {*}[bohtest::pair_opts $type [list -fingers $past -centroid [bohtest::pattern $past]]] -dir $dir
        }
    } -result [list 1 "bohprim::pair: -fingers $past is above $rule = $nfmax" {} {}]

    set name pair_${type}_dummies_at
    test pair-$type-dummies-at "$type: -dummies at $rule = $nfmax is drawn" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohprim::pair $name {*}[bohtest::pair_opts $type {}] -dummies $nfmax -dir $dir
        bohtest::cell_files $dir $name
    } -result [list $name.mag $name.spice $name.sym]

    set name pair_${type}_dummies_past
    test pair-$type-dummies-past "$type: -dummies $rule + 1 is refused, nothing left" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir {
            bohprim::pair $name {*}[bohtest::pair_opts $type {}] -dummies $past -dir $dir
        }
    } -result [list 1 "bohprim::pair: -dummies $past is above $rule = $nfmax" {} {}]
}

# refused calls

set lv sg13_lv_nmos
foreach {test_name what options msg} [list \
    pair-unknown-option "an unknown option (-width) is refused" \
        [list -type $lv -width 1 -l 1 -fingers 1 -centroid AB] \
        "bohprim::pair: unknown option -width (options: -type -w -l -fingers -centroid -dummies -dir)" \
    pair-option-twice "an option given twice is refused, not the last one kept" \
        [list -type $lv -w 1 -l 1 -w 2 -fingers 1 -centroid AB] \
        "bohprim::pair: option -w is given twice" \
    pair-pattern-short "ABB has 3 fingers, -fingers 2 asks 4" \
        [list -type $lv -w 1 -l 1 -fingers 2 -centroid ABB] \
        "bohprim::pair: -centroid ABB has 3 fingers, not 2 x -fingers = 4" \
    pair-pattern-long "ABBA has 4 fingers, -fingers 1 asks 2" \
        [list -type $lv -w 1 -l 1 -fingers 1 -centroid ABBA] \
        "bohprim::pair: -centroid ABBA has 4 fingers, not 2 x -fingers = 2" \
    pair-pattern-unequal-ab "AAAB gives A 3 fingers and B 1: the pair would not match" \
        [list -type $lv -w 1 -l 1 -fingers 2 -centroid AAAB] \
        "bohprim::pair: -centroid AAAB gives A 3 fingers and B 1; each needs -fingers = 2" \
    pair-pattern-rows-unequal "ABBA/BA: rows of 4 and 2 fingers cannot be stacked" \
        [list -type $lv -w 1 -l 1 -fingers 3 -centroid ABBA/BA] \
        "bohprim::pair: -centroid ABBA/BA has rows of unequal length" \
    pair-pattern-letters "ABCA: a pair has devices A and B only" \
        [list -type $lv -w 1 -l 1 -fingers 2 -centroid ABCA] \
        "bohprim::pair: -centroid ABCA is not a pattern of A and B (rows joined by /)" \
    pair-type-nokit "nokit_nmos is no MOS type of this kit" \
        [list -type nokit_nmos -w 1 -l 1 -fingers 1 -centroid AB] \
        "bohprim::pair: -type nokit_nmos is not a MOS type of the kit (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)" \
    pair-narrow-0.295 "-w 0.295: under Cnt_a + 2 Cnt_c and off the 10 nm step" \
        [list -type $lv -w 0.295 -l 1 -fingers 1 -centroid AB] \
        "bohprim::pair: -w 0.295 um is under Cnt_a + 2 Cnt_c = 0.3 um and not on a 0.01 um step (2 grid); the kit's generator would draw it with no contacts" \
    ] {
    set name [string map {- _ . _} $test_name]
    test $test_name "$what; nothing left" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::refusal $name $dir { bohprim::pair $name {*}$options -dir $dir }
    } -result [list 1 $msg {} {}]
}

test pair-narrow-0.29 {-w 0.29: narrow but on the 10 nm step, drawn} -setup {
    set name pair_narrow_0_29
    set dir [bohtest::scratch $name]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 0.29 -l 1 -fingers 1 -centroid AB -dir $dir
    bohtest::cell_files $dir $name
} -result {pair_narrow_0_29.mag pair_narrow_0_29.spice pair_narrow_0_29.sym}

test pair-cell-exists {a cell name already in Magic is refused, and that cell is kept} -setup {
    set name pair_taken
    set dir [bohtest::scratch $name]
    cellname create $name
} -body {
    list {*}[bohtest::refusal $name $dir {
        bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 1 -centroid AB -dir $dir
    }] [expr {[lsearch -exact [cellname list allcells] $name] >= 0}]
} -result {1 {bohprim::pair: cell pair_taken exists already} {} {} 1}

test pair-dir-missing {a -dir folder that does not exist is refused, and not made} -setup {
    set name pair_dir_missing
    set dir [file join [bohtest::scratch $name] missing]
} -body {
    list {*}[bohtest::refusal $name $dir {
        bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 1 -centroid AB -dir $dir
    }] [file exists $dir]
} -match glob -result {1 {bohprim::pair: -dir */missing is not a writable folder} {} {} 0}

# cells left in Magic

# AA/BB passes every option check, so it must be drawn or refused naming -centroid. A Tcl error
# from inside the drawing is neither and shows as the code and message it gave.
test pair-pattern-one-device-rows {AA/BB (each row one device): drawn, or refused naming -centroid} -setup {
    set name pair_one_device_rows
    set dir [bohtest::scratch $name]
} -body {
    lassign [bohtest::refusal $name $dir {
        bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid AA/BB -dir $dir
    }] code msg new files
    if {$code == 0} {
        expr {$files eq [list $name.mag $name.spice $name.sym] ? 1 : "drawn, files: $files"}
    } elseif {[string match "bohprim::pair: -centroid *" $msg] && $new eq "" && $files eq ""} {
        expr 1
    } else {
        list $code $msg $new $files
    }
} -result 1

# The cell name sorts after the kit generator's cell names (sg13_lv_nmos_XXXXXX), so that the
# scratch cell that uses them is listed after them.
test pair-draw-adds-one-cell {a drawn pair leaves its own cell in Magic and no generator cell} -setup {
    set name zz_pair_one_cell
    set dir [bohtest::scratch $name]
    set before [cellname list allcells]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 1 -centroid AB -dir $dir
    bohtest::new_cells $before
} -result zz_pair_one_cell

#------------------------------------------------------------------------------
# rows that break their diffusion unequally
#------------------------------------------------------------------------------

# right dummies and row midpoints
proc bohtest::row_alignment {drawn} {
    set right_dummies {}
    foreach places [dict get $drawn places] { lappend right_dummies [lindex $places end] }
    set midpoints {}
    set by_row    {}
    foreach finger [dict get $drawn fingers] {
        lassign $finger letter row x
        dict lappend by_row $row $x
    }
    dict for {row xs} $by_row {
        lappend midpoints [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    }
    set centred 1
    foreach midpoint $midpoints {
        if {abs($midpoint - [lindex $midpoints 0]) >= 2 * [bohprim::rule grid]} { set centred 0 }
    }
    return [list [llength [lsort -unique $right_dummies]] $centred]
}

# drawn calls that broke M2.b
foreach {name options} {
    pair_rows_hv_nmos {-type sg13_hv_nmos -w 7.87 -l 0.89 -fingers 8 -centroid BAABBAAA/BABABBBA -dummies 1}
    pair_rows_hv_pmos {-type sg13_hv_pmos -w 0.99 -l 5.94 -fingers 6 -centroid BBB/AAB/AAB/ABA -dummies 1}
} {
    test [string map {_ -} $name] "[dict get $options -centroid]: one right dummy place, rows centred" -setup {
        set dir [bohtest::scratch $name]
    } -body {
        bohtest::row_alignment [bohprim::pair $name {*}$options -dir $dir]
    } -result {1 1}
}

# wider row on top, below
foreach type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    foreach dummies {1 2} {
        foreach pattern {BAABBAAA/BABABBBA BABABBBA/BAABBAAA} {
            set name pair_rows_[string range $type 5 end]_d${dummies}_[string map {/ _} $pattern]
            test [string map {_ -} $name] "$type, $pattern, -dummies $dummies: one right dummy place, rows centred" -setup {
                set dir [bohtest::scratch $name]
            } -body {
                bohtest::row_alignment [bohprim::pair $name -type $type -w 1 -l 0.5 -fingers 8 \
                    -centroid $pattern -dummies $dummies -dir $dir]
            } -result {1 1}
        }
    }
}

test pair-rows-no-dummies {rows without dummies are centred as well} -setup {
    set dir [bohtest::scratch pair_rows_no_dummies]
} -body {
    lindex [bohtest::row_alignment [bohprim::pair pair_rows_no_dummies -type sg13_lv_nmos -w 1 -l 0.5 \
        -fingers 8 -centroid BAABBAAA/BABABBBA -dummies 0 -dir $dir]] 1
} -result 1

test pair-rows-places-past {the alignment check sees a right dummy out of line and an off-centre row} -body {
    list [bohtest::row_alignment {fingers {{A 0 100 0} {B 0 300 0} {A 1 100 0} {B 1 300 0}} places {{0 500} {0 510}}}] \
         [bohtest::row_alignment {fingers {{A 0 100 0} {B 0 300 0} {A 1 110 0} {B 1 310 0}} places {{0 500} {0 500}}}] \
         [bohtest::row_alignment {fingers {{A 0 110 0} {B 0 310 0} {A 1 100 0} {B 1 300 0}} places {{0 500} {0 500}}}] \
         [bohtest::row_alignment {fingers {{A 0 105 0} {B 0 305 0} {A 1 100 0} {B 1 300 0}} places {{0 500} {0 500}}}]
} -result {{2 1} {1 0} {1 0} {1 1}}
