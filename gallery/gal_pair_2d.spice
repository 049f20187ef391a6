*------------------------------------------------------------------------------
* gal_pair_2d.spice  Two-row common-centroid nMOS pair, LVS reference
*------------------------------------------------------------------------------
.subckt gal_pair_2d DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=4
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=4
.ends
