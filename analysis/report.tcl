#------------------------------------------------------------------------------
# report.tcl  Tables and decisions of doc/analysis.md
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] analysis.tcl]

namespace eval analysis::report {
    variable currents {1e-10 1e-9 25e-9}
}

#------------------------------------------------------------------------------
# number formatting
#------------------------------------------------------------------------------

proc analysis::report::engineering {value unit {digits 3}} {
    if {$value eq "Inf" || $value eq "-Inf"} {
        return "none"
    }
    if {$value == 0} {
        return "0 $unit"
    }
    set prefixes {-18 a -15 f -12 p -9 n -6 u -3 m 0 "" 3 k 6 M 9 G}
    set exponent [expr {int(floor(log10(abs($value)) / 3.0)) * 3}]
    set exponent [expr {max(-18, min(9, $exponent))}]
    set scaled [expr {$value / pow(10, $exponent)}]
    set text [format %.${digits}g $scaled]
    return "$text [dict get $prefixes $exponent]$unit"
}

proc analysis::report::fixed {value {places 1}} {
    if {$value eq "Inf"} { return "none" }
    if {$value eq "-Inf"} { return "none" }
    return [format %.${places}f $value]
}

# search result or its limit
proc analysis::report::above {value scale limit} {
    if {$value eq "Inf"} {
        return "above $limit"
    }
    return [analysis::report::fixed [expr {$scale * $value}] 2]
}

proc analysis::report::current_label {iph} {
    return [string map {" " ""} [analysis::report::engineering $iph A]]
}

# padded Markdown table
proc analysis::report::table {header rows} {
    set widths {}
    foreach cell $header { lappend widths [string length $cell] }
    foreach row $rows {
        set column 0
        foreach cell $row {
            lset widths $column [expr {max([lindex $widths $column], [string length $cell])}]
            incr column
        }
    }
    set lines {}
    foreach row [linsert $rows 0 $header] {
        set cells {}
        set column 0
        foreach cell $row {
            lappend cells [format %-*s [lindex $widths $column] $cell]
            incr column
        }
        lappend lines "| [join $cells { | }] |"
        if {[llength $lines] == 1} {
            set rules {}
            foreach width $widths { lappend rules [string repeat - $width] }
            lappend lines "|-[join $rules -|-]-|"
        }
    }
    return [join $lines \n]
}

#------------------------------------------------------------------------------
# document tables
#------------------------------------------------------------------------------

proc analysis::report::bias_table {} {
    set rows {}
    foreach name [lsort [dict keys $analysis::bias]] {
        lappend rows [list $name [analysis::report::engineering [analysis::bias $name] A]]
    }
    return [analysis::report::table {reference value} $rows]
}

proc analysis::report::size_table {} {
    set rows {}
    dict for {name entry} $analysis::sizes {
        lappend rows [list $name [dict get $entry type] [dict get $entry w] [dict get $entry l] \
                          [dict get $entry m] [dict get $entry reason]]
    }
    return [analysis::report::table {device type "W (um)" "L (um)" units reason} $rows]
}

proc analysis::report::passive_table {} {
    set rows {}
    dict for {name entry} $analysis::passives {
        lappend rows [list $name [dict get $entry value] [dict get $entry reason]]
    }
    return [analysis::report::table {name value reason} $rows]
}

proc analysis::report::inverter_table {} {
    variable currents
    set header {corner}
    foreach iph $currents { lappend header "at [analysis::report::current_label $iph]" }
    set rows {}
    foreach corner [analysis::corner_names] {
        set row [list $corner]
        foreach iph $currents {
            lappend row [analysis::report::engineering [analysis::surround::inverter_current $corner $iph] A]
        }
        lappend rows $row
    }
    return [analysis::report::table $header $rows]
}

proc analysis::report::level_table {} {
    variable currents
    set rows {}
    foreach corner [analysis::corner_names] {
        foreach iph $currents {
            set levels [analysis::photoreceptor::levels $corner $iph]
            lappend rows [list $corner [analysis::report::current_label $iph] \
                [analysis::report::fixed [dict get $levels pd] 3] \
                [analysis::report::fixed [dict get $levels vpr] 3] \
                [analysis::report::fixed [analysis::follower::vpp $corner $iph] 3] \
                [analysis::report::fixed [analysis::surround::vpm $corner $iph] 3] \
                [analysis::report::fixed [analysis::surround::vs $corner $iph] 3] \
                [analysis::report::fixed [analysis::differencing::reset_level $corner] 3]]
        }
    }
    return [analysis::report::table {corner I_ph "pd (V)" "Vpr (V)" "Vp+ (V)" "Vp- (V)" "Vs (V)" "reset (V)"} $rows]
}

# every V_DS against 4 U_T
proc analysis::report::headroom_table {} {
    variable currents
    set devices [dict keys [analysis::budget::headroom tt_27 1e-9]]
    set header [list corner I_ph "4 U_T (mV)"]
    foreach device $devices { lappend header $device }
    lappend header minimum
    set rows {}
    foreach corner [analysis::corner_names] {
        foreach iph $currents {
            set row [list $corner [analysis::report::current_label $iph] \
                [analysis::report::fixed [expr {4000.0 * [analysis::corner_thermal_voltage $corner]}] 0]]
            dict for {device entry} [analysis::budget::headroom $corner $iph] {
                lappend row [analysis::report::fixed [expr {1000.0 * [lindex $entry 0]}] 0]
            }
            lassign [analysis::budget::worst_headroom $corner $iph] device margin
            lappend row "$device [analysis::report::fixed [expr {1000.0 * $margin}] 0]"
            lappend rows $row
        }
    }
    return [analysis::report::table $header $rows]
}

proc analysis::report::branch_current_table {} {
    variable currents
    set devices [dict keys [analysis::budget::headroom tt_27 1e-9]]
    set header [list corner I_ph]
    foreach device $devices { lappend header "$device (nA)" }
    set rows {}
    foreach corner [analysis::corner_names] {
        foreach iph $currents {
            set row [list $corner [analysis::report::current_label $iph]]
            dict for {device entry} [analysis::budget::headroom $corner $iph] {
                lappend row [analysis::report::fixed [expr {1e9 * [lindex $entry 1]}] 2]
            }
            lappend rows $row
        }
    }
    return [analysis::report::table $header $rows]
}

proc analysis::report::static_table {} {
    set branches [dict keys [analysis::budget::branches tt_27 1e-9]]
    set header {branch}
    foreach corner [analysis::corner_names] { lappend header "$corner (nA)" }
    set rows {}
    foreach branch $branches {
        set row [list $branch]
        foreach corner [analysis::corner_names] {
            lappend row [analysis::report::fixed [expr {1e9 * [dict get [analysis::budget::branches $corner 1e-9] $branch]}] 3]
        }
        lappend rows $row
    }
    set row [list total]
    set margins [list "margin to 40 nA"]
    foreach corner [analysis::corner_names] {
        set total [expr {1e9 * [analysis::budget::total $corner 1e-9]}]
        lappend row [analysis::report::fixed $total 2]
        lappend margins [analysis::report::fixed [expr {40.0 - $total}] 2]
    }
    lappend rows $row $margins
    return [analysis::report::table $header $rows]
}

proc analysis::report::figure_table {} {
    set rows {}
    foreach entry [analysis::figures::table] {
        lassign $entry row corner iph value least most margin unit stretch
        set limit [string trim "[expr {$least eq "" ? "" : ">= $least"}] [expr {$most eq "" ? "" : "<= $most"}]"]
        set state [expr {$margin < 0 ? "MISSED" : "met"}]
        if {$stretch} { append state " (stretch)" }
        set places [expr {$unit eq "events" ? 0 : ($unit eq "Hz" ? 3 : 1)}]
        lappend rows [list $row $corner [analysis::report::current_label $iph] \
            [analysis::report::fixed $value $places] $unit $limit \
            [analysis::report::fixed $margin $places] $state]
    }
    return [analysis::report::table {row corner I_ph expected unit limit margin state} $rows]
}

proc analysis::report::space_table {} {
    set scales {0.5 1.0 2.0}
    set header [list corner "R link (kOhm)"]
    foreach scale $scales {
        lappend header "L at [analysis::report::engineering [expr {$scale * [analysis::bias i_sf2]}] A] (pixels)"
    }
    set rows {}
    foreach corner [analysis::corner_names] {
        set resistance [analysis::surround::link_resistance $corner]
        set row [list $corner [analysis::report::fixed [expr {$resistance / 1e3}] 1]]
        foreach scale $scales {
            set conductance [analysis::surround::conductance $corner [expr {$scale * [analysis::bias i_sf2]}]]
            lappend row [analysis::report::fixed [analysis::surround::space_constant $resistance $conductance] 2]
        }
        lappend rows $row
    }
    return [analysis::report::table $header $rows]
}

proc analysis::report::amplifier_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        lappend rows [list $corner \
            [analysis::report::fixed [analysis::differencing::open_loop_gain $corner] 0] \
            [analysis::report::fixed [analysis::differencing::gain_needed $corner 0.9] 0] \
            [analysis::report::fixed [analysis::differencing::closed_loop_gain $corner] 2] \
            [analysis::report::fixed [analysis::differencing::bench_gain $corner 1e-9] 2] \
            [analysis::report::fixed [analysis::surround::gain $corner 1e-9] 3] \
            [analysis::report::fixed [analysis::differencing::ch_units_needed $corner 1e-9] 1] \
            [analysis::report::fixed [expr {1000.0 * [analysis::comparator::trip $corner on]}] 1] \
            [analysis::report::fixed [expr {1000.0 * [analysis::comparator::trip $corner off]}] 1] \
            [analysis::report::engineering [analysis::unit_cap $corner] F]]
    }
    return [analysis::report::table {corner "A0" "A0 for 90 %" "C1/C2 closed" "testbench gain" "surround gain" "Ch units needed" "ON trip (mV)" "OFF trip (mV)" "MIM unit"} $rows]
}

proc analysis::report::leak_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        set step [analysis::leak::pedestal $corner]
        set currents [analysis::leak::currents $corner $step]
        lappend rows [list $corner \
            [analysis::report::engineering [dict get $currents reset] A] \
            [analysis::report::engineering [dict get $currents dummy] A] \
            [analysis::report::engineering [dict get $currents gate] A] \
            [analysis::report::engineering [dict get $currents total] A] \
            [analysis::report::fixed [expr {abs([dict get $currents total]) / [analysis::leak::holding $corner]}] 3] \
            [analysis::report::fixed [expr {abs([lindex [analysis::leak::hold_drift $corner $step] 0])}] 3] \
            [analysis::report::fixed [analysis::leak::rate $corner] 3] \
            [analysis::report::above [analysis::leak::pedestal_for $corner 1.0] 1000.0 100]]
    }
    return [analysis::report::table {corner "Mr" "Mx" "Mdp gate" "sum" "drift at reset (V/s)" "drift over the hold (V/s)" "rate (Hz)" "pedestal for 1 Hz (mV)"} $rows]
}

# measured reset charge against its estimate
proc analysis::report::reset_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        set estimate [analysis::leak::charge_estimate $corner]
        lappend rows [list $corner \
            [analysis::report::engineering [analysis::reset $corner rise] s] \
            [analysis::report::engineering [analysis::reset $corner switch] C] \
            [analysis::report::engineering [dict get $estimate switch] C] \
            [analysis::report::engineering [analysis::reset $corner dummy] C] \
            [analysis::report::engineering [dict get $estimate dummy] C] \
            [analysis::report::engineering [analysis::reset $corner charge] C] \
            [analysis::report::fixed [expr {1000.0 * [analysis::reset $corner pedestal]}] 2] \
            [analysis::report::fixed [expr {1000.0 * [analysis::leak::pedestal $corner]}] 2]]
    }
    return [analysis::report::table {corner "Mr gate rise" "Mr" "Mr estimate" "Mx" "Mx estimate" "sum" "pedestal of the run (mV)" "pedestal from the sum (mV)"} $rows]
}

proc analysis::report::bandwidth_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        set row [list $corner [analysis::report::fixed [analysis::photoreceptor::loop_gain $corner] 0]]
        foreach iph {1e-9 0.5e-9 1e-10} {
            lappend row [analysis::report::engineering [analysis::photoreceptor::bandwidth $corner $iph] Hz]
        }
        lappend rows $row
    }
    return [analysis::report::table {corner "G_m R_o" "at 1 nA" "at 0.5 nA" "at 100 pA"} $rows]
}

# threshold faults, C1 halved
proc analysis::report::fault_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        foreach iph {1e-9 25e-9} {
            set on  [analysis::comparator::threshold $corner on  $iph {c1_scale 0.5}]
            set off [analysis::comparator::threshold $corner off $iph {c1_scale 0.5}]
            lappend rows [list $corner [analysis::report::current_label $iph] \
                [analysis::report::fixed $on 1] [expr {$on > 45 ? "past 45 %" : "inside"}] \
                [analysis::report::fixed $off 1] [expr {$off > 45 ? "past 45 %" : "inside"}]]
        }
    }
    return [analysis::report::table {corner I_ph "ON (%)" "threshold_on" "OFF (%)" "threshold_off"} $rows]
}

# latency faults, sinks 10x off
proc analysis::report::mirror_fault_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        set on_strong [analysis::comparator::latency $corner on  1e-9 [dict create i_on  [expr {10.0 * [analysis::bias i_on]}]]]
        set on_weak   [analysis::comparator::latency $corner on  1e-9 [dict create i_on  [expr {0.1 * [analysis::bias i_on]}]]]
        set off_weak  [analysis::comparator::latency $corner off 1e-9 [dict create i_off [expr {0.1 * [analysis::bias i_off]}]]]
        set off_strong [analysis::comparator::latency $corner off 1e-9 [dict create i_off [expr {10.0 * [analysis::bias i_off]}]]]
        lappend rows [list $corner \
            [analysis::report::fixed [analysis::comparator::latency $corner on 1e-9] 1] \
            [analysis::report::fixed $on_strong 1] [analysis::report::fixed $on_weak 1] \
            [analysis::report::fixed [analysis::comparator::latency $corner off 1e-9] 1] \
            [analysis::report::fixed $off_weak 1] [analysis::report::fixed $off_strong 1]]
    }
    return [analysis::report::table {corner "ON (us)" "ON, i_on x10" "ON, i_on /10" "OFF (us)" "OFF, i_off /10" "OFF, i_off x10"} $rows]
}

proc analysis::report::mismatch_table {} {
    set rows {}
    foreach corner [analysis::corner_names] {
        lappend rows [list $corner \
            [analysis::report::fixed [expr {1000.0 * [analysis::mismatch::trip_sigma $corner on]}] 2] \
            [analysis::report::fixed [expr {1000.0 * [analysis::mismatch::trip_sigma $corner off]}] 2] \
            [analysis::report::fixed [analysis::mismatch::threshold_sigma $corner on 1e-9] 2] \
            [analysis::report::fixed [analysis::mismatch::threshold_sigma $corner off 1e-9] 2]]
    }
    return [analysis::report::table {corner "ON trip sigma (mV)" "OFF trip sigma (mV)" "ON sigma (%)" "OFF sigma (%)"} $rows]
}

#------------------------------------------------------------------------------
# console summary
#------------------------------------------------------------------------------

# console line per row
proc analysis::report::print_figures {} {
    set at_risk 0
    foreach entry [analysis::figures::table] {
        lassign $entry row corner iph value least most margin unit stretch
        set state [expr {$margin < 0 ? "MISSED" : "met"}]
        if {$stretch} { append state " (stretch)" }
        if {$margin < 0 && !$stretch} { incr at_risk }
        puts [format "%-20s %-6s %-7s expected %10s %-6s margin %10s  %s" $row $corner \
            [analysis::report::current_label $iph] [analysis::report::fixed $value 3] $unit \
            [analysis::report::fixed $margin 3] $state]
    }
    puts "analysis: $at_risk row and corner pairs missed by the hand analysis"
    return $at_risk
}
