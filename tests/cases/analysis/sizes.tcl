#------------------------------------------------------------------------------
# sizes.tcl  Round device sizes for the hand-analysis tests
#------------------------------------------------------------------------------

# name   type, size in um and count
set sizes {
    Mfb    {type sg13_lv_nmos  w 1.0  l 1.0  m 1}
    Mn     {type sg13_hv_nmos  w 1.0  l 1.0  m 1}
    Mpr    {type sg13_lv_pmos  w 1.0  l 4.0  m 1}
    Msf1   {type sg13_lv_nmos  w 1.0  l 1.0  m 1}
    Mb1    {type sg13_hv_nmos  w 1.0  l 4.0  m 1}
    Minv   {type sg13_hv_nmos  w 1.0  l 4.0  m 2}
    Md     {type sg13_hv_pmos  w 1.0  l 1.0  m 1}
    Msf2   {type sg13_lv_nmos  w 1.0  l 1.0  m 1}
    Mb2    {type sg13_hv_nmos  w 1.0  l 4.0  m 1}
    Mdp    {type sg13_hv_pmos  w 2.0  l 2.0  m 1}
    Mdn    {type sg13_hv_nmos  w 1.0  l 4.0  m 1}
    Mr     {type sg13_hv_pmos  w 0.5  l 0.5  m 1}
    Mx     {type sg13_hv_pmos  w 0.5  l 0.5  m 2}
    Mcon   {type sg13_hv_pmos  w 2.0  l 2.0  m 1}
    Mcoff  {type sg13_hv_pmos  w 2.0  l 2.0  m 4}
    Mson   {type sg13_hv_nmos  w 1.0  l 4.0  m 1}
    Msoff  {type sg13_hv_nmos  w 1.0  l 4.0  m 1}
    Mrefr  {type sg13_hv_pmos  w 0.5  l 2.0  m 1}
    Mclr   {type sg13_hv_pmos  w 1.0  l 2.0  m 1}
    Mlogn  {type sg13_hv_nmos  w 1.0  l 0.5  m 1}
    Mlogp  {type sg13_hv_pmos  w 0.5  l 0.5  m 1}
}

# name   value
set passives {
    unit_w        {value 2.0}
    c1_units      {value 20}
    ch_units      {value 20}
    c2_units      {value 2}
    cpr_units     {value 2}
    pd_side       {value 4.0}
    rhigh_w       {value 1.0}
    rhigh_l       {value 199.0}
    cnode         {value 1e-14}
    logic_off     {value 10}
}
