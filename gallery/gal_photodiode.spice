*------------------------------------------------------------------------------
* gal_photodiode.spice  Pixel photodiode, 4 x 4 um dantenna, LVS reference
*------------------------------------------------------------------------------
.subckt gal_photodiode K SUB
XD SUB K dantenna w=4u l=4u
.ends
