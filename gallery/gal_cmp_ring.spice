*------------------------------------------------------------------------------
* gal_cmp_ring.spice  Example pair in its ptap ring, LVS reference
*------------------------------------------------------------------------------
.subckt gal_cmp_ring DA DB GA GB S B SUB
XMA DA GA S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
XMB DB GB S B sg13_lv_pmos w=1.5u l=3.2u ng=1 m=2
.ends
