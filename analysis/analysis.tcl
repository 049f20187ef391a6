#------------------------------------------------------------------------------
# analysis.tcl  Hand analysis inputs and device laws
#------------------------------------------------------------------------------

namespace eval analysis {
    variable here [file dirname [file normalize [info script]]]
    variable bias     {}   ;# bias name to value
    variable sizes    {}   ;# device name to size
    variable passives {}   ;# passive name to value
    variable corners  {}   ;# corner name to conditions
    variable hold     {}   ;# leak testbench windows in s
}

source [file join $analysis::here table.tcl]
source [file join [file dirname $analysis::here] bias render.tcl]
foreach stage {photoreceptor follower surround differencing comparator leak budget mismatch figures} {
    source [file join $analysis::here $stage.tcl]
}
unset stage

#------------------------------------------------------------------------------
# analysis inputs
#------------------------------------------------------------------------------

proc analysis::setup {args} {
    variable root
    variable here
    set options [dict merge [dict create \
        -sizes   [file join $here sizes.tcl] \
        -devices [file join $here devices.tcl] \
        -bias    [file join $root bias typ.tcl] \
        -limits  [file join $root signoff csdvs.limits.toml] \
        -leak    [file join $root benches leak.ctl]] $args]

    # sizes and passives
    set path [dict get $options -sizes]
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the sizes file: $channel"
    }
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    try {
        if {[catch {interp eval $child $text} message]} {
            error "analysis: $path: $message"
        }
        foreach name {sizes passives} {
            if {![interp eval $child [list info exists $name]]} {
                error "analysis: [dict get $options -sizes] sets no $name"
            }
        }
        set sizes    [interp eval $child {set sizes}]
        set passives [interp eval $child {set passives}]
    } finally {
        interp delete $child
    }
    dict for {name entry} $sizes {
        foreach key {type w l m} {
            if {![dict exists $entry $key]} {
                error "analysis: device $name has no $key in [dict get $options -sizes]"
            }
        }
        set units [dict get $entry m]
        if {![string is digit -strict $units] || [scan $units %d] < 1} {
            error "analysis: device $name has m $units in [dict get $options -sizes]; a unit count is a positive integer"
        }
    }

    # bias set
    set bias [bias::load [dict get $options -bias]]
    bias::check $bias [dict get $options -bias]

    # corners and device table
    set corners [analysis::read_corners [dict get $options -limits]]
    set devices [analysis::load_devices [dict get $options -devices] $sizes $corners]

    # leak testbench windows
    set hold [analysis::read_hold [dict get $options -leak]]

    set analysis::sizes    $sizes
    set analysis::passives $passives
    set analysis::bias     $bias
    set analysis::corners  $corners
    set analysis::hold     $hold
    return
}

# SPICE number with scale suffix
proc analysis::spice_number {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[fpnumkg])?$} \
            $text -> number scale]} {
        return ""
    }
    set value [scan $number %g]
    if {$scale ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $scale]]}]
    }
    return $value
}

# hold windows of the leak testbench
proc analysis::read_hold {path} {
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the leak testbench: $channel"
    }
    set text [read $channel]
    close $channel
    set hold {}
    foreach {key name} {settle t_settle average t_average hold t_hold} {
        set pattern [format {^\s*\.param\s+%s\s*=\s*(\S+)\s*$} $name]
        if {![regexp -line -nocase $pattern $text -> field]} {
            error "analysis: $path sets no $name"
        }
        set value [analysis::spice_number $field]
        if {$value eq "" || $value < 0} {
            error "analysis: $path sets $name to $field, not a time"
        }
        dict set hold $key $value
    }
    if {[dict get $hold average] <= 0
            || [dict get $hold settle] + 2 * [dict get $hold average] > [dict get $hold hold]} {
        error "analysis: $path: two averages of [dict get $hold average] s after [dict get $hold settle] s\
               do not fit in the hold of [dict get $hold hold] s"
    }
    return $hold
}

# lookups by name
proc analysis::bias {name} {
    variable bias
    if {![dict exists $bias $name]} {
        error "analysis: the bias set has no $name"
    }
    return [dict get $bias $name]
}

proc analysis::passive {name} {
    variable passives
    if {![dict exists $passives $name]} {
        error "analysis: no passive value $name"
    }
    return [dict get $passives $name value]
}

proc analysis::size {device key} {
    variable sizes
    if {![dict exists $sizes $device $key]} {
        error "analysis: device $device has no $key"
    }
    return [dict get $sizes $device $key]
}

proc analysis::device {corner device key} {
    variable devices
    if {![dict exists $devices $corner $device $key]} {
        error "analysis: the device table has no $key of $device at $corner"
    }
    return [dict get $devices $corner $device $key]
}

proc analysis::reset {corner key} {
    variable devices
    if {![dict exists $devices $corner reset $key]} {
        error "analysis: the device table has no reset value $key at $corner"
    }
    return [dict get $devices $corner reset $key]
}

proc analysis::kit {corner key} {
    variable devices
    if {![dict exists $devices $corner kit $key]} {
        error "analysis: the device table has no kit value $key at $corner"
    }
    return [dict get $devices $corner kit $key]
}

proc analysis::vdd {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "analysis: no corner $corner"
    }
    return [dict get $corners $corner vdd]
}

proc analysis::corner_names {} {
    variable corners
    return [dict keys $corners]
}

#------------------------------------------------------------------------------
# device laws
#------------------------------------------------------------------------------

proc analysis::corner_thermal_voltage {corner} {
    return [analysis::kit $corner ut]
}

# body effect interpolation
proc analysis::at_vsb {corner device key vsb} {
    set points [list 0.0 [analysis::device $corner $device $key] \
                     0.4 [analysis::device $corner $device ${key}_sb4] \
                     0.8 [analysis::device $corner $device ${key}_sb8]]
    return [analysis::interpolate $points $vsb]
}

# piecewise linear, extrapolated ends
proc analysis::interpolate {points x} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "analysis: interpolation needs two points"
    }
    set segment 0
    while {$segment < $count - 2 && $x > [lindex $points [expr {2 * ($segment + 1)}]]} {
        incr segment
    }
    lassign [lrange $points [expr {2 * $segment}] [expr {2 * $segment + 3}]] x0 y0 x1 y1
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# weak-inversion V_GS
proc analysis::vgs {corner device current {vsb 0.0}} {
    set units [analysis::size $device m]
    set kappa [analysis::at_vsb $corner $device kappa $vsb]
    set vgs1  [analysis::at_vsb $corner $device vgs_1n $vsb]
    return [expr {$vgs1 + [analysis::corner_thermal_voltage $corner] / $kappa * log($current / (1e-9 * $units))}]
}

# weak-inversion drain current
proc analysis::current {corner device vgs {vsb 0.0}} {
    set units [analysis::size $device m]
    set kappa [analysis::at_vsb $corner $device kappa $vsb]
    set vgs1  [analysis::at_vsb $corner $device vgs_1n $vsb]
    return [expr {1e-9 * $units * exp($kappa * ($vgs - $vgs1) / [analysis::corner_thermal_voltage $corner])}]
}

# off current at V_GS 0 and VDD
proc analysis::off_current {corner device} {
    return [expr {[analysis::device $corner $device ioff] * [analysis::size $device m]}]
}

# inversion coefficient
proc analysis::inversion {corner device current} {
    set squares [expr {[analysis::size $device w] / [analysis::size $device l] * [analysis::size $device m]}]
    return [expr {$current / ([analysis::device $corner $device ispec_sq] * $squares)}]
}

# EKV slope in U_T/kappa
proc analysis::log_slope {inversion} {
    if {$inversion <= 0} {
        error "analysis: an inversion coefficient must be positive, not $inversion"
    }
    set root [expr {sqrt($inversion)}]
    if {$root < 1e-6} {
        return 1.0
    }
    return [expr {$root / (1.0 - exp(-$root))}]
}

# MIM unit capacitance
proc analysis::unit_cap {corner} {
    set side [analysis::passive unit_w]
    return [expr {[analysis::kit $corner mim_area] * $side * $side
                  + [analysis::kit $corner mim_perimeter] * 4.0 * $side}]
}

# fixed point by substitution
proc analysis::fixed_point {script start {limit 50}} {
    set value $start
    for {set count 0} {$count < $limit} {incr count} {
        set next [uplevel 1 [list apply [list {x} $script] $value]]
        if {abs($next - $value) < 1e-7} {
            return $next
        }
        set value $next
    }
    error "analysis: no fixed point after $limit steps (last $value)"
}

#------------------------------------------------------------------------------
# limit judgements
#------------------------------------------------------------------------------

# margin to the limits
proc analysis::margin {value {least ""} {most ""}} {
    if {$least eq "" && $most eq ""} {
        error "analysis: a margin needs a least or a most value"
    }
    set margins {}
    if {$least ne ""} { lappend margins [expr {$value - $least}] }
    if {$most  ne ""} { lappend margins [expr {$most - $value}] }
    return [tcl::mathfunc::min {*}$margins]
}

# key of the minimum
proc analysis::least {values} {
    if {[dict size $values] == 0} {
        error "analysis: no values to pick from"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value < [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}

# key of the maximum
proc analysis::greatest {values} {
    if {[dict size $values] == 0} {
        error "analysis: no values to pick from"
    }
    set best ""
    dict for {key value} $values {
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    return $best
}
