#------------------------------------------------------------------------------
# typ.tcl  Typical bias references of the csdvs pixel
#------------------------------------------------------------------------------

# reference currents in A
set bias {}
dict set bias i_pr    4e-9     ;# photoreceptor load (pMOS)
dict set bias i_sf1   3e-9     ;# centre follower sink
dict set bias i_sf2   3e-9     ;# surround follower sink
dict set bias i_dn    8e-9     ;# differencing amplifier sink
dict set bias i_on    80e-9    ;# ON comparator sink
dict set bias i_off   1.5e-9   ;# OFF comparator sink
dict set bias i_refr  0.1e-9   ;# self-timed reset refractory
