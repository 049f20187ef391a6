#------------------------------------------------------------------------------
# options.tcl  Option parsing and checks of the primitives
#------------------------------------------------------------------------------

namespace eval bohprim {}

# refusal naming the proc
proc bohprim::fail {procname msg} {
    error "$procname: $msg"
}

# option pairs against their defaults
# A default of "required" makes the option compulsory.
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

# length in um against rule names
proc bohprim::check_length {procname opt value minname maxname} {
    # um text to nm
    if {[catch {bohprim::nm $value} length_nm]} {
        if {$length_nm eq "finer than the unit"} {
            bohprim::fail $procname "$opt $value um is off the grid = [bohprim::um [bohprim::rule grid]] um"
        }
        bohprim::fail $procname "$opt $value is not a length in um"
    }

    # manufacturing grid
    set grid [bohprim::rule grid]
    if {$length_nm % $grid != 0} {
        bohprim::fail $procname "$opt $value um is off the grid = [bohprim::um $grid] um"
    }

    # kit limits
    if {$minname ne "" && $length_nm < [bohprim::limit $minname]} {
        bohprim::fail $procname "$opt $value um is below $minname = [bohprim::um [bohprim::limit $minname]] um"
    }
    if {$maxname ne "" && $length_nm > [bohprim::limit $maxname]} {
        bohprim::fail $procname "$opt $value um is above $maxname = [bohprim::um [bohprim::limit $maxname]] um"
    }
    return $length_nm
}

# Decimal digits as a whole number of any size: leading zeros go first, since
# expr reads 010 as octal, and scan %d would clamp a huge count.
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
proc bohprim::check_count {procname opt value min maxname} {
    # Only decimal digits are accepted, because Tcl would read 010 as octal 8 and accept 0x10
    # and " 5".
    if {![regexp {^-?[0-9]+$} $value]} {
        bohprim::fail $procname "$opt $value is not a whole number"
    }
    set value [bohprim::decimal $value]

    # range
    if {$value < $min} {
        bohprim::fail $procname "$opt $value is below $min"
    }
    if {$maxname ne "" && $value > [bohprim::limit $maxname]} {
        bohprim::fail $procname "$opt $value is above $maxname = [bohprim::limit $maxname]"
    }
    return $value
}

# MOS type of the kit
proc bohprim::check_mos_type {procname value} {
    set types {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    if {$value ni $types} {
        bohprim::fail $procname "-type $value is not a MOS type of the kit ([join $types {, }])"
    }
    return $value
}

# A finger under Cnt.a + 2 Cnt.c must lie on a 10 nm step (2 grid), or the kit's generator
# draws it with no contacts.
proc bohprim::check_narrow_finger {procname opt w_nm} {
    set narrow [bohprim::narrow_finger_nm]
    set step   [expr {2 * [bohprim::rule grid]}]
    if {$w_nm < $narrow && $w_nm % $step != 0} {
        bohprim::fail $procname "$opt [bohprim::um $w_nm] um is under Cnt_a + 2 Cnt_c = [bohprim::um $narrow] um and not on a [bohprim::um $step] um step (2 grid); the kit's generator would draw it with no contacts"
    }
}

# Sizes off a 2-grid step are refused, because the kit's generator grows a finger by half its
# W and half its L each way from a grid point and would draw it 5 nm off.
proc bohprim::check_finger_step {procname opt value_nm} {
    set step [expr {2 * [bohprim::rule grid]}]
    if {$value_nm % $step != 0} {
        bohprim::fail $procname "$opt [bohprim::um $value_nm] um is not on a [bohprim::um $step] um step (2 grid); the kit's generator draws a finger about its centre and would draw another size"
    }
}

# MOS type, W and L
proc bohprim::check_mos_finger {procname opts} {
    set type   [bohprim::check_mos_type $procname [dict get $opts type]]
    set limits [bohprim::mos_limits $type]

    set w [bohprim::check_length $procname -w [dict get $opts w] [dict get $limits wmin] [dict get $limits wmax]]
    bohprim::check_narrow_finger $procname -w $w
    bohprim::check_finger_step $procname -w $w

    set l [bohprim::check_length $procname -l [dict get $opts l] [dict get $limits lmin] [dict get $limits lmax]]
    bohprim::check_finger_step $procname -l $l
    return [list $type $w $l $limits]
}
