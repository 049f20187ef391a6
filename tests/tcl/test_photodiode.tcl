#------------------------------------------------------------------------------
# test_photodiode.tcl  Photodiode limits, refusals and views
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# one refused call
proc bohtest::photodiode_refusal {name args} {
    set dir [bohtest::scratch $name]
    lassign [bohtest::refusal $name $dir [list bohprim::photodiode $name {*}$args -dir $dir]] \
        code message cells files
    return [list $code $message $cells $files]
}

# Lengths are read in the scale of the file, whose "scale R C L" line gives L in units of 10 nm.
proc bohtest::ext_diodes {path} {
    set text [bohtest::read_file $path]
    if {![regexp -line {^scale \S+ \S+ (\S+)$} $text -> length_scale]} {
        error "$path has no scale line"
    }
    set diodes {}
    foreach line [split $text \n] {
        if {![regexp {^device dsubckt (\S+) \S+ \S+ \S+ \S+ w=(\d+) l=(\d+) (.*)$} $line -> model w l rest]} continue
        set terminals {}
        foreach {- quoted} [regexp -all -inline {"([^"]*)"} $rest] { lappend terminals $quoted }
        lappend diodes [list $model [expr {round($w * $length_scale * 10)}] [expr {round($l * $length_scale * 10)}] $terminals]
    }
    return $diodes
}

#------------------------------------------------------------------------------
# Minimum size
#------------------------------------------------------------------------------

test photodiode-w-at-limit {a diode exactly dantenna_minW wide is drawn} -setup {
    set dir [bohtest::scratch pd_w_at]
} -body {
    set drawn [bohprim::photodiode pd_w_at -w 0.48 -l 1 -dir $dir]
    list [dict get $drawn w_nm] [bohtest::cell_files $dir pd_w_at]
} -result {480 {pd_w_at.mag pd_w_at.spice pd_w_at.sym}}

test photodiode-w-past-limit {a diode one grid step narrower is refused, naming dantenna_minW} -body {
    bohtest::photodiode_refusal pd_w_past -w 0.475 -l 1
} -result {1 {bohprim::photodiode: -w 0.475 um is below dantenna_minW = 0.48 um} {} {}}

test photodiode-l-at-limit {a diode exactly dantenna_minL long is drawn} -setup {
    set dir [bohtest::scratch pd_l_at]
} -body {
    dict get [bohprim::photodiode pd_l_at -w 1 -l 0.48 -dir $dir] l_nm
} -result 480

test photodiode-l-past-limit {a diode one grid step shorter is refused, naming dantenna_minL} -body {
    bohtest::photodiode_refusal pd_l_past -w 1 -l 0.475
} -result {1 {bohprim::photodiode: -l 0.475 um is below dantenna_minL = 0.48 um} {} {}}

#------------------------------------------------------------------------------
# Maximum size
#------------------------------------------------------------------------------

test photodiode-w-at-largest {a diode exactly dantenna_maxW wide is drawn} -setup {
    set dir [bohtest::scratch pd_w_max]
} -body {
    dict get [bohprim::photodiode pd_w_max -w 1000 -l 0.48 -dir $dir] w_nm
} -result 1000000

test photodiode-w-above-largest {a diode one grid step wider than dantenna_maxW is refused} -body {
    bohtest::photodiode_refusal pd_w_above -w 1000.005 -l 1
} -result {1 {bohprim::photodiode: -w 1000.005 um is above dantenna_maxW = 1000 um} {} {}}

test photodiode-l-at-largest {a diode exactly dantenna_maxL long is drawn} -setup {
    set dir [bohtest::scratch pd_l_max]
} -body {
    dict get [bohprim::photodiode pd_l_max -w 0.48 -l 1000 -dir $dir] l_nm
} -result 1000000

test photodiode-l-above-largest {a diode one grid step longer than dantenna_maxL is refused} -body {
    bohtest::photodiode_refusal pd_l_above -w 1 -l 1000.005
} -result {1 {bohprim::photodiode: -l 1000.005 um is above dantenna_maxL = 1000 um} {} {}}

#------------------------------------------------------------------------------
# Grid and bad values
#------------------------------------------------------------------------------

test photodiode-w-off-grid {a width off the 5 nm grid is refused} -body {
    bohtest::photodiode_refusal pd_w_grid -w 4.002 -l 4
} -result {1 {bohprim::photodiode: -w 4.002 um is off the grid = 0.005 um} {} {}}

test photodiode-l-off-grid {a length off the 5 nm grid is refused} -body {
    bohtest::photodiode_refusal pd_l_grid -w 4 -l 4.0001
} -result {1 {bohprim::photodiode: -l 4.0001 um is off the grid = 0.005 um} {} {}}

test photodiode-odd-grid-step {a size on an odd grid step is drawn to the nm} -setup {
    set dir [bohtest::scratch pd_odd]
} -body {
    set drawn [bohprim::photodiode pd_odd -w 2.005 -l 7.305 -dir $dir]
    list [dict get $drawn w_nm] [dict get $drawn l_nm]
} -result {2005 7305}

test photodiode-bad-values {lengths that are no numbers, negative or missing are refused} -body {
    list [lindex [bohtest::photodiode_refusal pd_bad_text -w abc -l 4] 1] \
        [lindex [bohtest::photodiode_refusal pd_bad_negative -w -4 -l 4] 1] \
        [lindex [bohtest::photodiode_refusal pd_bad_missing -w 4] 1] \
        [lindex [bohtest::photodiode_refusal pd_bad_option -w 4 -l 4 -side 4] 1]
} -result {{bohprim::photodiode: -w abc is not a length in um} {bohprim::photodiode: -w -4 um is below dantenna_minW = 0.48 um} {bohprim::photodiode: option -l is required} {bohprim::photodiode: unknown option -side (options: -w -l -dir)}}

test photodiode-bad-name {a cell name that is no plain name is refused} -body {
    lrange [bohtest::photodiode_refusal pd-bad -w 4 -l 4] 0 1
} -result {1 {bohprim::photodiode: cell name 'pd-bad' is not a name (letters, digits, _)}}

test photodiode-bad-dir {a folder that does not exist is refused} -body {
    set code [catch {bohprim::photodiode pd_bad_dir -w 4 -l 4 -dir /nonexistent/pd} message]
    list $code $message [lsearch -exact [cellname list allcells] pd_bad_dir]
} -result {1 {bohprim::photodiode: -dir /nonexistent/pd is not a writable folder} -1}

#------------------------------------------------------------------------------
# Cell views
#------------------------------------------------------------------------------

test photodiode-views-agree {symbol, stub and layout ports are K and SUB, in order, on Metal1} -setup {
    set dir [bohtest::scratch pd_views]
} -body {
    bohprim::photodiode pd_views -w 4 -l 4 -dir $dir
    set labels [bohtest::mag_ports [file join $dir pd_views.mag]]
    list [bohprim::read_sym_pins [file join $dir pd_views.sym]] \
        [bohprim::read_stub_ports [file join $dir pd_views.spice]] \
        [lmap label $labels { lindex $label 0 }] [lsort -unique [lmap label $labels { lindex $label 1 }]]
} -result {{K SUB} {K SUB} {K SUB} metal1}

test photodiode-stub-device {the stub holds one dantenna, anode on SUB, with the drawn W and L} -setup {
    set dir [bohtest::scratch pd_stub]
} -body {
    bohprim::photodiode pd_stub -w 2.005 -l 7.3 -dir $dir
    bohprim::read_stub_definition [file join $dir pd_stub.spice]
} -result {{.subckt pd_stub K SUB} {XD SUB K dantenna w=2.005u l=7.3u} .ends}

test photodiode-extracted-device {Magic extracts one dantenna of the stub's W and L between K and SUB} -setup {
    set dir [bohtest::scratch pd_extract]
} -body {
    bohprim::photodiode pd_extract -w 2.005 -l 7.3 -dir $dir
    bohtest::ext_diodes [bohtest::extract_cell $dir pd_extract]
} -result {{dantenna 2005 7300 {K SUB}}}
