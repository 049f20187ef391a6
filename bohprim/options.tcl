#------------------------------------------------------------------------------
# options.tcl  Option parsing and checks of the primitives
#------------------------------------------------------------------------------

namespace eval bohprim {}

# refusal naming the proc
proc bohprim::fail {procname message} {
    error "$procname: $message"
}

# option pairs and defaults
proc bohprim::parse_opts {procname argv spec} {
    set known   {}
    set options {}
    foreach {option default} $spec {
        lappend known $option
        if {$default ne "required"} { dict set options [string range $option 1 end] $default }
    }
    if {[llength $argv] % 2 != 0} {
        bohprim::fail $procname "option [lindex $argv end] has no value (options: [join $known { }])"
    }

    # given pairs
    set given {}
    foreach {option value} $argv {
        if {$option ni $known} {
            bohprim::fail $procname "unknown option $option (options: [join $known { }])"
        }
        if {$option in $given} {
            bohprim::fail $procname "option $option is given twice"
        }
        lappend given $option
        dict set options [string range $option 1 end] $value
    }

    # required options
    foreach {option default} $spec {
        if {$default eq "required" && ![dict exists $options [string range $option 1 end]]} {
            bohprim::fail $procname "option $option is required"
        }
    }
    return $options
}

# length against rule limits
proc bohprim::check_length {procname option value min_name max_name} {
    # um text to nm
    if {[catch {bohprim::nm $value} length_nm]} {
        if {$length_nm eq "finer than the unit"} {
            bohprim::fail $procname "$option $value um is off the grid = [bohprim::um [bohprim::rule grid]] um"
        }
        bohprim::fail $procname "$option $value is not a length in um"
    }

    # manufacturing grid
    set grid [bohprim::rule grid]
    if {$length_nm % $grid != 0} {
        bohprim::fail $procname "$option $value um is off the grid = [bohprim::um $grid] um"
    }

    # PDK limits
    if {$min_name ne "" && $length_nm < [bohprim::limit $min_name]} {
        bohprim::fail $procname "$option $value um is below $min_name = [bohprim::um [bohprim::limit $min_name]] um"
    }
    if {$max_name ne "" && $length_nm > [bohprim::limit $max_name]} {
        bohprim::fail $procname "$option $value um is above $max_name = [bohprim::um [bohprim::limit $max_name]] um"
    }
    return $length_nm
}

# Leading zeros are stripped before expr reads the digits, because expr reads 010 as octal,
# and scan %d would clamp a huge count.
proc bohprim::decimal {digits} {
    set sign ""
    if {[string index $digits 0] eq "-"} {
        set sign   -
        set digits [string range $digits 1 end]
    }
    set digits [string trimleft $digits 0]
    if {$digits eq ""} { return 0 }
    return [expr "$sign$digits"]
}

# whole count within limits
proc bohprim::check_count {procname option value minimum max_name} {
    # Only decimal digits are accepted, because Tcl would read 010 as octal 8 and accept 0x10
    # and " 5".
    if {![regexp {^-?[0-9]+$} $value]} {
        bohprim::fail $procname "$option $value is not a whole number"
    }
    set value [bohprim::decimal $value]

    # count range
    if {$value < $minimum} {
        bohprim::fail $procname "$option $value is below $minimum"
    }
    if {$max_name ne "" && $value > [bohprim::limit $max_name]} {
        bohprim::fail $procname "$option $value is above $max_name = [bohprim::limit $max_name]"
    }
    return $value
}

# PDK MOS types
proc bohprim::check_mos_type {procname value} {
    set types {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    if {$value ni $types} {
        bohprim::fail $procname "-type $value is not a MOS type of the kit ([join $types {, }])"
    }
    return $value
}

# A finger under Cnt.a + 2 Cnt.c must lie on a 10 nm step (2 grid), or the PDK's generator
# draws it with no contacts.
proc bohprim::check_narrow_finger {procname option w_nm} {
    set narrow [bohprim::narrow_finger_nm]
    set step   [expr {2 * [bohprim::rule grid]}]
    if {$w_nm < $narrow && $w_nm % $step != 0} {
        bohprim::fail $procname "$option [bohprim::um $w_nm] um is under Cnt_a + 2 Cnt_c = [bohprim::um $narrow] um and not on a [bohprim::um $step] um step (2 grid); the kit's generator would draw it with no contacts"
    }
}

# Sizes off a 2-grid step are refused, because the PDK's generator grows a finger by half its
# W and half its L each way from a grid point and would draw it 5 nm off.
proc bohprim::check_finger_step {procname option value_nm} {
    set step [expr {2 * [bohprim::rule grid]}]
    if {$value_nm % $step != 0} {
        bohprim::fail $procname "$option [bohprim::um $value_nm] um is not on a [bohprim::um $step] um step (2 grid); the kit's generator draws a finger about its centre and would draw another size"
    }
}

# MOS type, W and L
proc bohprim::check_mos_finger {procname options} {
    set type   [bohprim::check_mos_type $procname [dict get $options type]]
    set limits [bohprim::mos_limits $type]

    set w [bohprim::check_length $procname -w [dict get $options w] [dict get $limits wmin] [dict get $limits wmax]]
    bohprim::check_narrow_finger $procname -w $w
    bohprim::check_finger_step $procname -w $w

    set l [bohprim::check_length $procname -l [dict get $options l] [dict get $limits lmin] [dict get $limits lmax]]
    bohprim::check_finger_step $procname -l $l
    return [list $type $w $l $limits]
}
