# gallery.tcl: typical instances of every bohprim primitive, the sizes of the csdvs pixel among
# them. Run from the repository's root inside Magic with the sg13g2 technology:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc gallery/gallery.tcl
# Writes build/gallery/<cell>.mag, .sym, .spice and build/gds/<cell>.gds. Each cell has its
# LVS schematic in gallery/<cell>.spice, written apart from this code. Exits 1 on any error.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bohprim]

proc gallery_cell {name proc args} {
    global root
    bohprim::$proc $name {*}$args -dir [file join $root build gallery]
    load $name
    gds write [file join $root build gds $name.gds]
    puts "gallery: $name"
}

set status [catch {
    package require bohprim
    file mkdir [file join $root build gallery] [file join $root build gds]
    # the pixel's comparator input pair ("bohprimitives: architecture", section 4, item 7), as a user types it
    gallery_cell gal_pair_cmp pair -type sg13_lv_pmos -w 1.5 -l 3.2 -fingers 2 -centroid ABBA -dummies 1
    # an nMOS pair in ABAB: interleaved, not common-centroid (its offset is stated by a test)
    gallery_cell gal_pair_abab pair -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABAB -dummies 1
    # the 2-D common-centroid pattern
    gallery_cell gal_pair_2d pair -type sg13_lv_nmos -w 1 -l 1 -fingers 4 -centroid ABBA/BAAB -dummies 1
    # thick-oxide pMOS, as the hand analysis may put at the amplifier input ("Design review of the architecture", P1)
    gallery_cell gal_pair_hv pair -type sg13_hv_pmos -w 0.5 -l 0.5 -fingers 2 -centroid ABBA -dummies 1
    # the comparator bias mirror Mb, as a user types it
    gallery_cell gal_mirror_n11 mirror -type sg13_lv_nmos -ratio {1 1} -dummies 1
    gallery_cell gal_mirror_n14 mirror -type sg13_lv_nmos -ratio {1 4} -dummies 1
    gallery_cell gal_mirror_p21 mirror -type sg13_lv_pmos -ratio {2 1} -dummies 1
} err]
if {$status != 0} {
    puts stderr "gallery: $err"
    puts stderr $::errorInfo
    exit 1
}
exit 0
