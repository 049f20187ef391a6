#------------------------------------------------------------------------------
# surround.tcl  Turned inverter, 2T follower and the network
#------------------------------------------------------------------------------

namespace eval analysis::surround {}

# turned inverter current
proc analysis::surround::inverter_current {corner iph} {
    return [analysis::current $corner Minv [analysis::follower::vpp $corner $iph]]
}

# Vp- on the diode load
proc analysis::surround::vpm {corner iph} {
    set current [analysis::surround::inverter_current $corner $iph]
    return [expr {[analysis::vdd $corner] - [analysis::vgs $corner Md $current]}]
}

# quiescent Vs, network open
proc analysis::surround::vs {corner iph} {
    set vpm [analysis::surround::vpm $corner $iph]
    set current [analysis::bias i_sf2]
    return [analysis::fixed_point [list expr "$vpm - \[analysis::vgs $corner Msf2 $current \$x\]"] 0.7]
}

# surround gain, uniform stimulus
proc analysis::surround::gain {corner iph} {
    set vs [analysis::surround::vs $corner $iph]
    set kappa_inv [analysis::device $corner Minv kappa]
    set kappa_d   [analysis::device $corner Md kappa]
    set kappa_sf  [analysis::at_vsb $corner Msf2 kappa $vs]
    return [expr {$kappa_inv / $kappa_d * $kappa_sf}]
}

# one network link
proc analysis::surround::link_resistance {corner} {
    set squares [expr {[analysis::passive rhigh_l] / [analysis::passive rhigh_w]}]
    return [expr {[analysis::kit $corner rhigh_sheet] * $squares + [analysis::kit $corner rhigh_end]}]
}

# Conductance of the 2T follower from "Center-Surround Dynamic Vision Sensor", section II.A.
proc analysis::surround::conductance {corner {current ""}} {
    if {$current eq ""} { set current [analysis::bias i_sf2] }
    return [expr {$current / [analysis::corner_thermal_voltage $corner]}]
}

# Space constant from "Center-Surround Dynamic Vision Sensor", section III.D.
proc analysis::surround::space_constant {resistance conductance} {
    if {$resistance <= 0 || $conductance <= 0} {
        error "analysis: the space constant needs positive R and G"
    }
    return [expr {1.0 / sqrt($resistance * $conductance)}]
}

# discrete chain space constant
proc analysis::surround::chain_constant {resistance conductance} {
    set product [expr {$resistance * $conductance}]
    set lambda [expr {(2.0 + $product - sqrt($product * (4.0 + $product))) / 2.0}]
    return [expr {-1.0 / log($lambda)}]
}

# A single-pixel testbench holds r_e and r_n at the quiescent Vs, so two links load the
# follower.
proc analysis::surround::held_share {corner} {
    set conductance [analysis::surround::conductance $corner]
    set resistance  [analysis::surround::link_resistance $corner]
    return [expr {$conductance / ($conductance + 2.0 / $resistance)}]
}
