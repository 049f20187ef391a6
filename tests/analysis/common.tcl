#------------------------------------------------------------------------------
# common.tcl  Shared helpers of the analysis tests
#------------------------------------------------------------------------------

package require tcltest 2
namespace import -force ::tcltest::*

namespace eval anatest {
    variable root  [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases analysis]
}

# scratch file
proc anatest::scratch_file {name text} {
    set path [file join [tcltest::temporaryDirectory] $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# script error message
proc anatest::error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# relative tolerance check
proc anatest::within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# analysis on round fixtures
proc anatest::fixture_setup {args} {
    variable cases
    analysis::setup {*}[dict merge [dict create \
        -sizes   [file join $cases sizes.tcl] \
        -devices [file join $cases devices.tcl] \
        -bias    [file join $cases bias.tcl] \
        -limits  [file join $cases limits.toml] \
        -leak    [file join $cases leak.ctl]] $args]
}

# signoff run figures

# CSV line fields
proc anatest::split_csv {line} {
    set fields {}
    set field  ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    lappend fields $field
    return $fields
}

# row values at a corner
proc anatest::figure_values {path row corner {at ""}} {
    if {![file exists $path]} {
        error "figures: no $path; the signoff run writes it"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    # header columns
    set header [anatest::split_csv [string trim [lindex $lines 0]]]
    foreach column {row where value} {
        set index($column) [lsearch -exact $header $column]
        if {$index($column) < 0} {
            error "figures: $path has no $column column"
        }
    }

    # The where field holds the corner, then a comma or the conditions (iph=1n).
    set found {}
    foreach line [lrange $lines 1 end] {
        set fields [anatest::split_csv [string trim $line]]
        if {[lindex $fields $index(row)] ne $row} { continue }
        set where [lindex $fields $index(where)]
        if {![regexp {^([^ ,]+)} $where -> place] || $place ne $corner} { continue }
        if {$at ne "" && $at ni [regexp -all -inline {[^ ,]+} $where]} { continue }
        set value [lindex $fields $index(value)]
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
            error "figures: $path gives $row at $corner as \"$value\", which is no number"
        }
        lappend found $value
    }
    return $found
}

# single row value
proc anatest::figure {path row corner {at ""}} {
    set found [anatest::figure_values $path $row $corner $at]
    set place [string trim "$corner $at"]
    if {[llength $found] == 0} {
        error "figures: $path has no value of $row at $place"
    }
    if {[llength $found] > 1} {
        error "figures: $path has [llength $found] values of $row at $place"
    }
    return [lindex $found 0]
}

# verdict against the hand estimate
proc anatest::judge_figure {value hand tolerance unit} {
    set ratio   [expr {$value / $hand}]
    set percent [expr {round(100 * $tolerance)}]
    if {abs($ratio - 1.0) <= $tolerance} {
        return "within $percent %"
    }
    return [format "signed off %s, hand %s, ratio %.3f, outside %d %%" \
        [string trim [format "%.4g %s" $value $unit]] \
        [string trim [format "%.4g %s" $hand $unit]] $ratio $percent]
}
