#------------------------------------------------------------------------------
# test_judgements.tcl  Margins, picks and input checks of the analysis
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*
source [file join $anatest::root analysis analysis.tcl]

set judge_cases $anatest::cases

# edited fixture copy
proc anatest::judge_variant {file name script} {
    set path [file join $::judge_cases $file]
    set $name [analysis::read_variable $path $name]
    eval $script
    set text "set $name [list [set $name]]\n"
    if {$name eq "sizes"} {
        append text "set passives [list [analysis::read_variable $path passives]]\n"
    }
    return [anatest::scratch_file judge_$name.tcl $text]
}

#------------------------------------------------------------------------------
# limit margin
#------------------------------------------------------------------------------

# 20 - 15 = 5 and 45 - 40 = 5
test judge-margin-one-side {margin against a minimum or a maximum alone} -body {
    list [analysis::margin 20 15] [analysis::margin 40 {} 45]
} -result {5 5}

# min(20 - 15, 45 - 20) = 5, min(40 - 15, 45 - 40) = 5, min(30 - 15, 45 - 30) = 15
test judge-margin-both {margin against both limits is the nearer one} -body {
    list [analysis::margin 20 15 45] [analysis::margin 40 15 45] [analysis::margin 30 15 45]
} -result {5 5 15}

test judge-margin-at-limit {a value exactly at a limit has no margin} -body {
    list [analysis::margin 15 15] [analysis::margin 45 {} 45] \
        [analysis::margin 15 15 45] [analysis::margin 45 15 45]
} -result {0 0 0 0}

# 14.9 - 15 = -0.1 and 45 - 45.1 = -0.1
test judge-margin-past-limit {one step past a limit gives a negative margin} -body {
    lmap {value minimum maximum} {14.9 15 {} 45.1 {} 45 14.9 15 45 45.1 15 45} {
        format %.6g [analysis::margin $value $minimum $maximum]
    }
} -result {-0.1 -0.1 -0.1 -0.1}

test judge-margin-no-limit {a margin without a limit is refused} -body {
    anatest::error_of { analysis::margin 20 }
} -result {analysis: a margin needs a least or a most value}

#------------------------------------------------------------------------------
# least and greatest
#------------------------------------------------------------------------------

test judge-least-order {the least of two unequal values, in both orders} -body {
    list [analysis::least {first 1.0 second 2.0}] [analysis::least {second 2.0 first 1.0}]
} -result {first first}

test judge-least-tie {a tie goes to the first key} -body {
    list [analysis::least {first 1.0 second 1.0}] [analysis::least {second 1.0 first 1.0}]
} -result {first second}

test judge-least-empty {an empty dict is refused} -body {
    anatest::error_of { analysis::least {} }
} -result {analysis: no values to pick from}

test judge-greatest-order {the greatest of two unequal values, in both orders} -body {
    list [analysis::greatest {first 1.0 second 2.0}] [analysis::greatest {second 2.0 first 1.0}]
} -result {second second}

test judge-greatest-tie {a tie goes to the first key} -body {
    list [analysis::greatest {first 2.0 second 2.0}] [analysis::greatest {second 2.0 first 2.0}]
} -result {first second}

test judge-greatest-empty {an empty dict is refused} -body {
    anatest::error_of { analysis::greatest {} }
} -result {analysis: no values to pick from}

#------------------------------------------------------------------------------
# worst headroom
#------------------------------------------------------------------------------

# Mdp keeps 1.2 - (0.80 + 0.084704) - 4 x 0.025 = 0.215296 V, below Md at 0.224755 V and
# Mb2 at 0.466884 - 0.1 = 0.366884 V
test judge-headroom-amplifier {Mdp, late in the list, has the minimum headroom} -setup {
    anatest::fixture_setup
} -body {
    lassign [analysis::budget::worst_headroom hand 1e-9] device margin
    list $device [format %.6g $margin]
} -result {Mdp 0.215296}

# With Md at vgs_1n 0.60 V, Vp- is 1.2 - (0.60 + 0.025/0.70 ln 2) = 0.575245 V and
# Vs (0.575245 - 0.30) / 1.25 = 0.220196 V, which leaves Mb2 0.220196 - 0.1 = 0.120196 V
test judge-headroom-surround {Mb2, early in the list, has the minimum headroom} -setup {
    anatest::fixture_setup -devices [anatest::judge_variant devices.tcl devices {
        dict set devices hand Md vgs_1n     0.60
        dict set devices hand Md vgs_1n_sb4 0.80
        dict set devices hand Md vgs_1n_sb8 0.90
    }]
} -body {
    lassign [analysis::budget::worst_headroom hand 1e-9] device margin
    list $device [format %.6g $margin]
} -result {Mb2 0.120196}

#------------------------------------------------------------------------------
# figures table
#------------------------------------------------------------------------------

# The static current is 8.60003 nA at hand. Hot adds 0.1 nA dark current and an inverter
# current of 2 nA exp(0.75 x 0.003177 / 0.03) = 2.16533 nA, 8.86536 nA in all. A maximum of
# 8.6 gives 8.6 - 8.60003 = -3e-5 and -0.265, a minimum of 8.6 gives +3e-5 and +0.265.
test judge-figures-past-limit {a row just past its limit shows a negative margin} -setup {
    set judge_rows $analysis::figures::rows
    set analysis::figures::rows {
        static_current  static.idd_na  1e-9  {}   8.6  nA  0
        static_current  static.idd_na  1e-9  8.6  {}   nA  0
    }
    anatest::fixture_setup
} -body {
    lmap line [analysis::figures::table] {
        lassign $line row corner iph value minimum maximum margin
        list $corner [format %.3g $margin]
    }
} -cleanup {
    set analysis::figures::rows $judge_rows
} -result {{hand -3e-05} {hot -0.265} {hand 3e-05} {hot 0.265}}

#------------------------------------------------------------------------------
# analysis setup
#------------------------------------------------------------------------------

test judge-setup-corners {the device table is checked against the corners of the limits given} -body {
    anatest::fixture_setup
    analysis::corner_names
} -result {hand hot}

test judge-setup-no-sizes {a missing sizes file is refused naming it} -body {
    anatest::error_of { anatest::fixture_setup -sizes [file join [temporaryDirectory] judge_absent.tcl] }
} -match glob -result {*judge_absent.tcl*no such file*}

test judge-setup-no-passives {a sizes file without passives is refused} -body {
    set path [anatest::scratch_file judge_sizes_only.tcl \
        "set sizes [list [analysis::read_variable [file join $judge_cases sizes.tcl] sizes]]\n"]
    anatest::error_of { anatest::fixture_setup -sizes $path }
} -result "analysis: [file join [temporaryDirectory] judge_sizes_only.tcl] sets no passives"

test judge-setup-no-units {a device without its m is refused naming it} -body {
    set path [anatest::judge_variant sizes.tcl sizes { dict unset sizes Mr m }]
    string map [list $path SIZES] [anatest::error_of { anatest::fixture_setup -sizes $path }]
} -result {analysis: device Mr has no m in SIZES}

test judge-setup-zero-units {a device of zero units is refused naming it} -body {
    set path [anatest::judge_variant sizes.tcl sizes { dict set sizes Mcoff m 0 }]
    string map [list $path SIZES] [anatest::error_of { anatest::fixture_setup -sizes $path }]
} -result {analysis: device Mcoff has m 0 in SIZES; a unit count is a positive integer}

test judge-setup-garbled-sizes {a sizes file that errors is refused naming it} -body {
    set path [anatest::scratch_file judge_garbled.tcl "set sizes \{\n"]
    string map [list $path SIZES] [anatest::error_of { anatest::fixture_setup -sizes $path }]
} -match glob -result {analysis: SIZES: *}

test judge-events-fires-at-reset {an ON trip at the reset level gives no event count} -setup {
    set path [anatest::judge_variant bias.tcl bias { dict set bias i_on [dict get $bias i_dn] }]
    anatest::fixture_setup -bias $path
} -body {
    anatest::error_of { analysis::figures::ramp_events hand on 1e-9 }
} -cleanup {
    analysis::setup
} -result {analysis: the on threshold at hand is at or below zero: its comparator fires at the reset level}

test judge-setup-bias-missing {a bias file without one reference is refused naming it} -body {
    set path [anatest::judge_variant bias.tcl bias { dict unset bias i_refr }]
    string map [list $path BIAS] [anatest::error_of { anatest::fixture_setup -bias $path }]
} -result {BIAS: no value for i_refr}

#------------------------------------------------------------------------------
# unknown names
#------------------------------------------------------------------------------

test judge-unknown-device {a device or key not in the table is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    list [anatest::error_of { analysis::device hand Mzz kappa }] \
        [anatest::error_of { analysis::device hand Mfb gamma }]
} -result [list {analysis: the device table has no kappa of Mzz at hand} \
              {analysis: the device table has no gamma of Mfb at hand}]

test judge-unknown-kit {a kit value not in the table is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    anatest::error_of { analysis::kit hand sheet }
} -result {analysis: the device table has no kit value sheet at hand}

test judge-unknown-bias {a bias name not in the set is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    anatest::error_of { analysis::bias i_cas }
} -result {analysis: the bias set has no i_cas}

test judge-unknown-passive {a passive not in the sizes file is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    anatest::error_of { analysis::passive c3_units }
} -result {analysis: no passive value c3_units}

test judge-unknown-size {a device or key not in the sizes is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    list [anatest::error_of { analysis::size Mzz w }] [anatest::error_of { analysis::size Mfb nf }]
} -result {{analysis: device Mzz has no w} {analysis: device Mfb has no nf}}

test judge-unknown-corner {a corner not in the limits is refused naming it} -setup {
    anatest::fixture_setup
} -body {
    anatest::error_of { analysis::vdd tt_27 }
} -result {analysis: no corner tt_27}

# setup on real inputs
analysis::setup
