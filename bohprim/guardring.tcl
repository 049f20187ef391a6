#------------------------------------------------------------------------------
# guardring.tcl  Tap ring around a placed instance
#------------------------------------------------------------------------------

namespace eval bohprim {}

proc bohprim::guardring_defaults {} {
    return {-around required -type required -width "" -space "" -net "" -dir .}
}

# ring layers and well
proc bohprim::guardring_layers {type} {
    switch -- $type {
        ptap { return {psubdiff psubdiffcont 0} }
        ntap { return {nsubdiff nsubdiffcont 1} }
    }
}

# The edit cell is taken as the window's, because "cellname list self" names
# the cell of a fresh getcell. Its uses are listed with the top cell selected.
proc bohprim::guardring_use {procname around} {
    set parent [cellname list window]
    select top cell
    set uses [instance list children]
    select clear
    if {$around in $uses} {
        return $around
    }
    set found {}
    foreach use $uses {
        if {[bohprim::guardring_use_info $use celldef] eq $around} { lappend found $use }
    }
    if {[llength $found] == 0} {
        bohprim::fail $procname "-around $around: no instance or cell of that name is placed in $parent"
    }
    if {[llength $found] > 1} {
        bohprim::fail $procname "-around $around: the cell is placed [llength $found] times in $parent ([join $found {, }]); name one instance"
    }
    return [lindex $found 0]
}

# port labels in port order
proc bohprim::guardring_labels {procname path} {
    if {[catch {open $path r} channel]} {
        bohprim::fail $procname "cannot read the layout of the enclosed cell: $channel"
    }
    set lines [split [read $channel] \n]
    close $channel

    # A file holds lambda units, or a fraction of them after "magscale N D",
    # and the grid is Magic's internal unit, a fraction of lambda of its own.
    set scale {1 1}
    set found [lsearch -inline -regexp $lines {^magscale }]
    if {$found ne "" && ![regexp {^magscale ([1-9][0-9]*) ([1-9][0-9]*)$} $found -> numerator denominator]} {
        bohprim::fail $procname "[file tail $path] has a scale line this proc cannot read ($found)"
    }
    if {$found ne ""} { set scale [list $numerator $denominator] }
    lassign [tech lambda] internal_numerator internal_denominator
    set unit_nm [expr {[bohprim::rule grid] * $internal_denominator * [lindex $scale 0]}]
    set divisor [expr {$internal_numerator * [lindex $scale 1]}]
    if {$unit_nm % $divisor != 0} {
        bohprim::fail $procname "[file tail $path] is in units finer than the grid ($found)"
    }
    set unit_nm [expr {$unit_nm / $divisor}]

    set labels {}
    set last ""
    foreach line $lines {
        if {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} {
            set last [list $name $layer [expr {$x1 * $unit_nm}] [expr {$y1 * $unit_nm}] [expr {$x2 * $unit_nm}] [expr {$y2 * $unit_nm}]]
        } elseif {[regexp {^port (\d+) } $line -> index] && $last ne ""} {
            dict set labels $index $last
            set last ""
        }
    }
    set ordered {}
    foreach index [lsort -integer [dict keys $labels]] {
        lappend ordered [dict get $labels $index]
    }
    return $ordered
}

# A use is asked through the selection, because "instance list" given a use
# name looks in Magic's edit cell, which a load of another cell can leave behind.
proc bohprim::guardring_use_info {use what} {
    select cell $use
    set value [instance list $what]
    select clear
    return $value
}

# minimum ring width
proc bohprim::guardring_min_width {} {
    set width [expr {[bohprim::rule Cnt_a] + 2 * [bohprim::rule Cnt_c]}]
    return [list [expr {max($width, [bohprim::rule Act_a], [bohprim::rule M1_a])}] "Cnt_a + 2 Cnt_c"]
}

# An ntap ring's well is a net of its own, so a cell that holds an n-well
# keeps NW_b1 from it, not NW_b.
proc bohprim::guardring_min_space {type thick well} {
    set suffix [expr {$thick ? "1" : ""}]
    if {$type eq "ptap"} {
        set candidates [list NW_f$suffix [bohprim::rule NW_f$suffix] Act_b [bohprim::rule Act_b] \
            M1_b [bohprim::rule M1_b]]
    } else {
        set devices [expr {max([bohprim::rule NW_d$suffix], [bohprim::rule NW_f$suffix], [bohprim::rule NW_b])}]
        set candidates [list "NW_e + max(NW_d$suffix, NW_f$suffix, NW_b)" [expr {[bohprim::rule NW_e] + $devices}] \
            M1_b [bohprim::rule M1_b]]
        if {$well} {
            lappend candidates "NW_e + NW_b1" [expr {[bohprim::rule NW_e] + [bohprim::rule NW_b1]}]
        }
    }
    set best ""
    set value 0
    foreach {name space} $candidates {
        if {$space > $value} {
            set best  $name
            set value $space
        }
    }
    return [list $value $best]
}

# substrate ports of a stub
proc bohprim::guardring_substrate_ports {definition ports} {
    set found {}
    foreach statement [lrange $definition 1 end-1] {
        set words [split $statement " "]
        set node ""
        switch -- [lindex $words 5] {
            sg13_lv_nmos - sg13_hv_nmos { set node [lindex $words 4] }
        }
        if {[lindex $words 3] eq "dantenna"} { set node [lindex $words 1] }
        if {$node in $ports && $node ni $found} { lappend found $node }
    }
    return $found
}

proc bohprim::guardring_check {argv} {
    set procname bohprim::guardring
    set options [bohprim::parse_opts $procname $argv [bohprim::guardring_defaults]]
    set type [dict get $options type]
    if {$type ni {ptap ntap}} {
        bohprim::fail $procname "-type $type is not a ring type (ptap, ntap)"
    }

    set net [dict get $options net]
    if {$net ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $net]} {
        bohprim::fail $procname "-net $net is not a plain name (letters, digits, _)"
    }
    bohprim::check_dir $procname [dict get $options dir]

    # enclosed instance and its cell
    set use [bohprim::guardring_use $procname [dict get $options around]]
    set cell [bohprim::guardring_use_info $use celldef]
    set orientation [bohprim::guardring_use_info $use orientation]
    if {$orientation ne "0"} {
        bohprim::fail $procname "-around $use is placed with orientation $orientation; its port labels are copied unturned, so place it unturned"
    }
    # views of the enclosed cell
    set folder [cellname filepath $cell]
    if {$folder eq "" || ![file isfile [file join $folder $cell.spice]]} {
        set folder [dict get $options dir]
    }
    set stub [file join $folder $cell.spice]
    if {![file isfile $stub]} {
        bohprim::fail $procname "-around $use: its cell $cell has no SPICE stub $stub"
    }
    set ports [bohprim::read_stub_ports $stub]

    # A ptap ring is the substrate, so around a cell whose substrate is a port
    # it joins that port rather than adding one that LVS finds shorted to it.
    set joined 0
    set substrate [bohprim::guardring_substrate_ports [bohprim::read_stub_definition $stub] $ports]
    if {$type eq "ptap" && [llength $substrate] > 1} {
        bohprim::fail $procname "-around $use: ports [join $substrate { and }] of $cell are all the substrate, which would short them"
    }
    if {$type eq "ptap" && [llength $substrate] == 1} {
        if {$net ne "" && $net ne $substrate} {
            bohprim::fail $procname "-net $net: a ptap ring is the substrate, which is port $substrate of $cell already; leave -net out or give -net $substrate"
        }
        set net    $substrate
        set joined 1
    }
    if {$net eq ""} {
        set net [expr {$type eq "ptap" ? "SUB" : "GUARD"}]
    }
    if {!$joined && $net in $ports} {
        bohprim::fail $procname "-net $net is already a port of $cell"
    }
    set magfile [file join $folder $cell.mag]
    set labels [bohprim::guardring_labels $procname $magfile]
    set names {}
    foreach label $labels { lappend names [lindex $label 0] }
    if {$names ne $ports} {
        bohprim::fail $procname "the port labels of $cell ($names) differ from its stub's ports ($ports)"
    }

    # thick oxide and n-well
    set channel [open $magfile r]
    set text [read $channel]
    close $channel
    set thick [regexp -line {^<< hv} $text]
    set well  [regexp -line {^<< nwell >>$} $text]

    # width and space
    lassign [bohprim::guardring_min_width] min_width width_rule
    set width $min_width
    if {[dict get $options width] ne ""} {
        set width [bohprim::check_length $procname -width [dict get $options width] "" ""]
        if {$width < $min_width} {
            bohprim::fail $procname "-width [dict get $options width] um is below $width_rule = [bohprim::um $min_width] um"
        }
    }
    lassign [bohprim::guardring_min_space $type $thick $well] min_space space_rule
    set space $min_space
    if {[dict get $options space] ne ""} {
        set space [bohprim::check_length $procname -space [dict get $options space] "" ""]
        if {$space < $min_space} {
            bohprim::fail $procname "-space [dict get $options space] um is below $space_rule = [bohprim::um $min_space] um"
        }
    }

    return [dict create type $type net $net joined $joined use $use cell $cell ports $ports \
        labels $labels stub $stub width $width space $space dir [dict get $options dir]]
}

# four sides of a ring
proc bohprim::guardring_sides {x1 y1 x2 y2 width} {
    return [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
}

proc bohprim::guardring {args} {
    set checked [bohprim::guardring_check $args]
    dict with checked {}
    set parent [cellname list window]
    lassign [bohprim::guardring_layers $type] diffusion contact_type in_well

    # instance box and offset
    select cell $use
    lassign [box values] ux1 uy1 ux2 uy2
    set ux1 [bohprim::nm $ux1]
    set uy1 [bohprim::nm $uy1]
    set ux2 [bohprim::nm $ux2]
    set uy2 [bohprim::nm $uy2]
    load $cell
    select top cell
    lassign [box values] cx1 cy1
    load $parent
    select clear
    set dx [expr {$ux1 - [bohprim::nm $cx1]}]
    set dy [expr {$uy1 - [bohprim::nm $cy1]}]

    # ring sides and Metal1
    set x1 [expr {$ux1 - $space - $width}]
    set y1 [expr {$uy1 - $space - $width}]
    set x2 [expr {$ux2 + $space + $width}]
    set y2 [expr {$uy2 + $space + $width}]
    foreach side [bohprim::guardring_sides $x1 $y1 $x2 $y2 $width] {
        bohprim::paint_nm $diffusion {*}$side
        bohprim::paint_nm metal1 {*}$side
    }

    # n-well annulus
    if {$in_well} {
        set enclosure [bohprim::rule NW_e]
        set well_width [expr {$width + 2 * $enclosure}]
        foreach side [bohprim::guardring_sides [expr {$x1 - $enclosure}] [expr {$y1 - $enclosure}] \
                [expr {$x2 + $enclosure}] [expr {$y2 + $enclosure}] $well_width] {
            bohprim::paint_nm nwell {*}$side
        }
    }

    # Contact rows stop a cut space short of the corners, because Magic fills each painted
    # rectangle with its own cut array and two arrays meeting at a corner break Cnt_b.
    set enclosure [bohprim::rule Cnt_c]
    set cut_space [bohprim::rule Cnt_b]
    set inner [expr {$width - 2 * $enclosure}]
    bohprim::paint_nm $contact_type [expr {$x1 + $enclosure}] [expr {$y1 + $enclosure}] \
        [expr {$x2 - $enclosure}] [expr {$y1 + $enclosure + $inner}]
    bohprim::paint_nm $contact_type [expr {$x1 + $enclosure}] [expr {$y2 - $enclosure - $inner}] \
        [expr {$x2 - $enclosure}] [expr {$y2 - $enclosure}]
    set column_bottom [expr {$y1 + $width + $cut_space}]
    set column_top    [expr {$y2 - $width - $cut_space}]
    if {$column_top > $column_bottom} {
        bohprim::paint_nm $contact_type [expr {$x1 + $enclosure}] $column_bottom \
            [expr {$x1 + $enclosure + $inner}] $column_top
        bohprim::paint_nm $contact_type [expr {$x2 - $enclosure - $inner}] $column_bottom \
            [expr {$x2 - $enclosure}] $column_top
    }

    # Each port label goes on paint of the parent laid over the instance's own,
    # so that the port net is the parent's as well.
    set index 1
    foreach label $labels {
        lassign $label name layer lx1 ly1 lx2 ly2
        set box [list [expr {$lx1 + $dx}] [expr {$ly1 + $dy}] [expr {$lx2 + $dx}] [expr {$ly2 + $dy}]]
        bohprim::paint_nm $layer {*}$box
        bohprim::port_nm $name $layer $index {*}$box
        incr index
    }
    set ring_ports $ports
    if {$joined} {
        set index [expr {[lsearch -exact $ports $net] + 1}]
    } else {
        lappend ring_ports $net
    }
    bohprim::port_nm $net metal1 $index $x1 $y1 [expr {$x1 + $width}] [expr {$y1 + $width}]

    # save and views
    cellname filepath $parent [file normalize $dir]
    save
    set definition [bohprim::read_stub_definition $stub]
    set body [lrange $definition 1 end]
    bohprim::write_definition_views $parent $dir $ring_ports \
        [linsert $body 0 ".subckt $parent [join $ring_ports { }]"] "bohprim::guardring"
    return [dict create cell $parent use $use net $net joined $joined width_nm $width space_nm $space]
}
