#------------------------------------------------------------------------------
# test_pixel_figures.tcl  Pixel testbench figures against the hand analysis
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::setup] eq ""} {
    source [file join $anatest::root analysis analysis.tcl]
}

namespace eval anatest::pixel {
    variable values [file join $anatest::root build signoff csdvs spec values.csv]
    variable setup  ""   ;# setup error, failing every comparison

    # Tolerances on the hand values. ON and OFF thresholds differ by about 15 % and
    # ON and OFF latencies by a factor of about 2, so a swapped edge falls outside.
    variable threshold_tolerance 0.08
    variable latency_tolerance   0.35
    variable static_tolerance    0.10
    variable leak_tolerance      0.30
}

# Setup runs again here, because other test files leave the analysis on their fixtures.
if {[catch {analysis::setup} message]} {
    set anatest::pixel::setup $message
}

#------------------------------------------------------------------------------
# comparison helper
#------------------------------------------------------------------------------

# signed-off figure against hand
proc anatest::pixel::compare {row corner iph at tolerance unit} {
    variable values
    variable setup
    if {$setup ne ""} {
        error "pixel: the analysis cannot be set up: $setup"
    }
    set value [anatest::figure $values $row $corner $at]
    set hand  [analysis::figures::value $row $corner $iph]
    return [anatest::judge_figure $value $hand $tolerance $unit]
}

#------------------------------------------------------------------------------
# threshold figures
#------------------------------------------------------------------------------

foreach {corner at iph} {tt_27 iph=1n 1e-9  tt_27 iph=25n 25e-9  ss_85 iph=1n 1e-9} {
    foreach edge {on off} {
        test pixel-figure-threshold-$edge-$corner-$at \
            "$edge threshold, $corner $at, within 8 % of the hand value" -body {
            anatest::pixel::compare threshold_$edge $corner $iph $at \
                $anatest::pixel::threshold_tolerance %
        } -result {within 8 %}
    }
}

#------------------------------------------------------------------------------
# latency figures
#------------------------------------------------------------------------------

foreach corner {tt_27 ss_85} {
    foreach edge {on off} {
        test pixel-figure-latency-$edge-$corner \
            "$edge latency of a 2x step at 1 nA, $corner, within 35 % of the hand value" -body {
            anatest::pixel::compare latency_$edge $corner 1e-9 iph=1n \
                $anatest::pixel::latency_tolerance us
        } -result {within 35 %}
    }
}

#------------------------------------------------------------------------------
# leak-event rate
#------------------------------------------------------------------------------

# At tt_27 the drift over the hold is a few uV, under the simulator's voltage
# tolerance, so that figure moves by tens of percent with any change of the
# netlist. ff_85 and ss_85 carry a drift of a millivolt or more.
foreach corner {tt_27 ff_85 ss_85} {
    test pixel-figure-leak-$corner "leak-event rate at 1 nA, $corner, within 30 % of the hand value" -body {
        anatest::pixel::compare leak_rate $corner 1e-9 iph=1n $anatest::pixel::leak_tolerance Hz
    } -result {within 30 %}
}

test pixel-figure-leak-edges {ratios just inside and just past the leak tolerance, either side} -body {
    set tolerance $anatest::pixel::leak_tolerance
    lmap ratio {0.701 0.699 1.299 1.301} {
        string match "within*" [anatest::judge_figure $ratio 1.0 $tolerance Hz]
    }
} -result {1 0 1 0}

# The schematic's 0.258 Hz at ff_85 against the 0.428 Hz of the estimated reset charge
test pixel-figure-leak-estimate {the ff_85 figure of the estimated reset charge falls outside} -body {
    anatest::judge_figure 0.257884 0.428 $anatest::pixel::leak_tolerance Hz
} -result {signed off 0.2579 Hz, hand 0.428 Hz, ratio 0.603, outside 30 %}

#------------------------------------------------------------------------------
# static current
#------------------------------------------------------------------------------

foreach corner {tt_27 ff_85} {
    test pixel-figure-static-$corner "static current at 1 nA, $corner, within 10 % of the budget" -body {
        anatest::pixel::compare static_current $corner 1e-9 iph=1n \
            $anatest::pixel::static_tolerance nA
    } -result {within 10 %}
}

#------------------------------------------------------------------------------
# self-timed reset
#------------------------------------------------------------------------------

# Events of the 4x ramp against the hand staircase. A threshold 3 % off moves the last
# step of the staircase across 4 I_ph, so a count within one event is the comparison.
# The contrast of each event below catches a swapped edge.
foreach corner {tt_27 ss_85} {
    foreach edge {on off} {
        test pixel-figure-rearm-events-$edge-$corner \
            "$edge events of the 4x ramp, $corner, within one of the hand staircase" -body {
            set found [anatest::figure $anatest::pixel::values rearm_${edge}_events $corner iph=1n]
            set hand  [analysis::figures::value rearm_${edge}_events $corner 1e-9]
            expr {abs($found - $hand) <= 1 ? "within one" : "signed off $found, hand $hand"}
        } -result {within one}
    }
}

# k-th event against k-th reset
proc anatest::pixel::compare_rearm {edge corner tolerance} {
    variable values
    set found  [anatest::figure_values $values rearm_$edge $corner iph=1n]
    set levels [analysis::figures::ramp_levels $corner $edge 1e-9]
    if {[llength $found] == 0} {
        error "pixel: $values has no value of rearm_$edge at $corner"
    }
    set verdicts {}
    foreach value $found level $levels {
        if {$value eq "" || $level eq ""} { continue }
        set hand    [analysis::comparator::threshold $corner $edge $level]
        set verdict [anatest::judge_figure $value $hand $tolerance %]
        if {$verdict ni $verdicts} {
            lappend verdicts $verdict
        }
    }
    return [join $verdicts "; "]
}

foreach corner {tt_27 ss_85} {
    foreach edge {on off} {
        test pixel-figure-rearm-$edge-$corner \
            "each $edge event of the 4x ramp, $corner, within 8 % of the hand staircase" -body {
            anatest::pixel::compare_rearm $edge $corner $anatest::pixel::threshold_tolerance
        } -result {within 8 %}
    }
}
