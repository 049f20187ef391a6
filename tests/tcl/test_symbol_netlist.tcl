#------------------------------------------------------------------------------
# test_symbol_netlist.tcl  Gallery symbols netlisted by xschem
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

set symbol_schematic [file join $bohtest::root tests cases gallery_symbols.sch]
set symbol_views     [file join $bohtest::root build gallery]

#------------------------------------------------------------------------------
# Test helpers
#------------------------------------------------------------------------------

proc bohtest::gallery_cells {} {
    set files [glob -nocomplain -directory [file join $bohtest::root gallery] gal_*.spice]
    return [lsort [lmap file $files { file rootname [file tail $file] }]]
}

# xschem fails at random without a .xschem folder in HOME, so it gets an empty one of its own.
# The timeout turns a hung xschem into a failed test, and PDK is set because the xschemrc of
# the PDK reads it.
proc bohtest::xschem_netlist {schematic symbols dir} {
    set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "no xschemrc at $rcfile"
    }
    set home [file join $dir home]
    set out  [file join $dir out]
    file mkdir [file join $home .xschem] $out
    set script "set undo_type memory; append XSCHEM_LIBRARY_PATH :[file normalize $symbols];\
        set netlist_dir $out"
    set code [catch {
        exec env HOME=$home PDK=ihp-sg13g2 timeout 60 xschem -n -s -q -x --rcfile $rcfile --tcl $script \
            -o $out [file normalize $schematic] >& [file join $dir xschem.log]
    } message options]
    if {$code} {
        set error_code [dict get $options -errorcode]
        if {[lindex $error_code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $error_code 2]
    }
    return [list $code [file join $out [file rootname [file tail $schematic]].spice]]
}

# gallery netlist text
proc bohtest::gallery_netlist {name} {
    lassign [bohtest::xschem_netlist $::symbol_schematic $::symbol_views [bohtest::scratch $name]] \
        code path
    if {$code != 0} {
        error "xschem exited with $code"
    }
    return [bohtest::read_file $path]
}

# copied symbols and stubs
proc bohtest::copy_views {dir} {
    set views [file join $dir views]
    file mkdir $views
    file copy {*}[glob -directory $::symbol_views *.sym *.spice] $views
    return $views
}

# one match replaced
proc bohtest::replace_once {text pattern replacement} {
    if {[regsub -all -line -- $pattern $text $replacement result] != 1} {
        error "pattern $pattern does not match exactly once"
    }
    return $result
}

#------------------------------------------------------------------------------
# Real gallery
#------------------------------------------------------------------------------

test symbol-netlist-gallery {every gallery symbol netlists to its instance line and its stub} -body {
    set dir [bohtest::scratch symbol_gallery]
    lassign [bohtest::xschem_netlist $symbol_schematic $symbol_views $dir] code path
    list $code [llength [bohtest::gallery_cells]] \
        [bohprim::netlist_file_faults $path $symbol_views [bohtest::gallery_cells]]
} -result {0 14 {}}

#------------------------------------------------------------------------------
# Faults of xschem runs
#------------------------------------------------------------------------------

test symbol-netlist-no-definition {a symbol without spice_sym_def netlists to an empty subcircuit} -body {
    set dir   [bohtest::scratch symbol_no_definition]
    set views [bohtest::copy_views $dir]
    set sym   [file join $views gal_mirror_n14.sym]
    set text  [bohtest::read_file $sym]
    if {[regsub {\nspice_sym_def="[^"]*"} $text {} text] != 1} {
        error "gal_mirror_n14.sym has no spice_sym_def"
    }
    bohtest::write_file $sym $text
    lassign [bohtest::xschem_netlist $symbol_schematic $views $dir] code path
    bohprim::netlist_file_faults $path $views [bohtest::gallery_cells]
} -result {{gal_mirror_n14: empty subcircuit in the netlist (the symbol brings no definition)}}

test symbol-netlist-missing-symbol {a symbol missing from the folder is a fault} -body {
    set dir   [bohtest::scratch symbol_missing]
    set views [bohtest::copy_views $dir]
    file delete [file join $views gal_pair_hv.sym]
    lassign [bohtest::xschem_netlist $symbol_schematic $views $dir] code path
    bohprim::netlist_file_faults $path $views [bohtest::gallery_cells]
} -result {{gal_pair_hv: no symbol gal_pair_hv.sym} {gal_pair_hv: not placed in the schematic} {gal_pair_hv: no .subckt gal_pair_hv in the netlist}}

test symbol-netlist-cell-left-out {a schematic without one gallery cell is a fault} -body {
    set dir       [bohtest::scratch symbol_left_out]
    set schematic [file join $dir gallery_symbols.sch]
    bohtest::write_file $schematic [bohtest::replace_once [bohtest::read_file $symbol_schematic] \
        {^C \{gal_pair_2d\.sym\} .*\n} {}]
    lassign [bohtest::xschem_netlist $schematic $symbol_views $dir] code path
    bohprim::netlist_file_faults $path $symbol_views [bohtest::gallery_cells]
} -result {{gal_pair_2d: not placed in the schematic} {gal_pair_2d: no .subckt gal_pair_2d in the netlist}}

#------------------------------------------------------------------------------
# Faults of edited netlists
#------------------------------------------------------------------------------

test symbol-netlist-no-file {a missing netlist file is a fault} -body {
    bohprim::netlist_file_faults [file join [bohtest::scratch symbol_no_file] none.spice] \
        $symbol_views [bohtest::gallery_cells]
} -result {{no netlist none.spice}}

test symbol-netlist-truncated {a netlist cut before its last .ends is a fault} -body {
    set text [bohtest::gallery_netlist symbol_truncated]
    set text [string range $text 0 [string last .ends $text]-1]
    bohprim::netlist_faults $text $symbol_views [bohtest::gallery_cells]
} -result {{netlist not read: .subckt gal_rhigh_2 has no .ends}}

test symbol-netlist-foreign-line {a line of no known kind is a fault} -body {
    set text [bohtest::gallery_netlist symbol_foreign]
    set text [bohtest::replace_once $text {^\.end$} "R1 x1_da x1_db 1k\n.end"]
    bohprim::netlist_faults $text $symbol_views [bohtest::gallery_cells]
} -match glob -result {{netlist not read: line * not read: R1 x1_da x1_db 1k}}

test symbol-netlist-no-end {an empty netlist is a fault} -body {
    bohprim::netlist_faults "" $symbol_views [bohtest::gallery_cells]
} -result {{netlist not read: no .end line}}

test symbol-netlist-nets-swapped {an instance line with two nets swapped is a fault} -body {
    set text [bohtest::gallery_netlist symbol_swapped]
    set text [bohtest::replace_once $text {^x5 x5_d0 x5_d1 } {x5 x5_d1 x5_d0 }]
    bohprim::netlist_faults $text $symbol_views [bohtest::gallery_cells]
} -result {{x5: nets {x5_d1 x5_d0 x5_s x5_b} are not the ports of gal_mirror_n11 in order {x5_d0 x5_d1 x5_s x5_b}}}

test symbol-netlist-wrong-cell {an instance line naming another cell is a fault} -body {
    set text [bohtest::gallery_netlist symbol_wrong_cell]
    set text [bohtest::replace_once $text {^(x5 .*) gal_mirror_n11$} {\1 nokit_mirror}]
    bohprim::netlist_faults $text $symbol_views [bohtest::gallery_cells]
} -match glob -result {{x5: line names "nokit_mirror", no cell of *} {gal_mirror_n11: not placed in the schematic}}

test symbol-netlist-device-differs {a device line off the stub by one unit of m is a fault} -body {
    set text [bohtest::gallery_netlist symbol_device]
    set text [bohtest::replace_once $text {^(XO1 D1 D0 S B sg13_lv_nmos w=1u l=2u ng=1) m=8$} {\1 m=9}]
    bohprim::netlist_faults $text $symbol_views [bohtest::gallery_cells]
} -result {{gal_mirror_n14: .subckt in the netlist differs from gal_mirror_n14.spice}}

test symbol-netlist-no-cells {an empty list of cells is a fault, not a pass} -body {
    bohprim::netlist_faults [bohtest::gallery_netlist symbol_no_cells] $symbol_views {}
} -result {{no cells to check}}
