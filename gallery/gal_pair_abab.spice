*------------------------------------------------------------------------------
* gal_pair_abab.spice  Interleaved ABAB nMOS pair, LVS reference
*------------------------------------------------------------------------------
* Keep this netlist apart from the layout code, so that LVS checks the generator.
.subckt gal_pair_abab DA DB GA GB S B
XMA DA GA S B sg13_lv_nmos w=1u l=1u ng=1 m=2
XMB DB GB S B sg13_lv_nmos w=1u l=1u ng=1 m=2
.ends
