# all.tcl: runs every tests/tcl/test_*.tcl with tcltest inside headless Magic.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc tests/tcl/all.tcl
#
# (tests/tcl/run.sh finds the magicrc and runs this line.) The test files are sourced one after
# the other in this interpreter, because the Magic commands the primitives need exist only here.
# Prints each failure, then the closing line "tcl: N passed, N failed", and exits 1 when a test
# fails that is not listed in known_misses.txt. A test file that errors while loading, a test that
# is skipped, and a listed miss that now passes each count as a failure: a check that can't run
# fails. Magic exits 0 after a script error of its own, so every step here runs under catch and
# the exit code is set by this file alone.

namespace eval bohtest {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $here]]
    variable results {}   ;# list of {test-name outcome detail}; outcome pass, fail, skip or twice
    variable seen {}      ;# dict of test names already run, to catch a name used twice
}

proc bohtest::record {name outcome {detail ""}} {
    variable results
    variable seen
    if {[dict exists $seen $name]} {
        lappend results [list $name twice "test name used twice; known_misses.txt could not tell them apart"]
        return
    }
    dict set seen $name 1
    lappend results [list $name $outcome $detail]
}

# Count each tcltest test by the change it makes to tcltest's own counters. Defined before any
# test file imports tcltest's commands, so the files get this one.
proc bohtest::wrap_tcltest {} {
    rename ::tcltest::test ::tcltest::test_uncounted
    proc ::tcltest::test {name args} {
        variable numTests
        set failed0 $numTests(Failed)
        set skipped0 $numTests(Skipped)
        set code [catch {uplevel 1 [list ::tcltest::test_uncounted $name {*}$args]} msg]
        if {$code} {
            bohtest::record $name fail "tcltest could not run it: $msg"
        } elseif {$numTests(Failed) > $failed0} {
            bohtest::record $name fail
        } elseif {$numTests(Skipped) > $skipped0} {
            bohtest::record $name skip "skipped: a check that can't run fails"
        } else {
            bohtest::record $name pass
        }
        return
    }
}

# known_misses.txt: one test name a line, then its reason; # starts a comment.
proc bohtest::read_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set f [open $path r]
    set n 0
    foreach line [split [read $f] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set name [lindex [split $line] 0]
        set reason [string trim [string range $line [string length $name] end]]
        if {$reason eq ""} {
            bohtest::record "known_misses.txt:$n" fail "$name is listed without a reason"
            continue
        }
        dict set misses $name $reason
    }
    close $f
    return $misses
}

proc bohtest::run_files {} {
    variable here
    set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
    if {[llength $files] == 0} {
        bohtest::record "tests/tcl" fail "no test_*.tcl file found"
    }
    foreach file $files {
        cd $bohtest::root
        if {[catch {uplevel #0 [list source $file]} msg]} {
            bohtest::record "load:[file tail $file]" fail "error while loading: $msg\n$::errorInfo"
        }
    }
    cd $bohtest::root
}

# Print the outcome and return the number of failures that fail the run.
proc bohtest::report {misses} {
    variable results
    set passed 0
    set failed 0
    set listed 0
    set load_failed 0
    set ran {}
    foreach r $results {
        lassign $r name outcome detail
        dict set ran $name 1
        set is_listed [dict exists $misses $name]
        if {[string match load:* $name]} { set load_failed 1 }
        if {$outcome eq "twice"} {
            incr failed
            puts "FAILED $name: $detail"
        } elseif {$outcome eq "pass" && !$is_listed} {
            incr passed
        } elseif {$outcome eq "pass"} {
            incr failed
            puts "FAILED $name: listed miss now passes: remove it from the list"
        } elseif {$is_listed} {
            incr listed
            puts "listed miss $name: [dict get $misses $name]"
        } else {
            incr failed
            puts "FAILED $name[expr {$detail eq "" ? "" : ": $detail"}]"
        }
    }
    # A listed test that never ran is a stale listing, unless a file failed to load: that
    # failure is already counted, and the test may live in that file.
    dict for {name reason} $misses {
        if {!$load_failed && ![dict exists $ran $name]} {
            incr failed
            puts "FAILED $name: listed in known_misses.txt but no such test ran: remove it from the list"
        }
    }
    if {$listed > 0} {
        puts "tcl: $listed listed misses (tests/tcl/known_misses.txt)"
    }
    puts "tcl: $passed passed, $failed failed"
    return $failed
}

proc bohtest::main {} {
    variable root
    variable here
    cd $root
    # tcltest reads ::argv when first configured; Magic's own arguments are not for it.
    set ::argv {}
    set ::argc 0
    package require tcltest 2
    bohtest::wrap_tcltest
    # Scratch files of the tests go to a fresh folder under the system's temporary folder.
    close [file tempfile tmp bohprim_tests]
    file delete $tmp
    file mkdir $tmp
    tcltest::configure -tmpdir $tmp -testdir $here

    lappend ::auto_path [file join $root bohprim]
    if {[catch {package require bohprim} msg]} {
        bohtest::record "load:bohprim" fail "package require bohprim: $msg"
    } elseif {[catch {uplevel #0 [list source [file join $here common.tcl]]} msg]} {
        bohtest::record "load:common.tcl" fail "error while loading: $msg"
    } else {
        bohtest::run_files
    }
    set failed [bohtest::report [bohtest::read_misses [file join $here known_misses.txt]]]
    file delete -force $tmp
    return $failed
}

if {[catch {bohtest::main} failed]} {
    puts "FAILED all.tcl: $::errorInfo"
    puts "tcl: 0 passed, 1 failed"
    exit 1
}
exit [expr {$failed > 0 ? 1 : 0}]
