#------------------------------------------------------------------------------
# test_guardring.tcl  Guard ring options, refusals and views
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# a pair drawn into DIR and placed once in a new PARENT cell, left as the edit cell
proc bohtest::ring_parent {dir pair parent type} {
    bohprim::pair $pair -type $type -w 1 -l 1 -fingers 1 -centroid AB -dir $dir
    cellname create $parent
    load $parent
    box values 0 0 0 0
    getcell $pair
}

# code and message of a ring call
proc bohtest::ring_call {args} {
    set code [catch {bohprim::guardring {*}$args} message]
    return [list $code $message]
}

#------------------------------------------------------------------------------
# width: Cnt_a + 2 Cnt_c = 0.16 + 2 x 0.07 = 0.3 um
#------------------------------------------------------------------------------

test guardring-width-at-limit {a ring exactly Cnt_a + 2 Cnt_c wide is drawn} -setup {
    set dir [bohtest::scratch ring_width_at]
    bohtest::ring_parent $dir ring_width_at_n ring_width_at sg13_lv_nmos
} -body {
    dict get [bohprim::guardring -around ring_width_at_n -type ptap -width 0.3 -dir $dir] width_nm
} -result 300

test guardring-width-past-limit {a ring one grid step narrower is refused, naming the rule} -setup {
    set dir [bohtest::scratch ring_width_past]
    bohtest::ring_parent $dir ring_width_past_n ring_width_past sg13_lv_nmos
} -body {
    list {*}[bohtest::ring_call -around ring_width_past_n -type ptap -width 0.295 -dir $dir] \
        [bohtest::cell_files $dir ring_width_past]
} -result {1 {bohprim::guardring: -width 0.295 um is below Cnt_a + 2 Cnt_c = 0.3 um} {}}

test guardring-width-off-grid {a width off the 5 nm grid is refused} -setup {
    set dir [bohtest::scratch ring_width_grid]
    bohtest::ring_parent $dir ring_width_grid_n ring_width_grid sg13_lv_nmos
} -body {
    bohtest::ring_call -around ring_width_grid_n -type ptap -width 0.302 -dir $dir
} -result {1 {bohprim::guardring: -width 0.302 um is off the grid = 0.005 um}}

#------------------------------------------------------------------------------
# space: ptap NW_f = 0.24 um, by thick oxide NW_f1 = 0.62 um; ntap NW_e + NW_b = 0.86 um
#------------------------------------------------------------------------------

test guardring-space-ptap-at-limit {a ptap ring NW_f from a pMOS cell is drawn} -setup {
    set dir [bohtest::scratch ring_space_p_at]
    bohtest::ring_parent $dir ring_space_p_at_p ring_space_p_at sg13_lv_pmos
} -body {
    dict get [bohprim::guardring -around ring_space_p_at_p -type ptap -space 0.24 -dir $dir] space_nm
} -result 240

test guardring-space-ptap-past-limit {a ptap ring one grid step closer is refused, naming NW_f} -setup {
    set dir [bohtest::scratch ring_space_p_past]
    bohtest::ring_parent $dir ring_space_p_past_p ring_space_p_past sg13_lv_pmos
} -body {
    bohtest::ring_call -around ring_space_p_past_p -type ptap -space 0.235 -dir $dir
} -result {1 {bohprim::guardring: -space 0.235 um is below NW_f = 0.24 um}}

test guardring-space-thick-oxide {around thick oxide the ptap ring keeps NW_f1} -setup {
    set dir [bohtest::scratch ring_space_hv]
    bohtest::ring_parent $dir ring_space_hv_hv ring_space_hv sg13_hv_pmos
} -body {
    list [bohtest::ring_call -around ring_space_hv_hv -type ptap -space 0.615 -dir $dir] \
        [dict get [bohprim::guardring -around ring_space_hv_hv -type ptap -space 0.62 -dir $dir] space_nm]
} -result {{1 {bohprim::guardring: -space 0.615 um is below NW_f1 = 0.62 um}} 620}

test guardring-space-ntap {an ntap ring's well keeps NW_e + max(NW_d, NW_f, NW_b), at and past it} -setup {
    set dir [bohtest::scratch ring_space_n]
    bohtest::ring_parent $dir ring_space_n_n ring_space_n sg13_lv_nmos
} -body {
    list [bohtest::ring_call -around ring_space_n_n -type ntap -space 0.855 -dir $dir] \
        [dict get [bohprim::guardring -around ring_space_n_n -type ntap -space 0.86 -dir $dir] space_nm]
} -result {{1 {bohprim::guardring: -space 0.855 um is below NW_e + max(NW_d, NW_f, NW_b) = 0.86 um}} 860}

#------------------------------------------------------------------------------
# refusals
#------------------------------------------------------------------------------

test guardring-unknown-instance {an -around that names nothing placed is refused} -setup {
    set dir [bohtest::scratch ring_unknown]
    bohtest::ring_parent $dir ring_unknown_n ring_unknown sg13_lv_nmos
} -body {
    bohtest::ring_call -around no_such_cell -type ptap -dir $dir
} -result {1 {bohprim::guardring: -around no_such_cell: no instance or cell of that name is placed in ring_unknown}}

test guardring-placed-twice {a cell placed twice must be named by its instance} -setup {
    set dir [bohtest::scratch ring_twice]
    bohtest::ring_parent $dir ring_twice_n ring_twice sg13_lv_nmos
    box values 40 0 40 0
    getcell ring_twice_n
} -body {
    bohtest::ring_call -around ring_twice_n -type ptap -dir $dir
} -match glob -result {1 {bohprim::guardring: -around ring_twice_n: the cell is placed 2 times in ring_twice (*); name one instance}}

test guardring-bad-type {a ring type other than ptap or ntap is refused} -setup {
    set dir [bohtest::scratch ring_type]
    bohtest::ring_parent $dir ring_type_n ring_type sg13_lv_nmos
} -body {
    bohtest::ring_call -around ring_type_n -type psub -dir $dir
} -result {1 {bohprim::guardring: -type psub is not a ring type (ptap, ntap)}}

test guardring-net-taken {a ring net that is already a port of the cell is refused} -setup {
    set dir [bohtest::scratch ring_net]
    bohtest::ring_parent $dir ring_net_n ring_net sg13_lv_nmos
} -body {
    bohtest::ring_call -around ring_net_n -type ptap -net B -dir $dir
} -result {1 {bohprim::guardring: -net B is already a port of ring_net_n}}

test guardring-turned {a turned instance is refused, since its labels are copied unturned} -setup {
    set dir [bohtest::scratch ring_turned]
    bohtest::ring_parent $dir ring_turned_n ring_turned sg13_lv_nmos
    select cell ring_turned_n_0
    sideways
    select clear
} -body {
    bohtest::ring_call -around ring_turned_n_0 -type ptap -dir $dir
} -result {1 {bohprim::guardring: -around ring_turned_n_0 is placed with orientation 0h; its port labels are copied unturned, so place it unturned}}

#------------------------------------------------------------------------------
# views
#------------------------------------------------------------------------------

test guardring-views-agree {symbol, stub and layout ports are the pair's and the ring net, in order} -setup {
    set dir [bohtest::scratch ring_views]
    bohtest::ring_parent $dir ring_views_p ring_views sg13_lv_pmos
} -body {
    bohprim::guardring -around ring_views_p -type ptap -net VSS -dir $dir
    set labels [bohtest::mag_ports [file join $dir ring_views.mag]]
    list [bohprim::read_sym_pins [file join $dir ring_views.sym]] \
        [bohprim::read_stub_ports [file join $dir ring_views.spice]] \
        [lmap label $labels { lindex $label 0 }] [lindex $labels end 1]
} -result {{DA DB GA GB S B VSS} {DA DB GA GB S B VSS} {DA DB GA GB S B VSS} metal1}

test guardring-stub-devices {the ringed cell's stub holds the pair's devices under its own name} -setup {
    set dir [bohtest::scratch ring_stub]
    bohtest::ring_parent $dir ring_stub_p ring_stub sg13_lv_pmos
} -body {
    bohprim::guardring -around ring_stub_p -type ptap -dir $dir
    set definition [bohprim::read_stub_definition [file join $dir ring_stub.spice]]
    set pair [bohprim::read_stub_definition [file join $dir ring_stub_p.spice]]
    list [lindex $definition 0] [expr {[lrange $definition 1 end] eq [lrange $pair 1 end]}]
} -result {{.subckt ring_stub DA DB GA GB S B SUB} 1}
