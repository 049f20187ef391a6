#------------------------------------------------------------------------------
# leak.tcl  Currents into the floating node and the leak rate
#------------------------------------------------------------------------------

namespace eval analysis::leak {}

# Currents into the floating node in A, with the output at step volts above the node. Mr is
# off with its well on the output: its channel and its junction on the node both follow
# 1 - exp(-step / U_T), scaled from its held-off current at 10 mV. The dummy Mx is on with its
# source and drain on the node, so its two junctions to the same well count.
proc analysis::leak::currents {corner step} {
    set ut [analysis::corner_thermal_voltage $corner]
    set share [expr {(1.0 - exp(-$step / $ut)) / (1.0 - exp(-0.01 / $ut))}]
    set reset [expr {[analysis::device $corner Mr ioff_small] * $share}]
    set dummy [expr {2.0 * [analysis::device $corner Mx ijunction_small] * [analysis::size Mx m] * $share}]
    set gate  [expr {[analysis::kit $corner tunnel_hv] * [analysis::size Mdp w] * [analysis::size Mdp l] * [analysis::size Mdp m]}]
    return [dict create reset $reset dummy $dummy gate $gate total [expr {$reset + $dummy + $gate}]]
}

# output step left by a reset: the residual reset charge over C2
proc analysis::leak::pedestal {corner} {
    return [expr {[analysis::passive reset_charge] / [analysis::differencing::capacitance $corner c2]}]
}

# Leak-event rate in Hz after a reset that leaves the output step volts from the node: the drift
# slope (current over C2) over the distance to the trip it drifts towards.
proc analysis::leak::rate {corner {step ""}} {
    if {$step eq ""} { set step [analysis::leak::pedestal $corner] }
    set current [dict get [analysis::leak::currents $corner $step] total]
    set slope [expr {-$current / [analysis::differencing::capacitance $corner c2]}]
    if {$slope == 0} {
        return 0.0
    }
    set edge [expr {$slope < 0 ? "on" : "off"}]
    return [expr {abs($slope) / [analysis::comparator::trip $corner $edge]}]
}

# pedestal in V at which the leak rate reaches a given rate, by bisection up to 0.1 V
proc analysis::leak::pedestal_for {corner rate} {
    set low 0.0
    set high 0.1
    if {[analysis::leak::rate $corner $high] < $rate} {
        return Inf
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[analysis::leak::rate $corner $middle] < $rate} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2.0}]
}
