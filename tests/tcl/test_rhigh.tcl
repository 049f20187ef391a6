#------------------------------------------------------------------------------
# test_rhigh.tcl  Segmented rhigh options, refusals and views
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# one rhigh call
proc bohtest::rhigh_call {name dir args} {
    bohtest::refusal $name $dir [list bohprim::rhigh $name {*}$args -dir $dir]
}

# extracted rhigh devices
proc bohtest::ext_rhigh {path} {
    set grid    [bohprim::rule grid]
    set devices {}
    foreach line [split [bohtest::read_file $path] \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device rsubckt rhigh \S+ \S+ \S+ \S+ w=(\d+) l=(\d+) "[^"]*" "[^"]*" \S+ \S+ (.*)$} \
                $line -> w l rest]} {
            error "$path: device line not read: $line"
        }
        set terminals {}
        foreach {- quoted} [regexp -all -inline {"([^"]*)"} $rest] { lappend terminals $quoted }
        lappend devices [list [expr {$l * $grid}] [expr {$w * $grid}] $terminals]
    }
    return $devices
}

# chain end nets
proc bohtest::rhigh_chain_ends {devices} {
    set count [dict create]
    foreach device $devices {
        foreach terminal [lindex $device 2] { dict incr count $terminal }
    }
    return [lsort [dict keys [dict filter $count script {net uses} { expr {$uses == 1} }]]]
}

#------------------------------------------------------------------------------
# Body width
#------------------------------------------------------------------------------

test rhigh-width-at-least {a body exactly Rhi_a wide is drawn} -setup {
    set dir [bohtest::scratch rhigh_w_at]
} -body {
    dict get [bohprim::rhigh rhigh_w_at -segments 1 -pitch 10 -w 0.5 -dir $dir] w_nm
} -result 500

test rhigh-width-under-least {one grid step narrower is refused, naming Rhi_a, and leaves nothing} -setup {
    set dir [bohtest::scratch rhigh_w_under]
} -body {
    bohtest::rhigh_call rhigh_w_under $dir -segments 1 -pitch 10 -w 0.495
} -result {1 {bohprim::rhigh: -w 0.495 um is below Rhi_a = 0.5 um} {} {}}

test rhigh-width-at-most {a body exactly rhigh_maxW wide is drawn} -setup {
    set dir [bohtest::scratch rhigh_w_max]
} -body {
    dict get [bohprim::rhigh rhigh_w_max -segments 1 -pitch 10 -w 1000 -dir $dir] width_nm
} -result 1000000

test rhigh-width-over-most {one grid step wider is refused, naming rhigh_maxW} -setup {
    set dir [bohtest::scratch rhigh_w_over]
} -body {
    bohtest::rhigh_call rhigh_w_over $dir -segments 1 -pitch 10 -w 1000.005
} -result {1 {bohprim::rhigh: -w 1000.005 um is above rhigh_maxW = 1000 um} {} {}}

test rhigh-width-off-step {a width off the 10 nm step is refused, since the generator centres the body} -setup {
    set dir [bohtest::scratch rhigh_w_step]
} -body {
    lrange [bohtest::rhigh_call rhigh_w_step $dir -segments 1 -pitch 10 -w 0.505] 0 1
} -result {1 {bohprim::rhigh: -w 0.505 um is not on a 0.01 um step (2 grid); the kit's generator draws the body about its centre and would draw another size}}

#------------------------------------------------------------------------------
# Body length
#------------------------------------------------------------------------------

test rhigh-length-at-least {a body exactly rhigh_minL long is drawn} -setup {
    set dir [bohtest::scratch rhigh_l_at]
} -body {
    dict get [bohprim::rhigh rhigh_l_at -segments 1 -pitch 10 -l 0.96 -dir $dir] l_nm
} -result 960

test rhigh-length-under-least {one grid step shorter is refused, naming rhigh_minL} -setup {
    set dir [bohtest::scratch rhigh_l_under]
} -body {
    bohtest::rhigh_call rhigh_l_under $dir -segments 1 -pitch 10 -l 0.955
} -result {1 {bohprim::rhigh: -l 0.955 um is below rhigh_minL = 0.96 um} {} {}}

test rhigh-length-at-most {a body exactly rhigh_maxL long is drawn on a pitch that holds it} -setup {
    set dir [bohtest::scratch rhigh_l_max]
} -body {
    dict get [bohprim::rhigh rhigh_l_max -segments 1 -pitch 1000.86 -l 1000 -dir $dir] height_nm
} -result 1000860

test rhigh-length-over-most {one grid step longer is refused, naming rhigh_maxL} -setup {
    set dir [bohtest::scratch rhigh_l_over]
} -body {
    bohtest::rhigh_call rhigh_l_over $dir -segments 1 -pitch 2000 -l 1000.005
} -result {1 {bohprim::rhigh: -l 1000.005 um is above rhigh_maxL = 1000 um} {} {}}

test rhigh-length-beyond-pitch {a body whose heads take it past the pitch is refused} -setup {
    set dir [bohtest::scratch rhigh_l_pitch]
} -body {
    bohtest::rhigh_call rhigh_l_pitch $dir -segments 2 -pitch 35 -l 34.15
} -result {1 {bohprim::rhigh: -l 34.15 um and its two heads of 0.43 um span 35.01 um, more than -pitch 35 um} {} {}}

test rhigh-length-from-pitch {without -l the body fills the pitch less its heads, on the 10 nm step} -setup {
    set dir [bohtest::scratch rhigh_l_fill]
} -body {
    set drawn [bohprim::rhigh rhigh_l_fill -segments 1 -pitch 10.005 -dir $dir]
    list [dict get $drawn l_nm] [dict get $drawn height_nm]
} -result {9140 10000}

#------------------------------------------------------------------------------
# Segment pitch
#------------------------------------------------------------------------------

test rhigh-pitch-at-least {a pitch of rhigh_minL and two heads holds one segment} -setup {
    set dir [bohtest::scratch rhigh_p_at]
} -body {
    dict get [bohprim::rhigh rhigh_p_at -segments 1 -pitch 1.82 -dir $dir] l_nm
} -result 960

test rhigh-pitch-too-short {a pitch one grid step short of one segment is refused} -setup {
    set dir [bohtest::scratch rhigh_p_short]
} -body {
    bohtest::rhigh_call rhigh_p_short $dir -segments 1 -pitch 1.815
} -result {1 {bohprim::rhigh: -pitch 1.815 um is below rhigh_minL + two heads = 1.82 um} {} {}}

test rhigh-pitch-pixel {-pitch pixel reads the tile pitch of bohprim/tile_pitch.tcl} -setup {
    set dir [bohtest::scratch rhigh_p_pixel]
} -body {
    set pitch [bohprim::nm [bohprim::pixel_value pitch]]
    set drawn [bohprim::rhigh rhigh_p_pixel -segments 1 -pitch pixel -dir $dir]
    list [expr {[dict get $drawn pitch_nm] == $pitch}] [dict get $drawn height_nm] \
        [expr {[dict get $drawn l_nm] + 2 * [dict get $drawn head_nm]}]
} -result {1 35000 35000}

test rhigh-pitch-not-length {a pitch that is neither a length nor pixel is refused} -setup {
    set dir [bohtest::scratch rhigh_p_word]
} -body {
    bohtest::rhigh_call rhigh_p_word $dir -segments 1 -pitch tile
} -result {1 {bohprim::rhigh: -pitch tile is not a length in um} {} {}}

#------------------------------------------------------------------------------
# Segment count
#------------------------------------------------------------------------------

test rhigh-segments-zero {no segment is refused} -setup {
    set dir [bohtest::scratch rhigh_s_zero]
} -body {
    bohtest::rhigh_call rhigh_s_zero $dir -segments 0 -pitch 35
} -result {1 {bohprim::rhigh: -segments 0 is below 1} {} {}}

test rhigh-segments-fraction {a fraction of a segment is refused} -setup {
    set dir [bohtest::scratch rhigh_s_fraction]
} -body {
    bohtest::rhigh_call rhigh_s_fraction $dir -segments 1.5 -pitch 35
} -result {1 {bohprim::rhigh: -segments 1.5 is not a whole number} {} {}}

test rhigh-segments-negative {a negative count is refused} -setup {
    set dir [bohtest::scratch rhigh_s_negative]
} -body {
    bohtest::rhigh_call rhigh_s_negative $dir -segments -2 -pitch 35
} -result {1 {bohprim::rhigh: -segments -2 is below 1} {} {}}

test rhigh-segments-required {-segments must be given} -setup {
    set dir [bohtest::scratch rhigh_s_required]
} -body {
    bohtest::rhigh_call rhigh_s_required $dir -pitch 35
} -result {1 {bohprim::rhigh: option -segments is required} {} {}}

#------------------------------------------------------------------------------
# Views and devices
#------------------------------------------------------------------------------

test rhigh-views-agree {symbol, stub and layout ports are A B, in order, labelled on Metal1} -setup {
    set dir [bohtest::scratch rhigh_views]
} -body {
    bohprim::rhigh rhigh_views -segments 3 -pitch 12 -dir $dir
    set labels [bohtest::mag_ports [file join $dir rhigh_views.mag]]
    list [bohprim::read_sym_pins [file join $dir rhigh_views.sym]] \
        [bohprim::read_stub_ports [file join $dir rhigh_views.spice]] \
        [lmap label $labels { lindex $label 0 }] [lsort -unique [lmap label $labels { lindex $label 1 }]]
} -result {{A B} {A B} {A B} metal1}

test rhigh-stub-segments {the stub holds one rhigh a segment, in series from A to B} -setup {
    set dir [bohtest::scratch rhigh_stub]
} -body {
    bohprim::rhigh rhigh_stub -segments 3 -pitch 12 -w 1 -dir $dir
    lrange [bohprim::read_stub_definition [file join $dir rhigh_stub.spice]] 1 end-1
} -result {{XR1 A J1 sub! rhigh w=1u l=11.14u} {XR2 J1 J2 sub! rhigh w=1u l=11.14u} {XR3 J2 B sub! rhigh w=1u l=11.14u}}

test rhigh-extracted-segments {Magic extracts one rhigh a segment, of the drawn size, in series from A to B} -setup {
    set dir [bohtest::scratch rhigh_extract]
} -body {
    set results {}
    foreach segments {1 2 3} {
        set name rhigh_extract_$segments
        bohprim::rhigh $name -segments $segments -pitch 12 -dir $dir
        set devices [bohtest::ext_rhigh [bohtest::extract_cell $dir $name]]
        lappend results [llength $devices] [lsort -unique [lmap device $devices { lrange $device 0 1 }]] \
            [bohtest::rhigh_chain_ends $devices]
    }
    set results
} -result {1 {{11140 500}} {A B} 2 {{11140 500}} {A B} 3 {{11140 500}} {A B}}
