*------------------------------------------------------------------------------
* gal_mirror_p21.spice  pMOS mirror of ratio 2:1, LVS reference
*------------------------------------------------------------------------------
.subckt gal_mirror_p21 D0 D1 S B
XMR D0 D0 S B sg13_lv_pmos w=1u l=2u ng=1 m=4
XMO D1 D0 S B sg13_lv_pmos w=1u l=2u ng=1 m=2
.ends
