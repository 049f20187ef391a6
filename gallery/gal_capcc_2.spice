*------------------------------------------------------------------------------
* gal_capcc_2.spice  MIM array of two capacitors 20:1, LVS reference
*------------------------------------------------------------------------------
.subckt gal_capcc_2 C1 C2 B
XC1 C1 B cap_cmim w=2.2u l=2.2u m=20
XC2 C2 B cap_cmim w=2.2u l=2.2u m=1
.ends
