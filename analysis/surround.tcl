#------------------------------------------------------------------------------
# surround.tcl  Turned inverter, 2T follower and the network
#------------------------------------------------------------------------------

namespace eval analysis::surround {}

# inverter current: Minv on Vp+ with its source on ground
proc analysis::surround::inverter_current {corner iph} {
    return [analysis::current $corner Minv [analysis::follower::vpp $corner $iph]]
}

# Vp- across the diode load Md
proc analysis::surround::vpm {corner iph} {
    set current [analysis::surround::inverter_current $corner $iph]
    return [expr {[analysis::vdd $corner] - [analysis::vgs $corner Md $current]}]
}

# quiescent Vs with the network open; Msf2 has its source on Vs
proc analysis::surround::vs {corner iph} {
    set vpm [analysis::surround::vpm $corner $iph]
    set current [analysis::bias i_sf2]
    return [analysis::fixed_point [list expr "$vpm - \[analysis::vgs $corner Msf2 $current \$x\]"] 0.7]
}

# small-signal gain from Vp+ to Vs, uniform stimulus (no network current)
proc analysis::surround::gain {corner iph} {
    set vs [analysis::surround::vs $corner $iph]
    set kappa_inv [analysis::device $corner Minv kappa]
    set kappa_d   [analysis::device $corner Md kappa]
    set kappa_sf  [analysis::at_vsb $corner Msf2 kappa $vs]
    return [expr {$kappa_inv / $kappa_d * $kappa_sf}]
}

# one network link: rhigh of the drawn squares and its two ends
proc analysis::surround::link_resistance {corner} {
    set squares [expr {[analysis::passive rhigh_l] / [analysis::passive rhigh_w]}]
    return [expr {[analysis::kit $corner rhigh_sheet] * $squares + [analysis::kit $corner rhigh_end]}]
}

# Vertical conductance of the 2T follower, from "Center-Surround Dynamic Vision Sensor",
# section II.A: G_2T = I_G / U_T.
proc analysis::surround::conductance {corner {current ""}} {
    if {$current eq ""} { set current [analysis::bias i_sf2] }
    return [expr {$current / [analysis::corner_thermal_voltage $corner]}]
}

# Space constant in pixels, from "Center-Surround Dynamic Vision Sensor", section III.D:
# L = 1 / sqrt(R G).
proc analysis::surround::space_constant {resistance conductance} {
    if {$resistance <= 0 || $conductance <= 0} {
        error "analysis: the space constant needs positive R and G"
    }
    return [expr {1.0 / sqrt($resistance * $conductance)}]
}

# Decay per node of a DC disturbance along an endless 1-D chain, lambda + 1/lambda = 2 + R G,
# and the space constant it gives, -1 / ln(lambda).
proc analysis::surround::chain_constant {resistance conductance} {
    set product [expr {$resistance * $conductance}]
    set lambda [expr {(2.0 + $product - sqrt($product * (4.0 + $product))) / 2.0}]
    return [expr {-1.0 / log($lambda)}]
}

# Share of the follower's drive that reaches Vs in a single-pixel bench, where r_e and r_n
# are held at the quiescent Vs: G / (G + 2 / R).
proc analysis::surround::held_share {corner} {
    set conductance [analysis::surround::conductance $corner]
    set resistance  [analysis::surround::link_resistance $corner]
    return [expr {$conductance / ($conductance + 2.0 / $resistance)}]
}
