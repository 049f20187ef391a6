#------------------------------------------------------------------------------
# leak.tcl  Currents into the floating node and the leak rate
#------------------------------------------------------------------------------

namespace eval analysis::leak {
    variable simpson 16   ;# intervals per averaging window
}

#------------------------------------------------------------------------------
# currents
#------------------------------------------------------------------------------

# junction currents at full reverse bias
proc analysis::leak::saturation {corner} {
    set ut [analysis::corner_thermal_voltage $corner]

    # The 10 mV leaks grow as 1 - exp(-step / U_T), because the wells of Mr and Mx sit on the
    # output. Mx has source and drain on the node, so it counts two junctions.
    set full  [expr {1.0 / (1.0 - exp(-0.01 / $ut))}]
    set reset [expr {[analysis::device $corner Mr ioff_small] * [analysis::size Mr m] * $full}]
    set dummy [expr {2.0 * [analysis::device $corner Mx ijunction_small] * [analysis::size Mx m] * $full}]
    set gate  [expr {[analysis::kit $corner tunnel_hv] * [analysis::size Mdp w] * [analysis::size Mdp l] * [analysis::size Mdp m]}]
    return [dict create reset $reset dummy $dummy gate $gate]
}

# currents into the floating node
proc analysis::leak::currents {corner step} {
    set share [expr {1.0 - exp(-$step / [analysis::corner_thermal_voltage $corner])}]
    set full  [analysis::leak::saturation $corner]
    set reset [expr {[dict get $full reset] * $share}]
    set dummy [expr {[dict get $full dummy] * $share}]
    set gate  [dict get $full gate]
    return [dict create reset $reset dummy $dummy gate $gate total [expr {$reset + $dummy + $gate}]]
}

#------------------------------------------------------------------------------
# pedestal
#------------------------------------------------------------------------------

# C2 as the floating node charge sees it
proc analysis::leak::holding {corner} {
    # The amplifier holds the floating node within 1 / (A0 + 1) of the pedestal, so the rest of
    # the node takes a small share of any charge.
    set c2    [analysis::differencing::capacitance $corner c2]
    set input [analysis::differencing::input_capacitance $corner]
    set gain  [analysis::differencing::open_loop_gain $corner]
    return [expr {$c2 + ($input - $c2) / ($gain + 1.0)}]
}

# reset pedestal from the measured charge
proc analysis::leak::pedestal {corner} {
    return [expr {-[analysis::reset $corner charge] / [analysis::leak::holding $corner]}]
}

# channel charge estimate per part
proc analysis::leak::charge_estimate {corner} {
    # The gates swing rail to rail with the floating node at the reset level, and each overlap
    # couples the whole swing. Nearly all of the channel of either device goes to or comes from
    # the floating node, because its capacitance is far the larger during the edge.
    set vdd    [analysis::vdd $corner]
    set source [analysis::differencing::reset_level $corner]
    set ut     [analysis::corner_thermal_voltage $corner]
    foreach device {Mr Mx} {
        set overlap   [analysis::device $corner $device cgd_off]
        set channel   [expr {[analysis::device $corner $device cgg_on] - 2.0 * $overlap}]
        set squares   [expr {[analysis::size $device w] / [analysis::size $device l]}]
        set threshold [expr {[analysis::device $corner $device vgs_1n] + $ut / [analysis::device $corner $device kappa]
                             * log([analysis::device $corner $device ispec_sq] * $squares / 1e-9)}]
        set units     [analysis::size $device m]
        set charge($device)   [expr {$units * $channel * max(0.0, $source - $threshold)}]
        set coupling($device) [expr {$units * $overlap * $vdd}]
    }
    set switch [expr {$charge(Mr) + $coupling(Mr)}]
    set dummy  [expr {-($charge(Mx) + 2.0 * $coupling(Mx))}]
    return [dict create switch $switch dummy $dummy]
}

# greatest part over the sum
proc analysis::leak::cancellation {} {
    set ratios {}
    foreach corner [analysis::corner_names] {
        set sum [analysis::reset $corner charge]
        if {$sum == 0} {
            error "analysis: the reset charge at $corner is 0, so its parts cannot be set against it"
        }
        foreach part {switch dummy} {
            dict set ratios $corner,$part [expr {abs([analysis::reset $corner $part] / $sum)}]
        }
    }
    return [dict get $ratios [analysis::greatest $ratios]]
}

#------------------------------------------------------------------------------
# drift over the hold
#------------------------------------------------------------------------------

# pedestal at times after the reset
proc analysis::leak::trajectory {corner step times} {
    # With x = step / U_T and y = e^x the drift dx/dt = -k (1 - e^-x) - h is linear in y,
    # dy/dt = -(k + h) y + k, so the pedestal has a closed form.
    set ut      [analysis::corner_thermal_voltage $corner]
    set holding [expr {[analysis::leak::holding $corner] * $ut}]
    set full    [analysis::leak::saturation $corner]
    set k [expr {([dict get $full reset] + [dict get $full dummy]) / $holding}]
    set h [expr {[dict get $full gate] / $holding}]
    set rate  [expr {$k + $h}]
    set start [expr {exp($step / $ut)}]
    set steps {}
    foreach time $times {
        if {$rate == 0} {
            set y [expr {$start + $k * $time}]
        } else {
            set final [expr {$k / $rate}]
            set y [expr {$final + ($start - $final) * exp(-$rate * $time)}]
        }
        lappend steps [expr {$ut * log($y)}]
    }
    return $steps
}

# mean pedestal over a window
proc analysis::leak::window_mean {corner step from to} {
    variable simpson
    set times {}
    for {set index 0} {$index <= $simpson} {incr index} {
        lappend times [expr {$from + ($to - $from) * $index / double($simpson)}]
    }
    set sum 0.0
    set index 0
    foreach value [analysis::leak::trajectory $corner $step $times] {
        set weight [expr {$index == 0 || $index == $simpson ? 1 : ($index % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * $value}]
        incr index
    }
    return [expr {$sum / (3.0 * $simpson)}]
}

# slope and start of the hold windows
proc analysis::leak::hold_drift {corner step} {
    set settle  [dict get $analysis::hold settle]
    set average [dict get $analysis::hold average]
    set hold    [dict get $analysis::hold hold]
    set first [analysis::leak::window_mean $corner $step $settle [expr {$settle + $average}]]
    set last  [analysis::leak::window_mean $corner $step [expr {$hold - $average}] $hold]
    set span  [expr {$hold - $settle - $average}]
    return [list [expr {($last - $first) / $span}] $first]
}

# leak event rate in Hz
proc analysis::leak::rate {corner {step ""}} {
    if {$step eq ""} { set step [analysis::leak::pedestal $corner] }
    lassign [analysis::leak::hold_drift $corner $step] slope first
    if {$slope == 0} {
        return 0.0
    }

    # The testbench counts the distance from the output at the start of the hold.
    if {$slope < 0} {
        set distance [expr {[analysis::comparator::trip $corner on] + $first}]
    } else {
        set distance [expr {[analysis::comparator::trip $corner off] - $first}]
    }
    if {$distance <= 0} {
        return Inf
    }
    return [expr {abs($slope) / $distance}]
}

# least pedestal for a leak rate
proc analysis::leak::pedestal_for {corner rate} {
    # The rate falls again at large steps, where the drift saturates and the distance grows,
    # so the first crossing is found on a 1 mV grid before the bisection.
    set low  0.0
    set high ""
    for {set millivolts 1} {$millivolts <= 100} {incr millivolts} {
        set step [expr {$millivolts / 1000.0}]
        if {[analysis::leak::rate $corner $step] >= $rate} {
            set high $step
            break
        }
        set low $step
    }
    if {$high eq ""} {
        return Inf
    }
    for {set count 0} {$count < 40} {incr count} {
        set middle [expr {($low + $high) / 2.0}]
        if {[analysis::leak::rate $corner $middle] < $rate} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}
