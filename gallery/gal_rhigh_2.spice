*------------------------------------------------------------------------------
* gal_rhigh_2.spice  Two rhigh segments in series along the pixel pitch, LVS reference
*------------------------------------------------------------------------------
.subckt gal_rhigh_2 A B
XR1 A J1 sub! rhigh w=0.5u l=34.14u
XR2 J1 B sub! rhigh w=0.5u l=34.14u
.ends
