#------------------------------------------------------------------------------
# cell.tcl  Cell checks and the build of one cell
#------------------------------------------------------------------------------

namespace eval bohprim {}

# new cell name
proc bohprim::check_cell_name {procname name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        bohprim::fail $procname "cell name '$name' is not a name (letters, digits, _)"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        bohprim::fail $procname "cell $name exists already"
    }
}

# writable build folder
proc bohprim::check_dir {procname dir} {
    if {![file isdirectory $dir] || ![file writable $dir]} {
        bohprim::fail $procname "-dir $dir is not a writable folder"
    }
}

# A cell in use cannot be deleted, so the passes repeat while one of them deletes a cell.
proc bohprim::delete_new_cells {before {keep ""}} {
    set deleted 1
    while {$deleted} {
        set deleted 0
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] >= 0 || $cell eq $keep} continue
            if {![catch {cellname delete $cell}] && [lsearch -exact [cellname list allcells] $cell] < 0} {
                set deleted 1
            }
        }
    }
}

# draw, flatten and save
proc bohprim::build_cell {name dir draw_script} {
    set before  [cellname list allcells]
    set here    [cellname list self]
    set scratch ${name}__draw

    # drawing in a scratch cell
    set code [catch {
        cellname create $scratch
        load $scratch
        set result [uplevel 1 $draw_script]
        select top cell
        flatten $name
        load $name
        select top cell
        # The folder is set first and the cell saved under its own name, because "save PATH"
        # would rename the cell to PATH.
        cellname filepath $name [file normalize $dir]
        save
        set result
    } result options]

    # The scratch cell is deleted first, because it holds the generator cells.
    catch {load $here}
    catch {cellname delete $scratch}
    bohprim::delete_new_cells $before [expr {$code == 0 ? $name : ""}]

    # nothing half-drawn left
    if {$code != 0} {
        catch {file delete [file join $dir $name.mag]}
        return -options $options $result
    }
    return $result
}
