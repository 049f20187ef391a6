# test_views_agree.tcl: the three views a primitive writes name the same ports in the same order.
# The symbol's pin boxes give @pinlist, the stub's .subckt line gives the netlist order, and the
# layout's port labels (port index) give the order of the extracted .subckt; LVS and a
# schematic instance both connect by that order, so one list differing wires the cell wrongly.
# Every port label must lie on a metal (metal1 .. metal5): a label on diffusion or poly is not
# a pin a router or a parent cell can reach.

namespace import -force ::tcltest::*

# Returns {symbol-pins stub-ports layout-ports labels-on-metal} for cell NAME in DIR.
proc bohtest::views_of {dir name} {
    set labels [bohtest::mag_ports [file join $dir $name.mag]]
    set on_metal 1
    foreach l $labels {
        if {![regexp {^metal[1-5]$} [lindex $l 1]]} { set on_metal "[lindex $l 0] on [lindex $l 1]" }
    }
    return [list [bohprim::read_sym_pins [file join $dir $name.sym]] \
        [bohprim::read_stub_ports [file join $dir $name.spice]] \
        [lmap l $labels { lindex $l 0 }] $on_metal]
}

# Port order documented in pair.tcl: DA DB GA GB S B.
test views-agree-pair {pair ABBA with dummies: symbol, stub and layout ports agree, in order} -setup {
    set name views_agree_pair
    set dir [bohtest::scratch $name]
} -body {
    bohprim::pair $name -type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1 -dir $dir
    bohtest::views_of $dir $name
} -result {{DA DB GA GB S B} {DA DB GA GB S B} {DA DB GA GB S B} 1}

# Port order documented in mirror.tcl: D0 (reference drain and common gate), D1, S, B.
test views-agree-mirror {mirror {1 4} with dummies: symbol, stub and layout ports agree, in order} -setup {
    set name views_agree_mirror
    set dir [bohtest::scratch $name]
} -body {
    bohprim::mirror $name -type sg13_lv_nmos -ratio {1 4} -dummies 1 -dir $dir
    bohtest::views_of $dir $name
} -result {{D0 D1 S B} {D0 D1 S B} {D0 D1 S B} 1}
