# options.tcl: reading and judging the options of a bohprim proc, before anything is drawn.
#
# Every refusal is a Tcl error that names the proc, the option, the value and the rule, for
# example "bohprim::pair: -l 0.125 um is below Gat_a = 0.13 um". Lengths are judged in integer
# nanometres (rules.tcl).

namespace eval bohprim {}

proc bohprim::fail {procname msg} {
    error "$procname: $msg"
}

# Parse "-name value" pairs against SPEC, a list of {-name default}; a default of "required"
# makes the option compulsory. Returns a dict keyed by the option name without its dash.
proc bohprim::parse_opts {procname argv spec} {
    set known {}
    set out {}
    foreach {opt def} $spec {
        lappend known $opt
        if {$def ne "required"} { dict set out [string range $opt 1 end] $def }
    }
    if {[llength $argv] % 2 != 0} {
        bohprim::fail $procname "option [lindex $argv end] has no value (options: [join $known { }])"
    }
    set given {}
    foreach {opt val} $argv {
        if {$opt ni $known} {
            bohprim::fail $procname "unknown option $opt (options: [join $known { }])"
        }
        if {$opt in $given} {
            bohprim::fail $procname "option $opt is given twice"
        }
        lappend given $opt
        dict set out [string range $opt 1 end] $val
    }
    foreach {opt def} $spec {
        if {$def eq "required" && ![dict exists $out [string range $opt 1 end]]} {
            bohprim::fail $procname "option $opt is required"
        }
    }
    return $out
}

# A length in um, judged against a minimum and a maximum given as rule names (either may be "").
# Returns the value in integer nanometres.
proc bohprim::check_length {procname opt value minname maxname} {
    if {[catch {bohprim::nm $value} v]} {
        if {$v eq "finer than the unit"} {
            bohprim::fail $procname "$opt $value um is off the grid = [bohprim::um [bohprim::rule grid]] um"
        }
        bohprim::fail $procname "$opt $value is not a length in um"
    }
    set grid [bohprim::rule grid]
    if {$v % $grid != 0} {
        bohprim::fail $procname "$opt $value um is off the grid = [bohprim::um $grid] um"
    }
    if {$minname ne "" && $v < [bohprim::limit $minname]} {
        bohprim::fail $procname "$opt $value um is below $minname = [bohprim::um [bohprim::limit $minname]] um"
    }
    if {$maxname ne "" && $v > [bohprim::limit $maxname]} {
        bohprim::fail $procname "$opt $value um is above $maxname = [bohprim::um [bohprim::limit $maxname]] um"
    }
    return $v
}

# A whole count between min (a number) and a maximum rule name (or "").
proc bohprim::check_count {procname opt value min maxname} {
    # decimal digits only: Tcl would read 010 as octal 8 and accept 0x10 and " 5"
    if {![regexp {^-?[0-9]+$} $value]} {
        bohprim::fail $procname "$opt $value is not a whole number"
    }
    set value [scan $value %d]
    if {$value < $min} {
        bohprim::fail $procname "$opt $value is below $min"
    }
    if {$maxname ne "" && $value > [bohprim::limit $maxname]} {
        bohprim::fail $procname "$opt $value is above $maxname = [bohprim::limit $maxname]"
    }
    return $value
}

# A MOS type of the kit.
proc bohprim::check_mos_type {procname value} {
    set types {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    if {$value ni $types} {
        bohprim::fail $procname "-type $value is not a MOS type of the kit ([join $types {, }])"
    }
    return $value
}

# A finger width under one contact with its Activ enclosure (Cnt.a + 2 Cnt.c) must lie on a
# 10 nm step (2 x grid), or the kit's generator draws a finger with no contacts.
proc bohprim::check_narrow_finger {procname opt w_nm} {
    set narrow [bohprim::narrow_finger_nm]
    set step [expr {2 * [bohprim::rule grid]}]
    if {$w_nm < $narrow && $w_nm % $step != 0} {
        bohprim::fail $procname "$opt [bohprim::um $w_nm] um is under Cnt_a + 2 Cnt_c = [bohprim::um $narrow] um and not on a [bohprim::um $step] um step (2 grid); the kit's generator would draw it with no contacts"
    }
}

# The kit's generator grows a finger by half its W and half its L each way from
# a grid point, so a size off a 2-grid step is drawn 5 nm off the size asked.
proc bohprim::check_finger_step {procname opt value_nm} {
    set step [expr {2 * [bohprim::rule grid]}]
    if {$value_nm % $step != 0} {
        bohprim::fail $procname "$opt [bohprim::um $value_nm] um is not on a [bohprim::um $step] um step (2 grid); the kit's generator draws a finger about its centre and would draw another size"
    }
}

# -type, -w and -l of a MOS primitive, judged against that type's limits. Returns
# {type w_nm l_nm limits}, limits being the rule names of bohprim::mos_limits.
proc bohprim::check_mos_finger {procname opts} {
    set type [bohprim::check_mos_type $procname [dict get $opts type]]
    set lim [bohprim::mos_limits $type]
    set w [bohprim::check_length $procname -w [dict get $opts w] [dict get $lim wmin] [dict get $lim wmax]]
    bohprim::check_narrow_finger $procname -w $w
    bohprim::check_finger_step $procname -w $w
    set l [bohprim::check_length $procname -l [dict get $opts l] [dict get $lim lmin] [dict get $lim lmax]]
    bohprim::check_finger_step $procname -l $l
    return [list $type $w $l $lim]
}
