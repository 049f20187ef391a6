#------------------------------------------------------------------------------
# budget.tcl  Static supply current per branch
#------------------------------------------------------------------------------

namespace eval analysis::budget {}

# supply current per branch
proc analysis::budget::branches {corner iph} {
    # Each comparator carries the smaller of its share of i_dn and its sink current.
    set per_unit [expr {[analysis::bias i_dn] / [analysis::size Mdp m]}]
    set on  [expr {min($per_unit * [analysis::size Mcon m],  [analysis::bias i_on])}]
    set off [expr {min($per_unit * [analysis::size Mcoff m], [analysis::bias i_off])}]
    set logic [expr {[analysis::passive logic_off] * ([analysis::off_current $corner Mlogn] + [analysis::off_current $corner Mlogp])}]

    # The clear pull-up conducts at rest against rstb, so its mirror of i_refr is counted.
    set clear [expr {[analysis::bias i_refr] * [analysis::size Mclr w] / [analysis::size Mclr l] \
        / ([analysis::size Mrefr w] / [analysis::size Mrefr l])}]
    return [dict create \
        photodiode    [analysis::photoreceptor::total $corner $iph] \
        photoreceptor [analysis::bias i_pr] \
        centre        [analysis::bias i_sf1] \
        inverter      [analysis::surround::inverter_current $corner $iph] \
        surround      [analysis::bias i_sf2] \
        amplifier     [analysis::bias i_dn] \
        on            $on \
        off           $off \
        logic         $logic \
        clear         $clear]
}

# total static current
proc analysis::budget::total {corner iph} {
    set total 0.0
    dict for {name current} [analysis::budget::branches $corner $iph] {
        set total [expr {$total + $current}]
    }
    return $total
}

# V_DS and current per device
proc analysis::budget::headroom {corner iph} {
    set vdd    [analysis::vdd $corner]
    set levels [analysis::photoreceptor::levels $corner $iph]
    set pd     [dict get $levels pd]
    set vpr    [dict get $levels vpr]
    set vpp    [analysis::follower::vpp $corner $iph]
    set vpm    [analysis::surround::vpm $corner $iph]
    set vs     [analysis::surround::vs $corner $iph]
    set reset  [analysis::differencing::reset_level $corner]
    set on     [expr {$reset - [analysis::comparator::trip $corner on]}]
    set off    [expr {$reset + [analysis::comparator::trip $corner off]}]
    set inverter [analysis::surround::inverter_current $corner $iph]

    # Mdp is taken at the OFF trip and Mdn at the ON trip, the two ends of the output swing.
    return [dict create \
        Mfb  [list [expr {$vdd - $pd}]  $iph] \
        Mn   [list $vpr                 [analysis::bias i_pr]] \
        Mpr  [list [expr {$vdd - $vpr}] [analysis::bias i_pr]] \
        Msf1 [list [expr {$vdd - $vpp}] [analysis::bias i_sf1]] \
        Mb1  [list $vpp                 [analysis::bias i_sf1]] \
        Minv [list $vpm                 $inverter] \
        Md   [list [expr {$vdd - $vpm}] $inverter] \
        Msf2 [list [expr {$vdd - $vs}]  [analysis::bias i_sf2]] \
        Mb2  [list $vs                  [analysis::bias i_sf2]] \
        Mdp  [list [expr {$vdd - $off}] [analysis::bias i_dn]] \
        Mdn  [list $on                  [analysis::bias i_dn]]]
}

# worst margin over 4 U_T
proc analysis::budget::worst_headroom {corner iph} {
    set limit [expr {4.0 * [analysis::corner_thermal_voltage $corner]}]
    set margins {}
    dict for {device entry} [analysis::budget::headroom $corner $iph] {
        dict set margins $device [expr {[lindex $entry 0] - $limit}]
    }
    set device [analysis::least $margins]
    return [list $device [dict get $margins $device]]
}
