# rules.tcl: the kit's rule values, read once and held in integer nanometres.
#
# Source of the values: the kit's KLayout rule values, sg13g2_tech_default.json (key drc_rules),
# and the device limits of the kit's PCell library, sg13g2_tech.json (key techParams: nmos_maxW,
# pmosHV_minW, ...). No rule value is typed here; a missing key is an error when it is asked for.
#
# Why integers: a rule checked in floating point misjudges a value exactly at the rule
# (0.29 um is not a multiple of 0.01 in doubles; 0.7 - 0.55 is not >= 0.15). Every value is
# converted from its decimal text to integer nanometres by shifting the decimal point, never
# through a double ("Design review of the architecture", R6).

package require json

namespace eval bohprim {
    variable rules      ;# dict: drc rule name -> value as written in the JSON (text)
    variable techparams ;# dict: PCell techParams name -> value as written (text, with unit suffix)
    variable rulefile ""
    variable techfile ""
}

# Default paths of the two kit files under PDK_ROOT.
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

# Read both kit files. Fails, naming the path, when a file is missing or is not JSON with the key.
proc bohprim::rules_load {{rulefile ""} {techfile ""}} {
    if {$rulefile eq "" || $techfile eq ""} {
        lassign [bohprim::kit_paths] r0 t0
        if {$rulefile eq ""} { set rulefile $r0 }
        if {$techfile eq ""} { set techfile $t0 }
    }
    # read both before keeping either, so a failed load leaves the last good rules in place
    set r [bohprim::read_json_key $rulefile drc_rules]
    set t [bohprim::read_json_key $techfile techParams]
    set bohprim::rules $r
    set bohprim::techparams $t
    set bohprim::rulefile $rulefile
    set bohprim::techfile $techfile
    return
}

proc bohprim::read_json_key {path key} {
    if {![file readable $path]} {
        error "bohprim: cannot read the kit's rule file $path: no such readable file"
    }
    set f [open $path r]
    set text [read $f]
    close $f
    if {[catch {::json::json2dict $text} data]} {
        error "bohprim: the kit's rule file $path is not valid JSON: $data"
    }
    if {![dict exists $data $key]} {
        error "bohprim: the kit's rule file $path has no key $key"
    }
    return [dict get $data $key]
}

# Exact decimal text -> integer of value * 10^shift. Errors when the text is not a plain decimal
# number or when the result is not a whole number (it would lie between integer steps).
proc bohprim::dec_shift {text shift} {
    if {![regexp {^([+-]?)([0-9]*)(?:\.([0-9]*))?$} $text -> sign ipart fpart] ||
        ($ipart eq "" && $fpart eq "")} {
        error "not a number"
    }
    if {$shift >= 0} {
        append fpart [string repeat 0 $shift]
        set whole "$ipart[string range $fpart 0 [expr {$shift - 1}]]"
        set rest [string range $fpart $shift end]
    } else {
        set n [expr {-$shift}]
        set ipart "[string repeat 0 $n]$ipart"
        set whole [string range $ipart 0 end-$n]
        set rest "[string range $ipart end-[expr {$n - 1}] end]$fpart"
    }
    if {[string trim $rest 0] ne ""} {
        error "finer than the unit"
    }
    set whole [string trimleft $whole 0]
    if {$whole eq ""} { set whole 0 }
    return [expr {$sign eq "-" ? -$whole : $whole}]
}

# Micrometres as decimal text -> integer nanometres. "0.13" -> 130, "3.2" -> 3200.
proc bohprim::nm {um_text} {
    return [bohprim::dec_shift $um_text 3]
}

# Integer nanometres -> micrometres as short decimal text. 130 -> 0.13, 10000 -> 10.
proc bohprim::um {nm} {
    set sign [expr {$nm < 0 ? "-" : ""}]
    set a [expr {abs($nm)}]
    set i [expr {$a / 1000}]
    set f [string trimright [format %03d [expr {$a % 1000}]] 0]
    return [expr {$f eq "" ? "$sign$i" : "$sign$i.$f"}]
}

# A drc rule in integer nanometres (grid, Gat_a, V1_b, ...).
proc bohprim::rule {name} {
    if {![dict exists $bohprim::rules $name]} {
        error "bohprim: rule $name is missing from the kit's rule file $bohprim::rulefile"
    }
    set v [dict get $bohprim::rules $name]
    if {[catch {bohprim::nm $v} nm]} {
        error "bohprim: rule $name = $v in $bohprim::rulefile is not a length"
    }
    return $nm
}

# An area rule (M1_d, Mn_d) in integer square nanometres.
proc bohprim::area_rule_nm2 {name} {
    if {![dict exists $bohprim::rules $name]} {
        error "bohprim: rule $name is missing from the kit's rule file $bohprim::rulefile"
    }
    set v [dict get $bohprim::rules $name]
    if {[catch {bohprim::dec_shift $v 6} nm2]} {
        error "bohprim: rule $name = $v in $bohprim::rulefile is not an area"
    }
    return $nm2
}

# A PCell technology limit (nmos_maxW = 10u, nmos_maxNG = 100) in integer nanometres, or as a
# count when the value carries no unit suffix.
proc bohprim::techparam {name} {
    if {![dict exists $bohprim::techparams $name]} {
        error "bohprim: limit $name is missing from the kit's file $bohprim::techfile"
    }
    set v [dict get $bohprim::techparams $name]
    if {[regexp {^([0-9.]+)([unm]?)$} $v -> num suffix]} {
        switch -- $suffix {
            u { set shift 3 }
            m { set shift 6 }
            default { set shift 0 }
        }
        if {![catch {bohprim::dec_shift $num $shift} v_nm]} {
            return $v_nm
        }
    }
    error "bohprim: limit $name = $v in $bohprim::techfile is not a number"
}

# Device limits of each MOS type of the kit, as rule names (the values are looked up by name,
# so an error message can name the rule). Minimum L: the GatPoly width rules of the "SG13G2
# Layout Rules" (Gat.a for thin oxide, Gat.a3 for the 3.3 V nMOS, Gat.a4 for the 3.3 V pMOS);
# minimum W: Act.a for thin oxide, the PCell limit for thick oxide; maxima: the PCell limits,
# which are the models' valid range (W, L up to 10 um).
proc bohprim::mos_limits {type} {
    switch -- $type {
        sg13_lv_nmos { return {well p hv 0 lmin Gat_a wmin Act_a lmax nmos_maxL wmax nmos_maxW nfmax nmos_maxNG} }
        sg13_lv_pmos { return {well n hv 0 lmin Gat_a wmin Act_a lmax pmos_maxL wmax pmos_maxW nfmax pmos_maxNG} }
        sg13_hv_nmos { return {well p hv 1 lmin Gat_a3 wmin nmosHV_minW lmax nmosHV_maxL wmax nmosHV_maxW nfmax nmosHV_maxNG} }
        sg13_hv_pmos { return {well n hv 1 lmin Gat_a4 wmin pmosHV_minW lmax pmosHV_maxL wmax pmosHV_maxW nfmax pmosHV_maxNG} }
    }
    error "bohprim: $type is not a MOS type of the kit"
}

# Value of a limit name in nm: drc rules first, then PCell limits.
proc bohprim::limit {name} {
    if {[dict exists $bohprim::rules $name]} { return [bohprim::rule $name] }
    return [bohprim::techparam $name]
}

# Derived values, each written with the rule names it is made of.
# A finger narrower than one contact with its Activ enclosure on both sides (Cnt.a + 2 Cnt.c)
# is drawn as a dogbone; there the generators need a width on a 10 nm step (2 grid) or they
# draw no contacts ("signoff help drawn", IHP traps).
proc bohprim::narrow_finger_nm {} {
    return [expr {[bohprim::rule Cnt_a] + 2 * [bohprim::rule Cnt_c]}]
}
