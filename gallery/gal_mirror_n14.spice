* gal_mirror_n14: an nMOS mirror of ratio 1 : 4, sg13_lv_nmos, a unit is two fingers of
* 1 um x 2 um: 2 fingers of reference, 8 of output. D0 is the diode-connected reference.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_mirror_n14 D0 D1 S B
XMR D0 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
XMO D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=8
.ends
