*------------------------------------------------------------------------------
* gal_mirror_n14.spice  nMOS mirror of ratio 1:4, LVS reference
*------------------------------------------------------------------------------
.subckt gal_mirror_n14 D0 D1 S B
XMR D0 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
XMO D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=8
.ends
