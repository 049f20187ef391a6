#------------------------------------------------------------------------------
# comparator.tcl  Trip distances, thresholds and latency
#------------------------------------------------------------------------------

namespace eval analysis::comparator {}

# EKV gate drive in U_T/kappa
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

# specific current per unit
proc analysis::comparator::unit_ispec {corner device} {
    return [expr {[analysis::device $corner $device ispec_sq] * [analysis::size $device w] / [analysis::size $device l]}]
}

# The trip distance from the reset level is positive for both edges, downwards for ON and
# upwards for OFF.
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

# output volts per e-fold
proc analysis::comparator::volts_per_log {corner iph {overrides {}}} {
    set gain [analysis::differencing::bench_gain $corner $iph]
    if {[dict exists $overrides c1_scale]} {
        # Scale the gain with C1 alone, since the feedback factor barely moves.
        set gain [expr {$gain * [dict get $overrides c1_scale]}]
    }
    return [expr {$gain * [analysis::follower::slope $corner $iph]}]
}

# contrast threshold in percent
proc analysis::comparator::threshold {corner edge iph {overrides {}}} {
    set trip [analysis::comparator::trip $corner $edge $overrides]
    if {$trip <= 0} {
        return 0.0
    }
    set log_change [expr {$trip / [analysis::comparator::volts_per_log $corner $iph $overrides]}]

    # The dark current adds to the photocurrent, so each change is scaled by 1 + I_dark / I_ph.
    set dark [expr {1.0 + [analysis::photoreceptor::dark $corner] / $iph}]
    if {$edge eq "on"} {
        return [expr {(exp($log_change) - 1.0) * $dark * 100.0}]
    }
    return [expr {min(1.0, (1.0 - exp(-$log_change)) * $dark) * 100.0}]
}

# two-pole settling time
proc analysis::comparator::cascade_time {tau_first tau_second share} {
    if {$share <= 0.0} { return 0.0 }
    if {$share >= 1.0} { return Inf }

    # Move equal time constants 0.1 % apart, because the step response divides by their difference.
    if {abs($tau_first - $tau_second) < 1e-3 * $tau_second} {
        set tau_first [expr {$tau_second * 1.001}]
    }

    # bisection on time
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

# latency of a 2x step
proc analysis::comparator::latency {corner edge iph {overrides {}}} {
    set dark [analysis::photoreceptor::dark $corner]
    set after [expr {$edge eq "on" ? 2.0 * $iph : 0.5 * $iph}]
    set step [expr {abs(log(($after + $dark) / ($iph + $dark)))}]
    set final [expr {[analysis::comparator::volts_per_log $corner $iph $overrides] * $step}]
    set trip [analysis::comparator::trip $corner $edge $overrides]
    set share [expr {$trip / $final}]

    # cascaded settling
    set tau_front [expr {[analysis::follower::time_constant $corner]
                         + [analysis::photoreceptor::time_constant $corner $iph]}]
    set tau_amp [analysis::differencing::time_constant $corner]
    set settle [analysis::comparator::cascade_time $tau_front $tau_amp $share]
    if {$settle eq "Inf"} {
        return Inf
    }

    # The output slews vdd/2 on the mean of zero at the trip and the net current at the settled
    # output, which gives C vdd / I.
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
