#------------------------------------------------------------------------------
# leak.tcl  Currents into the floating node and the leak rate
#------------------------------------------------------------------------------

namespace eval analysis::leak {}

# currents into the floating node
proc analysis::leak::currents {corner step} {
    set ut [analysis::corner_thermal_voltage $corner]

    # Scale the 10 mV leaks by 1 - exp(-step / U_T), because the wells of Mr and Mx sit on the
    # output. Mx has source and drain on the node, so it counts two junctions.
    set share [expr {(1.0 - exp(-$step / $ut)) / (1.0 - exp(-0.01 / $ut))}]
    set reset [expr {[analysis::device $corner Mr ioff_small] * $share}]
    set dummy [expr {2.0 * [analysis::device $corner Mx ijunction_small] * [analysis::size Mx m] * $share}]
    set gate  [expr {[analysis::kit $corner tunnel_hv] * [analysis::size Mdp w] * [analysis::size Mdp l] * [analysis::size Mdp m]}]
    return [dict create reset $reset dummy $dummy gate $gate total [expr {$reset + $dummy + $gate}]]
}

# reset pedestal on C2
proc analysis::leak::pedestal {corner} {
    return [expr {[analysis::passive reset_charge] / [analysis::differencing::capacitance $corner c2]}]
}

# leak event rate in Hz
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

# pedestal for a leak rate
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
