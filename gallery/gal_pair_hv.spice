* gal_pair_hv: a thick-oxide pMOS pair in ABBA, the device the hand analysis may put at the
* amplifier input ("Design review of the architecture", P1): sg13_hv_pmos, fingers of 0.5 um x 0.5 um, two per device.
* The LVS schematic of the gallery cell, written apart from the layout code.
.subckt gal_pair_hv DA DB GA GB S B
XMA DA GA S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
XMB DB GB S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
.ends
