#------------------------------------------------------------------------------
# test_document.tcl  Judgements of the report and the table check
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*
if {[info procs ::analysis::document::build] eq ""} {
    source [file join $anatest::root analysis document.tcl]
}
source [file join $anatest::root analysis simulate.tcl]

#------------------------------------------------------------------------------
# rows at risk
#------------------------------------------------------------------------------

# A quarter of the window 15 to 45 is 7.5.
test document-risk-window {a margin just under a quarter of the window is at risk, at it is not} -body {
    list [analysis::document::at_risk 7.49 15 45] [analysis::document::at_risk 7.5 15 45] \
        [analysis::document::at_risk -0.1 15 45]
} -result {1 0 1}

# A quarter of a maximum of 50 is 12.5 and of a minimum of 3 is 0.75, and a
# maximum of 0 counts as 1.
test document-risk-one-limit {a lone limit sets the size of its quarter} -body {
    list [analysis::document::at_risk 12.4 {} 50] [analysis::document::at_risk 12.5 {} 50] \
        [analysis::document::at_risk 0.74 3 {}] [analysis::document::at_risk 1 3 {}] \
        [analysis::document::at_risk 0.2 {} 0] [analysis::document::at_risk 0.3 {} 0]
} -result {1 0 1 0 1 0}

#------------------------------------------------------------------------------
# counts and searches on the fixtures
#------------------------------------------------------------------------------

test document-count-past {cases past a limit with C1 halved, at both ends of the range} -setup {
    anatest::fixture_setup
} -body {
    list [analysis::document::count_past on 1000] [analysis::document::count_past on -1] \
        [analysis::document::count_past off 1000] [analysis::document::count_past off -1]
} -cleanup {
    analysis::setup
} -result {0 4 0 4}

# The fixture rate at hot peaks near 0.185 Hz at 60 mV, so 0.1 Hz is reached on the rise.
test document-pedestal-for {the pedestal found gives the rate asked for} -setup {
    anatest::fixture_setup
} -body {
    set step [analysis::leak::pedestal_for hot 0.1]
    list [expr {$step > 0 && $step < 0.1}] [anatest::within [analysis::leak::rate hot $step] 0.1 1e-6]
} -cleanup {
    analysis::setup
} -result {1 1}

test document-pedestal-unreached {a rate no pedestal under 0.1 V reaches gives Inf} -setup {
    anatest::fixture_setup
} -body {
    analysis::leak::pedestal_for hand 1e9
} -cleanup {
    analysis::setup
} -result Inf

test document-above {a search that found nothing reads above its limit} -body {
    list [analysis::report::above Inf 1000.0 100] [analysis::report::above 0.00653 1000.0 100]
} -result {{above 100} 6.53}

#------------------------------------------------------------------------------
# device table check
#------------------------------------------------------------------------------

test document-table-same {a committed table equal to the new text passes} -body {
    set path [anatest::scratch_file table_same.tcl "set devices {a 1}\n"]
    analysis::check_table $path "set devices {a 1}\n" draft.tcl
} -result {}

test document-table-changed {one changed digit fails and names the draft} -body {
    set path [anatest::scratch_file table_changed.tcl "set devices {a 1}\n"]
    anatest::error_of { analysis::check_table $path "set devices {a 2}\n" draft.tcl }
} -result {analysis: table_changed.tcl differs from a new measurement (draft.tcl); run make devices and commit it}

test document-table-missing {a missing committed table fails} -body {
    anatest::error_of { analysis::check_table [file join [temporaryDirectory] absent.tcl] "x" draft.tcl }
} -match glob -result {analysis: cannot read the committed table: *absent.tcl*}
