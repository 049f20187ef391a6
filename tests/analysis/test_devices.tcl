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
measure: i0_sq    3.63338E-10
measure: kappa    0.870939
measure: cgg      4.25631E-15
measure: cgd      5.70346E-16
measure: vgs_ic2  0.219833
measure: ispec_sq 6.37E-07
measure: early    1.15919
measure: cgd_off  6.00781E-16
measure: ioff_small 1.42003E-17
measure: ijunction_small 2.27682E-18
measure: vgs_1n_sb4 0.106271
measure: kappa_sb4  0.895178
measure: vgs_1n_sb8 0.149331
measure: kappa_sb8  0.909361
Note: Simulation executed from .control section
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
} -result {{vgs_1n i0_sq kappa cgg cgd ispec_sq early cgd_off ioff_small ijunction_small vgs_1n_sb4 kappa_sb4 vgs_1n_sb8 kappa_sb8} 0.870939 4.25631E-15}

test devices-output-garbled {a garbled measure line is refused naming corner, deck and line} -body {
    anatest::error_of {
        analysis::device_result [string map {0.870939 0.87x} $device_output] tt_27 Mfb.cir
    }
} -result {analysis: corner tt_27, deck Mfb.cir: output line 6 cannot be read: measure: kappa    0.87x}

test devices-output-no-value {a measure line without its value is refused} -body {
    anatest::error_of {
        analysis::device_result [string map {0.870939 {}} $device_output] ff_85 Mfb.cir
    }
} -result {analysis: corner ff_85, deck Mfb.cir: no value for kappa on output line 6}

test devices-output-missing {a measure never printed is refused} -body {
    anatest::error_of {
        analysis::device_result [string map {"measure: cgd " "cgd "} $device_output] ss_0 Mr.cir
    }
} -result {analysis: corner ss_0, deck Mr.cir: no value for cgd in the output}

test devices-output-ngspice-error {an ngspice error line is refused} -body {
    set text "$device_output\nError: measure  vgs_1n  when(WHEN) : out of interval\n"
    anatest::error_of { analysis::device_result $text ss_85 Mcp.cir }
} -result {analysis: corner ss_85, deck Mcp.cir: ngspice reports on output line 21: Error: measure  vgs_1n  when(WHEN) : out of interval}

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

#------------------------------------------------------------------------------
# hand check
#------------------------------------------------------------------------------

test devices-ut-27 {k T / q at 27 C is 0.025865 V within 0.1 %, computed and in the table} -body {
    analysis::load_devices $devices_path $sizes
    list [anatest::within [analysis::thermal_voltage 27] 0.025865 0.001] \
        [anatest::within [analysis::param tt_27 kit ut] 0.025865 0.001]
} -result {1 1}
