#------------------------------------------------------------------------------
# test_options.tcl  Tests of option parsing and checks
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# MOS limits, at and past

set grid_nm [bohprim::rule grid]
foreach type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} {
    foreach limit {lmin wmin lmax wmax} {
        lassign [limit_case $type $limit] option rule at_nm past_nm word
        set limit_args [expr {$word eq "below" ? [list $rule ""] : [list "" $rule]}]
        test options-$type-$limit-at "$option at $rule is accepted" -body {
            bohprim::check_length bohprim::pair $option [bohprim::um $at_nm] {*}$limit_args
        } -result $at_nm
        test options-$type-$limit-past "$option one grid step past $rule is refused" -body {
            bohprim::check_length bohprim::pair $option [bohprim::um $past_nm] {*}$limit_args
        } -returnCodes error \
          -result "bohprim::pair: $option [bohprim::um $past_nm] um is $word $rule = [bohprim::um $at_nm] um"
    }
}

test options-gat_a-message {the refusal below Gat_a, word for word} -body {
    bohprim::check_length bohprim::pair -l 0.125 Gat_a ""
} -returnCodes error -result {bohprim::pair: -l 0.125 um is below Gat_a = 0.13 um}

# off-grid and non-lengths

test options-off-grid-sub-nm {0.1275 um is refused as off the grid} -body {
    bohprim::check_length bohprim::pair -l 0.1275 Gat_a ""
} -returnCodes error -result {bohprim::pair: -l 0.1275 um is off the grid = 0.005 um}

test options-off-grid-nm {0.127 um (whole nm, not on the 5 nm grid) is refused} -body {
    bohprim::check_length bohprim::pair -l 0.127 Gat_a ""
} -returnCodes error -result {bohprim::pair: -l 0.127 um is off the grid = 0.005 um}

test options-not-a-number {abc is not a length} -body {
    bohprim::check_length bohprim::pair -w abc Act_a ""
} -returnCodes error -result {bohprim::pair: -w abc is not a length in um}

# option parsing

set pair_spec {-type required -w 1 -l 0.13}

test options-parse-defaults {defaults fill the options not given} -body {
    bohprim::parse_opts bohprim::pair {-type sg13_lv_nmos -l 0.5} $pair_spec
} -result {w 1 l 0.5 type sg13_lv_nmos}

test options-parse-unknown {an unknown option is refused, listing the known ones} -body {
    bohprim::parse_opts bohprim::pair {-type sg13_lv_nmos -length 0.5} $pair_spec
} -returnCodes error -result {bohprim::pair: unknown option -length (options: -type -w -l)}

test options-parse-no-value {an option without a value is refused} -body {
    bohprim::parse_opts bohprim::pair {-type sg13_lv_nmos -l} $pair_spec
} -returnCodes error -result {bohprim::pair: option -l has no value (options: -type -w -l)}

test options-parse-required {a required option left out is refused} -body {
    bohprim::parse_opts bohprim::pair {-w 2} $pair_spec
} -returnCodes error -result {bohprim::pair: option -type is required}

# count checks

test options-count-ok {a whole count within its limits is returned} -body {
    list [bohprim::check_count bohprim::pair -fingers 1 1 nmos_maxNG] \
         [bohprim::check_count bohprim::pair -fingers 100 1 nmos_maxNG]
} -result {1 100}

test options-count-above {a count above its limit names the limit} -body {
    bohprim::check_count bohprim::pair -fingers 101 1 nmos_maxNG
} -returnCodes error -result {bohprim::pair: -fingers 101 is above nmos_maxNG = 100}

test options-count-zero {0 fingers is refused} -body {
    bohprim::check_count bohprim::pair -fingers 0 1 ""
} -returnCodes error -result {bohprim::pair: -fingers 0 is below 1}

test options-count-negative {-1 fingers is refused} -body {
    bohprim::check_count bohprim::pair -fingers -1 1 ""
} -returnCodes error -result {bohprim::pair: -fingers -1 is below 1}

test options-count-fraction {1.5 fingers is refused} -body {
    bohprim::check_count bohprim::pair -fingers 1.5 1 ""
} -returnCodes error -result {bohprim::pair: -fingers 1.5 is not a whole number}

test options-count-text {x fingers is refused} -body {
    bohprim::check_count bohprim::pair -fingers x 1 ""
} -returnCodes error -result {bohprim::pair: -fingers x is not a whole number}

test options-count-leading-zero {010 is ten fingers, not eight (Tcl reads 010 as octal)} -body {
    bohprim::check_count bohprim::pair -fingers 010 1 ""
} -result 10

test options-count-hex {0x10 is not a count a designer types: refused} -body {
    bohprim::check_count bohprim::pair -fingers 0x10 1 ""
} -returnCodes error -result {bohprim::pair: -fingers 0x10 is not a whole number}

# MOS type

test options-mos-type-kit {every MOS type of the kit is accepted} -body {
    lmap mos_type {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos} { bohprim::check_mos_type bohprim::pair $mos_type }
} -result {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}

test options-mos-type-nokit {a type from no kit on this machine is refused} -body {
    bohprim::check_mos_type bohprim::pair nokit_nmos
} -returnCodes error -result {bohprim::pair: -type nokit_nmos is not a MOS type of the kit (sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos, sg13_hv_pmos)}

# narrow fingers

test options-narrow-0.295 {0.295 um: narrow and not on a 10 nm step, refused} -body {
    bohprim::check_narrow_finger bohprim::pair -w [bohprim::nm 0.295]
} -returnCodes error -result {bohprim::pair: -w 0.295 um is under Cnt_a + 2 Cnt_c = 0.3 um and not on a 0.01 um step (2 grid); the kit's generator would draw it with no contacts}

test options-narrow-accepted {0.29 (10 nm step), 0.3 (at Cnt_a + 2 Cnt_c) and 0.305 (wider) are accepted} -body {
    lmap w {0.29 0.3 0.305} { catch {bohprim::check_narrow_finger bohprim::pair -w [bohprim::nm $w]} }
} -result {0 0 0}

test options-count-huge {a count of 20 digits is refused quoting it whole} -body {
    bohprim::check_count bohprim::pair -fingers 99999999999999999999 1 nmos_maxNG
} -returnCodes error -result {bohprim::pair: -fingers 99999999999999999999 is above nmos_maxNG = 100}
