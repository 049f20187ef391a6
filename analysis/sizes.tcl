#------------------------------------------------------------------------------
# sizes.tcl  Device sizes of the csdvs pixel
#------------------------------------------------------------------------------

# device sizes in um
set sizes {
    Mfb    {type sg13_lv_nmos  w 1.0  l 2.0   m 1  reason "feedback device in weak inversion up to 25 nA, with its source on pd"}
    Mn     {type sg13_hv_nmos  w 1.0  l 2.0   m 1  reason "photoreceptor amplifier in thick oxide, which lifts pd to 0.35-0.55 V so that Vpr keeps 4 U_T at 0.1 nA and ff_85"}
    Mpr    {type sg13_lv_pmos  w 0.5  l 4.0   m 1  reason "photoreceptor load, mirror of i_pr, long for output resistance"}
    Msf1   {type sg13_lv_nmos  w 1.0  l 2.0   m 1  reason "centre follower, same type and size as Mfb, so Vp+ - pd = U_T ln(I_ph/i_sf1)"}
    Mb1    {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "centre follower sink in thick oxide, so the mirror holds from pA to nA at ff_85"}
    Minv   {type sg13_hv_nmos  w 1.0  l 8.0   m 1  reason "turned inverter on Vp+ of the same type as Mn, whose W/L of 1/8 of Mn sets 0.4 i_pr at 1 nA"}
    Md     {type sg13_hv_pmos  w 1.0  l 1.0   m 1  reason "inverter diode load to VDD in thick oxide, which holds Vp- 0.3-0.6 V below VDD so that Msf2 keeps its headroom at ff_85"}
    Msf2   {type sg13_lv_nmos  w 1.0  l 2.0   m 1  reason "surround follower (2T transconductor) driving vs"}
    Mb2    {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "surround follower sink, sets G = i_sf2 / U_T"}
    Mdp    {type sg13_hv_pmos  w 1.5  l 1.5   m 1  reason "differencing amplifier input on the floating node, in thick oxide to carry no gate current"}
    Mdn    {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "differencing amplifier sink, mirror of i_dn"}
    Mr     {type sg13_hv_pmos  w 0.3  l 0.6   m 1  reason "reset switch, well tied to the amplifier output"}
    Mx     {type sg13_hv_pmos  w 0.3  l 0.45  m 1  reason "reset charge dummy, source and drain on the floating node, gate on the inverted reset"}
    Mcon   {type sg13_hv_pmos  w 1.5  l 1.5   m 1  reason "ON comparator input, one unit of Mdp"}
    Mcoff  {type sg13_hv_pmos  w 1.5  l 1.5   m 4  reason "OFF comparator input, four units of Mdp, so the OFF sink carries 4x the current"}
    Mson   {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "ON comparator sink, mirror of i_on"}
    Msoff  {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "OFF comparator sink, mirror of i_off"}
    Mrefr  {type sg13_hv_pmos  w 0.3  l 2.0   m 1  reason "refractory source of the self-timed reset, mirror of i_refr"}
    Mclr   {type sg13_hv_pmos  w 0.3  l 2.0   m 1  reason "clear pull-up, mirror of i_refr against three nMOS, so the clear has no series stack"}
    Mlatp  {type sg13_hv_pmos  w 0.3  l 2.0   m 1  reason "latch pull-up, weak, so that the set and clear nMOS overturn it at every corner"}
    Mset   {type sg13_hv_nmos  w 0.6  l 0.5   m 1  reason "latch set and clear nMOS, eight times the squares of Mlatp"}
    Mlogn  {type sg13_hv_nmos  w 0.3  l 0.5   m 1  reason "event and reset logic nMOS in thick oxide, which leaks only pA when off at ff_85"}
    Mlogp  {type sg13_hv_pmos  w 0.3  l 0.5   m 1  reason "event and reset logic pMOS"}
}

# Each bias cell master has the size of the pixel devices it mirrors, so the
# pixel's branch currents are the references of the bias set.
set masters {
    Mbias_pr    {type sg13_lv_pmos  w 0.5  l 4.0   m 1  reason "master of Mpr"}
    Mbias_refr  {type sg13_hv_pmos  w 0.3  l 2.0   m 1  reason "master of Mrefr and Mclr"}
    Mbias_sf1   {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "master of Mb1"}
    Mbias_sf2   {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "master of Mb2"}
    Mbias_dn    {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "master of Mdn"}
    Mbias_on    {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "master of Mson"}
    Mbias_off   {type sg13_hv_nmos  w 1.0  l 4.0   m 1  reason "master of Msoff"}
}

# passive values and estimates
set passives {
    unit_w       {value 2.2     reason "MIM unit side in um, the minimum at which bohprim::capcc can change net within a column, and every capacitor of the amplifier is a count of this unit"}
    c1_units     {value 60      reason "C1 = 20 C2"}
    ch_units     {value 58      reason "Ch = C1 / (surround gain), rounded to a unit"}
    c2_units     {value 3       reason "three units, so the reset step and the drift it drives keep the leak rate under 1 Hz"}
    cpr_units    {value 2       reason "C_pr between pd and Vpr dominates the pd node, so the Miller result holds"}
    pd_side      {value 4.0     reason "photodiode side in um (dantenna)"}
    rhigh_w      {value 0.5     reason "rhigh link width in um"}
    rhigh_l      {value 68.28   reason "rhigh link length in um, the two 34.14 um bodies of bohprim::rhigh -segments 2 at the 35 um pitch"}
    cnode        {value 8e-15   reason "comparator output node capacitance in F: the drains of four input units, the sink and the next gate"}
    logic_off    {value 16      reason "off devices of each type in the event and reset logic at rest, counted as the nMOS of the schematic (16, against 9 off pMOS)"}
}
