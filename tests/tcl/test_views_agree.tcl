#------------------------------------------------------------------------------
# test_views_agree.tcl  Port order of layout, symbol and stub
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# A port label on diffusion or poly is no pin a router or a parent cell can reach, so every
# label must lie on metal1 to metal5.
proc bohtest::views_of {dir name} {
    set labels   [bohtest::mag_ports [file join $dir $name.mag]]
    set on_metal 1
    foreach label $labels {
        if {![regexp {^metal[1-5]$} [lindex $label 1]]} {
            set on_metal "[lindex $label 0] on [lindex $label 1]"
        }
    }
    return [list [bohprim::read_sym_pins [file join $dir $name.sym]] \
        [bohprim::read_stub_ports [file join $dir $name.spice]] \
        [lmap label $labels { lindex $label 0 }] $on_metal]
}

# pair port order
test views-agree-pair {pair ABBA with dummies: symbol, stub and layout ports agree, in order} -setup {
    set name views_agree_pair
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1 -dir $dir
    bohtest::views_of $dir $name
} -result {{DA DB GA GB S B} {DA DB GA GB S B} {DA DB GA GB S B} 1}

# mirror port order
test views-agree-mirror {mirror {1 4} with dummies: symbol, stub and layout ports agree, in order} -setup {
    set name views_agree_mirror
    set dir  [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type sg13_lv_nmos -ratio {1 4} -dummies 1 -dir $dir
    bohtest::views_of $dir $name
} -result {{D0 D1 S B} {D0 D1 S B} {D0 D1 S B} 1}
