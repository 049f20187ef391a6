#------------------------------------------------------------------------------
# harness.tcl  Test outcomes, known misses and the closing line
#------------------------------------------------------------------------------

namespace eval bohtest {
    variable results {}   ;# name, outcome and detail
    variable seen    {}   ;# test names already run
    variable label       tcl                          ;# prefix of the closing line
    variable misses_file tests/tcl/known_misses.txt   ;# listed misses
}

# test files in this interpreter
proc bohtest::run_files {} {
    variable here
    variable root
    set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
    if {[llength $files] == 0} {
        bohtest::record [string range $here [string length $root/] end] fail "no test_*.tcl file found"
    }
    foreach file $files {
        cd $root
        if {[catch {uplevel #0 [list source $file]} message]} {
            bohtest::record "load:[file tail $file]" fail "error while loading: $message\n$::errorInfo"
        }
    }
    cd $root
}

# tcltest in a scratch folder
proc bohtest::start {prefix} {
    variable root
    variable here
    cd $root

    # The caller's arguments are cleared, because tcltest reads ::argv when first configured.
    set ::argv {}
    set ::argc 0
    package require tcltest 2
    bohtest::wrap_tcltest
    close [file tempfile scratch $prefix]
    file delete $scratch
    file mkdir $scratch
    tcltest::configure -tmpdir $scratch -testdir $here
    return $scratch
}

# one test outcome
proc bohtest::record {name outcome {detail ""}} {
    variable results
    variable seen
    if {[dict exists $seen $name]} {
        lappend results [list $name twice "test name used twice; the list of known misses could not tell them apart"]
        return
    }
    dict set seen $name 1
    lappend results [list $name $outcome $detail]
}

# test counting wrapper
proc bohtest::wrap_tcltest {} {
    # Each test is judged by the change it makes to tcltest's own counters. The wrapper must be
    # in place before a test file imports tcltest's commands, or that file gets the unwrapped one.
    rename ::tcltest::test ::tcltest::test_uncounted
    proc ::tcltest::test {name args} {
        variable numTests
        set failed_before  $numTests(Failed)
        set skipped_before $numTests(Skipped)
        set code [catch {uplevel 1 [list ::tcltest::test_uncounted $name {*}$args]} message]
        if {$code} {
            bohtest::record $name fail "tcltest could not run it: $message"
        } elseif {$numTests(Failed) > $failed_before} {
            bohtest::record $name fail
        } elseif {$numTests(Skipped) > $skipped_before} {
            bohtest::record $name skip "skipped: a check that can't run fails"
        } else {
            bohtest::record $name pass
        }
        return
    }
}

# known misses
proc bohtest::read_misses {path} {
    set misses {}
    if {![file exists $path]} { return $misses }
    set channel [open $path r]
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        set name   [lindex [split $line] 0]
        set reason [string trim [string range $line [string length $name] end]]
        if {$reason eq ""} {
            bohtest::record "known_misses.txt:$line_number" fail "$name is listed without a reason"
            continue
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# outcome and failure count
proc bohtest::report {misses} {
    variable results
    variable label
    variable misses_file
    set passed      0
    set failed      0
    set listed      0
    set load_failed 0
    set ran         {}

    # A file that fails to load, a skipped test and a listed miss that now passes each count as
    # a failure, so no check that cannot run goes unseen.
    foreach result $results {
        lassign $result name outcome detail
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

    # A listed test that never ran is a stale listing, unless a file failed to load, because
    # that failure is already counted and the test may live in that file.
    dict for {name reason} $misses {
        if {!$load_failed && ![dict exists $ran $name]} {
            incr failed
            puts "FAILED $name: listed as a known miss but no such test ran: remove it from the list"
        }
    }
    if {$listed > 0} {
        puts "$label: $listed listed misses ($misses_file)"
    }

    # closing line
    puts "$label: $passed passed, $failed failed"
    return $failed
}

# outcome and cleanup
proc bohtest::finish {scratch} {
    variable here
    set failed [bohtest::report [bohtest::read_misses [file join $here known_misses.txt]]]
    file delete -force $scratch
    return $failed
}

# exit code of the run
proc bohtest::exit_after {script} {
    variable label

    # Every step runs under catch and the exit code is set here, because Magic exits 0 after a
    # script error of its own.
    if {[catch {uplevel #0 $script} failed]} {
        puts "FAILED all.tcl: $::errorInfo"
        puts "$label: 0 passed, 1 failed"
        exit 1
    }
    exit [expr {$failed > 0 ? 1 : 0}]
}
