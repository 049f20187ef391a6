#------------------------------------------------------------------------------
# gallery.tcl  Gallery and size cells, drawn from source
#------------------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bohprim]

# flat cell and its GDS
proc gallery_cell {name proc args} {
    global root
    bohprim::$proc $name {*}$args -dir [file join $root build gallery]
    load $name
    gds write [file join $root build gds $name.gds]
    puts "gallery: $name"
}

# inner cell placed in a new edit cell
proc gallery_place {name inner proc options} {
    global root
    bohprim::$proc $inner {*}$options -dir [file join $root build gallery]
    cellname create $name
    load $name
    box values 0 0 0 0
    getcell $inner
}

# inner cell in a tap ring
proc gallery_ring {name proc options ring_options} {
    global root
    gallery_place $name ${name}_in $proc $options
    bohprim::guardring -around ${name}_in {*}$ring_options -dir [file join $root build gallery]
    gallery_write $name
}

# GDS of a cell with its subcells
proc gallery_write {name} {
    global root
    load $name
    gds write [file join $root build gds $name.gds]
    puts "gallery: $name"
}

# gallery cells
set gallery {
    gal_pair_cmp   pair   {-type sg13_lv_pmos -w 1.5 -l 3.2 -fingers 2 -centroid ABBA      -dummies 1}
    gal_pair_abab  pair   {-type sg13_lv_nmos -w 1   -l 1   -fingers 2 -centroid ABAB      -dummies 1}
    gal_pair_2d    pair   {-type sg13_lv_nmos -w 1   -l 1   -fingers 4 -centroid ABBA/BAAB -dummies 1}
    gal_pair_hv    pair   {-type sg13_hv_pmos -w 0.5 -l 0.5 -fingers 2 -centroid ABBA      -dummies 1}
    gal_mirror_n11 mirror {-type sg13_lv_nmos -ratio {1 1} -dummies 1}
    gal_mirror_n14 mirror {-type sg13_lv_nmos -ratio {1 4} -dummies 1}
    gal_mirror_p21 mirror {-type sg13_lv_pmos -ratio {2 1} -dummies 1}
    gal_capcc_2    capcc  {-unit cap_cmim -ratio {20 1} -dummies 1 -rows 3}
    gal_capcc_3    capcc  {-unit cap_cmim -ratio {60 58 3} -dummies 1 -rows 7}
    gal_photodiode photodiode {-w 4 -l 4}
    gal_rhigh_1    rhigh  {-segments 1 -pitch pixel}
    gal_rhigh_2    rhigh  {-segments 2 -pitch pixel}
}

# size cells by MOS type
set sizes {}
foreach {type lmin wmin} {
    sg13_lv_nmos 0.13 0.15
    sg13_lv_pmos 0.13 0.15
    sg13_hv_nmos 0.45 0.3
    sg13_hv_pmos 0.4  0.3
} {
    set short [string range $type 5 end]
    foreach dummies {0 1 2} {
        lappend sizes size_${short}_lmin_d$dummies pair \
            [list -type $type -w 1 -l $lmin -fingers 2 -centroid ABBA -dummies $dummies]
        lappend sizes size_${short}_wmin_d$dummies mirror \
            [list -type $type -ratio {1 2} -w $wmin -l 1 -dummies $dummies]
    }
    lappend sizes size_${short}_corner pair \
        [list -type $type -w $wmin -l $lmin -fingers 2 -centroid ABBA -dummies 2]
    foreach w {0.44 0.43} {
        lappend sizes size_${short}_w0[string range $w 2 end] pair \
            [list -type $type -w $w -l $lmin -fingers 2 -centroid ABBA -dummies 1]
    }
}

# cells of random draws
lappend sizes {*}{
    size_draw_a mirror {-type sg13_lv_nmos -ratio {1 1}   -w 1    -l 0.15 -dummies 2}
    size_draw_b pair   {-type sg13_lv_nmos -w 1 -l 0.15 -fingers 2 -centroid ABBA -dummies 2}
    size_draw_c pair   {-type sg13_lv_pmos -w 1 -l 0.13 -fingers 1 -centroid AB   -dummies 2}
    size_draw_d mirror {-type sg13_lv_nmos -ratio {1 1}   -w 1    -l 0.2  -dummies 2}
    size_draw_e mirror {-type sg13_lv_nmos -ratio {1 1 2} -w 3.65 -l 0.15 -dummies 2}
    size_rows_hv_nmos pair {-type sg13_hv_nmos -w 7.87 -l 0.89 -fingers 8 -centroid BAABBAAA/BABABBBA -dummies 1}
    size_rows_hv_pmos pair {-type sg13_hv_pmos -w 0.99 -l 5.94 -fingers 6 -centroid BBB/AAB/AAB/ABA   -dummies 1}
    size_capcc_third  capcc {-unit cap_cmim -ratio {23 27 17} -size 2.94 -dummies 1 -rows 2}
}

# unequal row breaks
foreach type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    foreach dummies {1 2} {
        lappend sizes size_rows_[string range $type 5 end]_d$dummies pair \
            [list -type $type -w 1 -l 0.5 -fingers 8 -centroid BABABBBA/BAABBAAA -dummies $dummies]
    }
}

# rings at their limits
set rings {
    size_ring_ntap_lv_pmos mirror {-type sg13_lv_pmos -ratio {2 4} -w 1.1 -l 0.13 -dummies 1}                {-type ntap -space 2.04}
    size_ring_ntap_hv_pmos pair   {-type sg13_hv_pmos -w 0.5 -l 0.5 -fingers 2 -centroid ABBA -dummies 1}   {-type ntap}
    size_ring_ptap_lv_nmos pair   {-type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1}       {-type ptap}
    size_ring_ptap_hv_nmos pair   {-type sg13_hv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 2}       {-type ptap}
    size_ring_ptap_mirror  mirror {-type sg13_lv_nmos -ratio {1 2} -dummies 0}                             {-type ptap -net B}
    size_ring_ptap_photodiode photodiode {-w 4 -l 4}                                                     {-type ptap}
}

set status [catch {
    package require bohprim
    file mkdir [file join $root build gallery] [file join $root build gds]
    foreach {name proc options} [concat $gallery $sizes] {
        gallery_cell $name $proc {*}$options
    }
    set dir [file join $root build gallery]

    # example pair in ptap ring
    gallery_place gal_cmp_ring gal_cmp_pair pair {-type sg13_lv_pmos -w 1.5 -l 3.2 -fingers 2 -centroid ABBA -dummies 1}
    bohprim::guardring -around gal_cmp_pair -type ptap -dir $dir
    gallery_write gal_cmp_ring

    # nMOS pair in ntap ring
    gallery_place gal_nring gal_nring_pair pair {-type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1}
    bohprim::guardring -around gal_nring_pair -type ntap -dir $dir
    gallery_write gal_nring

    # ringed size cells
    foreach {name proc options ring_options} $rings {
        gallery_ring $name $proc $options $ring_options
    }
} err]
if {$status != 0} {
    puts stderr "gallery: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
