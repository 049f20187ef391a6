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
