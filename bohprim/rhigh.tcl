#------------------------------------------------------------------------------
# rhigh.tcl  Straight rhigh segments in series along a pitch
#------------------------------------------------------------------------------

namespace eval bohprim {
    variable rhigh_cache [dict create]
}

proc bohprim::rhigh_defaults {} {
    return {-segments required -pitch required -w "" -l "" -dir .}
}

# value of the pixel's tile table
proc bohprim::pixel_value {name} {
    set path [file join $bohprim::home tile_pitch.tcl]
    if {[catch {open $path r} channel]} {
        error "bohprim: cannot read the pixel's tile values: $channel"
    }
    set text [read $channel]
    close $channel
    set child [interp create -safe]
    set code  [catch {
        $child eval $text
        $child eval {set pixel}
    } table]
    interp delete $child
    if {$code} {
        error "bohprim: $path cannot be read: $table"
    }
    if {[catch {dict get $table $name value} value]} {
        error "bohprim: $path has no value of $name"
    }
    return $value
}

# limits as rule names
proc bohprim::rhigh_limits {} {
    set wmin Rhi_a
    if {[bohprim::limit rhigh_minW] > [bohprim::limit Rhi_a]} { set wmin rhigh_minW }
    set lmin rhigh_minL
    if {[bohprim::limit Rhi_f] > [bohprim::limit rhigh_minL]} { set lmin Rhi_f }
    return [list wmin $wmin wmax rhigh_maxW lmin $lmin lmax rhigh_maxL]
}

# A body off a 10 nm step (2 grid) is refused, because the PDK's generator grows it by half
# its W and half its L each way from a grid point and would draw another size.
proc bohprim::rhigh_check_step {procname option value_nm} {
    set step [expr {2 * [bohprim::rule grid]}]
    if {$value_nm % $step != 0} {
        bohprim::fail $procname "$option [bohprim::um $value_nm] um is not on a [bohprim::um $step] um step (2 grid); the kit's generator draws the body about its centre and would draw another size"
    }
}

#------------------------------------------------------------------------------
# Segment geometry
#------------------------------------------------------------------------------

# The generator's bar contacts break CntB.h1, so each head is contacted by single cuts (bar 0).
proc bohprim::rhigh_segment {instance w_nm l_nm x_nm y_nm} {
    box values [bohprim::um $x_nm] [bohprim::um $y_nm] [bohprim::um $x_nm] [bohprim::um $y_nm]
    magic::gencell sg13g2::rhigh $instance w [bohprim::um $w_nm] l [bohprim::um $l_nm] m 1 nx 1 \
        bar 0 guard 0 vias 0 doports 0
    select cell $instance
    set bbox [bohprim::bbox_nm]
    select clear
    return $bbox
}

# segment geometry from a probe
proc bohprim::rhigh_geometry {w_nm} {
    variable rhigh_cache
    if {[dict exists $rhigh_cache $w_nm]} { return [dict get $rhigh_cache $w_nm] }

    set l_nm   [bohprim::limit [dict get [bohprim::rhigh_limits] lmin]]
    set here   [cellname list self]
    set before [cellname list allcells]
    cellname create bohprim_rhigh_probe
    load bohprim_rhigh_probe
    set code [catch {bohprim::rhigh_measure $w_nm $l_nm} result options]

    # remove scratch cells
    load $here
    bohprim::delete_new_cells $before
    if {$code} { return -options $options $result }
    dict set rhigh_cache $w_nm $result
    return $result
}

proc bohprim::rhigh_measure {w_nm l_nm} {
    lassign [bohprim::rhigh_segment probe $w_nm $l_nm 0 0] x1 y1 x2 y2
    select top cell
    flatten bohprim_rhigh_probe_flat
    load bohprim_rhigh_probe_flat

    # body and heads
    set body [bohprim::paint_bbox_nm xpolyres $x1 $y1 $x2 $y2]
    if {$body eq "" || [lindex $body 3] - [lindex $body 1] != $l_nm} {
        error "bohprim: the generator drew no rhigh body of [bohprim::um $l_nm] um for w [bohprim::um $w_nm] um"
    }
    set head [expr {[lindex $body 1] - $y1}]
    if {$y2 - [lindex $body 3] != $head} {
        error "bohprim: the generator drew the heads of rhigh w [bohprim::um $w_nm] um unequal"
    }

    # head Metal1
    set bottom [bohprim::paint_bbox_nm metal1 $x1 $y1 $x2 [lindex $body 1]]
    set top    [bohprim::paint_bbox_nm metal1 $x1 [lindex $body 3] $x2 $y2]
    if {$bottom eq "" || $top eq ""} {
        error "bohprim: the generator drew no Metal1 on a head of rhigh w [bohprim::um $w_nm] um"
    }
    lassign [bohprim::rhigh_pad $bottom] bottom_x1 bottom_y1 bottom_x2 bottom_y2
    lassign [bohprim::rhigh_pad $top]    top_x1 top_y1 top_x2 top_y2

    # pads relative to corners
    return [dict create width [expr {$x2 - $x1}] head $head \
        bottom [list [expr {$bottom_x1 - $x1}] [expr {$bottom_y1 - $y1}] \
                    [expr {$bottom_x2 - $x1}] [expr {$bottom_y2 - $y1}]] \
        top    [list [expr {$top_x1 - $x1}] [expr {$top_y1 - $y2}] \
                    [expr {$top_x2 - $x1}] [expr {$top_y2 - $y2}]]]
}

# Head Metal1 is grown along the segment to M1_d area, because the generator's Metal1 covers
# the contact alone and holds less.
proc bohprim::rhigh_pad {box} {
    lassign $box x1 y1 x2 y2
    set step   [expr {2 * [bohprim::rule grid]}]
    set width  [expr {$x2 - $x1}]
    set height [expr {$y2 - $y1}]
    set wanted [expr {([bohprim::area_rule_nm2 M1_d] + $width - 1) / $width}]
    if {$wanted <= $height} { return $box }
    set grow [expr {($wanted - $height + $step - 1) / $step * $step / 2}]
    return [list $x1 [expr {$y1 - $grow}] $x2 [expr {$y2 + $grow}]]
}

# Each segment keeps its own SalBlock, pSD, nSD and EXTBlock (added by gallery/gds_fix.py), as
# the PDK's PCell draws them for one segment. A narrower gap would be closed in Magic's pSD
# output but not in the nSD of gds_fix.py, and Rhi.b needs the two equal.
proc bohprim::rhigh_space_nm {geometry} {
    set metal_inset [expr {[lindex [dict get $geometry bottom] 0]
        + [dict get $geometry width] - [lindex [dict get $geometry bottom] 2]}]
    set implant [expr {max([bohprim::rule Rhi_c], [bohprim::rule Rppd_b])}]
    return [expr {max(2 * [bohprim::rule Sal_c] + [bohprim::rule Sal_b],
                      2 * [bohprim::rule Sal_c] + [bohprim::rule EXTB_b],
                      2 * $implant + [bohprim::rule pSD_b],
                      [bohprim::rule Sal_c] + [bohprim::rule Sal_d],
                      [bohprim::rule M1_b] - $metal_inset)}]
}

#------------------------------------------------------------------------------
# Option checks
#------------------------------------------------------------------------------

proc bohprim::rhigh_check {name argv} {
    set procname bohprim::rhigh
    bohprim::check_cell_name $procname $name
    set options  [bohprim::parse_opts $procname $argv [bohprim::rhigh_defaults]]
    set limits   [bohprim::rhigh_limits]
    set segments [bohprim::check_count $procname -segments [dict get $options segments] 1 ""]

    # width, minimum by default
    set w_text [dict get $options w]
    if {$w_text eq ""} {
        set w_text [bohprim::um [bohprim::limit [dict get $limits wmin]]]
    }
    set w [bohprim::check_length $procname -w $w_text [dict get $limits wmin] [dict get $limits wmax]]
    bohprim::rhigh_check_step $procname -w $w

    # body length, if given
    set l ""
    if {[dict get $options l] ne ""} {
        set l [bohprim::check_length $procname -l [dict get $options l] [dict get $limits lmin] [dict get $limits lmax]]
        bohprim::rhigh_check_step $procname -l $l
    }

    # pitch, given or the pixel's
    set pitch_text [dict get $options pitch]
    set pitch_name "-pitch $pitch_text"
    if {$pitch_text eq "pixel"} {
        set pitch_text [bohprim::pixel_value pitch]
        set pitch_name "-pitch pixel = $pitch_text"
    }
    set pitch [bohprim::check_length $procname -pitch $pitch_text "" ""]
    bohprim::check_dir $procname [dict get $options dir]

    # body and heads in pitch
    set geometry [bohprim::rhigh_geometry $w]
    set heads    [expr {2 * [dict get $geometry head]}]
    set step     [expr {2 * [bohprim::rule grid]}]
    set lmin     [bohprim::limit [dict get $limits lmin]]
    set lmax     [bohprim::limit [dict get $limits lmax]]
    if {$l ne ""} {
        if {$l + $heads > $pitch} {
            bohprim::fail $procname "-l [bohprim::um $l] um and its two heads of [bohprim::um [dict get $geometry head]] um span [bohprim::um [expr {$l + $heads}]] um, more than $pitch_name um"
        }
    } else {
        set l [expr {($pitch - $heads) / $step * $step}]
        if {$l < $lmin} {
            bohprim::fail $procname "$pitch_name um is below [dict get $limits lmin] + two heads = [bohprim::um [expr {$lmin + $heads}]] um"
        }
        if {$l > $lmax} {
            bohprim::fail $procname "$pitch_name um gives a body of [bohprim::um $l] um, above [dict get $limits lmax] = [bohprim::um $lmax] um; give -l"
        }
    }

    return [dict create segments $segments w_nm $w l_nm $l pitch_nm $pitch geometry $geometry \
        space_nm [bohprim::rhigh_space_nm $geometry] dir [dict get $options dir]]
}

#------------------------------------------------------------------------------
# Drawing and views
#------------------------------------------------------------------------------

proc bohprim::rhigh_ports {} { return {A B} }

# head Metal1 box
proc bohprim::rhigh_head_metal {spec index end} {
    dict with spec {}
    set x      [expr {$index * ([dict get $geometry width] + $space_nm)}]
    set height [expr {$l_nm + 2 * [dict get $geometry head]}]
    lassign [dict get $geometry $end] x1 y1 x2 y2
    set y [expr {$end eq "top" ? $height : 0}]
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# far end from A
proc bohprim::rhigh_far_end {index} {
    return [expr {$index % 2 == 0 ? "top" : "bottom"}]
}

proc bohprim::rhigh_draw {spec} {
    dict with spec {}
    set width [dict get $geometry width]

    # segments, left to right
    for {set i 0} {$i < $segments} {incr i} {
        bohprim::rhigh_segment R[expr {$i + 1}] $w_nm $l_nm [expr {$i * ($width + $space_nm)}] 0
    }

    # series joins at far ends
    for {set i 0} {$i < $segments - 1} {incr i} {
        set end [bohprim::rhigh_far_end $i]
        lassign [bohprim::rhigh_head_metal $spec $i $end] x1 y1
        lassign [bohprim::rhigh_head_metal $spec [expr {$i + 1}] $end] - - x2 y2
        bohprim::paint_nm metal1 $x1 $y1 $x2 $y2
    }

    # end ports A and B
    set last [expr {$segments - 1}]
    set ends [list [bohprim::rhigh_head_metal $spec 0 bottom] \
        [bohprim::rhigh_head_metal $spec $last [bohprim::rhigh_far_end $last]]]
    set index 1
    foreach port [bohprim::rhigh_ports] box $ends {
        bohprim::paint_nm metal1 {*}$box
        bohprim::port_nm $port metal1 $index {*}$box
        incr index
    }
    return [dict create width_nm [expr {$segments * $width + ($segments - 1) * $space_nm}] \
        height_nm [expr {$l_nm + 2 * [dict get $geometry head]}]]
}

# Each bulk is the PDK's global substrate sub!, the default of the PCell's bn, because the cell
# holds no tap of its own.
proc bohprim::rhigh_definition {name segments w_nm l_nm} {
    set lines [list ".subckt $name [join [bohprim::rhigh_ports] { }]"]
    set from  A
    for {set i 1} {$i <= $segments} {incr i} {
        set to [expr {$i == $segments ? "B" : "J$i"}]
        lappend lines "XR$i $from $to sub! rhigh w=[bohprim::um $w_nm]u l=[bohprim::um $l_nm]u"
        set from $to
    }
    lappend lines .ends
    return $lines
}

proc bohprim::rhigh {name args} {
    set spec  [bohprim::rhigh_check $name $args]
    set drawn [bohprim::build_cell $name [dict get $spec dir] {bohprim::rhigh_draw $spec}]
    bohprim::write_definition_views $name [dict get $spec dir] [bohprim::rhigh_ports] \
        [bohprim::rhigh_definition $name [dict get $spec segments] [dict get $spec w_nm] \
            [dict get $spec l_nm]] bohprim::rhigh
    return [dict merge $drawn [dict create segments [dict get $spec segments] \
        w_nm [dict get $spec w_nm] l_nm [dict get $spec l_nm] pitch_nm [dict get $spec pitch_nm] \
        head_nm [dict get [dict get $spec geometry] head] space_nm [dict get $spec space_nm]]]
}
