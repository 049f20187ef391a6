#------------------------------------------------------------------------------
# comparator.tcl  Trip distances, thresholds and latency
#------------------------------------------------------------------------------

namespace eval analysis::comparator {}

# EKV gate drive of an inversion coefficient, in units of U_T / kappa: 2 ln(exp(sqrt(IC)) - 1),
# which is ln(IC) in weak inversion
proc analysis::comparator::drive {inversion} {
    if {$inversion <= 0} {
        error "analysis: an inversion coefficient must be positive, not $inversion"
    }
    set root [expr {sqrt($inversion)}]
    if {$root < 1e-3} {
        return [expr {log($inversion)}]
    }
    return [expr {2.0 * log(exp($root) - 1.0)}]
}

# specific current of one unit of a device
proc analysis::comparator::unit_ispec {corner device} {
    return [expr {[analysis::device $corner $device ispec_sq] * [analysis::size $device w] / [analysis::size $device l]}]
}

# Output swing from the reset level to a comparator's trip, in V: positive for ON (downwards)
# and OFF (upwards). Each comparator input is a count of Mdp's unit, so its trip is where its
# current per unit meets its sink current per unit.
proc analysis::comparator::trip {corner edge {overrides {}}} {
    set bias [dict merge [dict create i_dn [analysis::bias i_dn] i_on [analysis::bias i_on] i_off [analysis::bias i_off]] $overrides]
    set reset [expr {[dict get $bias i_dn] / [analysis::size Mdp m]}]
    switch -- $edge {
        on  { set input Mcon;  set sink [expr {[dict get $bias i_on]  / [analysis::size Mcon m]}] }
        off { set input Mcoff; set sink [expr {[dict get $bias i_off] / [analysis::size Mcoff m]}] }
        default { error "analysis: edge must be on or off, not $edge" }
    }
    set difference [expr {[analysis::comparator::drive [expr {$sink / [analysis::comparator::unit_ispec $corner $input]}]]
                          - [analysis::comparator::drive [expr {$reset / [analysis::comparator::unit_ispec $corner Mdp]}]]}]
    set volts [expr {[analysis::corner_thermal_voltage $corner] / [analysis::device $corner Mdp kappa] * $difference}]
    return [expr {$edge eq "on" ? $volts : -$volts}]
}

# output change per unit change of ln I_ph in a single-pixel bench
proc analysis::comparator::volts_per_log {corner iph {overrides {}}} {
    set gain [analysis::differencing::bench_gain $corner $iph]
    if {[dict exists $overrides c1_scale]} {
        # C1 scaled: the closed-loop gain follows C1 at a nearly unchanged feedback factor
        set gain [expr {$gain * [dict get $overrides c1_scale]}]
    }
    return [expr {$gain * [analysis::follower::slope $corner $iph]}]
}

# Contrast threshold in percent of the photocurrent, from the trip and the gain. The pixel sees
# the photocurrent and the dark current together, so a trip at a change x of ln I needs a
# photocurrent change (e^x - 1) (1 + I_dark / I_ph).
proc analysis::comparator::threshold {corner edge iph {overrides {}}} {
    set trip [analysis::comparator::trip $corner $edge $overrides]
    if {$trip <= 0} {
        return 0.0
    }
    set log_change [expr {$trip / [analysis::comparator::volts_per_log $corner $iph $overrides]}]
    set dark [expr {1.0 + [analysis::photoreceptor::dark $corner] / $iph}]
    if {$edge eq "on"} {
        return [expr {(exp($log_change) - 1.0) * $dark * 100.0}]
    }
    return [expr {min(1.0, (1.0 - exp(-$log_change)) * $dark) * 100.0}]
}

# time for two cascaded first-order stages to reach a share of their final step
proc analysis::comparator::cascade_time {tau_first tau_second share} {
    if {$share <= 0.0} { return 0.0 }
    if {$share >= 1.0} { return Inf }
    if {abs($tau_first - $tau_second) < 1e-3 * $tau_second} {
        set tau_first [expr {$tau_second * 1.001}]
    }
    set low 0.0
    set high [expr {50.0 * ($tau_first + $tau_second)}]
    for {set step 0} {$step < 200} {incr step} {
        set time [expr {($low + $high) / 2.0}]
        set value [expr {1.0 - ($tau_first * exp(-$time / $tau_first) - $tau_second * exp(-$time / $tau_second))
                                / ($tau_first - $tau_second)}]
        if {$value < $share} { set low $time } else { set high $time }
    }
    return [expr {($low + $high) / 2.0}]
}

# Latency of a 2x step in us. The front end (photoreceptor and Vp+ into C1) and the amplifier
# settle in cascade to the trip; the comparator output then slews to vdd/2 on the mean of the
# net current at the trip (zero) and at the settled output, where the input has overdriven its
# sink by the rest of the step. Inf when the output never reaches the trip.
proc analysis::comparator::latency {corner edge iph {overrides {}}} {
    set dark [analysis::photoreceptor::dark $corner]
    set after [expr {$edge eq "on" ? 2.0 * $iph : 0.5 * $iph}]
    set step [expr {abs(log(($after + $dark) / ($iph + $dark)))}]
    set final [expr {[analysis::comparator::volts_per_log $corner $iph $overrides] * $step}]
    set trip [analysis::comparator::trip $corner $edge $overrides]
    set share [expr {$trip / $final}]
    set tau_front [expr {[analysis::follower::time_constant $corner]
                         + [analysis::photoreceptor::time_constant $corner $iph]}]
    set tau_amp [analysis::differencing::time_constant $corner]
    set settle [analysis::comparator::cascade_time $tau_front $tau_amp $share]
    if {$settle eq "Inf"} {
        return Inf
    }

    # comparator slew on its net current
    set bias [dict merge [dict create i_on [analysis::bias i_on] i_off [analysis::bias i_off]] $overrides]
    set sink [dict get $bias [expr {$edge eq "on" ? "i_on" : "i_off"}]]
    set overdrive [expr {[analysis::device $corner Mdp kappa] * ($final - $trip) / [analysis::corner_thermal_voltage $corner]}]
    if {$edge eq "on"} {
        set net [expr {$sink * (exp(min($overdrive, 50.0)) - 1.0)}]
    } else {
        set net [expr {$sink * (1.0 - exp(-$overdrive))}]
    }
    set slew [expr {[analysis::passive cnode] * [analysis::vdd $corner] / $net}]
    return [expr {($settle + $slew) * 1e6}]
}
