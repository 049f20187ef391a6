*------------------------------------------------------------------------------
* gal_mirror_n11.spice  Example bias mirror, LVS reference
*------------------------------------------------------------------------------
.subckt gal_mirror_n11 D0 D1 S B
XMR D0 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
XMO D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1 m=2
.ends
