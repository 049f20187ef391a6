* gal_mirror_n11: the comparator bias mirror Mb ("bohprimitives: architecture", section 4, item 7): sg13_lv_nmos,
* ratio 1 : 1, a unit is two fingers of 1 um x 2 um; D0 is the diode-connected reference.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_mirror_n11 D0 D1 S B
XMR D0 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
XMO D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends
