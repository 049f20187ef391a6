#------------------------------------------------------------------------------
# devices.tcl  Round device table for the hand-analysis tests
#------------------------------------------------------------------------------

# Every device of one type shares a row, except Md, whose V_GS is 0.1 V lower so that Vs
# sits above 0.4 V, where the thin-oxide kappa no longer changes.
set devices {
    sizes {
        Mfb   {type sg13_lv_nmos w 1.0 l 1.0}
        Mn    {type sg13_hv_nmos w 1.0 l 1.0}
        Mpr   {type sg13_lv_pmos w 1.0 l 4.0}
        Msf1  {type sg13_lv_nmos w 1.0 l 1.0}
        Mb1   {type sg13_hv_nmos w 1.0 l 4.0}
        Minv  {type sg13_hv_nmos w 1.0 l 4.0}
        Md    {type sg13_hv_pmos w 1.0 l 1.0}
        Msf2  {type sg13_lv_nmos w 1.0 l 1.0}
        Mb2   {type sg13_hv_nmos w 1.0 l 4.0}
        Mdp   {type sg13_hv_pmos w 2.0 l 2.0}
        Mdn   {type sg13_hv_nmos w 1.0 l 4.0}
        Mr    {type sg13_hv_pmos w 0.5 l 0.5}
        Mx    {type sg13_hv_pmos w 0.5 l 0.5}
        Mcon  {type sg13_hv_pmos w 2.0 l 2.0}
        Mcoff {type sg13_hv_pmos w 2.0 l 2.0}
        Mson  {type sg13_hv_nmos w 1.0 l 4.0}
        Msoff {type sg13_hv_nmos w 1.0 l 4.0}
        Mlogn {type sg13_hv_nmos w 1.0 l 0.5}
        Mlogp {type sg13_hv_pmos w 0.5 l 0.5}
        Mrefr {type sg13_hv_pmos w 0.5 l 2.0}
        Mclr  {type sg13_hv_pmos w 1.0 l 2.0}
    }
    hand {
        conditions {process tt vdd 1.2 temp 27 res typ cap typ}
        reset {charge -1e-16 switch 2e-16 dummy -3e-16 pedestal 0.007 rise 1e-7 fall 1e-8}
        kit {
            ut            0.025
            mim_area      1.5e-15
            mim_perimeter 4e-17
            rhigh_sheet   1000
            rhigh_end     1000
            tunnel_lv     1e-12
            tunnel_hv     0
            junction_p    1e-19
            junction_p_05 1e-19
            dantenna_c    1e-15
            junction_n    1e-13
            dantenna_leak 1e-18
            ioff_lv_logic 1e-9
            avt_lv_nmos   0.003
            avt_lv_pmos   0.002
            avt_hv_nmos   0.006
            avt_hv_pmos   0.004
        }
        Mfb   {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mn    {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 1e-15 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mpr   {vgs_1n 0.30 kappa 0.80 ispec_sq 2e-07 early 20 cgg 5e-15 cgd 2e-16 cgd_off 2e-16 ioff 2.5e-13 cgg_on 1e-14 vgs_1n_sb4 0.35 kappa_sb4 0.85 vgs_1n_sb8 0.40 kappa_sb8 0.85 ioff_small 1e-14 ijunction_small 1e-15}
        Msf1  {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mb1   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Minv  {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Md    {vgs_1n 0.30 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.50 kappa_sb4 0.75 vgs_1n_sb8 0.60 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Msf2  {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mb2   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mdp   {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mdn   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mr    {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mx    {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mcon  {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mcoff {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mson  {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Msoff {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mlogn {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2e-15 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mlogp {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mrefr {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 2.5e-16 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mclr  {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 5e-16 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
    }
    hot {
        conditions {process tt vdd 1.2 temp 85 res typ cap typ}
        reset {charge -1e-16 switch 2e-16 dummy -3e-16 pedestal 0.007 rise 1e-7 fall 1e-8}
        kit {
            ut            0.03
            mim_area      1.5e-15
            mim_perimeter 4e-17
            rhigh_sheet   1200
            rhigh_end     2200
            tunnel_lv     1e-12
            tunnel_hv     1e-19
            junction_p    1e-19
            junction_p_05 1e-19
            dantenna_c    1e-15
            junction_n    1e-13
            dantenna_leak 1e-10
            ioff_lv_logic 1e-9
            avt_lv_nmos   0.003
            avt_lv_pmos   0.002
            avt_hv_nmos   0.006
            avt_hv_pmos   0.004
        }
        Mfb   {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mn    {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 1e-15 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mpr   {vgs_1n 0.30 kappa 0.80 ispec_sq 2e-07 early 20 cgg 5e-15 cgd 2e-16 cgd_off 2e-16 ioff 2.5e-13 cgg_on 1e-14 vgs_1n_sb4 0.35 kappa_sb4 0.85 vgs_1n_sb8 0.40 kappa_sb8 0.85 ioff_small 1e-14 ijunction_small 1e-15}
        Msf1  {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mb1   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Minv  {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Md    {vgs_1n 0.30 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.50 kappa_sb4 0.75 vgs_1n_sb8 0.60 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Msf2  {vgs_1n 0.30 kappa 0.75 ispec_sq 5e-07 early 10 cgg 2e-15 cgd 5e-16 cgd_off 5e-16 ioff 1e-12 cgg_on 4e-15 vgs_1n_sb4 0.40 kappa_sb4 0.80 vgs_1n_sb8 0.45 kappa_sb8 0.80 ioff_small 1e-14 ijunction_small 1e-16}
        Mb2   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mdp   {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mdn   {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mr    {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mx    {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mcon  {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mcoff {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mson  {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Msoff {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2.5e-16 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mlogn {vgs_1n 0.40 kappa 0.75 ispec_sq 2e-07 early 20 cgg 4e-15 cgd 4e-16 cgd_off 4e-16 ioff 2e-15 cgg_on 8e-15 vgs_1n_sb4 0.50 kappa_sb4 0.80 vgs_1n_sb8 0.55 kappa_sb8 0.82 ioff_small 1e-16 ijunction_small 1e-16}
        Mlogp {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 1e-15 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mrefr {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 2.5e-16 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
        Mclr  {vgs_1n 0.40 kappa 0.70 ispec_sq 1e-07 early 20 cgg 2e-15 cgd 2e-16 cgd_off 2e-16 ioff 5e-16 cgg_on 4e-15 vgs_1n_sb4 0.60 kappa_sb4 0.75 vgs_1n_sb8 0.70 kappa_sb8 0.80 ioff_small 1e-16 ijunction_small 1e-17}
    }
}
