#------------------------------------------------------------------------------
# test_stages.tcl  Stage procs against hand results on round fixtures
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*
source [file join $anatest::root analysis analysis.tcl]

set stage_cases $anatest::cases

# edited fixture table
proc anatest::stage_table {name script} {
    set devices [analysis::read_variable [file join $::stage_cases devices.tcl] devices]
    eval $script
    return [anatest::scratch_file stage_$name.tcl "set devices [list $devices]\n"]
}

#------------------------------------------------------------------------------
# device laws
#------------------------------------------------------------------------------

# 10 nA at vgs_1n 0.40 V, kappa 0.75 and U_T 0.025 gives 0.40 + 0.025/0.75 ln 10 = 0.476753 V
test stage-vgs-plain {V_GS of Mb1 at 10 nA with its source on the bulk} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::vgs hand Mb1 10e-9]
} -result 0.476753

# V_SB 0.2 V sets vgs_1n 0.45 V and kappa 0.775, so 0.45 + 0.025/0.775 ln 10 = 0.524277 V
test stage-vgs-body {V_GS of Mb1 at 10 nA and V_SB 0.2 V, halfway along the first segment} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::vgs hand Mb1 10e-9 0.2]
} -result 0.524277

# V_SB 1.0 V extends the 0.4 to 0.8 V segment to vgs_1n 0.55 + 0.2 x 0.125 = 0.575 V and
# kappa 0.82 + 0.2 x 0.05 = 0.83, so 0.575 + 0.025/0.83 ln 10 = 0.644355 V
test stage-vgs-beyond {V_GS of Mb1 at V_SB 1.0 V extends the last segment} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::vgs hand Mb1 10e-9 1.0]
} -result 0.644355

# Minv has two units of 0.5 nA each, so 0.40 + 0.025/0.75 ln 0.5 = 0.376895 V
test stage-vgs-units {V_GS of Minv at 1 nA shares the current over its two units} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::vgs hand Minv 1e-9]
} -result 0.376895

# 0.45 V on Mb1 gives 1 nA exp(0.75 x 0.05/0.025) = 1 nA e^1.5 = 4.48169 nA
test stage-current-plain {drain current of Mb1 at V_GS 0.45 V} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::current hand Mb1 0.45]
} -result 4.48169e-09

# V_GS of 3 nA at V_SB 0.3 V is 0.509877 V, which gives back 3 nA
test stage-current-inverse {current at the V_GS of a current gives that current} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::vgs hand Mb1 3e-9 0.3]] \
        [format %.6g [analysis::current hand Mb1 [analysis::vgs hand Mb1 3e-9 0.3] 0.3]]
} -result {0.509877 3e-09}

# through (0, 0) (1, 10) (3, 20), x 0.5 gives 5 and x 2 gives 10 + 1 x 5 = 15
test stage-interpolate-inside {piecewise-linear value on each segment} -body {
    set points {0 0 1 10 3 20}
    list [analysis::interpolate $points 0.5] [analysis::interpolate $points 2.0]
} -result {5.0 15.0}

# x -1 on the first segment's slope 10 gives -10, x 5 on the last one's slope 5 gives 30
test stage-interpolate-outside {values past either end follow the end segments} -body {
    set points {0 0 1 10 3 20}
    list [analysis::interpolate $points -1.0] [analysis::interpolate $points 5.0]
} -result {-10.0 30.0}

test stage-interpolate-short {a single point is refused} -body {
    anatest::error_of { analysis::interpolate {0 1} 0.5 }
} -result {analysis: interpolation needs two points}

# ioff is the whole device, so Mlogn gives its 2e-15 A and Minv 2 units of 2.5e-16 A, 5e-16 A
test stage-off-current {off current is the own device's times its units} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::off_current hand Mlogn]] [format %.6g [analysis::off_current hand Minv]]
} -result {2e-15 5e-16}

# Minv 1 nA / (2e-7 x 0.25 x 2) = 0.01 and Mdp 10 nA / (1e-7 x 1) = 0.1
test stage-inversion {inversion coefficient over the specific current of all squares} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::inversion hand Minv 1e-9]] [format %.6g [analysis::inversion hand Mdp 10e-9]]
} -result {0.01 0.1}

# 1.5e-15 x 2^2 + 4e-17 x 4 x 2 = 6.32e-15 F
test stage-unit-cap {MIM unit from area and perimeter} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::unit_cap hand]
} -result 6.32e-15

# x = 0.5 x + 1 has the solution 2
test stage-fixed-point {repeated substitution reaches the fixed point} -body {
    format %.6g [analysis::fixed_point {expr {0.5 * $x + 1}} 0.0]
} -result 2

# x + 1 from 0 is 5 after five steps
test stage-fixed-point-none {a script without a fixed point stops with an error} -body {
    anatest::error_of { analysis::fixed_point {expr {$x + 1}} 0 5 }
} -result {analysis: no fixed point after 5 steps (last 5)}

#------------------------------------------------------------------------------
# photoreceptor and follower
#------------------------------------------------------------------------------

# pd is V_GS of Mn at i_pr 1 nA, 0.40 V, and Mfb at V_SB 0.40 V gives 0.40 + 0.40 + 0.025/0.80 ln 10 = 0.871956 V
test stage-photoreceptor-levels {pd and Vpr at 10 nA} -setup {
    anatest::fixture_setup
} -body {
    set levels [analysis::photoreceptor::levels hand 10e-9]
    list [format %.6g [dict get $levels pd]] [format %.6g [dict get $levels vpr]]
} -result {0.4 0.871956}

# kappa of Mfb at its source, pd 0.40 V, is 0.80, so 0.80 x 1 nA / 0.025 = 3.2e-8 S
test stage-photoreceptor-gm {feedback transconductance takes kappa at pd} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::photoreceptor::gm hand 1e-9]
} -result 3.2e-08

# (0.75 / 0.025) / (1/20 + 1/20) = 300, i_pr cancels
test stage-photoreceptor-loop-gain {loop gain of Mn against Mpr} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::photoreceptor::loop_gain hand]
} -result 300

# C_pr 2 x 6.32 fF and C_pd 1e-15 x 4^2 + 4 fF = 20 fF give
# 3.2e-8 / (2 pi (12.64 fF + 20 fF / 301)) = 4.0082e5 Hz
test stage-photoreceptor-bandwidth {bandwidth at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::photoreceptor::bandwidth hand 1e-9]
} -result 4.0082e+05

# Vpr is 0.871956 V and above 0.4 V the V_GS of Msf1 at 1 nA is 0.35 + 0.125 Vp+, so
# Vp+ = (0.871956 - 0.35) / 1.125 = 0.463961 V
test stage-follower-vpp {Vp+ at 10 nA with Msf1's body effect} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::follower::vpp hand 10e-9]
} -result 0.463961

# At 0.1 nA Vpr = 0.80 + 0.03125 ln 0.1 = 0.728044 V, Vp+ = (0.728044 - 0.30) / 1.25 = 0.342435 V
# and kappa of Msf1 0.75 + 0.125 x 0.342435 = 0.792804, so 0.025 x 0.792804 / 0.80 = 0.0247751 V.
# Mfb at IC 0.1 nA / 0.5 uA = 2e-4 has EKV slope 0.0141421 / (1 - e^-0.0141421) = 1.007086,
# which gives 0.0249507 V.
test stage-follower-slope {Vp+ per e-fold of current, kappa of Msf1 over kappa of Mfb} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::follower::slope hand 0.1e-9]
} -result 0.0249507

#------------------------------------------------------------------------------
# surround stage
#------------------------------------------------------------------------------

# Vp+ 0.40 V at 1 nA gives 2 units x 1 nA exp(0.75 (0.40 - 0.40) / 0.025) = 2 nA
test stage-surround-inverter {inverter current at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::surround::inverter_current hand 1e-9]
} -result 2e-09

# 1.2 - (0.30 + 0.025/0.70 ln 2) = 0.875245 V
test stage-surround-vpm {Vp- across the diode load at 2 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::surround::vpm hand 1e-9]
} -result 0.875245

# Vs = 0.875245 - (0.35 + 0.125 Vs) solves to (0.875245 - 0.35) / 1.125 = 0.466884 V
test stage-surround-vs {Vs with Msf2's body effect} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::surround::vs hand 1e-9]
} -result 0.466884

# kappa of Minv over Md times kappa of Msf2 at Vs, 0.75 / 0.70 x 0.80 = 0.857143
test stage-surround-gain {gain from Vp+ to Vs} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::surround::gain hand 1e-9]
} -result 0.857143

# 1000 x 199/1 + 1000 = 2e5 ohm at hand and 1200 x 199 + 2200 = 2.41e5 ohm hot
test stage-surround-link {link resistance from squares and ends} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::surround::link_resistance hand]] \
        [format %.6g [analysis::surround::link_resistance hot]]
} -result {200000 241000}

# 1 nA / 0.025 = 4e-8 S and 3 nA / 0.025 = 1.2e-7 S
test stage-surround-conductance {G = i_sf2 / U_T, or of a given current} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::surround::conductance hand]] \
        [format %.6g [analysis::surround::conductance hand 3e-9]]
} -result {4e-08 1.2e-07}

# 1 / sqrt(2e5 x 1.16e-7) = 1 / sqrt(0.0232) = 6.5653
test stage-surround-space {space constant 1 / sqrt(R G)} -body {
    format %.5g [analysis::surround::space_constant 2e5 1.16e-7]
} -result 6.5653

test stage-surround-space-zero {a space constant without resistance is refused} -body {
    anatest::error_of { analysis::surround::space_constant 0 1e-7 }
} -result {analysis: the space constant needs positive R and G}

# R G 0.008 gives lambda = (2.008 - sqrt(0.008 x 4.008)) / 2 = 0.914468, -1/ln lambda = 11.184,
# against 1 / sqrt(0.008) = 11.180
test stage-surround-chain-small {chain constant meets 1 / sqrt(R G) for small R G} -body {
    set chain [analysis::surround::chain_constant 2e5 4e-8]
    list [format %.5g $chain] [anatest::within $chain [analysis::surround::space_constant 2e5 4e-8] 1e-3]
} -result {11.184 1}

# R G 1 gives lambda + 1/lambda = 3, lambda = (3 - sqrt 5) / 2 = 0.381966, -1/ln lambda = 1.03904.
# R G 2 gives lambda = 2 - sqrt 3 = 0.267949, -1/ln lambda = 0.759326.
test stage-surround-chain-exact {chain constant from lambda + 1/lambda = 2 + R G} -body {
    list [format %.6g [analysis::surround::chain_constant 1.0 1.0]] \
        [format %.6g [analysis::surround::chain_constant 1.0 2.0]]
} -result {1.03904 0.759326}

# 4e-8 / (4e-8 + 2 / 2e5) = 3.9841e-3
test stage-surround-held {share of the drive reaching Vs with two held links} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::surround::held_share hand]
} -result 0.0039841

#------------------------------------------------------------------------------
# differencing amplifier
#------------------------------------------------------------------------------

# C1 20 x 6.32 fF = 126.4 fF, C2 2 x 6.32 fF = 12.64 fF
test stage-differencing-capacitance {capacitors from their unit counts} -setup {
    anatest::fixture_setup
} -body {
    list [format %.6g [analysis::differencing::capacitance hand c1]] \
        [format %.6g [analysis::differencing::capacitance hand c2]]
} -result {1.264e-13 1.264e-14}

# (20 + 20 + 2) x 6.32 fF + 2 fF of Mdp = 267.44 fF
test stage-differencing-input {floating node capacitance} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::differencing::input_capacitance hand]
} -result 2.6744e-13

# (0.70 / 0.025) / (1/20 + 1/20) = 280
test stage-differencing-open-loop {open-loop gain of Mdp against Mdn} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::differencing::open_loop_gain hand]
} -result 280

# feedback 12.64 / 267.44 = 0.047263 gives 10 / (1 + 1 / (280 x 0.047263)) = 9.2974
test stage-differencing-closed-loop {closed-loop gain with the finite open-loop gain} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::differencing::closed_loop_gain hand]
} -result 9.2974

# 0.9 / 0.1 / 0.047263 = 190.42
test stage-differencing-gain-needed {open-loop gain for 90 % of C1 / C2} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::differencing::gain_needed hand 0.9]
} -result 190.42

# 9.2974 x (20 - 20 x 0.857143 x 0.0039841) / 20 = 9.2657
test stage-differencing-bench {single-pixel testbench gain} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::differencing::bench_gain hand 1e-9]
} -result 9.2657

# 1.2 - (0.40 + 0.025/0.70 ln 1) = 0.80 V
test stage-differencing-reset {reset level, Mdp carrying i_dn} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::differencing::reset_level hand]
} -result 0.8

# (20 + 20 + 2) x 2^2 = 168 um^2
test stage-differencing-area {MIM area of the amplifier} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::differencing::area]
} -result 168

#------------------------------------------------------------------------------
# comparator stage
#------------------------------------------------------------------------------

# ln 1e-8 = -18.4207 at IC 1e-8, and 2 ln(e^0.001 - 1) = -13.8145 at IC 1e-6 against ln 1e-6 = -13.8155
test stage-comparator-drive-weak {drive in weak inversion is ln IC} -body {
    list [format %.6g [analysis::comparator::drive 1e-8]] \
        [anatest::within [analysis::comparator::drive 1e-6] [expr {log(1e-6)}] 1e-4]
} -result {-18.4207 1}

# 2 ln(e - 1) = 1.08265
test stage-comparator-drive-one {drive at inversion coefficient 1} -body {
    format %.6g [analysis::comparator::drive 1.0]
} -result 1.08265

test stage-comparator-drive-zero {a zero inversion coefficient is refused} -body {
    anatest::error_of { analysis::comparator::drive 0 }
} -result {analysis: an inversion coefficient must be positive, not 0}

# ispec of Mdp 1e-7 A, IC 10 nA / 1e-7 = 0.1 against 1 nA / 1e-7 = 0.01, so
# 0.025/0.70 x (2 ln(e^0.316228 - 1) - 2 ln(e^0.1 - 1)) = 0.035714 x (-1.97803 + 4.50434) = 0.090225 V
test stage-comparator-trip-on {ON trip, downwards from the reset level} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::trip hand on]
} -result 0.090225

# OFF sink 0.4 nA over 4 units, IC 0.001, gives -0.035714 x (-6.87605 + 4.50434) = 0.084704 V
test stage-comparator-trip-off {OFF trip, upwards from the reset level} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::trip hand off]
} -result 0.084704

# volts per e-fold 9.2657 x 0.025 = 0.231642 V times the EKV slope of Mfb at IC 2e-3,
# 0.0447214 / (1 - e^-0.0447214) = 1.022527, is 0.236860 V. x = 0.090225 / 0.236860 = 0.380921
# gives (e^x - 1) x 100 = 46.363 %
test stage-comparator-threshold-on {ON threshold without dark current} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::threshold hand on 1e-9]
} -result 46.363

# x = 0.084704 / 0.236860 = 0.357612, (1 - e^-x) x 100 = 30.066 %
test stage-comparator-threshold-off {OFF threshold without dark current} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::threshold hand off 1e-9]
} -result 30.066

# With 0.1 nA dark at 1 nA, Mfb at IC 2.2e-3 has EKV slope 1.023635, 0.237117 V per e-fold.
# x = 0.380503 and 0.357223, scaled by 1.1, give 46.303 x 1.1 = 50.933 and 30.038 x 1.1 = 33.042
test stage-comparator-threshold-dark {thresholds with dark current} -setup {
    anatest::fixture_setup -devices [anatest::stage_table dark {
        dict set devices hand kit dantenna_leak 1e-10
    }]
} -body {
    list [format %.5g [analysis::comparator::threshold hand on 1e-9]] \
        [format %.5g [analysis::comparator::threshold hand off 1e-9]]
} -result {50.933 33.042}

# with equal tau, (1 + t/tau) e^(-t/tau) = 0.5 at t = 1.67835 tau
test stage-comparator-cascade-equal {cascade time of two equal stages} -body {
    anatest::within [analysis::comparator::cascade_time 1e-6 1e-6 0.5] 1.67835e-6 1e-3
} -result 1

# with tau 2 and 1, 1 - (2 e^(-t/2) - e^-t) = 0.25 where e^(-t/2) = 0.5, t = 2 ln 2 = 1.38629
test stage-comparator-cascade-unequal {cascade time, either stage first} -body {
    list [format %.6g [analysis::comparator::cascade_time 2.0 1.0 0.25]] \
        [format %.6g [analysis::comparator::cascade_time 1.0 2.0 0.25]]
} -result {1.38629 1.38629}

test stage-comparator-cascade-ends {no share takes no time, a whole share is never reached} -body {
    list [analysis::comparator::cascade_time 1.0 2.0 0.0] \
        [analysis::comparator::cascade_time 1.0 2.0 1.0] \
        [analysis::comparator::cascade_time 1.0 2.0 1.5]
} -result {0.0 Inf Inf}

# final 0.236860 ln 2 = 0.164179 V and share 0.090225 / 0.164179 = 0.54955. Tau 1.6665 + 0.39708 us
# and 16.657 us settle in 15.484 us, and slew 10 fF x 1.2 V / (10 nA (e^2.07071 - 1)) = 0.17315 us
# brings it to 15.657 us
test stage-comparator-latency-on {ON latency of a 2x step at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::latency hand on 1e-9]
} -result 15.657

# share 0.084704 / 0.164179 = 0.51592 settles in 14.283 us, and slew
# 10 fF x 1.2 V / (0.4 nA (1 - e^-2.22530)) = 33.634 us brings it to 47.916 us
test stage-comparator-latency-off {OFF latency of a halving step at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::comparator::latency hand off 1e-9]
} -result 47.916

# i_on 100 nA at IC 1 gives 0.035714 x (1.08265 + 4.50434) = 0.19954 V, past the 0.160562 V step
test stage-comparator-latency-unreached {latency is Inf when the trip exceeds the step} -setup {
    anatest::fixture_setup
} -body {
    analysis::comparator::latency hand on 1e-9 {i_on 100e-9}
} -result Inf

#------------------------------------------------------------------------------
# leak, budget and mismatch
#------------------------------------------------------------------------------

# At the 10 mV of the table the share is 1, so Mr gives 1e-16 A, Mx 2 junctions x 2 units x
# 1e-17 A and the gate 0, 1.4e-16 A in all
test stage-leak-currents {currents into the floating node at a 10 mV step} -setup {
    anatest::fixture_setup
} -body {
    lmap {name current} [analysis::leak::currents hand 0.01] { format %.5g $current }
} -result {1e-16 4e-17 0 1.4e-16}

# tunnel_hv 1e-19 A/um^2 over 2 x 2 um of Mdp = 4e-19 A
test stage-leak-gate {gate current of Mdp from its area} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [dict get [analysis::leak::currents hot 0.025] gate]
} -result 4e-19

# C2 12.64 fF and the rest of the node 267.44 - 12.64 = 254.80 fF over A0 + 1 = 281 give
# 12.64 + 0.906762 = 13.5468 fF
test stage-leak-holding {C2 as the charge sees it, with the node share over A0 + 1} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::leak::holding hand]
} -result 1.35468e-14

# -(-1e-16 C) / 13.5468 fF = 7.38184 mV
test stage-leak-pedestal {pedestal from the measured reset charge} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::leak::pedestal hand]
} -result 0.00738184

# The closed form against 20000 Euler steps of dp/dt = -(I_s (1 - e^(-p / U_T)) + I_gate) / C
# at hot, where the gate current is not 0.
test stage-leak-trajectory {the closed-form pedestal follows a step-by-step integration} -setup {
    anatest::fixture_setup
} -body {
    set ut      [analysis::corner_thermal_voltage hot]
    set holding [analysis::leak::holding hot]
    set full    [analysis::leak::saturation hot]
    set junction [expr {[dict get $full reset] + [dict get $full dummy]}]
    set gate     [dict get $full gate]
    set step 0.025
    set time 0.0
    set delta 1e-6
    for {set count 0} {$count < 20000} {incr count} {
        set step [expr {$step - ($junction * (1.0 - exp(-$step / $ut)) + $gate) / $holding * $delta}]
    }
    set closed [lindex [analysis::leak::trajectory hot 0.025 {0.02}] 0]
    list [expr {$gate > 0}] [anatest::within $closed $step 1e-5] [expr {$closed < 0.025}]
} -result {1 1 1}

test stage-leak-trajectory-start {the pedestal at time 0 is the step itself} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [lindex [analysis::leak::trajectory hand 0.0125 {0}] 0]
} -result 0.0125

# I_s = (1e-16 + 2 x 2 x 1e-17) / (1 - e^-0.4) = 4.24654e-16 A and C 13.5468 fF relax
# e^(p / U_T) with 31.35 /s. Means over 1 to 3 ms and 8 to 10 ms of 24.9604 and 24.7635 mV
# give -19.765 mV/s, and over the ON trip of 90.225 mV plus 24.9604 mV a rate of 0.17159 Hz.
test stage-leak-rate-on {a positive step drives the output down to the ON trip} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::leak::rate hand 0.025]
} -result 0.17159

# A step of -25 mV drifts up at 52.871 mV/s from a first mean of -24.8927 mV, over the OFF
# trip of 84.704 mV plus 24.8927 mV a rate of 0.48242 Hz
test stage-leak-rate-off {a negative step drives the output up to the OFF trip} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::leak::rate hand -0.025]
} -result 0.48242

# pedestal 7.38184 mV drifts at -7.97356 mV/s from a first mean of 7.36582 mV, so
# 7.97356 / (90.225 + 7.36582) = 0.081704 Hz
test stage-leak-rate-pedestal {leak rate at the reset pedestal} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::leak::rate hand]
} -result 0.081704

test stage-leak-rate-zero {no step and no gate current give no drift} -setup {
    anatest::fixture_setup
} -body {
    analysis::leak::rate hand 0.0
} -result 0.0

# Mr: threshold 0.40 + 0.025 / 0.70 ln(1e-7 / 1 nA) = 0.564470 V at the reset level 0.80 V
# gives (4e-15 - 4e-16) x 0.235530 = 8.47907e-16 C and 2e-16 x 1.2 = 2.4e-16 C, 1.08791e-15 C.
# Mx in two units takes 2 x (8.47907e-16 + 2 x 2.4e-16) = 2.65581e-15 C.
test stage-leak-charge-estimate {channel and overlap charge of each reset part} -setup {
    anatest::fixture_setup
} -body {
    set estimate [analysis::leak::charge_estimate hand]
    list [format %.6g [dict get $estimate switch]] [format %.6g [dict get $estimate dummy]]
} -result {1.08791e-15 -2.65581e-15}

# hand 2e-16 and -3e-16 against -1e-16 give 2 and 3, hot 4e-16 and -5e-16 give 4 and 5
test stage-leak-cancellation {the greatest part over the sum, in either order of the corners} -setup {
    anatest::fixture_setup -devices [anatest::stage_table cancel_hot {
        dict set devices hot reset switch 4e-16
        dict set devices hot reset dummy -5e-16
    }]
} -body {
    set first [analysis::leak::cancellation]
    anatest::fixture_setup -devices [anatest::stage_table cancel_hand {
        dict set devices hand reset switch 4e-16
        dict set devices hand reset dummy -5e-16
    }]
    list [format %.4g $first] [format %.4g [analysis::leak::cancellation]]
} -result {5 5}

test stage-leak-cancellation-zero {a reset charge of 0 is refused} -setup {
    anatest::fixture_setup -devices [anatest::stage_table cancel_zero {
        dict set devices hot reset charge 0
    }]
} -body {
    anatest::error_of { analysis::leak::cancellation }
} -result {analysis: the reset charge at hot is 0, so its parts cannot be set against it}

# A rate that crosses 1 Hz at 5 mV and falls under it again above 60 mV gives the lower pedestal,
# and one that crosses only at 60 mV gives that one.
test stage-leak-pedestal-first {the least pedestal reaching the rate is found past a later fall} -setup {
    rename ::analysis::leak::rate ::analysis::leak::rate_measured
    proc ::analysis::leak::rate {corner {step ""}} {
        expr {$step < 0.005 ? $step / 0.005 : ($step < 0.06 ? 1.5 : 0.5)}
    }
} -body {
    set rising [format %.4g [analysis::leak::pedestal_for hand 1.0]]
    proc ::analysis::leak::rate {corner {step ""}} {
        expr {$step < 0.06 ? 0.5 : ($step < 0.08 ? 1.5 : 0.5)}
    }
    list $rising [format %.4g [analysis::leak::pedestal_for hand 1.0]]
} -cleanup {
    rename ::analysis::leak::rate {}
    rename ::analysis::leak::rate_measured ::analysis::leak::rate
} -result {0.005 0.06}

test stage-leak-pedestal-never {a rate that falls back under the target before 0.1 V is no crossing} -setup {
    rename ::analysis::leak::rate ::analysis::leak::rate_measured
    proc ::analysis::leak::rate {corner {step ""}} { expr {0.9} }
} -body {
    analysis::leak::pedestal_for hand 1.0
} -cleanup {
    rename ::analysis::leak::rate {}
    rename ::analysis::leak::rate_measured ::analysis::leak::rate
} -result Inf

#------------------------------------------------------------------------------
# leak testbench windows
#------------------------------------------------------------------------------

test stage-hold-fixture {the round fixture windows are read with their scales} -setup {
    anatest::fixture_setup
} -body {
    set analysis::hold
} -result {settle 0.001 average 0.002 hold 0.01}

test stage-hold-numbers {SPICE numbers with and without a scale} -body {
    list [analysis::spice_number 0.5m] [analysis::spice_number 20M] [analysis::spice_number 2meg] \
        [analysis::spice_number 1e-3] [analysis::spice_number 5x]
} -result {0.0005 0.02 2000000.0 0.001 {}}

test stage-hold-missing {a testbench without t_average is refused} -body {
    set path [anatest::scratch_file hold_missing.ctl ".param t_hold = 20m\n.param t_settle = 0.5m\n"]
    anatest::error_of { analysis::read_hold $path }
} -result "analysis: [file join [tcltest::temporaryDirectory] hold_missing.ctl] sets no t_average"

test stage-hold-garbled {a window that is no time is refused} -body {
    set path [anatest::scratch_file hold_garbled.ctl \
        ".param t_hold = 20m\n.param t_settle = 0.5m\n.param t_average = 2ms\n"]
    anatest::error_of { analysis::read_hold $path }
} -result "analysis: [file join [tcltest::temporaryDirectory] hold_garbled.ctl] sets t_average to 2ms, not a time"

# 0.5 s + 2 x 0.25 s fills the 1 s hold exactly, 0.26 s makes the windows overlap
test stage-hold-overlap {two windows that fill the hold pass, overlapping ones are refused} -body {
    set fits [anatest::scratch_file hold_fits.ctl ".param t_hold = 1\n.param t_settle = 0.5\n.param t_average = 0.25\n"]
    set over [anatest::scratch_file hold_over.ctl ".param t_hold = 1\n.param t_settle = 0.5\n.param t_average = 0.26\n"]
    list [dict get [analysis::read_hold $fits] average] [anatest::error_of { analysis::read_hold $over }]
} -result [list 0.25 "analysis: [file join [tcltest::temporaryDirectory] hold_over.ctl]: two averages of 0.26 s after 0.5 s do not fit in the hold of 1.0 s"]

# inverter 2 nA, ON min(1 nA x 1, 10 nA), OFF min(1 nA x 4, 0.4 nA),
# logic 10 x (2e-15 + 1e-15) = 3e-14 A and clear 0.1 nA x (1/2) / (0.5/2) = 0.2 nA
test stage-budget-branches {branch currents at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    set branches [analysis::budget::branches hand 1e-9]
    lmap name {inverter on off logic clear} { format %.5g [dict get $branches $name] }
} -result {2e-09 1e-09 4e-10 3e-14 2e-10}

# 1 + 1 + 1 + 2 + 1 + 1 + 1 + 0.4 + 0.2 nA + 30 fA = 8.60003 nA
test stage-budget-total {static current at 1 nA} -setup {
    anatest::fixture_setup
} -body {
    format %.6g [analysis::budget::total hand 1e-9]
} -result 8.60003e-09

# Mdp 1.2 - (0.80 + 0.084704) = 0.315296 V, Mdn 0.80 - 0.090225 = 0.709775 V,
# Md 1.2 - 0.875245 = 0.324755 V, Mb2 on Vs 0.466884 V
test stage-budget-headroom {V_DS of the amplifier, load and sink devices} -setup {
    anatest::fixture_setup
} -body {
    set headroom [analysis::budget::headroom hand 1e-9]
    lmap name {Mdp Mdn Md Mb2} { format %.6g [lindex [dict get $headroom $name] 0] }
} -result {0.315296 0.709775 0.324755 0.466884}

# Mdp 0.004 / sqrt(2 x 2) = 0.002 V, Mcoff 0.004 / sqrt(2 x 2 x 4) = 0.001 V,
# Msf1 0.003 / 1 = 0.003 V, Mdn 0.006 / sqrt(4) = 0.003 V
test stage-mismatch-sigma-vt {Pelgrom spread from type, area and units} -setup {
    anatest::fixture_setup
} -body {
    lmap device {Mdp Mcoff Msf1 Mdn} { format %.6g [analysis::mismatch::sigma_vt hand $device] }
} -result {0.002 0.001 0.003 0.003}

# pMOS hypot(2, 2) mV = 2.8284 mV and sinks 0.025/0.70 x 0.75/0.025 x hypot(3, 3) mV = 4.5457 mV,
# 5.3538 mV together
test stage-mismatch-trip-on {ON trip spread} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::mismatch::trip_sigma hand on]
} -result 0.0053538

# pMOS hypot(2, 1) mV = 2.2361 mV and sinks 4.5457 mV, 5.0659 mV together
test stage-mismatch-trip-off {OFF trip spread} -setup {
    anatest::fixture_setup
} -body {
    format %.5g [analysis::mismatch::trip_sigma hand off]
} -result 0.0050659

# spread in ln I 5.3538 / 236.860 = 0.0226032 and 5.0659 / 236.860 = 0.0213877, so
# ON 1.46363 x 2.26032 = 3.3083 %, OFF (1 - 0.30066) x 2.13877 = 1.4957 %
test stage-mismatch-threshold-sigma {threshold spread without dark current} -setup {
    anatest::fixture_setup
} -body {
    list [format %.5g [analysis::mismatch::threshold_sigma hand on 1e-9]] \
        [format %.5g [analysis::mismatch::threshold_sigma hand off 1e-9]]
} -result {3.3083 1.4957}

# With dark factor d 1.1 the threshold is (e^x - 1) d, whose slope e^x d is d + 0.50933. At
# 237.117 mV per e-fold ON gives 1.60933 x 5.3538 / 237.117 = 3.6337 %, and OFF with slope
# e^-x d = 1.1 - 0.33042 = 0.76958 gives 0.76958 x 5.0659 / 237.117 = 1.6442 %
test stage-mismatch-threshold-sigma-dark {threshold spread with dark current} -setup {
    anatest::fixture_setup -devices [anatest::stage_table dark {
        dict set devices hand kit dantenna_leak 1e-10
    }]
} -body {
    list [format %.5g [analysis::mismatch::threshold_sigma hand on 1e-9]] \
        [format %.5g [analysis::mismatch::threshold_sigma hand off 1e-9]]
} -result {3.6337 1.6442}

#------------------------------------------------------------------------------
# event figures
#------------------------------------------------------------------------------

# at 30 %, ON ln 4 / ln 1.3 = 5.28 gives 5 events and OFF ln 4 / -ln 0.7 = 3.89 gives 3
test stage-figures-ramp-events {events on a 4x ramp at a 30 % threshold} -setup {
    rename ::analysis::comparator::threshold ::analysis::comparator::threshold_measured
    proc ::analysis::comparator::threshold {corner edge iph {overrides {}}} { return 30.0 }
} -body {
    list [analysis::figures::ramp_events hand on 1e-9] [analysis::figures::ramp_events hand off 1e-9]
} -cleanup {
    rename ::analysis::comparator::threshold {}
    rename ::analysis::comparator::threshold_measured ::analysis::comparator::threshold
} -result {5 3}

# setup on real inputs
analysis::setup
