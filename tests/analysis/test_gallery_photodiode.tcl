#------------------------------------------------------------------------------
# test_gallery_photodiode.tcl  Extracted photodiode against the drawn size
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::read_variable] eq ""} {
    source [file join $anatest::root analysis measure.tcl]
}

namespace eval anatest::photodiode {
    variable netlist [file join $anatest::root build extracted gal_photodiode.spice]
    variable side    [dict get [analysis::read_variable \
        [file join $anatest::root analysis sizes.tcl] passives] pd_side value]
}

# SPICE value in base units
proc anatest::photodiode::value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "photodiode: \"$text\" is no SPICE value"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# extracted dantenna lines
proc anatest::photodiode::diodes {} {
    variable netlist
    if {![file exists $netlist]} {
        error "photodiode: no $netlist; run signoff extract signoff/bohprim.toml gal_photodiode first"
    }
    set channel [open $netlist r]
    set lines [split [read $channel] \n]
    close $channel
    set diodes {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [string index [lindex $words 0] 0]] ne "x" || [lindex $words 3] ne "dantenna"} continue
        set parameters {}
        foreach word [lrange $words 4 end] {
            lassign [split $word =] key value
            dict set parameters [string tolower $key] [expr {[anatest::photodiode::value $value] * 1e6}]
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} { error "photodiode: dantenna line without $key: $line" }
        }
        lappend diodes [list [lindex $words 1] [lindex $words 2] [dict get $parameters w] [dict get $parameters l]]
    }
    return $diodes
}

# single extracted diode
proc anatest::photodiode::diode {} {
    set diodes [anatest::photodiode::diodes]
    if {[llength $diodes] != 1} {
        error "photodiode: [llength $diodes] dantenna lines in the extracted netlist, not 1"
    }
    return [lindex $diodes 0]
}

#------------------------------------------------------------------------------
# photodiode area and perimeter
#------------------------------------------------------------------------------

test gallery-photodiode-terminals {the extracted dantenna has its anode on SUB and its cathode on K} -body {
    lrange [anatest::photodiode::diode] 0 1
} -result {SUB K}

test gallery-photodiode-area {the extracted diode area w l is the drawn pd_side squared} -body {
    lassign [anatest::photodiode::diode] - - w l
    format "%.4f um2" [expr {$w * $l}]
} -result [format "%.4f um2" [expr {$anatest::photodiode::side ** 2}]]

test gallery-photodiode-perimeter {the extracted diode perimeter 2 (w + l) is the drawn 4 pd_side} -body {
    lassign [anatest::photodiode::diode] - - w l
    format "%.4f um" [expr {2 * ($w + $l)}]
} -result [format "%.4f um" [expr {4 * $anatest::photodiode::side}]]
