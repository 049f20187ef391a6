#------------------------------------------------------------------------------
# differencing.tcl  Switched-capacitor differencing amplifier
#------------------------------------------------------------------------------

namespace eval analysis::differencing {}

# capacitor from its units
proc analysis::differencing::capacitance {corner name} {
    return [expr {[analysis::passive ${name}_units] * [analysis::unit_cap $corner]}]
}

# everything on the floating node
proc analysis::differencing::input_capacitance {corner} {
    set total 0.0
    foreach name {c1 ch c2} {
        set total [expr {$total + [analysis::differencing::capacitance $corner $name]}]
    }
    return [expr {$total + [analysis::device $corner Mdp cgg] * [analysis::size Mdp m]}]
}

# amplifier output load
proc analysis::differencing::output_capacitance {corner} {
    set c2 [analysis::differencing::capacitance $corner c2]
    set input [analysis::differencing::input_capacitance $corner]
    set gates [expr {[analysis::device $corner Mcon cgg] * [analysis::size Mcon m]
                     + [analysis::device $corner Mcoff cgg] * [analysis::size Mcoff m]}]
    return [expr {$gates + $c2 * ($input - $c2) / $input}]
}

# Ch units for cancellation
proc analysis::differencing::ch_units_needed {corner iph} {
    return [expr {[analysis::passive c1_units] / [analysis::surround::gain $corner $iph]}]
}

# single-stage open-loop gain
proc analysis::differencing::open_loop_gain {corner} {
    set current [analysis::bias i_dn]
    set gm [expr {[analysis::device $corner Mdp kappa] * $current / [analysis::corner_thermal_voltage $corner]}]
    set go [expr {$current / [analysis::device $corner Mdp early] + $current / [analysis::device $corner Mdn early]}]
    return [expr {$gm / $go}]
}

# feedback factor C2 / C_in
proc analysis::differencing::feedback {corner} {
    return [expr {[analysis::differencing::capacitance $corner c2] / [analysis::differencing::input_capacitance $corner]}]
}

# closed-loop gain, finite A0
proc analysis::differencing::closed_loop_gain {corner} {
    set ratio [expr {[analysis::passive c1_units] / double([analysis::passive c2_units])}]
    set loop  [expr {[analysis::differencing::open_loop_gain $corner] * [analysis::differencing::feedback $corner]}]
    return [expr {$ratio / (1.0 + 1.0 / $loop)}]
}

# open-loop gain needed
proc analysis::differencing::gain_needed {corner share} {
    return [expr {$share / (1.0 - $share) / [analysis::differencing::feedback $corner]}]
}

# single-pixel testbench gain
proc analysis::differencing::bench_gain {corner iph} {
    set c1 [analysis::passive c1_units]
    set ch [analysis::passive ch_units]
    set surround [expr {[analysis::surround::gain $corner $iph] * [analysis::surround::held_share $corner]}]
    return [expr {[analysis::differencing::closed_loop_gain $corner] * ($c1 - $ch * $surround) / $c1}]
}

# reset level, Mdp at i_dn
proc analysis::differencing::reset_level {corner} {
    return [expr {[analysis::vdd $corner] - [analysis::vgs $corner Mdp [analysis::bias i_dn]]}]
}

# closed-loop time constant
proc analysis::differencing::time_constant {corner} {
    set gm [expr {[analysis::device $corner Mdp kappa] * [analysis::bias i_dn] / [analysis::corner_thermal_voltage $corner]}]
    return [expr {[analysis::differencing::output_capacitance $corner] / ([analysis::differencing::feedback $corner] * $gm)}]
}

# amplifier MIM area
proc analysis::differencing::area {} {
    set units 0
    foreach name {c1 ch c2} {
        incr units [analysis::passive ${name}_units]
    }
    set side [analysis::passive unit_w]
    return [expr {$units * $side * $side}]
}
