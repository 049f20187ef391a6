#------------------------------------------------------------------------------
# test_guardring.tcl  Guard ring options, refusals and views
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# cell placed in a new parent
proc bohtest::place_in_parent {dir proc inner parent options} {
    bohprim::$proc $inner {*}$options -dir $dir
    cellname create $parent
    load $parent
    box values 0 0 0 0
    getcell $inner
}

# small pair placed in a new parent
proc bohtest::ring_parent {dir pair parent type} {
    bohtest::place_in_parent $dir pair $pair $parent [list -type $type -w 1 -l 1 -fingers 1 -centroid AB]
}

# ring call result
proc bohtest::ring_call {args} {
    set code [catch {bohprim::guardring {*}$args} message]
    return [list $code $message]
}

#------------------------------------------------------------------------------
# width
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
# space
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

# ntap ring around a well
foreach type {sg13_lv_pmos sg13_hv_pmos} {
    set name ring_well_[string range $type 5 end]
    test guardring-space-ntap-well-$type "$type: an ntap ring keeps NW_e + NW_b1 from the cell's well, at and past it" -setup {
        set dir [bohtest::scratch $name]
        bohtest::ring_parent $dir ${name}_cell $name $type
    } -body {
        list [bohtest::ring_call -around ${name}_cell -type ntap -space 2.035 -dir $dir] \
            [dict get [bohprim::guardring -around ${name}_cell -type ntap -space 2.04 -dir $dir] space_nm]
    } -result {{1 {bohprim::guardring: -space 2.035 um is below NW_e + NW_b1 = 2.04 um}} 2040}
}

test guardring-space-ntap-default {the default ntap space is NW_e + NW_b1 around a well, 0.86 um without} -setup {
    set dir [bohtest::scratch ring_default]
    bohtest::ring_parent $dir ring_default_p ring_default_p_parent sg13_lv_pmos
    bohtest::ring_parent $dir ring_default_n ring_default_n_parent sg13_lv_nmos
} -body {
    set without_well [dict get [bohprim::guardring -around ring_default_n -type ntap -dir $dir] space_nm]
    load ring_default_p_parent
    list $without_well [dict get [bohprim::guardring -around ring_default_p -type ntap -dir $dir] space_nm]
} -result {860 2040}

test guardring-space-ntap-mirror-draw {the drawn mirror whose ring broke NW.b1 at 0.86 um is refused} -setup {
    set dir [bohtest::scratch ring_d42]
    bohtest::place_in_parent $dir mirror ring_d42_in ring_d42 \
        {-type sg13_lv_pmos -ratio {2 4} -w 1.1 -l 0.13 -dummies 1}
} -body {
    list {*}[bohtest::ring_call -around ring_d42_in -type ntap -space 0.86 -dir $dir] \
        [bohtest::cell_files $dir ring_d42]
} -result {1 {bohprim::guardring: -space 0.86 um is below NW_e + NW_b1 = 2.04 um} {}}

#------------------------------------------------------------------------------
# ptap ring around a substrate port
#------------------------------------------------------------------------------

# ports and NET labels
proc bohtest::ring_views {dir name net} {
    set text [bohtest::read_file [file join $dir $name.mag]]
    return [list [bohprim::read_sym_pins [file join $dir $name.sym]] \
        [bohprim::read_stub_ports [file join $dir $name.spice]] \
        [lmap label [bohtest::mag_ports [file join $dir $name.mag]] { lindex $label 0 }] \
        [regexp -all -line "^rlabel \\S+ .* $net\$" $text]]
}

test guardring-ptap-nmos-pair {a ptap ring around an nMOS pair joins its body port B} -setup {
    set dir [bohtest::scratch ring_d30]
    bohtest::place_in_parent $dir pair ring_d30_in ring_d30 \
        {-type sg13_lv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 1}
} -body {
    set net [dict get [bohprim::guardring -around ring_d30_in -type ptap -dir $dir] net]
    list $net {*}[bohtest::ring_views $dir ring_d30 B]
} -result {B {DA DB GA GB S B} {DA DB GA GB S B} {DA DB GA GB S B} 2}

foreach {name proc options ports} {
    ring_hv_pair pair   {-type sg13_hv_nmos -w 1 -l 1 -fingers 2 -centroid ABBA -dummies 2} {DA DB GA GB S B}
    ring_mirror  mirror {-type sg13_lv_nmos -ratio {1 2} -dummies 0}                      {D0 D1 S B}
} {
    test guardring-ptap-$name "[dict get $options -type] $proc in a ptap ring: one body net, no added port" -setup {
        set dir [bohtest::scratch $name]
        bohtest::place_in_parent $dir $proc ${name}_in $name $options
    } -body {
        bohprim::guardring -around ${name}_in -type ptap -dir $dir
        lrange [bohtest::ring_views $dir $name B] 0 2
    } -result [list $ports $ports $ports]
}

test guardring-ptap-photodiode {a ptap ring around a photodiode joins its anode port SUB} -setup {
    set dir [bohtest::scratch ring_photodiode]
    bohtest::place_in_parent $dir photodiode ring_photodiode_in ring_photodiode {-w 4 -l 4}
} -body {
    set net [dict get [bohprim::guardring -around ring_photodiode_in -type ptap -dir $dir] net]
    list $net {*}[bohtest::ring_views $dir ring_photodiode SUB]
} -result {SUB {K SUB} {K SUB} {K SUB} 2}

# label files at three scales and two unreadable ones
test guardring-label-scales {labels read in nm from lambda units, half lambda, and refused finer or garbled} -setup {
    set dir [bohtest::scratch ring_scales]
    set body "rlabel metal1 10 20 30 40 0 A\nport 1 nsew\n"
    foreach {name header} {lambda "" half "magscale 1 2\n" quarter "magscale 1 4\n" garbled "magscale 1 x\n"} {
        bohtest::write_file [file join $dir $name.mag] "magic\ntech ihp-sg13g2\n$header$body"
    }
} -body {
    list [bohprim::guardring_labels test [file join $dir lambda.mag]] \
         [bohprim::guardring_labels test [file join $dir half.mag]] \
         [catch {bohprim::guardring_labels test [file join $dir quarter.mag]} message] $message \
         [catch {bohprim::guardring_labels test [file join $dir garbled.mag]} message] $message
} -result {{{A metal1 100 200 300 400}} {{A metal1 50 100 150 200}} 1 {test: quarter.mag is in units finer than the grid (magscale 1 4)} 1 {test: garbled.mag has a scale line this proc cannot read (magscale 1 x)}}

test guardring-ptap-two-substrates {a cell with two substrate ports is refused, since a ptap ring would short them} -setup {
    set dir [bohtest::scratch ring_two_substrates]
    bohtest::ring_parent $dir ring_two_substrates_n ring_two_substrates sg13_lv_nmos
    set stub [file join $dir ring_two_substrates_n.spice]
    bohtest::write_file $stub [string map {"XB DB GB S B" "XB DB GB S S"} [bohtest::read_file $stub]]
} -body {
    list {*}[bohtest::ring_call -around ring_two_substrates_n -type ptap -dir $dir] \
        [bohtest::cell_files $dir ring_two_substrates]
} -result {1 {bohprim::guardring: -around ring_two_substrates_n_0: ports B and S of ring_two_substrates_n are all the substrate, which would short them} {}}

test guardring-ptap-net-body {-net naming the body port of an nMOS cell is drawn joined} -setup {
    set dir [bohtest::scratch ring_net_body]
    bohtest::ring_parent $dir ring_net_body_n ring_net_body sg13_lv_nmos
} -body {
    dict get [bohprim::guardring -around ring_net_body_n -type ptap -net B -dir $dir] joined
} -result 1

test guardring-ptap-net-other {-net of another name around an nMOS cell is refused, naming the body port} -setup {
    set dir [bohtest::scratch ring_net_other]
    bohtest::ring_parent $dir ring_net_other_n ring_net_other sg13_lv_nmos
} -body {
    list {*}[bohtest::ring_call -around ring_net_other_n -type ptap -net VSS -dir $dir] \
        [bohtest::cell_files $dir ring_net_other]
} -result {1 {bohprim::guardring: -net VSS: a ptap ring is the substrate, which is port B of ring_net_other_n already; leave -net out or give -net B} {}}

test guardring-ntap-nmos-own-net {an ntap ring around an nMOS cell keeps a net of its own} -setup {
    set dir [bohtest::scratch ring_ntap_own]
    bohtest::ring_parent $dir ring_ntap_own_n ring_ntap_own sg13_lv_nmos
} -body {
    set ring [bohprim::guardring -around ring_ntap_own_n -type ntap -dir $dir]
    list [dict get $ring net] [dict get $ring joined]
} -result {GUARD 0}

test guardring-substrate-ports {substrate ports read from a stub: nMOS bodies and dantenna anodes, each once} -body {
    set definition {
        {.subckt cell A B C D E}
        {XN1 A B C D sg13_lv_nmos w=1u l=1u ng=1 m=1}
        {XP1 A B C E sg13_lv_pmos w=1u l=1u ng=1 m=1}
        {XN2 A B C D sg13_hv_nmos w=1u l=1u ng=1 m=1}
        {XD C A dantenna w=1u l=1u}
        {.ends}
    }
    list [bohprim::guardring_substrate_ports $definition {A B C D E}] \
         [bohprim::guardring_substrate_ports [lreplace $definition 4 4] {A B C D E}] \
         [bohprim::guardring_substrate_ports $definition {A B}]
} -result {{D C} D {}}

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
    bohtest::ring_parent $dir ring_net_n ring_net sg13_lv_pmos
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
