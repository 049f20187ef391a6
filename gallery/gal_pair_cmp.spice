*------------------------------------------------------------------------------
* gal_pair_cmp.spice  Example input pair, LVS reference
*------------------------------------------------------------------------------
.subckt gal_pair_cmp DA DB GA GB S B
XMA DA GA S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
XMB DB GB S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
.ends
