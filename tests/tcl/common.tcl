# common.tcl: helpers shared by the test files, sourced once by all.tcl after
# `package require bohprim`. Scratch files go under tcltest's temporary folder, never HOME.

namespace eval bohtest {}

# A fresh, empty folder for one test, under the folder all.tcl made for this run.
proc bohtest::scratch {name} {
    set dir [file join [tcltest::temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

proc bohtest::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    return $path
}

proc bohtest::read_file {path} {
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# Read the kit's real rule files again, after a test pointed bohprim at a broken one.
proc bohtest::reload_rules {} {
    bohprim::rules_load
}

# --- helpers of test_pair, test_mirror, test_views_agree, test_centroid ---

# Cells in Magic now that were not in BEFORE (a list from [cellname list allcells]).
proc bohtest::new_cells {before} {
    set new {}
    foreach c [cellname list allcells] {
        if {[lsearch -exact $before $c] < 0} { lappend new $c }
    }
    return $new
}

# Files NAME.* in DIR, sorted (none when DIR does not exist).
proc bohtest::cell_files {dir name} {
    return [lsort [glob -nocomplain -tails -directory $dir $name.*]]
}

# Run SCRIPT in the caller and return {code message new-cells NAME.*-files}: a refusal is
# {1 "message" {} {}}, nothing left behind (no cell, no file).
proc bohtest::refusal {name dir script} {
    set before [cellname list allcells]
    set code [catch {uplevel 1 $script} msg]
    return [list $code $msg [bohtest::new_cells $before] [bohtest::cell_files $dir $name]]
}

# A centroid pattern of N fingers of A and N of B: ABBA repeated, AB at the end when N is odd.
proc bohtest::pattern {n} {
    return "[string repeat ABBA [expr {$n / 2}]][expr {$n % 2 ? "AB" : ""}]"
}

# Port labels of a .mag file in port order: a list of {name layer}. Each "port INDEX ..." line
# must follow an "rlabel LAYER x1 y1 x2 y2 rot NAME" line, or this is an error.
proc bohtest::mag_ports {path} {
    set byindex {}
    set last ""
    foreach line [split [bohtest::read_file $path] \n] {
        if {[regexp {^rlabel (\S+) -?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)$} $line -> layer name]} {
            set last [list $name $layer]
        } elseif {[regexp {^port (\d+) } $line -> idx]} {
            if {$last eq ""} { error "$path: port $idx follows no rlabel line" }
            if {[dict exists $byindex $idx]} { error "$path: port index $idx is used twice" }
            dict set byindex $idx $last
            set last ""
        } else {
            set last ""
        }
    }
    set out {}
    foreach idx [lsort -integer [dict keys $byindex]] { lappend out [dict get $byindex $idx] }
    return $out
}

# Extract cell NAME with Magic inside DIR (which holds NAME.mag) and return the path of NAME.ext.
proc bohtest::extract_cell {dir name} {
    set here [pwd]
    cd $dir
    set code [catch {
        load $name
        extract no all
        extract all
    } msg opts]
    cd $here
    if {$code} { return -options $opts $msg }
    set ext [file join $dir $name.ext]
    if {![file exists $ext]} { error "extraction of $name wrote no $ext" }
    return $ext
}

# Devices of a .ext file: a list of dicts {model x y l w sub gate terms}. Lines read:
#   device msubckt MODEL x y x+1 y+1 l=.. w=.. "BODY" "GATE" len attr "T1" len attr "T2" len attr
# (x, y: a point of the gate region, in the file's units).
proc bohtest::ext_devices {path} {
    set out {}
    foreach line [split [bohtest::read_file $path] \n] {
        if {![string match "device *" $line]} continue
        if {![regexp {^device msubckt (\S+) (-?\d+) (-?\d+) \S+ \S+ (.*)$} $line -> model x y rest]} {
            error "$path: device line not read: $line"
        }
        if {![regexp {(?:^| )l=(\d+)} $rest -> l] || ![regexp {(?:^| )w=(\d+)} $rest -> w]} {
            error "$path: device line without l= and w=: $line"
        }
        set names {}
        foreach {- n} [regexp -all -inline {"([^"]*)"} $rest] { lappend names $n }
        lassign $names sub gate
        lappend out [dict create model $model x $x y $y l $l w $w sub $sub gate $gate \
            terms [lrange $names 2 end]]
    }
    return $out
}

# The limit LIM (lmin wmin lmax wmax) of a MOS TYPE as a test case: the option it limits, the
# rule's name, the value at the limit and one grid step past it (nm), and "below" or "above".
proc limit_case {type lim} {
    set rule [dict get [bohprim::mos_limits $type] $lim]
    set at_nm [bohprim::limit $rule]
    set grid_nm [bohprim::rule grid]
    set opt [expr {[string index $lim 0] eq "l" ? "-l" : "-w"}]
    if {[string match *min $lim]} {
        return [list $opt $rule $at_nm [expr {$at_nm - $grid_nm}] below]
    }
    return [list $opt $rule $at_nm [expr {$at_nm + $grid_nm}] above]
}
