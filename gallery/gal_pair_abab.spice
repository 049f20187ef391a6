* gal_pair_abab: an nMOS pair in the 1-D pattern ABAB (not common-centroid),
* sg13_lv_nmos, fingers of 1 um x 1 um, two fingers per device, shared source.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_pair_abab DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=2
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends
