#------------------------------------------------------------------------------
# test_reset.tcl  Measured reset charge against its estimates
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::setup] eq ""} {
    source [file join $anatest::root analysis analysis.tcl]
}

namespace eval anatest::reset {
    variable setup ""   ;# setup error, failing every comparison

    # The pedestal from the charge rests only on C2 and A0 of the analysis, so it is held close.
    # Each part against its channel and overlap estimate is held to 25 %, which no factor of 2
    # can pass.
    variable pedestal_tolerance 0.10
    variable part_tolerance     0.25
}

# Setup runs again here, because other test files leave the analysis on their fixtures.
if {[catch {analysis::setup} message]} {
    set anatest::reset::setup $message
}

#------------------------------------------------------------------------------
# comparison helper
#------------------------------------------------------------------------------

# measured against hand value
proc anatest::reset::judge {value hand tolerance} {
    variable setup
    if {$setup ne ""} {
        error "reset: the analysis cannot be set up: $setup"
    }
    set ratio   [expr {$value / $hand}]
    set percent [expr {round(100 * $tolerance)}]
    if {abs($ratio - 1.0) <= $tolerance} {
        return "within $percent %"
    }
    return [format "measured %.4g, hand %.4g, ratio %.3f, outside %d %%" $value $hand $ratio $percent]
}

test reset-judge-edges {ratios just inside and just past each tolerance} -body {
    list [anatest::reset::judge 1.0999 1.0 0.10] [anatest::reset::judge 1.1001 1.0 0.10] \
        [anatest::reset::judge 0.7501 1.0 0.25] [anatest::reset::judge 0.7499 1.0 0.25] \
        [anatest::reset::judge -1.0 1.0 0.25]
} -result {{within 10 %} {measured 1.1, hand 1, ratio 1.100, outside 10 %} {within 25 %} {measured 0.7499, hand 1, ratio 0.750, outside 25 %} {measured -1, hand 1, ratio -1.000, outside 25 %}}

#------------------------------------------------------------------------------
# measured reset charge
#------------------------------------------------------------------------------

foreach corner {tt_27 ff_0 ff_85 ss_0 ss_85} {
    test reset-pedestal-$corner "pedestal from the measured charge, $corner, within 10 % of the run's own" -body {
        anatest::reset::judge [analysis::reset $corner pedestal] [analysis::leak::pedestal $corner] \
            $anatest::reset::pedestal_tolerance
    } -result {within 10 %}

    foreach part {switch dummy} {
        test reset-$part-$corner "$part charge, $corner, within 25 % of its channel and overlap estimate" -body {
            anatest::reset::judge [analysis::reset $corner $part] \
                [dict get [analysis::leak::charge_estimate $corner] $part] $anatest::reset::part_tolerance
        } -result {within 25 %}
    }
}
