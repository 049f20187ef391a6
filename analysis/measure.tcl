#------------------------------------------------------------------------------
# measure.tcl  Device and kit table measured with ngspice
#------------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] table.tcl]
source [file join $analysis::root bias render.tcl]

namespace eval analysis {
    variable decks   [file join $root analysis decks]
    variable output  [file join $root analysis devices.tcl]
    variable build   [file join $root build analysis devices]
    variable workers 5

    # device bias in volts
    variable device_values {
        SWEEP_START  -0.3
        SWEEP_STEP   0.001
        VDS          0.6
        VDS_EARLY    0.3
        VDS_OFF      0.1
        VDS_LEAK     0.01
    }

    # kit deck geometry and bias
    variable kit_values {
        MIM_SMALL       2
        MIM_LARGE       6
        RHIGH_WIDTH     0.5
        RHIGH_SHORT     10
        RHIGH_LONG      40
        RHIGH_BIAS      0.1
        GATE_SIDE       10
        P_REVERSE       0.1
        P_REVERSE_HIGH  0.5
        N_REVERSE       0.4
        DIODE_SIDE      10
        FREQUENCY       1e3
    }
    variable gate_drive 0.5   ;# gate current V_SG

    # reset deck inputs
    variable netlists   [file join $root build netlist]
    variable pixel_cell csdvs_pixel
    variable bias_cell  csdvs_bias
    variable bias_file  [file join $root bias typ.tcl]
    variable options    [file join $root benches options.inc]
    variable float_net  fl
    variable output_net vout
    variable reset_parts {switch Mr dummy Mx}

    # reset deck timing and tolerance
    variable reset_values {
        IPH        1e-9
        T_RELEASE  10e-6
        RST_FALL   1e-6
        T_SETTLE   100e-6
        T_END      250e-6
        STEP       20e-9
        RELTOL     1e-5
    }

    # exact SI values
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19

    # run state
    variable jobs     {}   ;# decks left per corner
    variable waiting  {}   ;# corners not yet started
    variable running  0    ;# corners being run
    variable results  {}   ;# measured values per corner
    variable failures {}
    variable texts    {}   ;# ngspice output per deck
}

#------------------------------------------------------------------------------
# computed values
#------------------------------------------------------------------------------

proc analysis::thermal_voltage {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# source of each key
proc analysis::cite {} {
    variable device_values
    set device "analysis/decks/device.cir.in"
    set kit    "analysis/decks/kit.cir.in"
    set sweep  "$device, sweep at [dict get $device_values VDS] V"
    set op     "$device, op at 1 nA"
    set kit_op "$kit, dc operating point"
    set reset  "analysis/decks/reset.cir.in, transient over one reset"
    return [list \
        vgs_1n          $sweep \
        kappa           $op \
        ispec_sq        "$device, inversion coefficient 2" \
        early           "$device, Early op at [dict get $device_values VDS_EARLY] V" \
        cgg             $op \
        cgd             $op \
        cgd_off         "$device, off op at [dict get $device_values VDS_OFF] V" \
        ioff            "$device, off op at VDD" \
        cgg_on          "$device, on op at VDD" \
        ioff_small      "$device, leakage op at [dict get $device_values VDS_LEAK] V" \
        ijunction_small "$device, leakage op at [dict get $device_values VDS_LEAK] V, bulk current" \
        vgs_1n_sb4      "$device, body effect sweep at 0.4 V" \
        kappa_sb4       "$device, body effect op at 0.4 V" \
        vgs_1n_sb8      "$device, body effect sweep at 0.8 V" \
        kappa_sb8       "$device, body effect op at 0.8 V" \
        ut              "analysis/measure.tcl, k T / q" \
        mim_area        "$kit, ac at one frequency" \
        mim_perimeter   "$kit, ac at one frequency" \
        rhigh_sheet     $kit_op \
        rhigh_end       $kit_op \
        tunnel_lv       $kit_op \
        tunnel_hv       $kit_op \
        junction_p      $kit_op \
        junction_p_05   $kit_op \
        dantenna_c      "$kit, ac at one frequency" \
        junction_n      $kit_op \
        dantenna_leak   $kit_op \
        ioff_lv_logic   $kit_op \
        avt_lv_nmos     "PDK mismatch library, delvto_mm" \
        avt_lv_pmos     "PDK mismatch library, delvto_mm" \
        avt_hv_nmos     "PDK mismatch library, delvto_mm" \
        avt_hv_pmos     "PDK mismatch library, delvto_mm" \
        charge          $reset \
        switch          $reset \
        dummy           $reset \
        pedestal        $reset \
        rise            $reset \
        fall            $reset]
}

#------------------------------------------------------------------------------
# deck text
#------------------------------------------------------------------------------

# PDK model folders
proc analysis::kit_paths {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "analysis: PDK_ROOT is not set; cannot find the kit's ngspice models"
    }
    set ngspice [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set models  [file join $ngspice models]
    set osdi    [file join $ngspice osdi]
    foreach path [list [file join $osdi psp103.osdi] [file join $osdi r3_cmc.osdi] $models] {
        if {![file readable $path]} {
            error "analysis: kit file $path is missing"
        }
    }
    return [list $models $osdi]
}

# model sections of a corner
proc analysis::sections {conditions} {
    set process [dict get $conditions process]
    return [list \
        cornerMOSlv.lib mos_$process \
        cornerMOShv.lib mos_$process \
        cornerRES.lib   res_[dict get $conditions res] \
        cornerCAP.lib   cap_[dict get $conditions cap] \
        cornerDIO.lib   dio_$process]
}

# sections present in the PDK
proc analysis::check_sections {corner conditions models} {
    foreach {file section} [analysis::sections $conditions] {
        set path [file join $models $file]
        if {[catch {open $path r} channel]} {
            error "analysis: corner $corner: cannot read $path: $channel"
        }
        set text [read $channel]
        close $channel
        if {![regexp -nocase -line "^\\s*\\.lib\\s+$section\\s*\$" $text]} {
            error "analysis: corner $corner: $file has no section $section"
        }
    }
}

# template with every placeholder filled
proc analysis::fill {name values} {
    variable decks
    set path [file join $decks $name]
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the deck template: $channel"
    }
    set text [read $channel]
    close $channel
    set map {}
    dict for {key value} $values {
        lappend map @$key@ $value
    }
    set text [string map $map $text]
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        error "analysis: $name: placeholder $left has no value"
    }
    return $text
}

# shared corner values
proc analysis::corner_values {corner conditions} {
    return [list \
        CORNER  $corner \
        PROCESS [dict get $conditions process] \
        RES     [dict get $conditions res] \
        CAP     [dict get $conditions cap] \
        TEMP    [dict get $conditions temp] \
        VDD     [dict get $conditions vdd]]
}

proc analysis::device_deck {corner conditions name size} {
    variable device_values
    set type [dict get $size type]
    if {[string match *pmos $type]} {
        set polarity [list SOURCE [dict get $conditions vdd] GATE "s g" DRAIN "s d" BULK "b s"]
    } else {
        set polarity [list SOURCE 0 GATE "g s" DRAIN "d s" BULK "s b"]
    }
    set values [dict merge [analysis::corner_values $corner $conditions] $device_values $polarity]
    dict set values DEVICE $name
    dict set values TYPE   $type
    dict set values W      [dict get $size w]
    dict set values L      [dict get $size l]
    dict set values UT     [format %.6g [analysis::thermal_voltage [dict get $conditions temp]]]
    return [analysis::fill device.cir.in $values]
}

proc analysis::kit_deck {corner conditions sizes} {
    variable kit_values
    variable gate_drive
    set values [dict merge [analysis::corner_values $corner $conditions] $kit_values]
    dict set values GATE_BIAS [expr {[dict get $conditions vdd] - $gate_drive}]
    if {![dict exists $sizes Mlogn]} {
        error "analysis: the sizes have no Mlogn, whose size the thin-oxide logic figure takes"
    }
    dict set values LOGIC_W [dict get $sizes Mlogn w]
    dict set values LOGIC_L [dict get $sizes Mlogn l]
    return [analysis::fill kit.cir.in $values]
}

#------------------------------------------------------------------------------
# reset deck
#------------------------------------------------------------------------------

# ports and lines of one subcircuit
proc analysis::read_subckt {path cell} {
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the netlist of $cell ($channel); run make netlists"
    }
    set text [read $channel]
    close $channel

    # continuation lines joined
    set lines {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set ports  {}
    set body   {}
    set inside 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first  [string tolower [lindex $fields 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [lindex $fields 1] eq $cell} {
                set inside 1
                set ports [lsearch -all -inline -not [lrange $fields 2 end] *=*]
            }
            continue
        }
        if {$first eq ".ends"} {
            return [dict create ports $ports lines $body]
        }
        lappend body $line
    }
    if {$inside} {
        error "analysis: $path: subcircuit $cell has no .ends"
    }
    error "analysis: $path has no subcircuit $cell; run make netlists"
}

# nodes of an instance line
proc analysis::instance_nodes {fields} {
    # The model is the field before the first parameter, and the nodes come before it.
    set end [llength $fields]
    for {set index 1} {$index < [llength $fields]} {incr index} {
        if {[string first = [lindex $fields $index]] >= 0} {
            set end $index
            break
        }
    }
    return [lrange $fields 1 [expr {$end - 2}]]
}

# ammeters on the floating node
proc analysis::probe_pixel {subckt parts float cell instance} {
    set lines  {}
    set probes {}
    set found  {}
    foreach line [dict get $subckt lines] {
        set fields [regexp -all -inline {\S+} $line]
        set role ""
        dict for {part device} $parts {
            if {[string equal -nocase [lindex $fields 0] X$device]} { set role $part }
        }
        if {$role eq ""} {
            lappend lines $line
            continue
        }
        set name  [string tolower [lindex $fields 0]]
        set nodes [analysis::instance_nodes $fields]
        if {[llength $nodes] != 4} {
            error "analysis: $cell: $name has [llength $nodes] terminals, not the four of a MOS"
        }
        dict set found $role gate $instance.[lindex $nodes 1]
        set currents {}
        set index 0
        foreach node $nodes {
            incr index
            if {$node ne $float} { continue }
            set net probe_${name}_$index
            lset fields $index $net
            lappend probes "vprobe_${name}_$index $net $float 0"
            lappend currents "i(v.$instance.vprobe_${name}_$index)"
        }
        if {[llength $currents] == 0} {
            error "analysis: $cell: $name has no terminal on $float"
        }
        dict set found $role current [join $currents " + "]
        lappend lines [join $fields " "]
    }
    dict for {part device} $parts {
        if {![dict exists $found $part]} {
            error "analysis: $cell has no instance X$device; run make netlists"
        }
    }
    set text [join [list ".subckt $cell [dict get $subckt ports]" {*}$lines {*}$probes .ends] \n]\n
    return [dict merge $found [dict create text $text]]
}

# instance line, ports by name
proc analysis::instance_line {name cell ports renamed} {
    set nets {}
    foreach port $ports {
        lappend nets [expr {[dict exists $renamed $port] ? [dict get $renamed $port] : $port}]
    }
    return "$name [join $nets] $cell"
}

# reference currents into the bias masters
proc analysis::master_sources {master bias cell supply} {
    # Each output vb_NAME takes i_NAME, sunk from a pMOS master and sourced into an nMOS one.
    set lines {}
    foreach port [dict get $master ports] {
        if {$port in {vdd vss}} { continue }
        if {![regexp {^vb_(.+)$} $port -> name] || ![dict exists $bias i_$name]} {
            error "analysis: $cell output $port has no reference current in the bias set"
        }
        set type ""
        foreach line [dict get $master lines] {
            set fields [regexp -all -inline {\S+} $line]
            if {![string match -nocase x* [lindex $fields 0]]} { continue }
            set nodes [analysis::instance_nodes $fields]
            if {[lindex $nodes 0] eq $port && [lindex $nodes 1] eq $port} {
                set type [lindex $fields [llength $nodes]+1]
            }
        }
        if {[string match *pmos $type]} {
            lappend lines [format "%-7s %-8s %-8s %s" i$name $port 0 [dict get $bias i_$name]]
        } elseif {[string match *nmos $type]} {
            lappend lines [format "%-7s %-8s %-8s %s" i$name $supply $port [dict get $bias i_$name]]
        } else {
            error "analysis: $cell output $port has no diode-connected master"
        }
    }
    return [join $lines \n]
}

# reset deck and its probed pixel
proc analysis::reset_files {corner conditions} {
    variable netlists
    variable pixel_cell
    variable bias_cell
    variable bias_file
    variable options
    variable float_net
    variable output_net
    variable reset_parts
    variable reset_values
    set pixel  [analysis::read_subckt [file join $netlists $pixel_cell.spice] $pixel_cell]
    set master [analysis::read_subckt [file join $netlists $bias_cell.spice] $bias_cell]
    set probed [analysis::probe_pixel $pixel $reset_parts $float_net $pixel_cell xdut]
    set bias   [bias::load $bias_file]
    bias::check $bias $bias_file

    set vdd    [dict get $conditions vdd]
    set values [dict merge [analysis::corner_values $corner $conditions] $reset_values]
    dict set values T_LOW [format %g [expr {[dict get $reset_values T_RELEASE] + [dict get $reset_values RST_FALL]}]]
    dict set values MASTERS [analysis::master_sources $master $bias $bias_cell vddb]
    dict set values PIXEL          pixel.spice
    dict set values BIAS_CELL      [file join $netlists $bias_cell.spice]
    dict set values OPTIONS        $options
    dict set values PIXEL_LINE     [analysis::instance_line xdut $pixel_cell [dict get $pixel ports] {vss 0}]
    dict set values BIAS_LINE      [analysis::instance_line xbias $bias_cell [dict get $master ports] {vdd vddb vss 0}]
    dict set values FLOAT          xdut.$float_net
    dict set values OUTPUT         xdut.$output_net
    dict set values SWITCH_GATE    [dict get $probed switch gate]
    dict set values DUMMY_GATE     [dict get $probed dummy gate]
    dict set values SWITCH_CURRENT [dict get $probed switch current]
    dict set values DUMMY_CURRENT  [dict get $probed dummy current]
    dict set values HALF           [expr {0.5 * $vdd}]
    dict set values LOW            [expr {0.1 * $vdd}]
    dict set values HIGH           [expr {0.9 * $vdd}]
    return [dict create pixel.spice [dict get $probed text] reset.cir [analysis::fill reset.cir.in $values]]
}

# ngspice start file
proc analysis::spiceinit {models osdi} {
    return [join [list \
        "set ngbehavior=hsa" \
        "set num_threads=1" \
        "setcs sourcepath = ( \$sourcepath $models )" \
        "osdi '[file join $osdi psp103.osdi]'" \
        "osdi '[file join $osdi r3_cmc.osdi]'"] \n]\n
}

proc analysis::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

#------------------------------------------------------------------------------
# ngspice output
#------------------------------------------------------------------------------

# printed measures of one deck
proc analysis::parse_measures {text keys corner deck} {
    set where "analysis: corner $corner, deck $deck"
    set values {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        if {[regexp -nocase {\m(error|fatal|failed|aborted)\M} $line]} {
            error "$where: ngspice reports on output line $line_number: [string trim $line]"
        }
        if {![string match measure:* $line]} { continue }
        set fields [regexp -all -inline {\S+} [string range $line 8 end]]
        lassign $fields key value
        if {[llength $fields] == 1 && $key in $keys} {
            error "$where: no value for $key on output line $line_number"
        }
        if {[llength $fields] != 2 || ![string is double -strict $value]
                || [catch {expr {double($value)}} number] || abs($number) > 1e300} {
            error "$where: output line $line_number cannot be read: [string trim $line]"
        }
        if {$key ni $keys} {
            error "$where: output line $line_number gives $key, which no deck prints"
        }
        if {[dict exists $values $key]} {
            error "$where: output line $line_number gives $key twice"
        }
        dict set values $key $value
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "$where: no value for $key in the output"
        }
    }
    return $values
}

# device deck values
proc analysis::device_result {text corner deck} {
    variable device_keys
    set values [analysis::parse_measures $text [concat $device_keys vgs_ic2] $corner $deck]
    if {[dict get $values vgs_ic2] <= [dict get $values vgs_1n]} {
        error "analysis: corner $corner, deck $deck: inversion coefficient 2 is found at\
               [dict get $values vgs_ic2] V, not above the 1 nA point at [dict get $values vgs_1n] V"
    }
    return [dict remove $values vgs_ic2]
}

# kit deck values
proc analysis::kit_result {text corner deck conditions} {
    variable kit_keys
    set measured [lsearch -all -inline -not -glob [lrange $kit_keys 1 end] avt_*]
    set values [analysis::parse_measures $text $measured $corner $deck]
    set values [dict merge $values [analysis::pelgrom [lindex [analysis::kit_paths] 0]]]
    return [dict merge [list ut [analysis::thermal_voltage [dict get $conditions temp]]] $values]
}

# reset deck values
proc analysis::reset_result {text corner deck} {
    set values [analysis::parse_measures $text {rise fall switch dummy pedestal} $corner $deck]
    foreach key {rise fall} {
        if {[dict get $values $key] <= 0} {
            error "analysis: corner $corner, deck $deck: the $key time [dict get $values $key] s is not positive"
        }
    }
    dict set values charge [expr {[dict get $values switch] + [dict get $values dummy]}]
    return $values
}

# Pelgrom A_VT per MOS type
proc analysis::pelgrom {models} {
    set values {}
    foreach {file kind} {sg13g2_moslv_mismatch.lib lv sg13g2_moshv_mismatch.lib hv} {
        set path [file join $models $file]
        if {[catch {open $path r} channel]} {
            error "analysis: cannot read the kit's mismatch parameters: $channel"
        }
        set text [read $channel]
        close $channel
        foreach type {nmos pmos} {
            set name sg13g2_${kind}_${type}_delvto_mm
            set pattern [format {^\s*\.param\s+%s\s*=\s*(\S+)\s*$} $name]
            if {![regexp -line $pattern $text -> value]
                    || ![string is double -strict $value]} {
                error "analysis: $path has no readable $name"
            }
            dict set values avt_${kind}_$type $value
        }
    }
    return $values
}

#------------------------------------------------------------------------------
# parallel runs
#------------------------------------------------------------------------------

# corners on parallel workers
proc analysis::run_corners {corners sizes} {
    variable build
    variable workers
    variable jobs     {}
    variable waiting  {}
    variable running  0
    variable results  {}
    variable failures {}
    variable texts    {}
    lassign [analysis::kit_paths] models osdi
    if {[auto_execok ngspice] eq ""} {
        error "analysis: ngspice is not on the PATH"
    }

    # run folders
    dict for {corner conditions} $corners {
        analysis::check_sections $corner $conditions $models
        set folder [file join $build $corner]
        file delete -force $folder
        file mkdir $folder
        analysis::write_file [file join $folder .spiceinit] [analysis::spiceinit $models $osdi]
        analysis::write_file [file join $folder kit.cir] [analysis::kit_deck $corner $conditions $sizes]
        set decks [list kit.cir]
        dict for {name size} $sizes {
            analysis::write_file [file join $folder $name.cir] \
                [analysis::device_deck $corner $conditions $name $size]
            lappend decks $name.cir
        }
        dict for {name text} [analysis::reset_files $corner $conditions] {
            analysis::write_file [file join $folder $name] $text
        }
        lappend decks reset.cir
        dict set jobs $corner $decks
        lappend waiting $corner
    }

    # start and wait
    while {$running < $workers && [llength $waiting] > 0} {
        analysis::start_corner $corners
    }
    while {$running > 0} {
        vwait analysis::running
    }
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    return $results
}

proc analysis::start_corner {corners} {
    variable waiting
    variable running
    set corner  [lindex $waiting 0]
    set waiting [lrange $waiting 1 end]
    incr running
    analysis::next_deck $corners $corner
}

proc analysis::next_deck {corners corner} {
    variable build
    variable jobs
    variable waiting
    variable running
    variable failures
    set decks [dict get $jobs $corner]
    if {[llength $decks] == 0} {
        incr running -1
        if {[llength $waiting] > 0} {
            analysis::start_corner $corners
        }
        return
    }
    set deck [lindex $decks 0]
    dict set jobs $corner [lrange $decks 1 end]

    # Start ngspice from the run folder, because it reads .spiceinit from its working folder.
    set here [pwd]
    cd [file join $build $corner]
    set code [catch {open |[list ngspice -b $deck 2>@1] r} channel]
    cd $here
    if {$code} {
        lappend failures "analysis: corner $corner, deck $deck: ngspice cannot be started: $channel"
        dict set jobs $corner {}
        after idle [list analysis::next_deck $corners $corner]
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list analysis::deck_output $corners $corner $deck $channel]
}

# deck output handler
proc analysis::deck_output {corners corner deck channel} {
    variable build
    variable jobs
    variable texts
    variable results
    variable failures
    dict append texts $corner,$deck [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set code [catch {close $channel} message]
    set text [dict get $texts $corner,$deck]
    set log  [file join $build $corner [file rootname $deck].log]
    analysis::write_file $log $text

    # A failed deck ends its corner only, and the other corners run on.
    if {$code} {
        lappend failures "analysis: corner $corner, deck $deck: ngspice failed ($message); see $log"
        dict set jobs $corner {}
    } elseif {[catch {
        if {$deck eq "kit.cir"} {
            dict set results $corner kit \
                [analysis::kit_result $text $corner $deck [dict get $corners $corner]]
        } elseif {$deck eq "reset.cir"} {
            dict set results $corner reset [analysis::reset_result $text $corner $deck]
        } else {
            dict set results $corner [file rootname $deck] \
                [analysis::device_result $text $corner $deck]
        }
    } message]} {
        lappend failures "$message; see $log"
        dict set jobs $corner {}
    }
    analysis::next_deck $corners $corner
}

#------------------------------------------------------------------------------
# table text
#------------------------------------------------------------------------------

# number to four significant digits
proc analysis::number {value} {
    if {$value == 0} { return 0 }
    return [string trimright [format %#.4g $value] .]
}

# columns padded to width
proc analysis::columns {rows indent} {
    set widths {}
    foreach row $rows {
        set column 0
        foreach cell $row {
            set width [string length $cell]
            if {$column >= [llength $widths]} {
                lappend widths $width
            } elseif {$width > [lindex $widths $column]} {
                lset widths $column $width
            }
            incr column
        }
    }
    set lines {}
    foreach row $rows {
        set line $indent
        set column 0
        foreach cell $row {
            append line [format "%-*s " [lindex $widths $column] $cell]
            incr column
        }
        lappend lines [string trimright $line]
    }
    return $lines
}

# text of devices.tcl
proc analysis::format_table {sizes corners results} {
    variable device_keys
    variable kit_keys
    variable device_values
    variable kit_values
    variable gate_drive
    variable reset_keys
    variable reset_values
    variable reset_parts
    variable float_net
    variable output_net
    set rule "#[string repeat - 78]"
    set vds  [dict get $device_values VDS]
    dict with kit_values {}

    # header lines
    set lines [list $rule "# devices.tcl  Measured device and kit values per corner" $rule]
    lappend lines "# generated by analysis/measure.tcl (make devices) from analysis/decks/*.cir.in,\
                   analysis/sizes.tcl and the netlists of build/netlist; do not edit" ""
    lappend lines "# device keys, one unit (ng=1, m=1) at its own W and L, source at its rail, bulk on source,"
    lappend lines "# |V_DS| $vds V unless given"
    lappend lines {*}[analysis::columns [list \
        [list vgs_1n          V "|V_GS| at |I_D| 1 nA, in the device's own sense"] \
        [list kappa           - "gm / (gm + gmb) at 1 nA"] \
        [list ispec_sq        A "specific current per square, half the |I_D| at gm U_T / (kappa I_D) = 0.5"] \
        [list early           V "I_D / gds at 1 nA and |V_DS| [dict get $device_values VDS_EARLY] V"] \
        [list cgg             F "gate capacitance at 1 nA, overlaps included"] \
        [list cgd             F "gate-drain capacitance at 1 nA, overlap included"] \
        [list cgd_off         F "gate-drain capacitance at V_GS 0 and |V_DS| [dict get $device_values VDS_OFF] V"] \
        [list ioff            A "|I_D| at V_GS 0 and |V_DS| VDD, the whole device"] \
        [list cgg_on          F "gate capacitance at |V_GS| VDD and V_DS 0, overlaps included"] \
        [list ioff_small      A "|I_D| with the gate 0.4 V past the source on the off side, |V_DS| [dict get $device_values VDS_LEAK] V"] \
        [list ijunction_small A "bulk current in the same op: the drain junction"] \
        [list vgs_1n_sb4      V "vgs_1n with the source 0.4 V from the bulk"] \
        [list kappa_sb4       - "kappa with the source 0.4 V from the bulk"] \
        [list vgs_1n_sb8      V "vgs_1n with the source 0.8 V from the bulk"] \
        [list kappa_sb8       - "kappa with the source 0.8 V from the bulk"]] \
        "#   "]
    lappend lines "# kit keys"
    lappend lines {*}[analysis::columns [list \
        [list ut            V      "k T / q at the corner temperature, computed"] \
        [list mim_area      F/um^2 "cap_cmim, from $MIM_SMALL x $MIM_SMALL and $MIM_LARGE x $MIM_LARGE um by ac"] \
        [list mim_perimeter F/um   "cap_cmim, from the same two"] \
        [list rhigh_sheet   ohm    "rhigh per drawn square at w $RHIGH_WIDTH um, from l $RHIGH_SHORT and $RHIGH_LONG um"] \
        [list rhigh_end     ohm    "rhigh, both ends of one resistor"] \
        [list tunnel_lv     A/um^2 "gate current of a $GATE_SIDE x $GATE_SIDE um sg13_lv_pmos, V_SG and V_SD $gate_drive V"] \
        [list tunnel_hv     A/um^2 "the same for sg13_hv_pmos"] \
        [list junction_p    A/um^2 "dpantenna (p+/n-well) at $P_REVERSE V reverse"] \
        [list junction_p_05 A/um^2 "dpantenna at $P_REVERSE_HIGH V reverse"] \
        [list dantenna_c    F/um^2 "dantenna (n+/p-substrate) capacitance at $N_REVERSE V reverse"] \
        [list junction_n    A/um^2 "dantenna leakage at $N_REVERSE V reverse"] \
        [list dantenna_leak A      "dantenna leakage at $N_REVERSE V reverse, whole diode"] \
        [list ioff_lv_logic A      "|I_D| of an sg13_lv_nmos at the W and L of Mlogn, V_GS 0 and V_DS VDD"] \
        [list avt_lv_nmos   V*um   "Pelgrom A_VT, the PDK's delvto_mm, the same at every corner"] \
        [list avt_lv_pmos   V*um   "the same for sg13_lv_pmos"] \
        [list avt_hv_nmos   V*um   "the same for sg13_hv_nmos"] \
        [list avt_hv_pmos   V*um   "the same for sg13_hv_pmos"]] \
        "#   "]
    lappend lines "# Junction values are the whole current or capacitance of one $DIODE_SIDE x $DIODE_SIDE um\
                   diode over its area."

    # model notes
    lappend lines "# The PDK has no model of the n-well to p-substrate junction (diodes.lib holds only the"
    lappend lines "# antenna diodes and the isolbox), so junction_nwell is left out."
    set zero {}
    dict for {corner conditions} $corners {
        if {[dict get $results $corner kit tunnel_hv] == 0} { lappend zero $corner }
    }
    if {[llength $zero] == [dict size $corners]} {
        lappend lines "# tunnel_hv is exactly 0 because the sg13_hv_pmos model has no gate current."
    } elseif {[llength $zero] > 0} {
        lappend lines "# tunnel_hv is exactly 0 at [join $zero {, }], where the sg13_hv_pmos model gives no\
                       gate current."
    }
    lappend lines "# The dantenna leakage at $N_REVERSE V is nearly all soft-breakdown current, which the model"
    lappend lines "# does not scale with area, so junction_n holds for the $DIODE_SIDE x $DIODE_SIDE um diode only."
    set negative {}
    dict for {corner conditions} $corners {
        dict for {name size} $sizes {
            if {[dict get $results $corner $name vgs_1n] <= 0} { lappend negative $name@$corner }
        }
    }
    if {[llength $negative] > 0} {
        lappend lines "# vgs_1n is at or below zero where the device passes 1 nA with its gate on its source:"
        lappend lines "# [join $negative {, }]."
    }
    set settle [format %g [expr {1e6 * [dict get $reset_values T_SETTLE]}]]
    lappend lines "# reset keys, one release of the reset in the pixel netlist at [format %g [expr {1e9 * [dict get $reset_values IPH]}]] nA with Vs held,\
                   read $settle us after the edge"
    lappend lines {*}[analysis::columns [list \
        [list charge   C "charge into $float_net from [dict get $reset_parts switch] and [dict get $reset_parts dummy], the sum of the next two"] \
        [list switch   C "charge into $float_net through the terminals of [dict get $reset_parts switch]"] \
        [list dummy    C "charge into $float_net through the terminals of [dict get $reset_parts dummy]"] \
        [list pedestal V "step of $output_net - $float_net"] \
        [list rise     s "10-90 % rise of the gate of [dict get $reset_parts switch]"] \
        [list fall     s "90-10 % fall of the gate of [dict get $reset_parts dummy]"]] \
        "#   "]
    lappend lines "" "set devices \{"

    # sizes block
    lappend lines "    sizes \{"
    set rows {}
    dict for {name size} $sizes {
        lappend rows [list $name "\{type [dict get $size type]" \
            "w [dict get $size w]" "l [dict get $size l]\}"]
    }
    lappend lines {*}[analysis::columns $rows "        "] "    \}"

    # citation block
    lappend lines "    cite \{"
    set rows {}
    foreach {key text} [analysis::cite] {
        lappend rows [list $key "\"$text\""]
    }
    lappend lines {*}[analysis::columns $rows "        "] "    \}"

    # device rows, all corners
    set rows {}
    dict for {corner conditions} $corners {
        dict for {name size} $sizes {
            set row [list $name]
            set first 1
            foreach key $device_keys {
                set value [analysis::number [dict get $results $corner $name $key]]
                lappend row [expr {$first ? "\{$key" : $key}] $value
                set first 0
            }
            lset row end "[lindex $row end]\}"
            lappend rows $row
        }
    }
    set device_lines [analysis::columns $rows "        "]

    # corner blocks
    set index 0
    dict for {corner conditions} $corners {
        lappend lines "    $corner \{"
        lappend lines "        conditions \{$conditions\}"
        lappend lines "        kit \{"
        set rows {}
        foreach key $kit_keys {
            lappend rows [list $key [analysis::number [dict get $results $corner kit $key]]]
        }
        lappend lines {*}[analysis::columns $rows "            "] "        \}"
        set reset {}
        foreach key $reset_keys {
            lappend reset $key [analysis::number [dict get $results $corner reset $key]]
        }
        lappend lines "        reset \{$reset\}"
        foreach name [dict keys $sizes] {
            lappend lines [lindex $device_lines $index]
            incr index
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

#------------------------------------------------------------------------------
# command line
#------------------------------------------------------------------------------

# committed against new table
proc analysis::check_table {path text draft} {
    if {[catch {open $path r} channel]} {
        error "analysis: cannot read the committed table: $channel"
    }
    set committed [read $channel]
    close $channel
    if {$committed ne $text} {
        set name [file tail $path]
        error "analysis: $name differs from a new measurement ($draft); run make devices and commit it"
    }
}

proc analysis::main {{mode write}} {
    variable build
    variable output
    if {$mode ni {write check}} {
        error "analysis: usage: tclsh analysis/measure.tcl ?--check?"
    }
    set start   [clock milliseconds]
    set corners [analysis::read_corners]
    set sizes   [analysis::read_sizes]
    set results [analysis::run_corners $corners $sizes]

    # check with the reader
    set text  [analysis::format_table $sizes $corners $results]
    set draft [file join $build devices.tcl]
    analysis::write_file $draft $text
    analysis::load_devices $draft $sizes $corners
    set name [string range $output [string length $analysis::root/] end]

    # Compare text for text, because ngspice repeats its numbers exactly on the same models.
    if {$mode eq "check"} {
        analysis::check_table $output $text $draft
        puts "devices: $name matches a new measurement"
        return
    }
    file copy -force $draft $output

    set runs    [expr {[dict size $corners] * ([dict size $sizes] + 2)}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [format "devices: %d corners, %d devices, %d ngspice runs in %.1f s, table in %s" \
        [dict size $corners] [dict size $sizes] $runs $seconds $name]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set mode [expr {$argv eq "--check" ? "check" : ($argv eq "" ? "write" : $argv)}]
    if {[catch {analysis::main $mode} message]} {
        puts stderr $message
        exit 1
    }
}
