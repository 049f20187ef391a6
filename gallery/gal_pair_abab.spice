*------------------------------------------------------------------------------
* gal_pair_abab.spice  Interleaved ABAB nMOS pair, LVS reference
*------------------------------------------------------------------------------
.subckt gal_pair_abab DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=2
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends
