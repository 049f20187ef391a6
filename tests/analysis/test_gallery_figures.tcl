#------------------------------------------------------------------------------
# test_gallery_figures.tcl  Gallery figures of sign-off against hand estimates
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

if {[info procs ::analysis::kit_paths] eq ""} {
    source [file join $anatest::root analysis measure.tcl]
}

namespace eval anatest::gallery {
    variable values  [file join $anatest::root build signoff bohprim spec values.csv]

    # pair, sizes in um
    variable pair_type   sg13_lv_pmos
    variable pair_w      1.5
    variable pair_l      3.2
    variable pair_m      2     ;# units a side

    # current mirror
    variable ratio       4.0   ;# output units over reference units

    # MIM array unit ratio
    variable cap_ratio        20.0
    variable cap_tolerance    0.15

    # tolerances on the hand estimates
    variable offset_tolerance 0.30
    variable ratio_tolerance  0.10
}

#------------------------------------------------------------------------------
# hand estimates
#------------------------------------------------------------------------------

# PDK mismatch parameter
proc anatest::gallery::pdk_parameter {name} {
    set path [file join [lindex [analysis::kit_paths] 0] sg13g2_moslv_mismatch.lib]
    if {[catch {open $path r} channel]} {
        error "gallery: cannot read the PDK's mismatch parameters: $channel"
    }
    set text [read $channel]
    close $channel
    set pattern [format {^\s*\.param\s+%s\s*=\s*(\S+)\s*$} $name]
    if {![regexp -line $pattern $text -> value] || ![string is double -strict $value]} {
        error "gallery: $path has no readable $name"
    }
    return $value
}

# device table entry at tt_27
proc anatest::gallery::device {type {w ""} {l ""}} {
    set table [analysis::read_variable [file join $anatest::root analysis devices.tcl] devices]
    dict for {name size} [dict get $table sizes] {
        if {[dict get $size type] eq $type
                && ($w eq "" || [dict get $size w] == $w)
                && ($l eq "" || [dict get $size l] == $l)} {
            return [dict merge [dict get $table tt_27 $name] [dict get $table tt_27 kit]]
        }
    }
    error "gallery: analysis/devices.tcl has no $type [string trim "w $w l $l"]"
}

# Pelgrom offset spread in mV
proc anatest::gallery::offset_sigma {} {
    variable pair_w
    variable pair_l
    variable pair_m
    variable pair_type
    set kind   [string map {sg13_ sg13g2_} $pair_type]
    set a_vt   [anatest::gallery::pdk_parameter ${kind}_delvto_mm]
    set a_beta [anatest::gallery::pdk_parameter ${kind}_factuo_mm]
    set device [anatest::gallery::device $pair_type]

    # The current factor mismatch is referred to the gate through I / gm = U_T / kappa.
    set slope  [expr {[dict get $device ut] / [dict get $device kappa]}]
    set area   [expr {$pair_w * $pair_l * $pair_m}]
    return [expr {1000.0 * sqrt(2.0 * ($a_vt ** 2 + ($slope * $a_beta) ** 2) / $area)}]
}

# mirror ratio
proc anatest::gallery::mirror_ratio {iref} {
    # The testbench holds the output drain at the diode's voltage, so reference and output units
    # share V_GS and V_DS at any current and the ratio is that of their unit counts.
    variable ratio
    return $ratio
}

#------------------------------------------------------------------------------
# reading values.csv
#------------------------------------------------------------------------------

set gallery_header "row,where,value,unit,netlist\n"

test gallery-figure-read {a row at a corner is read past quoted commas and other corners} -body {
    set path [anatest::scratch_file read/values.csv [string cat $gallery_header \
        "pair_offset_sigma,\"ff_0, sigma of 40 samples\",0.95,mV,layout\n" \
        "pair_offset_sigma,\"tt_27, sigma of 40 samples\",0.948,mV,layout\n" \
        "mirror_n14_ratio_1n,tt_27 iref=1n,5.81,-,layout\n"]]
    list [anatest::figure $path pair_offset_sigma tt_27] \
        [anatest::figure $path mirror_n14_ratio_1n tt_27]
} -result {0.948 5.81}

test gallery-figure-read-missing-file {a run without values.csv is refused naming the file} -body {
    set path [file join [tcltest::temporaryDirectory] none values.csv]
    string equal [anatest::error_of {anatest::figure $path pair_offset_sigma tt_27}] \
        "figures: no $path; the signoff run writes it"
} -result 1

test gallery-figure-read-missing-row {a row absent at the corner is refused naming both} -body {
    set path [anatest::scratch_file row/values.csv [string cat $gallery_header \
        "pair_offset_sigma,\"ff_0, sigma of 40 samples\",0.95,mV,layout\n"]]
    string equal [anatest::error_of {anatest::figure $path pair_offset_sigma tt_27}] \
        "figures: $path has no value of pair_offset_sigma at tt_27"
} -result 1

test gallery-figure-read-garbled {a value that is no number, nan among them, is refused quoting it} -body {
    set path [anatest::scratch_file garbled/values.csv [string cat $gallery_header \
        "mirror_n14_ratio_1n,tt_27 iref=1n,5.8.1,-,layout\n" \
        "mirror_n14_ratio_100n,tt_27 iref=100n,nan,-,layout\n"]]
    list [string equal [anatest::error_of {anatest::figure $path mirror_n14_ratio_1n tt_27}] \
            "figures: $path gives mirror_n14_ratio_1n at tt_27 as \"5.8.1\", which is no number"] \
        [string equal [anatest::error_of {anatest::figure $path mirror_n14_ratio_100n tt_27}] \
            "figures: $path gives mirror_n14_ratio_100n at tt_27 as \"nan\", which is no number"]
} -result {1 1}

#------------------------------------------------------------------------------
# figures of the last run
#------------------------------------------------------------------------------

test gallery-figure-offset-sigma {pair offset spread, tt_27, within 30 % of the Pelgrom estimate} -body {
    anatest::judge_figure \
        [anatest::figure $anatest::gallery::values pair_offset_sigma tt_27] \
        [anatest::gallery::offset_sigma] $anatest::gallery::offset_tolerance mV
} -result {within 30 %}

test gallery-figure-ratio-100n {mirror ratio at 100 nA, tt_27, within 10 % of the hand ratio} -body {
    anatest::judge_figure \
        [anatest::figure $anatest::gallery::values mirror_n14_ratio_100n tt_27] \
        [anatest::gallery::mirror_ratio 100e-9] $anatest::gallery::ratio_tolerance ""
} -result {within 10 %}

test gallery-figure-ratio-1n {mirror ratio at 1 nA, tt_27, within 10 % of the hand ratio} -body {
    anatest::judge_figure \
        [anatest::figure $anatest::gallery::values mirror_n14_ratio_1n tt_27] \
        [anatest::gallery::mirror_ratio 1e-9] $anatest::gallery::ratio_tolerance ""
} -result {within 10 %}

# The testbench reads each top plate against the bottom plate, so the expected ratio is that of
# the unit counts. Wiring lowers it a little, and a swapped plate or a lost unit by far more.
test gallery-figure-cap-ratio {MIM array C1/C2, tt_27, within 15 % of the unit counts} -body {
    anatest::judge_figure \
        [anatest::figure $anatest::gallery::values capcc_ratio tt_27] \
        $anatest::gallery::cap_ratio $anatest::gallery::cap_tolerance ""
} -result {within 15 %}
