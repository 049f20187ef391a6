#------------------------------------------------------------------------------
# all.tcl  Tests of the hand analysis and bias set, in tclsh
#------------------------------------------------------------------------------

namespace eval bohtest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}
source [file join $bohtest::root tests harness.tcl]
set bohtest::label       analysis
set bohtest::misses_file tests/analysis/known_misses.txt

# test run
proc bohtest::main {} {
    variable here
    set scratch [bohtest::start bohprim_analysis]

    if {[catch {uplevel #0 [list source [file join $here common.tcl]]} msg]} {
        bohtest::record "load:common.tcl" fail "error while loading: $msg"
    } else {
        bohtest::run_files
    }

    return [bohtest::finish $scratch]
}

bohtest::exit_after bohtest::main
