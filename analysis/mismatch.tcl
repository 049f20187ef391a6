#------------------------------------------------------------------------------
# mismatch.tcl  Pelgrom spread of the contrast thresholds
#------------------------------------------------------------------------------

namespace eval analysis::mismatch {}

# threshold-voltage spread of a device, A_VT / sqrt(W L m)
proc analysis::mismatch::sigma_vt {corner device} {
    set type [string map {sg13_ ""} [analysis::size $device type]]
    set area [expr {[analysis::size $device w] * [analysis::size $device l] * [analysis::size $device m]}]
    return [expr {[analysis::kit $corner avt_$type] / sqrt($area)}]
}

# Spread of a trip distance in V: Mdp against the comparator input, and the amplifier sink
# against the comparator sink, each referred to the output through the pMOS slope U_T / kappa.
proc analysis::mismatch::trip_sigma {corner edge} {
    switch -- $edge {
        on  { set input Mcon;  set sink Mson }
        off { set input Mcoff; set sink Msoff }
        default { error "analysis: edge must be on or off, not $edge" }
    }
    set pmos [expr {hypot([analysis::mismatch::sigma_vt $corner Mdp], [analysis::mismatch::sigma_vt $corner $input])}]
    set ratio [expr {[analysis::corner_thermal_voltage $corner] / [analysis::device $corner Mdp kappa]}]
    set kappa_sink [analysis::device $corner $sink kappa]
    set log_current [expr {$kappa_sink / [analysis::corner_thermal_voltage $corner]
                           * hypot([analysis::mismatch::sigma_vt $corner Mdn], [analysis::mismatch::sigma_vt $corner $sink])}]
    return [expr {hypot($pmos, $ratio * $log_current)}]
}

# Spread of a contrast threshold in contrast percent. The ON threshold is (e^x - 1) d and the OFF
# threshold (1 - e^-x) d, with d = 1 + I_dark / I_ph, so their slopes in x are d + ON and d - OFF.
proc analysis::mismatch::threshold_sigma {corner edge iph} {
    set log_sigma [expr {[analysis::mismatch::trip_sigma $corner $edge] / [analysis::comparator::volts_per_log $corner $iph]}]
    set threshold [expr {[analysis::comparator::threshold $corner $edge $iph] / 100.0}]
    set dark [expr {1.0 + [analysis::photoreceptor::dark $corner] / $iph}]
    if {$edge eq "on"} {
        return [expr {($dark + $threshold) * $log_sigma * 100.0}]
    }
    return [expr {($dark - $threshold) * $log_sigma * 100.0}]
}
