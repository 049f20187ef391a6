*------------------------------------------------------------------------------
* gal_nring.spice  nMOS pair in an ntap ring and its n-well, LVS reference
*------------------------------------------------------------------------------
.subckt gal_nring DA DB GA GB S B GUARD
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=2
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends
