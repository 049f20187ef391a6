#------------------------------------------------------------------------------
# tile_pitch.tcl  Tile pitch of the csdvs pixel
#------------------------------------------------------------------------------

# name   value, then the reason
set pixel {
    pitch  {value 35.0  reason "tile pitch in um; the rhigh link of the surround network runs along it"}
}
