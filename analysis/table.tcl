#------------------------------------------------------------------------------
# table.tcl  Corners, sizes and the measured device table
#------------------------------------------------------------------------------

namespace eval analysis {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # table keys
    variable device_keys {vgs_1n kappa ispec_sq early cgg cgd cgd_off ioff cgg_on
                          vgs_1n_sb4 kappa_sb4 vgs_1n_sb8 kappa_sb8 ioff_small ijunction_small}
    variable kit_keys    {ut mim_area mim_perimeter rhigh_sheet rhigh_end tunnel_lv tunnel_hv
                          junction_p junction_p_05 dantenna_c junction_n dantenna_leak ioff_lv_logic
                          avt_lv_nmos avt_lv_pmos avt_hv_nmos avt_hv_pmos}
    variable reset_keys  {charge switch dummy pedestal rise fall}
    variable signed_keys {vgs_1n vgs_1n_sb4 vgs_1n_sb8 charge switch dummy pedestal}   ;# any sign
    variable zero_keys   {tunnel_hv ijunction_small}                                   ;# may be 0
    variable reserved    {kit conditions reset}

    # corner block keys
    variable corner_keys  {name process vdd temp res cap}
    variable corner_needs {name process vdd temp}
    variable processes    {tt ff ss sf fs}
    variable sections     {typ bcs wcs}

    variable devices   ;# last table loaded
    if {![info exists devices]} {
        set devices {}
    }
}

#------------------------------------------------------------------------------
# corner blocks
#------------------------------------------------------------------------------

# corners of a limits file
proc analysis::read_corners {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root signoff csdvs.limits.toml]
    }
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the corners: $channel"
    }
    set text [read $channel]
    close $channel
    return [analysis::parse_corners $text $path]
}

# corner blocks in file order
proc analysis::parse_corners {text source} {
    variable corner_keys
    variable corner_needs
    variable processes
    variable sections
    set corners {}
    set blocks  {}
    set block   ""
    set number  0
    set line_number 0

    # block lines
    foreach line [split $text \n] {
        incr line_number
        if {[regexp {^\s*\[\[\s*([A-Za-z_]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            if {$block ne ""} { lappend blocks $block }
            set block ""
            if {$table eq "corner"} {
                incr number
                set block [list $number $line_number {}]
            }
            continue
        }
        if {[regexp {^\s*\[} $line]} {
            if {$block ne ""} { lappend blocks $block }
            set block ""
            continue
        }
        if {$block eq "" || [regexp {^\s*(#.*)?$} $line]} { continue }
        set fields [lindex $block 2]
        lappend fields [list $line_number $line]
        lset block 2 $fields
    }
    if {$block ne ""} { lappend blocks $block }
    if {[llength $blocks] == 0} {
        error "analysis: $source has no \[\[corner\]\] block"
    }

    # block fields
    foreach block $blocks {
        lassign $block number start lines
        set where "$source, \[\[corner\]\] block $number (line $start)"
        set corner {}
        foreach entry $lines {
            lassign $entry line_number line
            if {![regexp {^\s*([A-Za-z_]+)\s*=\s*(?:"([^"]*)"|([-+0-9.eE]+))\s*(#.*)?$} \
                    $line -> key text number_text]} {
                error "analysis: $where: line $line_number cannot be read: [string trim $line]"
            }
            if {$key ni $corner_keys} {
                error "analysis: $where: line $line_number has unknown key $key"
            }
            if {[dict exists $corner $key]} {
                error "analysis: $where: line $line_number sets $key twice"
            }
            dict set corner $key [expr {$number_text eq "" ? $text : $number_text}]
        }
        foreach key $corner_needs {
            if {![dict exists $corner $key]} {
                error "analysis: $where: no $key"
            }
        }

        # field values
        set name [dict get $corner name]
        if {![regexp {^[a-z0-9_]+$} $name]} {
            error "analysis: $where: corner name \"$name\" is not lower case letters, digits and _"
        }
        if {$name in {sizes cite}} {
            error "analysis: $where: corner name $name is reserved for the table"
        }
        if {[dict exists $corners $name]} {
            error "analysis: $where: corner $name is given twice"
        }
        if {[dict get $corner process] ni $processes} {
            error "analysis: $where: process [dict get $corner process] is not one of $processes"
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "analysis: $where: $key [dict get $corner $key] is not a number"
            }
        }
        if {[dict get $corner vdd] <= 0} {
            error "analysis: $where: vdd [dict get $corner vdd] is not positive"
        }
        foreach key {res cap} {
            if {![dict exists $corner $key]} { dict set corner $key typ }
            if {[dict get $corner $key] ni $sections} {
                error "analysis: $where: $key [dict get $corner $key] is not one of $sections"
            }
        }
        dict set corners $name [dict remove $corner name]
    }
    return $corners
}

#------------------------------------------------------------------------------
# sizes file
#------------------------------------------------------------------------------

proc analysis::read_sizes {{path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root analysis sizes.tcl]
    }
    set sizes [analysis::read_variable $path sizes]
    analysis::check_sizes $sizes $path
    return $sizes
}

# sizes against known types
proc analysis::check_sizes {sizes source} {
    variable reserved
    if {[catch {dict size $sizes}] || [dict size $sizes] == 0} {
        error "analysis: $source: sizes is not a dict of devices"
    }
    dict for {name entry} $sizes {
        if {$name in $reserved} {
            error "analysis: $source: device name $name is reserved for the table"
        }
        if {[catch {dict get $entry type} type]
                || $type ni {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}} {
            error "analysis: $source: device $name has no known type"
        }
        foreach key {w l} {
            if {[catch {dict get $entry $key} value] || ![string is double -strict $value]
                    || $value <= 0} {
                error "analysis: $source: device $name has no positive $key"
            }
        }
    }
}

proc analysis::read_variable {path name} {
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read $path: $channel"
    }
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    set code [catch {
        $child eval $text
        $child eval [list set $name]
    } value]
    interp delete $child
    if {$code} {
        error "analysis: $path cannot be read: $value"
    }
    return $value
}

#------------------------------------------------------------------------------
# device table
#------------------------------------------------------------------------------

# devices file, checked
proc analysis::load_devices {path sizes {corners ""}} {
    variable devices
    analysis::check_sizes $sizes "the sizes given"
    if {$corners eq ""} {
        set corners [analysis::read_corners]
    }
    set table [analysis::read_variable $path devices]
    analysis::check_devices $table $sizes $corners $path
    set devices $table
    return $table
}

# table against sizes and corners
proc analysis::check_devices {table sizes corners source} {
    variable device_keys
    variable kit_keys
    variable reset_keys
    variable reserved
    set stale "is stale; run make devices"
    if {[catch {dict size $table}]} {
        error "analysis: devices table $source is not a dict"
    }

    # sizes measured
    if {![dict exists $table sizes]} {
        error "analysis: devices table $source has no sizes"
    }
    set measured [dict get $table sizes]
    if {[catch {dict size $measured}]} {
        error "analysis: devices table $source: sizes is not a dict"
    }
    dict for {name entry} $sizes {
        if {![dict exists $measured $name]} {
            error "analysis: devices table $source $stale: device $name of the sizes was not measured"
        }
        set was [dict get $measured $name]
        foreach key {type w l} {
            set now [dict get $entry $key]
            if {![dict exists $was $key]} {
                error "analysis: devices table $source: device $name has no measured $key"
            }
            set then [dict get $was $key]
            if {![analysis::same $then $now]} {
                error "analysis: devices table $source $stale: device $name was measured with\
                       $key $then, the sizes give $now"
            }
        }
    }
    dict for {name entry} $measured {
        if {![dict exists $sizes $name]} {
            error "analysis: devices table $source $stale: device $name is no longer in the sizes"
        }
    }

    # corners measured
    dict for {corner conditions} $corners {
        if {![dict exists $table $corner]} {
            error "analysis: devices table $source $stale: corner $corner was not measured"
        }
        set entry [dict get $table $corner]
        if {[catch {dict size $entry}]} {
            error "analysis: devices table $source: corner $corner is not a dict"
        }
        if {![dict exists $entry conditions]} {
            error "analysis: devices table $source: corner $corner has no conditions"
        }
        set was [dict get $entry conditions]
        dict for {key now} $conditions {
            if {![dict exists $was $key] || ![analysis::same [dict get $was $key] $now]} {
                error "analysis: devices table $source $stale: corner $corner was measured with\
                       [expr {[dict exists $was $key] ? "$key [dict get $was $key]" : "no $key"}],\
                       the limits give $key $now"
            }
        }
        analysis::check_values $source $corner kit $entry $kit_keys
        analysis::check_values $source $corner reset $entry $reset_keys
        dict for {name size} $sizes {
            analysis::check_values $source $corner $name $entry $device_keys
        }
    }
    dict for {corner entry} $table {
        if {$corner ni {sizes cite} && ![dict exists $corners $corner]} {
            error "analysis: devices table $source $stale: corner $corner is no longer in the limits"
        }
    }
}

# numeric or text equality
proc analysis::same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [expr {$first eq $second}]
}

# values of one part
proc analysis::check_values {source corner part entry keys} {
    variable signed_keys
    variable zero_keys
    set where "devices table $source: corner $corner, [expr {$part in {kit reset} ? $part : "device $part"}]"
    if {![dict exists $entry $part]} {
        error "analysis: $where: missing"
    }
    set values [dict get $entry $part]
    if {[catch {dict size $values}]} {
        error "analysis: $where: not a dict"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "analysis: $where, key $key: missing"
        }
        set value [dict get $values $key]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]
                || abs($number) > 1e300} {
            error "analysis: $where, key $key: $value is not a finite number"
        }
        if {$key in $signed_keys} { continue }
        if {$key in $zero_keys && $number == 0} { continue }
        if {$number <= 0} {
            error "analysis: $where, key $key: $value is not positive"
        }
    }
}

# value of the last table
proc analysis::param {corner part key} {
    variable devices
    if {![dict exists $devices $corner $part $key]} {
        error "analysis: the devices table has no $key for $part at corner $corner"
    }
    return [dict get $devices $corner $part $key]
}
