#------------------------------------------------------------------------------
# figures.tcl  Expected value of every row at every corner
#------------------------------------------------------------------------------

namespace eval analysis::figures {
    #   row                  figure                             iph      least  most  unit    stretch
    variable rows {
        threshold_on         threshold.on_pct                   1e-9     15     45    %       0
        threshold_on         threshold.on_pct                   25e-9    15     45    %       0
        threshold_off        threshold.off_pct                  1e-9     15     45    %       0
        threshold_off        threshold.off_pct                  25e-9    15     45    %       0
        threshold_on_sigma   threshold.on_pct                   1e-9     {}     6     %       0
        threshold_off_sigma  threshold.off_pct                  1e-9     {}     6     %       0
        latency_on           latency.on_us                      1e-9     {}     50    us      0
        latency_off          latency.off_us                     1e-9     {}     50    us      0
        leak_rate            leak.rate_hz                       1e-9     {}     1     Hz      0
        static_current       static.idd_na                      1e-9     {}     40    nA      0
        rearm_on             rearm.on_pct                       1e-9     15     45    %       0
        rearm_off            rearm.off_pct                      1e-9     15     45    %       0
        rearm_on_events      rearm.on_events                    1e-9     3      {}    events  0
        rearm_off_events     rearm.off_events                   1e-9     3      {}    events  0
        array_uniform        array_uniform.centre_events        5e-9     {}     0     events  0
        array_centre         array_centre.min_events_per_cycle  5e-9     1      {}    events  0
        latency_on_100p      latency.on_us                      100e-12  {}     50    us      1
        latency_off_100p     latency.off_us                     100e-12  {}     50    us      1
    }
}

# expected figure of a row
proc analysis::figures::value {row corner iph} {
    switch -- $row {
        threshold_on - rearm_on        { return [analysis::comparator::threshold $corner on  $iph] }
        threshold_off - rearm_off      { return [analysis::comparator::threshold $corner off $iph] }
        threshold_on_sigma             { return [analysis::mismatch::threshold_sigma $corner on  $iph] }
        threshold_off_sigma            { return [analysis::mismatch::threshold_sigma $corner off $iph] }
        latency_on - latency_on_100p   { return [analysis::comparator::latency $corner on  $iph] }
        latency_off - latency_off_100p { return [analysis::comparator::latency $corner off $iph] }
        leak_rate                      { return [analysis::leak::rate $corner] }
        static_current                 { return [expr {[analysis::budget::total $corner $iph] * 1e9}] }
        rearm_on_events                { return [analysis::figures::ramp_events $corner on  $iph] }
        rearm_off_events               { return [analysis::figures::ramp_events $corner off $iph] }
        array_uniform                  { return [analysis::figures::uniform_events $corner $iph] }
        array_centre                   { return [analysis::figures::centre_events $corner $iph] }
        default { error "analysis: no expected figure for row $row" }
    }
}

# Each ramp event takes its threshold at the photocurrent of the previous reset, so the dark
# current weighs less as the ramp rises.
proc analysis::figures::ramp_levels {corner edge iph} {
    analysis::figures::check_thresholds $corner $iph
    set top [expr {4.0 * $iph}]
    set level $iph
    set on_levels {}
    while {1} {
        set next [expr {$level * (1.0 + [analysis::comparator::threshold $corner on $level] / 100.0)}]
        if {$next > $top * (1.0 + 1e-9)} { break }
        lappend on_levels $level
        set level $next
    }
    if {$edge eq "on"} {
        return $on_levels
    }
    set off_levels {}
    while {1} {
        set next [expr {$level * (1.0 - [analysis::comparator::threshold $corner off $level] / 100.0)}]
        if {$next < $iph * (1.0 - 1e-9)} { break }
        lappend off_levels $level
        set level $next
    }
    return $off_levels
}

# events of the staircase
proc analysis::figures::ramp_events {corner edge iph} {
    return [llength [analysis::figures::ramp_levels $corner $edge $iph]]
}

# centre events, uniform sine
proc analysis::figures::uniform_events {corner iph} {
    set share [analysis::figures::uniform_share $corner $iph]
    if {$share < 1.0} {
        return 0
    }
    return [expr {int(floor($share))}]
}

# uniform residual over trip
proc analysis::figures::uniform_share {corner iph} {
    set swing [expr {log(7.5 / 2.5)}]
    set residual [expr {abs(1.0 - [analysis::passive ch_units] * [analysis::surround::gain $corner $iph]
                             / double([analysis::passive c1_units]))}]
    set volts [expr {$residual * $swing * [analysis::differencing::closed_loop_gain $corner]
                     * [analysis::follower::slope $corner $iph]}]
    set trip [expr {min([analysis::comparator::trip $corner on], [analysis::comparator::trip $corner off])}]
    return [expr {$volts / $trip}]
}

# minimum events per cycle
proc analysis::figures::centre_events {corner iph} {
    analysis::figures::check_thresholds $corner $iph
    set swing [expr {log(7.5 / 2.5)}]
    set events {}
    foreach edge {on off} {
        set threshold [expr {[analysis::comparator::threshold $corner $edge $iph] / 100.0}]
        if {$edge eq "off" && $threshold >= 1.0} {
            lappend events 0
            continue
        }
        set step [expr {$edge eq "on" ? log(1.0 + $threshold) : -log(1.0 - $threshold)}]
        lappend events [expr {int(floor($swing / $step + 1e-9))}]
    }
    return [tcl::mathfunc::min {*}$events]
}

# thresholds above zero
proc analysis::figures::check_thresholds {corner iph} {
    foreach edge {on off} {
        if {[analysis::comparator::threshold $corner $edge $iph] <= 0} {
            error "analysis: the $edge threshold at $corner is at or below zero: its comparator fires at the reset level"
        }
    }
}

# every row at every corner
proc analysis::figures::table {} {
    variable rows
    set result {}
    foreach {row figure iph least most unit stretch} $rows {
        foreach corner [analysis::corner_names] {
            set value [analysis::figures::value $row $corner $iph]
            if {$value eq "Inf"} {
                set margin [expr {$most ne "" ? "-Inf" : "Inf"}]
            } else {
                set margin [analysis::margin $value $least $most]
            }
            lappend result [list $row $corner $iph $value $least $most $margin $unit $stretch]
        }
    }
    return $result
}
