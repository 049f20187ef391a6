*------------------------------------------------------------------------------
* gal_pair_hv.spice  Thick-oxide pMOS pair, LVS reference
*------------------------------------------------------------------------------
.subckt gal_pair_hv DA DB GA GB S B
XMA DA GA S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
XMB DB GB S B sg13_hv_pmos w=0.5u l=0.5u ng=1 m=2
.ends
