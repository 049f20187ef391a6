#------------------------------------------------------------------------------
# common.tcl  Helpers shared by the Tcl tests
#------------------------------------------------------------------------------

namespace eval bohtest {}

# fresh folder for one test
proc bohtest::scratch {name} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# file text
proc bohtest::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bohtest::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# PDK rules again
proc bohtest::reload_rules {} {
    bohprim::rules_load
}

# cells and files left
proc bohtest::new_cells {before} {
    set new {}
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0} { lappend new $cell }
    }
    return $new
}

proc bohtest::cell_files {dir name} {
    return [lsort [glob -nocomplain -tails -directory $dir $name.*]]
}

# code, message and leftovers of a call
proc bohtest::refusal {name dir script} {
    set before [cellname list allcells]
    set code   [catch {uplevel 1 $script} msg]
    return [list $code $msg [bohtest::new_cells $before] [bohtest::cell_files $dir $name]]
}

# ABBA pattern
proc bohtest::pattern {n} {
    return "[string repeat ABBA [expr {$n / 2}]][expr {$n % 2 ? "AB" : ""}]"
}

# port labels of a .mag file
proc bohtest::mag_ports {path} {
    set by_index {}
    set last     ""
    foreach line [split [bohtest::read_file $path] \n] {
        if {[regexp {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)$} $line -> layer name]} {
            set last [list $name $layer]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            if {$last eq ""} { error "$path: port $index follows no rlabel line" }
            # A second label of the same port is a second terminal of it.
            if {[dict exists $by_index $index]} {
                if {[lindex [dict get $by_index $index] 0] ne [lindex $last 0]} {
                    error "$path: port index $index is used twice"
                }
            } else {
                dict set by_index $index $last
            }
            set last ""
        } else {
            set last ""
        }
    }

    # port order
    set ports {}
    foreach index [lsort -integer [dict keys $by_index]] { lappend ports [dict get $by_index $index] }
    return $ports
}

# Magic extraction of one cell
proc bohtest::extract_cell {dir name} {
    set here [pwd]
    cd $dir
    set code [catch {
        load $name
        extract no all
        extract all
    } msg options]
    cd $here
    if {$code} { return -options $options $msg }

    # extracted netlist
    set ext_file [file join $dir $name.ext]
    if {![file exists $ext_file]} { error "extraction of $name wrote no $ext_file" }
    return $ext_file
}

# devices of a .ext file
proc bohtest::ext_devices {path} {
    set devices {}
    foreach line [split [bohtest::read_file $path] \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ (.*)$} $line -> model x y rest]} {
            error "$path: device line not read: $line"
        }
        if {![regexp {(?:^| )l=(\d+)} $rest -> l] || ![regexp {(?:^| )w=(\d+)} $rest -> w]} {
            error "$path: device line without l= and w=: $line"
        }
        set names {}
        foreach {- quoted} [regexp -all -inline {"([^"]*)"} $rest] { lappend names $quoted }
        lassign $names body gate
        lappend devices [dict create model $model x $x y $y l $l w $w sub $body gate $gate \
            terms [lrange $names 2 end]]
    }
    return $devices
}

# limit test case
proc limit_case {type lim} {
    set rule    [dict get [bohprim::mos_limits $type] $lim]
    set at_nm   [bohprim::limit $rule]
    set grid_nm [bohprim::rule grid]
    set option  [expr {[string index $lim 0] eq "l" ? "-l" : "-w"}]
    if {[string match *min $lim]} {
        return [list $option $rule $at_nm [expr {$at_nm - $grid_nm}] below]
    }
    return [list $option $rule $at_nm [expr {$at_nm + $grid_nm}] above]
}
