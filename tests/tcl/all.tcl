#------------------------------------------------------------------------------
# all.tcl  Tcl test runner inside headless Magic
#------------------------------------------------------------------------------

namespace eval bohtest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
}
source [file join $bohtest::root tests harness.tcl]

# test run
proc bohtest::main {} {
    variable root
    variable here
    set scratch [bohtest::start bohprim_tests]

    # library, helpers, test files
    lappend ::auto_path [file join $root bohprim]
    if {[catch {package require bohprim} msg]} {
        bohtest::record "load:bohprim" fail "package require bohprim: $msg"
    } elseif {[catch {uplevel #0 [list source [file join $here common.tcl]]} msg]} {
        bohtest::record "load:common.tcl" fail "error while loading: $msg"
    } else {
        bohtest::run_files
    }

    return [bohtest::finish $scratch]
}

bohtest::exit_after bohtest::main
