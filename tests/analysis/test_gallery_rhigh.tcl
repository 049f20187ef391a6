#------------------------------------------------------------------------------
# test_gallery_rhigh.tcl  Signed-off rhigh resistance against the hand value
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

namespace eval anatest::rhigh {
    variable values [file join $anatest::root build signoff bohprim spec values.csv]

    # The segment body (um) is the 35 um pitch less two 0.43 um heads.
    variable w 0.5
    variable l 34.14

    # rows and their segments
    variable rows {rhigh_1_tt_27 1 rhigh_2_tt_27 2}

    # A segment lost or doubled is a factor of 2.
    variable tolerance 0.20
}

# hand resistance in kohm
proc anatest::rhigh::hand {segments corner} {
    variable w
    variable l
    set table [analysis::read_variable [file join $anatest::root analysis devices.tcl] devices]
    set sheet [dict get $table $corner kit rhigh_sheet]
    set ends  [dict get $table $corner kit rhigh_end]
    return [expr {$segments * ($sheet * $l / $w + $ends) / 1000.0}]
}

#------------------------------------------------------------------------------
# tolerance and reading
#------------------------------------------------------------------------------

test gallery-rhigh-factor-two {a value twice or half the hand value falls outside the tolerance} -body {
    set hand [anatest::rhigh::hand 1 tt_27]
    list [string match "signed off*" [anatest::judge_figure [expr {2 * $hand}] $hand $anatest::rhigh::tolerance kohm]] \
        [string match "signed off*" [anatest::judge_figure [expr {$hand / 2}] $hand $anatest::rhigh::tolerance kohm]]
} -result {1 1}

test gallery-rhigh-missing-row {a run without the rhigh rows is refused naming the row} -body {
    set path [anatest::scratch_file rhigh/values.csv [string cat "row,where,value,unit,netlist\n" \
        "mirror_n14_ratio_1n,tt_27 iref=1n,4.01,-,layout\n"]]
    string equal [anatest::error_of {anatest::figure $path rhigh_1_tt_27 tt_27}] \
        "figures: $path has no value of rhigh_1_tt_27 at tt_27"
} -result 1

#------------------------------------------------------------------------------
# figures of the last run
#------------------------------------------------------------------------------

# row verdict at tt_27
proc anatest::rhigh::judge_row {row segments} {
    variable values
    variable tolerance
    anatest::judge_figure [anatest::figure $values $row tt_27] \
        [anatest::rhigh::hand $segments tt_27] $tolerance kohm
}

foreach {row segments} $anatest::rhigh::rows {
    test gallery-$row "rhigh of $segments segments, tt_27, within 20 % of the hand value" \
        -body [list anatest::rhigh::judge_row $row $segments] -result {within 20 %}
}
