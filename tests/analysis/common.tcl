#------------------------------------------------------------------------------
# common.tcl  Shared helpers of the analysis tests
#------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval anatest {
    variable root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases analysis]
}

# scratch file with given text
proc anatest::scratch_file {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# error message of a script, or "no error"
proc anatest::error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# relative difference
proc anatest::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# analysis on the round fixtures, any option replaced
proc anatest::fixture_setup {args} {
    variable cases
    analysis::setup {*}[dict merge [dict create \
        -sizes   [file join $cases sizes.tcl] \
        -devices [file join $cases devices.tcl] \
        -bias    [file join $cases bias.tcl] \
        -limits  [file join $cases limits.toml]] $args]
}
