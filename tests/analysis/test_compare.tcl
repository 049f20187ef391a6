#------------------------------------------------------------------------------
# test_compare.tcl  Simulated figures against the hand analysis
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::setup] eq ""} {
    source [file join $anatest::root analysis analysis.tcl]
}
source [file join $anatest::root analysis simulate.tcl]

namespace eval anatest {
    variable compare_setup ""   ;# setup error, failing every comparison
    variable compare_runs  {}   ;# run name to its outcome
    variable comparisons   {}   ;# simulated, hand and ratio
}

# Setup runs again here, because other test files leave the analysis on their fixtures.
if {[catch {analysis::setup} message]} {
    set anatest::compare_setup $message
}

#------------------------------------------------------------------------------
# comparison helpers
#------------------------------------------------------------------------------

# shared deck values
proc anatest::deck_values {} {
    variable compare_setup
    if {$compare_setup ne ""} {
        error "analysis setup failed: $compare_setup"
    }
    return [dict merge \
        [analysis::device_values [dict keys $analysis::sizes]] \
        [analysis::bias_values] \
        [dict create \
            PD_SIDE   [analysis::passive pd_side] \
            UNIT      [analysis::passive unit_w] \
            CPR_UNITS [analysis::passive cpr_units] \
            RW        [analysis::passive rhigh_w] \
            RL        [analysis::passive rhigh_l] \
            LOGIC     [analysis::passive logic_off]]]
}

# cached run values
proc anatest::run {template corner values keys {tag ""}} {
    variable compare_runs
    set name [join [concat $template $corner $tag] _]
    if {![dict exists $compare_runs $name]} {
        set code [catch {analysis::simulate $template $corner $values $keys $tag} result]
        dict set compare_runs $name [list $code $result]
    }
    lassign [dict get $compare_runs $name] code result
    if {$code} {
        error $result
    }
    return $result
}

# verdict against the hand value
proc anatest::judge {name simulated hand unit {note ""}} {
    variable comparisons
    foreach value [list $simulated $hand] {
        if {![string is double -strict $value]} {
            error "$name: $value is not a number"
        }
    }
    if {!($hand > 0)} {
        error "$name: the hand value $hand $unit is not positive"
    }
    set ratio [expr {$simulated / $hand}]
    dict set comparisons $name [list $simulated $hand $ratio]
    if {abs($ratio - 1.0) <= 0.30} {
        return "within 30 %"
    }
    set text [format "simulated %.4g %s, hand %.4g %s, ratio %.3f, outside 30 %%" \
        $simulated $unit $hand $unit $ratio]
    if {$note ne ""} {
        append text " ($note)"
    }
    return $text
}

# photoreceptor run at a photocurrent
proc anatest::photoreceptor {iph tag} {
    set values [dict merge [anatest::deck_values] [dict create IPH $iph]]
    return [anatest::run photoreceptor_ac.cir.in tt_27 $values {kappa gm pd vpr low bandwidth} $tag]
}

# pixel DC run
proc anatest::pixel {corner} {
    set values [dict merge [anatest::deck_values] [dict create IPH 1e-9]]
    return [anatest::run pixel_dc.cir.in $corner $values {supply inverter pd vpr vpp vpm vs out}]
}

#------------------------------------------------------------------------------
# photoreceptor bandwidth
#------------------------------------------------------------------------------

test compare-bandwidth-1n {photoreceptor -3 dB frequency at 1 nA, tt_27, within 30 % of the hand value} -body {
    set measured [anatest::photoreceptor 1e-9 1n]
    anatest::judge compare-bandwidth-1n [dict get $measured bandwidth] \
        [analysis::photoreceptor::bandwidth tt_27 1e-9] Hz
} -result {within 30 %}

test compare-bandwidth-500p {photoreceptor -3 dB frequency at 0.5 nA, tt_27, within 30 % of the hand value} -body {
    set measured [anatest::photoreceptor 0.5e-9 500p]
    anatest::judge compare-bandwidth-500p [dict get $measured bandwidth] \
        [analysis::photoreceptor::bandwidth tt_27 0.5e-9] Hz
} -result {within 30 %}

#------------------------------------------------------------------------------
# surround chain
#------------------------------------------------------------------------------

test compare-space-constant {decay length of a 41-node chain, tt_27, within 30 % of the chain constant} -body {
    set values [dict merge [anatest::deck_values] [dict create \
        VPM   [analysis::surround::vpm tt_27 1e-9] \
        RAISE 0.005]]
    set keys {}
    for {set distance 0} {$distance <= 20} {incr distance} {
        lappend keys change$distance
    }
    set measured [anatest::run chain.cir.in tt_27 $values $keys]
    set distances {}
    set changes   {}
    for {set distance 1} {$distance <= 10} {incr distance} {
        lappend distances $distance
        lappend changes [dict get $measured change$distance]
    }
    set resistance  [analysis::surround::link_resistance tt_27]
    set conductance [analysis::surround::conductance tt_27]
    set space [analysis::surround::space_constant $resistance $conductance]
    anatest::judge compare-space-constant [analysis::decay_length $distances $changes] \
        [analysis::surround::chain_constant $resistance $conductance] pixels \
        [format "space constant %.4g pixels" $space]
} -result {within 30 %}

#------------------------------------------------------------------------------
# inverter and static current
#------------------------------------------------------------------------------

test compare-inverter-tt {inverter current at 1 nA, tt_27, within 30 % of the hand value} -body {
    anatest::judge compare-inverter-tt [dict get [anatest::pixel tt_27] inverter] \
        [analysis::surround::inverter_current tt_27 1e-9] A
} -result {within 30 %}

test compare-inverter-ff85 {inverter current at 1 nA, ff_85, within 30 % of the hand value} -body {
    anatest::judge compare-inverter-ff85 [dict get [anatest::pixel ff_85] inverter] \
        [analysis::surround::inverter_current ff_85 1e-9] A
} -result {within 30 %}

test compare-static-tt {static supply current at 1 nA, tt_27, within 30 % of the budget} -body {
    anatest::judge compare-static-tt [dict get [anatest::pixel tt_27] supply] \
        [analysis::budget::total tt_27 1e-9] A
} -result {within 30 %}

test compare-static-ff85 {static supply current at 1 nA, ff_85, within 30 % of the budget} -body {
    anatest::judge compare-static-ff85 [dict get [anatest::pixel ff_85] supply] \
        [analysis::budget::total ff_85 1e-9] A
} -result {within 30 %}

#------------------------------------------------------------------------------
# floating node leakage
#------------------------------------------------------------------------------

test compare-leak-ff85 {current into the floating node after a reset, ff_85, within 30 % of the hand sum} -body {
    set float [analysis::differencing::reset_level ff_85]
    set step  [analysis::leak::pedestal ff_85]
    set values [dict merge [anatest::deck_values] [dict create \
        FLOAT  $float \
        OUTPUT [expr {$float + $step}]]]
    set measured [anatest::run leak_op.cir.in ff_85 $values {total reset dummy gate}]
    anatest::judge compare-leak-ff85 [dict get $measured total] \
        [dict get [analysis::leak::currents ff_85 $step] total] A
} -result {within 30 %}

#------------------------------------------------------------------------------
# off devices at their own size
#------------------------------------------------------------------------------

foreach {device key} {Mr mr Mlogn mlogn Mlogp mlogp Mset mset Mlatp mlatp} {
    test compare-off-ff85-$device "off current of $device with VDD across it, ff_85, within 30 % of the device table" -body {
        set measured [anatest::run off_dc.cir.in ff_85 [anatest::deck_values] {mlogn mset thin mlogp mlatp mr}]
        anatest::judge compare-off-ff85-$device [dict get $measured $key] [analysis::off_current ff_85 $device] A
    } -result {within 30 %}
}

test compare-off-ff85-thin {thin-oxide nMOS of the logic size, ff_85, within 30 % of the kit figure} -body {
    set measured [anatest::run off_dc.cir.in ff_85 [anatest::deck_values] {mlogn mset thin mlogp mlatp mr}]
    anatest::judge compare-off-ff85-thin [dict get $measured thin] [analysis::kit ff_85 ioff_lv_logic] A
} -result {within 30 %}

#------------------------------------------------------------------------------
# ratio verdict
#------------------------------------------------------------------------------

test compare-judge-inside {a ratio of 0.71 passes} -body {
    anatest::judge sample 0.71 1.0 Hz
} -result {within 30 %}

test compare-judge-outside {a ratio of 1.31 fails, printing both values} -body {
    anatest::judge sample 1.31e-9 1e-9 A
} -result {simulated 1.31e-09 A, hand 1e-09 A, ratio 1.310, outside 30 %}

test compare-judge-hand-zero {a zero hand value fails} -body {
    anatest::error_of { anatest::judge sample 1e-9 0.0 A }
} -result {sample: the hand value 0.0 A is not positive}

#------------------------------------------------------------------------------
# decay fit
#------------------------------------------------------------------------------

test compare-fit-exact {an exact exponential gives its own decay length} -body {
    set distances {1 2 3 4 5 6 7 8 9 10}
    set values [lmap distance $distances { expr {4e-4 * exp(-$distance / 6.25)} }]
    anatest::within [analysis::decay_length $distances $values] 6.25 1e-9
} -result 1

test compare-fit-reversed {values in reversed order give the same decay length} -body {
    set distances {1 2 3 4 5 6 7 8 9 10}
    set values [lmap distance $distances { expr {4e-4 * exp(-$distance / 6.25) * (1 + 0.01 * ($distance % 3))} }]
    set forward [analysis::decay_length $distances $values]
    set reverse [analysis::decay_length [lreverse $distances] [lreverse $values]]
    anatest::within $reverse $forward 1e-12
} -result 1

test compare-fit-zero {a zero value fails the fit} -body {
    anatest::error_of { analysis::decay_length {1 2 3} {2e-4 0.0 1e-4} }
} -result {analysis: a decay fit needs positive values, not 0.0 at distance 2}

test compare-fit-negative {a negative value fails the fit} -body {
    anatest::error_of { analysis::decay_length {1 2 3} {2e-4 1e-4 -5e-5} }
} -result {analysis: a decay fit needs positive values, not -5e-5 at distance 3}

#------------------------------------------------------------------------------
# simulation runner
#------------------------------------------------------------------------------

test compare-run-unfilled {a deck with an unfilled placeholder fails naming its run folder} -body {
    set template [anatest::scratch_file compare_unfilled.cir.in \
        "* unfilled\nr1 a 0 @RESISTANCE@\n.end\n"]
    anatest::error_of { analysis::simulate $template tt_27 {} {} }
} -match glob -result {analysis: run build/analysis/compare/compare_unfilled_tt_27: *placeholder @RESISTANCE@ has no value}

test compare-run-ngspice-error {a deck whose ngspice run errors fails naming its run folder} -body {
    set template [anatest::scratch_file compare_broken.cir.in \
        "* broken, corner @CORNER@\nv1 a 0 1\nx1 a 0 no_such_device\n.control\nop\necho \"measure: value 1\"\n.endc\n.end\n"]
    set message [anatest::error_of { analysis::simulate $template tt_27 {} value }]
    list [string match {analysis: run build/analysis/compare/compare_broken_tt_27: *} $message] \
        [file exists [file join $anatest::root build analysis compare compare_broken_tt_27 compare_broken.log]]
} -result {1 1}

test compare-run-missing {a run that prints no value for a named key fails naming its run folder} -body {
    set template [anatest::scratch_file compare_missing.cir.in \
        "* missing, corner @CORNER@\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"measure: value 1\"\n.endc\n.end\n"]
    anatest::error_of { analysis::simulate $template tt_27 {} {value other} }
} -result {analysis: run build/analysis/compare/compare_missing_tt_27: analysis: corner tt_27, deck compare_missing.cir: no value for other in the output}

#------------------------------------------------------------------------------
# comparison summary
#------------------------------------------------------------------------------

# one line per comparison
dict for {name entry} $anatest::comparisons {
    if {![string match compare-* $name]} { continue }
    lassign $entry simulated hand ratio
    puts [format "compare: %-28s simulated %-10.4g hand %-10.4g ratio %.3f" $name $simulated $hand $ratio]
}
