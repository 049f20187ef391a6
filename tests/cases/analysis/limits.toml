#------------------------------------------------------------------------------
# limits.toml  Two corners for the hand-analysis tests
#------------------------------------------------------------------------------

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "hand"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "hot"
process = "tt"
vdd = 1.2
temp = 85
