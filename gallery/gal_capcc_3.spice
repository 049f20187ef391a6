*------------------------------------------------------------------------------
* gal_capcc_3.spice  MIM array of C1, Ch and C2 of the pixel, LVS reference
*------------------------------------------------------------------------------
.subckt gal_capcc_3 C1 C2 C3 B
XC1 C1 B cap_cmim w=2.2u l=2.2u m=60
XC2 C2 B cap_cmim w=2.2u l=2.2u m=58
XC3 C3 B cap_cmim w=2.2u l=2.2u m=3
.ends
