#------------------------------------------------------------------------------
# bias.tcl  Round bias references for the hand-analysis tests
#------------------------------------------------------------------------------

# name in A
set bias {}
dict set bias i_pr    1e-9
dict set bias i_sf1   1e-9
dict set bias i_sf2   1e-9
dict set bias i_dn    1e-9
dict set bias i_on    10e-9
dict set bias i_off   0.4e-9
dict set bias i_refr  0.1e-9
