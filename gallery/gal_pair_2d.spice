* gal_pair_2d: an nMOS pair in the 2-D common-centroid pattern ABBA over BAAB,
* sg13_lv_nmos, fingers of 1 um x 1 um, four fingers per device, shared source.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_pair_2d DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=4
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=4
.ends
