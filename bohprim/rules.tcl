#------------------------------------------------------------------------------
# rules.tcl  PDK rule values in integer nanometres
#------------------------------------------------------------------------------

package require json

namespace eval bohprim {
    variable rules      ;# DRC rule values by name
    variable techparams ;# PCell limits by name
    variable rulefile   ""
    variable techfile   ""
}

# PDK file paths
proc bohprim::kit_paths {{pdk_root ""}} {
    if {$pdk_root eq ""} {
        if {![info exists ::env(PDK_ROOT)]} {
            error "bohprim: PDK_ROOT is not set; cannot find the kit's rule values"
        }
        set pdk_root $::env(PDK_ROOT)
    }
    set tech [file join $pdk_root ihp-sg13g2 libs.tech klayout]
    return [list \
        [file join $tech tech drc rule_decks sg13g2_tech_default.json] \
        [file join $tech python sg13g2_pycell_lib sg13g2_tech.json]]
}

# rule and limit loading
proc bohprim::rules_load {{rulefile ""} {techfile ""}} {
    # PDK files by default
    if {$rulefile eq "" || $techfile eq ""} {
        lassign [bohprim::kit_paths] default_rulefile default_techfile
        if {$rulefile eq ""} { set rulefile $default_rulefile }
        if {$techfile eq ""} { set techfile $default_techfile }
    }

    # Both files are read before either is kept, so a failed load leaves the last good rules
    # in place.
    set rules      [bohprim::read_json_key $rulefile drc_rules]
    set techparams [bohprim::read_json_key $techfile techParams]

    set bohprim::rules      $rules
    set bohprim::techparams $techparams
    set bohprim::rulefile   $rulefile
    set bohprim::techfile   $techfile
    return
}

# one JSON key
proc bohprim::read_json_key {path key} {
    if {![file readable $path]} {
        error "bohprim: cannot read the kit's rule file $path: no such readable file"
    }
    set channel [open $path r]
    set text    [read $channel]
    close $channel

    if {[catch {::json::json2dict $text} data]} {
        error "bohprim: the kit's rule file $path is not valid JSON: $data"
    }
    if {![dict exists $data $key]} {
        error "bohprim: the kit's rule file $path has no key $key"
    }
    return [dict get $data $key]
}

# Decimal text is scaled by 10^shift by moving the point, never through a double, because a
# double misjudges a value exactly at a rule (0.7 - 0.55 is not >= 0.15).
proc bohprim::decimal_shift {text shift} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?$} $text -> sign integer_part fraction_part] ||
        ($integer_part eq "" && $fraction_part eq "")} {
        error "not a number"
    }

    # move the decimal point
    if {$shift >= 0} {
        append fraction_part [string repeat 0 $shift]
        set whole "$integer_part[string range $fraction_part 0 [expr {$shift - 1}]]"
        set rest  [string range $fraction_part $shift end]
    } else {
        set digits       [expr {-$shift}]
        set integer_part "[string repeat 0 $digits]$integer_part"
        set whole        [string range $integer_part 0 end-$digits]
        set rest         "[string range $integer_part end-[expr {$digits - 1}] end]$fraction_part"
    }

    # digits past the unit
    if {[string trim $rest 0] ne ""} {
        error "finer than the unit"
    }

    set whole [string trimleft $whole 0]
    if {$whole eq ""} { set whole 0 }
    return [expr {$sign eq "-" ? -$whole : $whole}]
}

# um text to integer nm
proc bohprim::nm {um_text} {
    return [bohprim::decimal_shift $um_text 3]
}

# integer nm to um text
proc bohprim::um {nm} {
    set sign      [expr {$nm < 0 ? "-" : ""}]
    set magnitude [expr {abs($nm)}]
    set whole     [expr {$magnitude / 1000}]
    set fraction  [string trimright [format %03d [expr {$magnitude % 1000}]] 0]
    return [expr {$fraction eq "" ? "$sign$whole" : "$sign$whole.$fraction"}]
}

# DRC rule in nm
proc bohprim::rule {name} {
    if {![dict exists $bohprim::rules $name]} {
        error "bohprim: rule $name is missing from the kit's rule file $bohprim::rulefile"
    }
    set value [dict get $bohprim::rules $name]
    if {[catch {bohprim::nm $value} nm]} {
        error "bohprim: rule $name = $value in $bohprim::rulefile is not a length"
    }
    return $nm
}

# area rule in nm2
proc bohprim::area_rule_nm2 {name} {
    if {![dict exists $bohprim::rules $name]} {
        error "bohprim: rule $name is missing from the kit's rule file $bohprim::rulefile"
    }
    set value [dict get $bohprim::rules $name]
    if {[catch {bohprim::decimal_shift $value 6} nm2]} {
        error "bohprim: rule $name = $value in $bohprim::rulefile is not an area"
    }
    return $nm2
}

# PCell limit value
proc bohprim::techparam {name} {
    if {![dict exists $bohprim::techparams $name]} {
        error "bohprim: limit $name is missing from the kit's file $bohprim::techfile"
    }
    set value [dict get $bohprim::techparams $name]
    if {[regexp {^([0-9.]+)([unm]?)$} $value -> number suffix]} {
        switch -- $suffix {
            u       { set shift 3 }
            m       { set shift 6 }
            default { set shift 0 }
        }
        if {![catch {bohprim::decimal_shift $number $shift} value_nm]} {
            return $value_nm
        }
    }
    error "bohprim: limit $name = $value in $bohprim::techfile is not a number"
}

# Names are returned rather than values, so a refusal can name its rule. The thick-oxide
# minimum W and every maximum are PCell limits, the models' valid range.
proc bohprim::mos_limits {type} {
    switch -- $type {
        sg13_lv_nmos { return {well p hv 0 lmin Gat_a wmin Act_a lmax nmos_maxL wmax nmos_maxW nfmax nmos_maxNG} }
        sg13_lv_pmos { return {well n hv 0 lmin Gat_a wmin Act_a lmax pmos_maxL wmax pmos_maxW nfmax pmos_maxNG} }
        sg13_hv_nmos { return {well p hv 1 lmin Gat_a3 wmin nmosHV_minW lmax nmosHV_maxL wmax nmosHV_maxW nfmax nmosHV_maxNG} }
        sg13_hv_pmos { return {well n hv 1 lmin Gat_a4 wmin pmosHV_minW lmax pmosHV_maxL wmax pmosHV_maxW nfmax pmosHV_maxNG} }
    }
    error "bohprim: $type is not a MOS type of the kit"
}

# limit by name in nm
proc bohprim::limit {name} {
    if {[dict exists $bohprim::rules $name]} { return [bohprim::rule $name] }
    return [bohprim::techparam $name]
}

# derived values

# A finger under Cnt.a + 2 Cnt.c is drawn as a dogbone, and there the PDK's generators need a
# width on a 10 nm step (2 grid) or they draw no contacts.
proc bohprim::narrow_finger_nm {} {
    return [expr {[bohprim::rule Cnt_a] + 2 * [bohprim::rule Cnt_c]}]
}
