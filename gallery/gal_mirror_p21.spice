* gal_mirror_p21: a pMOS mirror of ratio 2 : 1, sg13_lv_pmos, a unit is two fingers of
* 1 um x 2 um: 4 fingers of reference, 2 of output. D0 is the diode-connected reference.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_mirror_p21 D0 D1 S B
XMR D0 D0 S B sg13_lv_pmos w=1u l=2u ng=1 m=4
XMO D1 D0 S B sg13_lv_pmos w=1u l=2u ng=1 m=2
.ends
