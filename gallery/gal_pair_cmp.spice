* gal_pair_cmp: the pixel's comparator input pair ("bohprimitives: architecture", section 4, item 7):
* sg13_lv_pmos, fingers of 1.5 um x 3.2 um, two fingers per device in ABBA, shared source.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_pair_cmp DA DB GA GB S B
XMA DA GA S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
XMB DB GB S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
.ends
