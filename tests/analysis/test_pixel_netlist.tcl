#------------------------------------------------------------------------------
# test_pixel_netlist.tcl  Netlisted pixel and bias against reference and sizes
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::setup] eq ""} {
    source [file join $anatest::root analysis analysis.tcl]
}

namespace eval anatest::netlist {
    variable pixel       [file join $anatest::root build netlist csdvs_pixel.spice]
    variable bias        [file join $anatest::root build netlist csdvs_bias.spice]
    variable reference   [file join $anatest::root tests cases csdvs_pixel_ref.spice]
    variable pixel_ports {vdd vss pd on off rst vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr vs r_e r_n}
    variable bias_ports  {vdd vss vb_pr vb_sf1 vb_sf2 vb_dn vb_on vb_off vb_refr}
    variable defaults    {m 1 ng 1 b 0}
    variable pdk_models  {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos cap_cmim rhigh dantenna}

    # matching state
    variable order    {}   ;# reference devices in placing order
    variable targets  {}   ;# signature to netlist device indices
    variable map      {}   ;# reference net to netlist net
    variable image    {}   ;# netlist net to reference net
    variable used     {}   ;# netlist devices placed
    variable deepest  0    ;# furthest place reached
}

#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

# SPICE value in base units
proc anatest::netlist::value {text} {
    set scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number suffix]} {
        error "netlist: \"$text\" is no SPICE value"
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    return [expr {$number * $scale}]
}

# number as compared, six digits
proc anatest::netlist::canonical {number} {
    return [format %.6g $number]
}

# subcircuit ports and devices
proc anatest::netlist::read {path cell} {
    variable pdk_models
    if {![file exists $path]} {
        error "netlist: no [file tail $path] at $path (make netlists writes it)"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    # statements, continuations joined
    set statements {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} continue
        if {[string index [lindex $words 0] 0] eq "+"} {
            if {[llength $statements] == 0} {
                error "netlist: [file tail $path] opens with a continuation line"
            }
            set rest [regexp -all -inline {\S+} [string range [string trimleft $line] 1 end]]
            lset statements end [concat [lindex $statements end] $rest]
            continue
        }
        lappend statements $words
    }

    # devices of the cell
    set inside 0
    foreach words $statements {
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
                set inside  1
                set ports   [lrange $words 2 end]
                set devices {}
            }
            continue
        }
        if {$keyword eq ".ends"} {
            return [list $ports $devices]
        }
        # Any line other than a PDK device is an error, so nothing is left unread.
        if {[string index $keyword 0] ne "x"} {
            error "netlist: [file tail $path]: $cell holds a line that is no subcircuit device: [join $words]"
        }
        set nets       {}
        set parameters {}
        foreach word [lrange $words 1 end] {
            if {[string first = $word] >= 0} {
                lassign [split $word =] key number
                dict set parameters [string tolower $key] \
                    [anatest::netlist::canonical [anatest::netlist::value $number]]
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        if {$model ni $pdk_models} {
            error "netlist: [file tail $path]: [lindex $words 0] is a $model, no PDK device"
        }
        lappend devices [list [lindex $words 0] $model [lrange $nets 0 end-1] $parameters]
    }
    if {$inside} {
        error "netlist: [file tail $path]: .subckt $cell has no .ends"
    }
    error "netlist: [file tail $path] has no .subckt $cell"
}

# device signature
proc anatest::netlist::signature {device} {
    variable defaults
    lassign $device name model nets parameters
    set parameters [dict merge $defaults $parameters]
    set words [list $model]
    foreach key [lsort [dict keys $parameters]] {
        lappend words $key=[dict get $parameters $key]
    }
    return [join $words]
}

#------------------------------------------------------------------------------
# Device matching
#------------------------------------------------------------------------------

# placing order by shared nets
proc anatest::netlist::placing_order {devices ports} {
    set known {}
    foreach port $ports { dict set known $port 1 }
    set left  {}
    for {set i 0} {$i < [llength $devices]} {incr i} { lappend left $i }
    set order {}
    while {[llength $left] > 0} {
        set best  [lindex $left 0]
        set score -1
        foreach i $left {
            set shared 0
            foreach net [lsort -unique [lindex $devices $i 2]] {
                if {[dict exists $known $net]} { incr shared }
            }
            if {$shared > $score} {
                set best  $i
                set score $shared
            }
        }
        lappend order $best
        set left [lsearch -all -inline -exact -not $left $best]
        foreach net [lindex $devices $best 2] { dict set known $net 1 }
    }
    return $order
}

# backtracking placement
proc anatest::netlist::place {reference netlist step} {
    variable order
    variable targets
    variable map
    variable image
    variable used
    variable deepest
    if {$step == [llength $order]} { return 1 }
    set deepest [expr {max($deepest, $step)}]
    set device [lindex $reference [lindex $order $step]]
    set nets   [lindex $device 2]
    set key    [anatest::netlist::signature $device]
    if {![dict exists $targets $key]} { return 0 }
    foreach candidate [dict get $targets $key] {
        if {[dict exists $used $candidate]} continue
        set other [lindex $netlist $candidate 2]
        if {[llength $other] != [llength $nets]} continue
        set added {}
        set fits  1
        foreach net $nets target $other {
            if {[dict exists $map $net]} {
                if {[dict get $map $net] ne $target} { set fits 0; break }
            } elseif {[dict exists $image $target]} {
                set fits 0
                break
            } else {
                dict set map $net $target
                dict set image $target $net
                lappend added $net
            }
        }
        if {$fits} {
            dict set used $candidate 1
            if {[anatest::netlist::place $reference $netlist [expr {$step + 1}]]} { return 1 }
            dict unset used $candidate
        }
        foreach net $added {
            dict unset image [dict get $map $net]
            dict unset map $net
        }
    }
    return 0
}

# netlist against reference
proc anatest::netlist::compare {reference netlist ports} {
    variable order
    variable targets
    variable map
    variable image
    variable used
    variable deepest

    # devices by model and size
    set counts {}
    foreach device $reference { dict incr counts [anatest::netlist::signature $device] 1 }
    foreach device $netlist   { dict incr counts [anatest::netlist::signature $device] -1 }
    set faults {}
    dict for {key count} $counts {
        if {$count > 0} { lappend faults "$count more $key in the reference" }
        if {$count < 0} { lappend faults "[expr {-$count}] more $key in the netlist" }
    }
    if {[llength $faults] > 0} { return [list [lsort $faults] {}] }

    # same connections
    set targets {}
    set index 0
    foreach device $netlist {
        dict lappend targets [anatest::netlist::signature $device] $index
        incr index
    }
    set map     {}
    set image   {}
    set used    {}
    set deepest 0

    # Port nets keep their names, and the other nets match up to renaming.
    foreach port $ports {
        dict set map $port $port
        dict set image $port $port
    }
    set order [anatest::netlist::placing_order $reference $ports]
    if {![anatest::netlist::place $reference $netlist 0]} {
        set device [lindex $reference [lindex $order $deepest]]
        return [list [list "connections differ: no netlist device matches [lindex $device 0]\
            on [lindex $device 2]"] {}]
    }
    return [list {} $map]
}

# pixel netlist against the reference
proc anatest::netlist::pixel_comparison {} {
    variable pixel
    variable reference
    variable pixel_ports
    lassign [anatest::netlist::read $reference csdvs_pixel] reference_ports reference_devices
    lassign [anatest::netlist::read $pixel csdvs_pixel] ports devices
    return [anatest::netlist::compare $reference_devices $devices $pixel_ports]
}

#------------------------------------------------------------------------------
# Device sizes
#------------------------------------------------------------------------------

# device parameter with defaults
proc anatest::netlist::parameter {device key} {
    variable defaults
    set parameters [dict merge $defaults [lindex $device 3]]
    if {![dict exists $parameters $key]} { return "none" }
    return [dict get $parameters $key]
}

# size faults of one device
proc anatest::netlist::size_faults {device model w l m} {
    set name [lindex $device 0]
    set faults {}
    if {[lindex $device 1] ne $model} {
        lappend faults "$name is a [lindex $device 1], sizes.tcl says $model"
    }
    foreach key {w l m} expected [list [expr {$w * 1e-6}] [expr {$l * 1e-6}] $m] {
        set expected [anatest::netlist::canonical $expected]
        set actual   [anatest::netlist::parameter $device $key]
        if {$actual ne $expected} {
            lappend faults "$name has $key=$actual, sizes.tcl gives $expected"
        }
    }
    return $faults
}

# size faults of the pixel
proc anatest::netlist::sizes_faults {devices} {
    analysis::setup
    set faults   {}
    set named    {}
    set numbered {}

    # A device named after a sizes entry takes that entry, one named after an entry with a
    # number (Mset1) is one of several, and any other MOS device is event and reset logic.
    foreach device $devices {
        lassign $device instance model
        set name [string range $instance 1 end]
        switch -glob -- $model {
            sg13_*mos {
                if {[dict exists $analysis::sizes $name]} {
                    dict incr named $name
                    set entry $name
                } elseif {[regexp {^(.*[^0-9])[0-9]+$} $name -> stem]
                        && [dict exists $analysis::sizes $stem]} {
                    dict incr numbered $stem
                    set entry $stem
                } else {
                    set entry [expr {[string match *pmos $model] ? "Mlogp" : "Mlogn"}]
                }
                lappend faults {*}[anatest::netlist::size_faults $device \
                    [analysis::size $entry type] [analysis::size $entry w] \
                    [analysis::size $entry l] [analysis::size $entry m]]
            }
            cap_cmim {
                set side [analysis::passive unit_w]
                lappend faults {*}[anatest::netlist::size_faults $device cap_cmim $side $side \
                    [analysis::passive [string tolower $name]_units]]
            }
            rhigh {
                lappend faults {*}[anatest::netlist::size_faults $device rhigh \
                    [analysis::passive rhigh_w] [expr {[analysis::passive rhigh_l] / 2.0}] 1]
            }
            dantenna {
                set side [analysis::passive pd_side]
                lappend faults {*}[anatest::netlist::size_faults $device dantenna $side $side 1]
            }
        }
    }
    foreach name [dict keys $analysis::sizes] {
        if {$name in {Mlogn Mlogp}} continue
        if {[dict exists $numbered $name]} {
            if {[dict exists $named $name]} {
                lappend faults "X$name is in the netlist beside numbered devices X${name}N"
            }
        } elseif {![dict exists $named $name]} {
            lappend faults "no device X$name in the netlist"
        } elseif {[dict get $named $name] > 1} {
            lappend faults "[dict get $named $name] devices X$name in the netlist"
        }
    }
    return $faults
}

#------------------------------------------------------------------------------
# Pixel netlist
#------------------------------------------------------------------------------

test netlist-pixel-ports {the netlisted pixel is a .subckt with its ports in order} -body {
    lassign [anatest::netlist::read $anatest::netlist::pixel csdvs_pixel] ports
    expr {$ports eq $anatest::netlist::pixel_ports ? "in order" : $ports}
} -result {in order}

test netlist-pixel-devices {the netlisted pixel holds the reference devices, sizes and connections} -body {
    lindex [anatest::netlist::pixel_comparison] 0
} -result {}

test netlist-pixel-net-names {every internal net of the reference keeps its name} -body {
    lassign [anatest::netlist::pixel_comparison] faults map
    if {[llength $faults] > 0} { error "no net map: $faults" }
    set renamed {}
    dict for {net target} $map {
        if {$net ne $target} { lappend renamed "$net is $target" }
    }
    list [dict size $map] $renamed
} -result {41 {}}

test netlist-pixel-sizes {every pixel device has the type and size of analysis/sizes.tcl} -body {
    lassign [anatest::netlist::read $anatest::netlist::pixel csdvs_pixel] ports devices
    anatest::netlist::sizes_faults $devices
} -result {}

test netlist-pixel-refractory-size {the refractory source has an entry in analysis/sizes.tcl} -body {
    analysis::setup
    lassign [anatest::netlist::read $anatest::netlist::pixel csdvs_pixel] ports devices
    set device [lsearch -inline -index 0 $devices XMrefr]
    if {$device eq ""} { error "no device XMrefr in the netlist" }
    if {![dict exists $analysis::sizes Mrefr]} { return "analysis/sizes.tcl has no Mrefr" }
    anatest::netlist::size_faults $device [analysis::size Mrefr type] [analysis::size Mrefr w] \
        [analysis::size Mrefr l] [analysis::size Mrefr m]
} -result {}

test netlist-pixel-schematics-generated {xschem/draw_schematics.tcl writes exactly the committed schematics and symbols} -body {
    set folder [file join [tcltest::temporaryDirectory] draw]
    exec [info nameofexecutable] [file join $anatest::root xschem draw_schematics.tcl] $folder
    set differ {}
    foreach file {csdvs_pixel.sch csdvs_pixel.sym csdvs_bias.sch csdvs_bias.sym} {
        set texts {}
        foreach path [list [file join $anatest::root xschem $file] [file join $folder $file]] {
            set channel [open $path r]
            lappend texts [::read $channel]
            close $channel
        }
        if {[lindex $texts 0] ne [lindex $texts 1]} { lappend differ $file }
    }
    set differ
} -result {}

#------------------------------------------------------------------------------
# Bias netlist
#------------------------------------------------------------------------------

test netlist-bias-ports {the netlisted bias cell is a .subckt with its ports in order} -body {
    lassign [anatest::netlist::read $anatest::netlist::bias csdvs_bias] ports
    expr {$ports eq $anatest::netlist::bias_ports ? "in order" : $ports}
} -result {in order}

test netlist-bias-masters {each reference has one diode master of the type and size of the pixel devices it biases} -body {
    lassign [anatest::netlist::read $anatest::netlist::bias csdvs_bias] ports masters
    lassign [anatest::netlist::read $anatest::netlist::pixel csdvs_pixel] pixel_ports devices
    set faults {}
    foreach port [lrange $anatest::netlist::bias_ports 2 end] {
        set found [lsearch -all -inline -index {2 0} $masters $port]
        if {[llength $found] != 1} {
            lappend faults "$port: [llength $found] masters"
            continue
        }
        lassign [lindex $found 0] name model nets
        set rail [expr {[string match *pmos $model] ? "vdd" : "vss"}]
        if {$nets ne [list $port $port $rail $rail]} {
            lappend faults "$port: $name on $nets is no diode from $rail"
        }
        set biased [lsearch -all -inline -index {2 1} $devices $port]
        if {[llength $biased] == 0} {
            lappend faults "$port: no pixel device has its gate on it"
        }
        foreach device $biased {
            foreach key {w l} {
                if {[anatest::netlist::parameter $device $key] ne
                    [anatest::netlist::parameter [lindex $found 0] $key]} {
                    lappend faults "$port: $name and [lindex $device 0] differ in $key"
                }
            }
            if {[lindex $device 1] ne $model} {
                lappend faults "$port: $name is a $model, [lindex $device 0] a [lindex $device 1]"
            }
        }
    }
    list [llength $masters] $faults
} -result {7 {}}

#------------------------------------------------------------------------------
# Faults of the checks
#------------------------------------------------------------------------------

# edited reference netlist
proc anatest::netlist::edited_reference {name pattern replacement} {
    set channel [open $anatest::netlist::reference r]
    set text [::read $channel]
    close $channel
    if {[regsub -line -- $pattern $text $replacement text] != 1} {
        error "pattern $pattern does not match"
    }
    set path [anatest::scratch_file $name.spice $text]
    lassign [anatest::netlist::read $anatest::netlist::reference csdvs_pixel] ports reference
    lassign [anatest::netlist::read $path csdvs_pixel] ports devices
    return [list $reference $devices]
}

test netlist-fault-missing {a missing netlist is an error, not a pass} -body {
    anatest::error_of {
        anatest::netlist::read [file join [tcltest::temporaryDirectory] none.spice] csdvs_pixel
    }
} -match glob -result {netlist: no none.spice at *}

test netlist-fault-gate-moved {a gate on another net is a fault} -body {
    lassign [anatest::netlist::edited_reference gate_moved {^xi1p onb con } {xi1p onb coff }] \
        reference devices
    lindex [anatest::netlist::compare $reference $devices $anatest::netlist::pixel_ports] 0
} -match glob -result {{connections differ: no netlist device matches *}}

test netlist-fault-size {a device of another length is a fault} -body {
    lassign [anatest::netlist::edited_reference size {^(xmdn vout vb_dn vss vss sg13_hv_nmos w=1u) l=4u$} {\1 l=2u}] \
        reference devices
    lindex [anatest::netlist::compare $reference $devices $anatest::netlist::pixel_ports] 0
} -result {{1 more sg13_hv_nmos b=0 l=2e-06 m=1 ng=1 w=1e-06 in the netlist} {1 more sg13_hv_nmos b=0 l=4e-06 m=1 ng=1 w=1e-06 in the reference}}

test netlist-fault-foreign-line {a line other than a PDK device in the cell is an error} -body {
    set path [anatest::scratch_file foreign.spice ".subckt csdvs_pixel a b\nR1 a b 1k\n.ends\n"]
    anatest::error_of { anatest::netlist::read $path csdvs_pixel }
} -result {netlist: foreign.spice: csdvs_pixel holds a line that is no subcircuit device: R1 a b 1k}
