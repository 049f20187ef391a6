#------------------------------------------------------------------------------
# follower.tcl  Centre source follower Vp+
#------------------------------------------------------------------------------

namespace eval analysis::follower {}

# Vp+ with body effect
proc analysis::follower::vpp {corner iph} {
    set vpr [dict get [analysis::photoreceptor::levels $corner $iph] vpr]
    set current [analysis::bias i_sf1]
    return [analysis::fixed_point [list expr "$vpr - \[analysis::vgs $corner Msf1 $current \$x\]"] 0.4]
}

# Vp+ per e-fold of I_ph
proc analysis::follower::slope {corner iph} {
    set levels [analysis::photoreceptor::levels $corner $iph]
    set vpp    [analysis::follower::vpp $corner $iph]
    set kappa_fb [analysis::at_vsb $corner Mfb  kappa [dict get $levels pd]]
    set kappa_sf [analysis::at_vsb $corner Msf1 kappa $vpp]

    # Mfb and Msf1 share gate and type, so the slope is U_T times the ratio of their kappas.
    # Mfb nears moderate inversion at 25 nA, where the EKV slope widens it.
    set moderate [analysis::log_slope [analysis::inversion $corner Mfb \
        [analysis::photoreceptor::total $corner $iph]]]
    return [expr {[analysis::corner_thermal_voltage $corner] * $kappa_sf / $kappa_fb * $moderate}]
}

# Vp+ settling time constant
proc analysis::follower::time_constant {corner} {
    set current [analysis::bias i_sf1]
    set c1 [analysis::differencing::capacitance $corner c1]
    set rest [expr {[analysis::differencing::input_capacitance $corner] - $c1}]
    set load [expr {$c1 * $rest / ($c1 + $rest)}]
    set gm [expr {$current / [analysis::corner_thermal_voltage $corner]}]
    return [expr {$load / $gm}]
}
