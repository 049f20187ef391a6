#------------------------------------------------------------------------------
# photoreceptor.tcl  Photoreceptor levels and bandwidth
#------------------------------------------------------------------------------

namespace eval analysis::photoreceptor {}

# photodiode dark current
proc analysis::photoreceptor::dark {corner} {
    # Take the whole-diode leak, because the soft-breakdown term of dantenna barely scales with size.
    return [analysis::kit $corner dantenna_leak]
}

# current through Mfb
proc analysis::photoreceptor::total {corner iph} {
    return [expr {$iph + [analysis::photoreceptor::dark $corner]}]
}

# pd and Vpr levels
proc analysis::photoreceptor::levels {corner iph} {
    set pd  [analysis::vgs $corner Mn [analysis::bias i_pr]]
    set vpr [expr {$pd + [analysis::vgs $corner Mfb [analysis::photoreceptor::total $corner $iph] $pd]}]
    return [dict create pd $pd vpr $vpr]
}

# capacitance between pd and Vpr
proc analysis::photoreceptor::cpr {corner} {
    return [expr {[analysis::passive cpr_units] * [analysis::unit_cap $corner]}]
}

# pd capacitance to ground
proc analysis::photoreceptor::cpd {corner} {
    set side [analysis::passive pd_side]
    return [expr {[analysis::kit $corner dantenna_c] * $side * $side + [analysis::device $corner Mn cgg]}]
}

# loop gain G_m R_o
proc analysis::photoreceptor::loop_gain {corner} {
    set current [analysis::bias i_pr]
    set gm [expr {[analysis::device $corner Mn kappa] * $current / [analysis::corner_thermal_voltage $corner]}]
    set go [expr {$current / [analysis::device $corner Mn early] + $current / [analysis::device $corner Mpr early]}]
    return [expr {$gm / $go}]
}

# feedback transconductance of Mfb
proc analysis::photoreceptor::gm {corner iph} {
    set pd [dict get [analysis::photoreceptor::levels $corner $iph] pd]
    set current [analysis::photoreceptor::total $corner $iph]
    return [expr {[analysis::at_vsb $corner Mfb kappa $pd] * $current / [analysis::corner_thermal_voltage $corner]}]
}

# Bandwidth from "Pixel Design of Gain-Boosted Event-Based Vision Sensor to Control Event Noise
# and Latency at Low Illuminance", section II.2, equation (4).
proc analysis::photoreceptor::bandwidth {corner iph} {
    set gm  [analysis::photoreceptor::gm $corner $iph]
    set cpr [analysis::photoreceptor::cpr $corner]
    set cpd [analysis::photoreceptor::cpd $corner]
    set gain [analysis::photoreceptor::loop_gain $corner]
    return [expr {$gm / (2.0 * acos(-1) * ($cpr + $cpd / (1.0 + $gain)))}]
}

proc analysis::photoreceptor::time_constant {corner iph} {
    return [expr {1.0 / (2.0 * acos(-1) * [analysis::photoreceptor::bandwidth $corner $iph])}]
}
