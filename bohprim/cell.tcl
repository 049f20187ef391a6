# cell.tcl: what every primitive does around its drawing: check the cell name and the build
# folder, draw into a scratch cell, flatten it into the named cell, write the three views, and
# leave nothing half-drawn when a step fails.

namespace eval bohprim {}

proc bohprim::check_cell_name {procname name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        bohprim::fail $procname "cell name '$name' is not a name (letters, digits, _)"
    }
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        bohprim::fail $procname "cell $name exists already"
    }
}

proc bohprim::check_dir {procname dir} {
    if {![file isdirectory $dir] || ![file writable $dir]} {
        bohprim::fail $procname "-dir $dir is not a writable folder"
    }
}

# Run DRAWSCRIPT (a Tcl script evaluated in the caller) inside a scratch cell, flatten the
# result into cell NAME, save NAME.mag into DIR, and go back to the cell that was being edited.
# On any error every cell made on the way is deleted and the error is raised again.
proc bohprim::build_cell {name dir drawscript} {
    set before [cellname list allcells]
    set here [cellname list self]
    set scratch ${name}__draw
    set code [catch {
        cellname create $scratch
        load $scratch
        set result [uplevel 1 $drawscript]
        select top cell
        flatten $name
        load $name
        select top cell
        # "save PATH" would rename the cell to PATH: set the folder, then save under the name
        cellname filepath $name [file normalize $dir]
        save
        set result
    } result opts]
    # delete the scratch cell first (it holds the generator cells), then every generator cell
    # made for it; repeat while a pass deletes something, since a cell in use cannot go
    catch {load $here}
    catch {cellname delete $scratch}
    set left 1
    while {$left} {
        set left 0
        foreach c [cellname list allcells] {
            if {[lsearch -exact $before $c] >= 0} continue
            if {$code == 0 && $c eq $name} continue
            if {![catch {cellname delete $c}] && [lsearch -exact [cellname list allcells] $c] < 0} {
                set left 1
            }
        }
    }
    if {$code != 0} {
        catch {file delete [file join $dir $name.mag]}
        return -options $opts $result
    }
    return $result
}
