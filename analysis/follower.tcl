#------------------------------------------------------------------------------
# follower.tcl  Centre source follower Vp+
#------------------------------------------------------------------------------

namespace eval analysis::follower {}

# Vp+ at a photocurrent; Msf1 has its source on Vp+
proc analysis::follower::vpp {corner iph} {
    set vpr [dict get [analysis::photoreceptor::levels $corner $iph] vpr]
    set current [analysis::bias i_sf1]
    return [analysis::fixed_point [list expr "$vpr - \[analysis::vgs $corner Msf1 $current \$x\]"] 0.4]
}

# change of Vp+ per unit change of ln I_ph
# Mfb and Msf1 share their gate and type, so Vp+ - pd = U_T ln(I_ph / i_sf1) up to the
# ratio of their kappas at their own source voltages. Mfb nears moderate inversion at
# 25 nA, where its V_GS rises faster than U_T / kappa per e-fold (the EKV slope).
proc analysis::follower::slope {corner iph} {
    set levels [analysis::photoreceptor::levels $corner $iph]
    set vpp    [analysis::follower::vpp $corner $iph]
    set kappa_fb [analysis::at_vsb $corner Mfb  kappa [dict get $levels pd]]
    set kappa_sf [analysis::at_vsb $corner Msf1 kappa $vpp]
    set moderate [analysis::log_slope [analysis::inversion $corner Mfb \
        [analysis::photoreceptor::total $corner $iph]]]
    return [expr {[analysis::corner_thermal_voltage $corner] * $kappa_sf / $kappa_fb * $moderate}]
}

# settling time constant of Vp+ into C1 and the rest of the floating node in series
proc analysis::follower::time_constant {corner} {
    set current [analysis::bias i_sf1]
    set c1 [analysis::differencing::capacitance $corner c1]
    set rest [expr {[analysis::differencing::input_capacitance $corner] - $c1}]
    set load [expr {$c1 * $rest / ($c1 + $rest)}]
    set gm [expr {$current / [analysis::corner_thermal_voltage $corner]}]
    return [expr {$load / $gm}]
}
