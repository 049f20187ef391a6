#------------------------------------------------------------------------------
# test_devices.tcl  Corners, ngspice output and the device table
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*
source [file join $anatest::root analysis measure.tcl]

set devices_path [file join $anatest::root analysis devices.tcl]
set sizes        [analysis::read_sizes]
set corners      [analysis::read_corners]

# device deck output
set device_output {
Note: Compatibility modes selected: hs a
Circuit: * mfb, sg13_lv_nmos w=1.0u l=2.0u, corner tt_27
measure: vgs_1n   0.0538979
measure: kappa    0.870939
measure: cgg      4.25631E-15
measure: cgd      5.70346E-16
measure: vgs_ic2  0.219833
measure: ispec_sq 6.37E-07
measure: early    1.15919
measure: cgd_off  6.00781E-16
measure: ioff     2.35655E-10
measure: cgg_on   2.52E-14
measure: ioff_small 1.42003E-17
measure: ijunction_small 2.27682E-18
measure: vgs_1n_sb4 0.106271
measure: kappa_sb4  0.895178
measure: vgs_1n_sb8 0.149331
measure: kappa_sb8  0.909361
Note: Simulation executed from .control section
}

# reset deck output
set reset_output {
Note: Compatibility modes selected: hs a
Circuit: * reset charge on the floating node, corner ff_85
measure: rise     9.03E-08
measure: fall     8.24E-09
measure: switch   2.63291E-16
measure: dummy    -3.23635E-16
measure: pedestal 0.00261811
Note: Simulation executed from .control section
}

# pixel netlist with the reset pair, one line continued
set pixel_netlist {** sch_path: pix.sch
.subckt pix vdd vss vout
*.PININFO vdd:B vss:B vout:O
XMr vout rstb fl vout sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1
XMx fl rstd
+ fl vout sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1
XC2 vout fl cap_cmim w=2.2u l=2.2u m=3
.ends
}

# bias cell with one master of each type
set bias_netlist {.subckt bias vdd vss vb_pr vb_dn
XMbias_pr vb_pr vb_pr vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 m=1
XMbias_dn vb_dn vb_dn vss vss sg13_hv_nmos w=1u l=4u ng=1 m=1
.ends
}

# edited table copy
proc anatest::devices_copy {name script} {
    set devices [analysis::read_variable $::devices_path devices]
    eval $script
    return [anatest::scratch_file $name "set devices [list $devices]\n"]
}

#------------------------------------------------------------------------------
# limits file corners
#------------------------------------------------------------------------------

test devices-corners-limits {the limits file gives five corners and their model sections} -body {
    list [dict keys $corners] \
        [dict values [analysis::sections [dict get $corners tt_27]]] \
        [dict values [analysis::sections [dict get $corners ff_85]]] \
        [dict get $corners ss_0 temp] [dict get $corners ss_0 vdd]
} -result [list {tt_27 ff_0 ff_85 ss_0 ss_85} \
    {mos_tt mos_tt res_typ cap_typ dio_tt} \
    {mos_ff mos_ff res_bcs cap_bcs dio_ff} 0 1.2]

test devices-corners-garbled {a corner block with an unreadable line is refused} -body {
    anatest::error_of {
        analysis::parse_corners "\[\[corner\]\]\nname = \"x_1\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = hot\n" \
            garbled.toml
    }
} -result {analysis: garbled.toml, [[corner]] block 1 (line 1): line 5 cannot be read: temp = hot}

test devices-corners-incomplete {a corner block without temp is refused} -body {
    anatest::error_of {
        analysis::parse_corners "kind = \"analog\"\n\n\[\[corner\]\]\nname = \"x_1\"\nprocess = \"tt\"\nvdd = 1.2\n" \
            incomplete.toml
    }
} -result {analysis: incomplete.toml, [[corner]] block 1 (line 3): no temp}

test devices-corners-none {a limits file without corners is refused} -body {
    anatest::error_of { analysis::parse_corners "kind = \"analog\"\n\[\[spec\]\]\nname = \"a\"\n" none.toml }
} -result {analysis: none.toml has no [[corner]] block}

#------------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------------

test devices-output-good {the measures of a device deck are read, the check value dropped} -body {
    set values [analysis::device_result $device_output tt_27 Mfb.cir]
    list [dict keys $values] [dict get $values kappa] [dict get $values cgg]
} -result {{vgs_1n kappa cgg cgd ispec_sq early cgd_off ioff cgg_on ioff_small ijunction_small vgs_1n_sb4 kappa_sb4 vgs_1n_sb8 kappa_sb8} 0.870939 4.25631E-15}

test devices-output-garbled {a garbled measure line is refused naming corner, deck and line} -body {
    anatest::error_of {
        analysis::device_result [string map {0.870939 0.87x} $device_output] tt_27 Mfb.cir
    }
} -result {analysis: corner tt_27, deck Mfb.cir: output line 5 cannot be read: measure: kappa    0.87x}

test devices-output-no-value {a measure line without its value is refused} -body {
    anatest::error_of {
        analysis::device_result [string map {0.870939 {}} $device_output] ff_85 Mfb.cir
    }
} -result {analysis: corner ff_85, deck Mfb.cir: no value for kappa on output line 5}

test devices-output-missing {a measure never printed is refused} -body {
    anatest::error_of {
        analysis::device_result [string map {"measure: cgd " "cgd "} $device_output] ss_0 Mr.cir
    }
} -result {analysis: corner ss_0, deck Mr.cir: no value for cgd in the output}

test devices-output-ngspice-error {an ngspice error line is refused} -body {
    set text "$device_output\nError: measure  vgs_1n  when(WHEN) : out of interval\n"
    anatest::error_of { analysis::device_result $text ss_85 Mcp.cir }
} -result {analysis: corner ss_85, deck Mcp.cir: ngspice reports on output line 22: Error: measure  vgs_1n  when(WHEN) : out of interval}

test devices-output-ic2-low {inversion coefficient 2 below the 1 nA point is refused} -body {
    anatest::error_of {
        analysis::device_result [string map {0.219833 0.01} $device_output] tt_27 Mfb.cir
    }
} -result {analysis: corner tt_27, deck Mfb.cir: inversion coefficient 2 is found at 0.01 V, not above the 1 nA point at 0.0538979 V}

#------------------------------------------------------------------------------
# device table
#------------------------------------------------------------------------------

test devices-table-committed {the committed table matches the sizes and every corner} -body {
    set table [analysis::load_devices $devices_path $sizes]
    set kappa [analysis::param ff_85 Mfb kappa]
    list [expr {[dict size $table] - 2}] [expr {$kappa > 0.5 && $kappa < 1}]
} -result {5 1}

test devices-table-key-removed {a table without one key is refused naming it} -body {
    set path [anatest::devices_copy key_removed.tcl { dict unset devices ff_85 Mfb kappa }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] key_removed.tcl]: corner ff_85, device Mfb, key kappa: missing"

test devices-table-garbled {a value that is no number is refused naming it} -body {
    set path [anatest::devices_copy garbled.tcl { dict set devices ss_0 Mr early abc }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] garbled.tcl]: corner ss_0, device Mr, key early: abc is not a finite number"

test devices-table-negative {a negative value is refused naming it} -body {
    set path [anatest::devices_copy negative.tcl { dict set devices tt_27 kit mim_area -1.5e-15 }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] negative.tcl]: corner tt_27, kit, key mim_area: -1.5e-15 is not positive"

test devices-table-zero-lv {a zero lv gate current is refused, unlike the hv one} -body {
    set path [anatest::devices_copy zero_lv.tcl { dict set devices ss_85 kit tunnel_lv 0 }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] zero_lv.tcl]: corner ss_85, kit, key tunnel_lv: 0 is not positive"

test devices-table-device-missing {a table without one device is refused naming it} -body {
    set path [anatest::devices_copy device_missing.tcl { dict unset devices ss_85 Mdp }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] device_missing.tcl]: corner ss_85, device Mdp: missing"

test devices-table-stale {a table measured at other sizes is refused as stale} -body {
    set changed [dict replace $sizes Mr [dict replace [dict get $sizes Mr] w 0.4]]
    anatest::error_of { analysis::load_devices $devices_path $changed }
} -result "analysis: devices table $devices_path is stale; run make devices: device Mr was measured with w 0.3, the sizes give 0.4"

test devices-table-reset-missing {a corner without its reset block is refused} -body {
    set path [anatest::devices_copy reset_missing.tcl { dict unset devices ff_85 reset }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] reset_missing.tcl]: corner ff_85, reset: missing"

test devices-table-reset-garbled {a reset value that is no number is refused naming it} -body {
    set path [anatest::devices_copy reset_garbled.tcl { dict set devices ss_0 reset pedestal 2.3m }]
    anatest::error_of { analysis::load_devices $path $sizes }
} -result "analysis: devices table [file join [tcltest::temporaryDirectory] reset_garbled.tcl]: corner ss_0, reset, key pedestal: 2.3m is not a finite number"

test devices-table-reset-rise {a rise of 0 s is refused, one of 1 fs is read} -body {
    set zero [anatest::devices_copy reset_rise_zero.tcl { dict set devices tt_27 reset rise 0 }]
    set tiny [anatest::devices_copy reset_rise_tiny.tcl { dict set devices tt_27 reset rise 1e-15 }]
    analysis::load_devices $tiny $sizes
    list [anatest::error_of { analysis::load_devices $zero $sizes }] [analysis::param tt_27 reset rise]
} -result [list "analysis: devices table [file join [tcltest::temporaryDirectory] reset_rise_zero.tcl]: corner tt_27, reset, key rise: 0 is not positive" 1e-15]

test devices-table-reset-signed {a charge of either sign is read} -body {
    set path [anatest::devices_copy reset_signed.tcl { dict set devices ss_85 reset charge 6e-17 }]
    analysis::load_devices $path $sizes
    list [analysis::param ss_85 reset charge] [expr {[analysis::param ff_85 reset charge] < 0}]
} -result {6e-17 1}

#------------------------------------------------------------------------------
# reset deck
#------------------------------------------------------------------------------

test devices-reset-output-good {the reset deck gives both parts and their sum} -body {
    set values [analysis::reset_result $reset_output ff_85 reset.cir]
    list [dict keys $values] [format %.6g [dict get $values charge]]
} -result {{rise fall switch dummy pedestal charge} -6.0344e-17}

test devices-reset-output-garbled {a garbled reset value is refused naming its line} -body {
    anatest::error_of {
        analysis::reset_result [string map {0.00261811 0.0026x} $reset_output] ff_85 reset.cir
    }
} -result {analysis: corner ff_85, deck reset.cir: output line 8 cannot be read: measure: pedestal 0.0026x}

test devices-reset-output-missing {a reset deck that prints no dummy charge is refused} -body {
    anatest::error_of {
        analysis::reset_result [string map {"measure: dummy" "dummy"} $reset_output] tt_27 reset.cir
    }
} -result {analysis: corner tt_27, deck reset.cir: no value for dummy in the output}

test devices-reset-output-rise {a rise of 0 s is refused and one of 1 fs is read} -body {
    list [anatest::error_of {
        analysis::reset_result [string map {9.03E-08 0} $reset_output] ss_0 reset.cir
    }] [dict get [analysis::reset_result [string map {9.03E-08 1E-15} $reset_output] ss_0 reset.cir] rise]
} -result {{analysis: corner ss_0, deck reset.cir: the rise time 0 s is not positive} 1E-15}

test devices-netlist-probe {ammeters go on every terminal of Mr and Mx on the floating node} -body {
    set path [anatest::scratch_file pixel_probe.spice $pixel_netlist]
    set probed [analysis::probe_pixel [analysis::read_subckt $path pix] {switch Mr dummy Mx} fl pix xdut]
    list [dict get $probed switch gate] [dict get $probed dummy gate] \
        [dict get $probed switch current] [dict get $probed dummy current] \
        [lrange [split [dict get $probed text] \n] 0 end-1]
} -result [list xdut.rstb xdut.rstd i(v.xdut.vprobe_xmr_3) \
    "i(v.xdut.vprobe_xmx_1) + i(v.xdut.vprobe_xmx_3)" \
    [list ".subckt pix vdd vss vout" \
        "*.PININFO vdd:B vss:B vout:O" \
        "XMr vout rstb probe_xmr_3 vout sg13_hv_pmos w=0.3u l=0.6u ng=1 m=1" \
        "XMx probe_xmx_1 rstd probe_xmx_3 vout sg13_hv_pmos w=0.3u l=0.45u ng=1 m=1" \
        "XC2 vout fl cap_cmim w=2.2u l=2.2u m=3" \
        "vprobe_xmr_3 probe_xmr_3 fl 0" \
        "vprobe_xmx_1 probe_xmx_1 fl 0" \
        "vprobe_xmx_3 probe_xmx_3 fl 0" \
        ".ends"]]

test devices-netlist-no-dummy {a netlist without Mx is refused} -body {
    set path [anatest::scratch_file pixel_no_dummy.spice [regsub -line {^XMx.*\n\+.*$} $pixel_netlist {}]]
    anatest::error_of { analysis::probe_pixel [analysis::read_subckt $path pix] {switch Mr dummy Mx} fl pix xdut }
} -result {analysis: pix has no instance XMx; run make netlists}

test devices-netlist-off-node {a dummy with no terminal on the floating node is refused} -body {
    set path [anatest::scratch_file pixel_off_node.spice [string map {"XMx fl rstd\n+ fl" "XMx n1 rstd\n+ n2"} $pixel_netlist]]
    anatest::error_of { analysis::probe_pixel [analysis::read_subckt $path pix] {switch Mr dummy Mx} fl pix xdut }
} -result {analysis: pix: xmx has no terminal on fl}

test devices-netlist-terminals {a switch line with three terminals is refused} -body {
    set path [anatest::scratch_file pixel_three.spice [string map {"rstb fl vout sg13" "rstb fl sg13"} $pixel_netlist]]
    anatest::error_of { analysis::probe_pixel [analysis::read_subckt $path pix] {switch Mr dummy Mx} fl pix xdut }
} -result {analysis: pix: xmr has 3 terminals, not the four of a MOS}

test devices-netlist-missing {a missing netlist is refused, asking for make netlists} -body {
    anatest::error_of { analysis::read_subckt [file join [tcltest::temporaryDirectory] absent.spice] pix }
} -match glob -result {analysis: cannot read the netlist of pix (*absent.spice*); run make netlists}

test devices-netlist-other-cell {a netlist without the cell is refused} -body {
    set path [anatest::scratch_file pixel_other.spice [string map {".subckt pix" ".subckt other"} $pixel_netlist]]
    string map [list $path PATH] [anatest::error_of { analysis::read_subckt $path pix }]
} -result {analysis: PATH has no subcircuit pix; run make netlists}

test devices-netlist-no-ends {a cell without .ends is refused} -body {
    set path [anatest::scratch_file pixel_open.spice [string map {".ends" ""} $pixel_netlist]]
    string map [list $path PATH] [anatest::error_of { analysis::read_subckt $path pix }]
} -result {analysis: PATH: subcircuit pix has no .ends}

test devices-netlist-instance {an instance connects each port to its own name or the one given} -body {
    analysis::instance_line xbias csdvs_bias {vdd vss vb_dn} {vdd vddb vss 0}
} -result {xbias vddb 0 vb_dn csdvs_bias}

test devices-bias-masters {a pMOS master sinks its reference, an nMOS one is fed from the supply} -body {
    set path [anatest::scratch_file bias_masters.spice $bias_netlist]
    split [analysis::master_sources [analysis::read_subckt $path bias] {i_pr 4e-9 i_dn 8e-9} bias vddb] \n
} -result {{ipr     vb_pr    0        4e-9} {idn     vddb     vb_dn    8e-9}}

test devices-bias-unset {a master output without a reference current is refused} -body {
    set path [anatest::scratch_file bias_unset.spice $bias_netlist]
    anatest::error_of { analysis::master_sources [analysis::read_subckt $path bias] {i_pr 4e-9} bias vddb }
} -result {analysis: bias output vb_dn has no reference current in the bias set}

test devices-bias-no-diode {a master output with no diode-connected device is refused} -body {
    set path [anatest::scratch_file bias_no_diode.spice [string map {"vb_dn vb_dn vss" "vb_dn n1 vss"} $bias_netlist]]
    anatest::error_of { analysis::master_sources [analysis::read_subckt $path bias] {i_pr 4e-9 i_dn 8e-9} bias vddb }
} -result {analysis: bias output vb_dn has no diode-connected master}

test devices-kit-no-logic {the kit deck needs the size of Mlogn} -body {
    anatest::error_of {
        analysis::kit_deck tt_27 [dict get $corners tt_27] [dict remove $sizes Mlogn]
    }
} -result {analysis: the sizes have no Mlogn, whose size the thin-oxide logic figure takes}

#------------------------------------------------------------------------------
# hand check
#------------------------------------------------------------------------------

test devices-ut-27 {k T / q at 27 C is 0.025865 V within 0.1 %, computed and in the table} -body {
    analysis::load_devices $devices_path $sizes
    list [anatest::within [analysis::thermal_voltage 27] 0.025865 0.001] \
        [anatest::within [analysis::param tt_27 kit ut] 0.025865 0.001]
} -result {1 1}
