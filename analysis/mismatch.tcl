#------------------------------------------------------------------------------
# mismatch.tcl  Pelgrom spread of the contrast thresholds
#------------------------------------------------------------------------------

namespace eval analysis::mismatch {}

# Pelgrom V_T spread
proc analysis::mismatch::sigma_vt {corner device} {
    set type [string map {sg13_ ""} [analysis::size $device type]]
    set area [expr {[analysis::size $device w] * [analysis::size $device l] * [analysis::size $device m]}]
    return [expr {[analysis::kit $corner avt_$type] / sqrt($area)}]
}

# trip spread at the output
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

# threshold spread in percent
proc analysis::mismatch::threshold_sigma {corner edge iph} {
    set log_sigma [expr {[analysis::mismatch::trip_sigma $corner $edge] / [analysis::comparator::volts_per_log $corner $iph]}]
    set threshold [expr {[analysis::comparator::threshold $corner $edge $iph] / 100.0}]

    # With d = 1 + I_dark / I_ph, the slopes of the ON and OFF thresholds in ln I are d + ON and
    # d - OFF.
    set dark [expr {1.0 + [analysis::photoreceptor::dark $corner] / $iph}]
    if {$edge eq "on"} {
        return [expr {($dark + $threshold) * $log_sigma * 100.0}]
    }
    return [expr {($dark - $threshold) * $log_sigma * 100.0}]
}
