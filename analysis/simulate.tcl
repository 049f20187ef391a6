#------------------------------------------------------------------------------
# simulate.tcl  Single ngspice runs against the hand analysis
#------------------------------------------------------------------------------

# device table deck helpers
if {[info procs ::analysis::fill] eq ""} {
    source [file join [file dirname [file normalize [info script]]] measure.tcl]
}

namespace eval analysis {
    variable compare_folder [file join $root build analysis compare]
}

#------------------------------------------------------------------------------
# deck values
#------------------------------------------------------------------------------

# device placeholders
proc analysis::device_values {names} {
    set values {}
    foreach name $names {
        set prefix [string toupper $name]
        foreach key {type w l m} {
            dict set values ${prefix}_[string toupper $key] [analysis::size $name $key]
        }
    }
    return $values
}

# bias placeholders
proc analysis::bias_values {} {
    variable bias
    set values {}
    dict for {name value} $bias {
        dict set values [string toupper $name] $value
    }
    return $values
}

#------------------------------------------------------------------------------
# single runs
#------------------------------------------------------------------------------

# one template at one corner
proc analysis::simulate {template corner values keys {tag ""}} {
    variable corners
    variable compare_folder
    set root [file tail $template]
    regsub {\.cir\.in$} $root {} root
    set name [join [concat $root $corner $tag] _]
    set folder [file join $compare_folder $name]

    if {[catch {
        file delete -force $folder
        if {![dict exists $corners $corner]} {
            error "no corner $corner"
        }
        set conditions [dict get $corners $corner]
        lassign [analysis::kit_paths] models osdi
        analysis::check_sections $corner $conditions $models
        if {[auto_execok ngspice] eq ""} {
            error "ngspice is not on the PATH"
        }
        set text [analysis::fill $template \
            [dict merge [analysis::corner_values $corner $conditions] $values]]

        file mkdir $folder
        analysis::write_file [file join $folder .spiceinit] [analysis::spiceinit $models $osdi]
        analysis::write_file [file join $folder $root.cir] $text

        # Run from the folder, because ngspice reads .spiceinit from its working folder.
        set here [pwd]
        cd $folder
        try {
            set code [catch {exec ngspice -b $root.cir 2>@1} output]
        } finally {
            cd $here
        }
        analysis::write_file [file join $folder $root.log] $output
        if {$code} {
            error "ngspice failed: [lindex [split [string trim $output] \n] end]"
        }
        analysis::parse_measures $output $keys $corner $root.cir
    } result]} {
        error "analysis: run [analysis::relative $folder]: $result"
    }
    return $result
}

# path from the repository root
proc analysis::relative {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

#------------------------------------------------------------------------------
# decay fits
#------------------------------------------------------------------------------

# least-squares decay length
proc analysis::decay_length {distances values} {
    set count [llength $distances]
    if {$count != [llength $values]} {
        error "analysis: $count distances against [llength $values] values"
    }
    if {$count < 2} {
        error "analysis: a decay fit needs two values"
    }
    set sum_x 0.0
    set sum_y 0.0
    foreach x $distances value $values {
        if {![string is double -strict $value] || !($value > 0)} {
            error "analysis: a decay fit needs positive values, not $value at distance $x"
        }
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + log($value)}]
    }
    set mean_x [expr {$sum_x / $count}]
    set mean_y [expr {$sum_y / $count}]
    set moment 0.0
    set spread 0.0
    foreach x $distances value $values {
        set moment [expr {$moment + ($x - $mean_x) * (log($value) - $mean_y)}]
        set spread [expr {$spread + ($x - $mean_x) ** 2}]
    }
    if {$spread == 0} {
        error "analysis: a decay fit needs two distinct distances"
    }
    set slope [expr {$moment / $spread}]
    if {$slope >= 0} {
        error "analysis: the values do not decay (slope $slope per unit distance)"
    }
    return [expr {-1.0 / $slope}]
}
