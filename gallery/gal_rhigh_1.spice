*------------------------------------------------------------------------------
* gal_rhigh_1.spice  One rhigh segment along the pixel pitch, LVS reference
*------------------------------------------------------------------------------
.subckt gal_rhigh_1 A B
XR1 A B sub! rhigh w=0.5u l=34.14u
.ends
