#------------------------------------------------------------------------------
# test_rules.tcl  Tests of the PDK rule values
#------------------------------------------------------------------------------

namespace import -force ::tcltest::*

# um text and integer nm

test rules-nm-0.29 {0.29 um is exactly 290 nm, a multiple of 10 nm} -body {
    set value [bohprim::nm 0.29]
    list $value [expr {$value % 10}]
} -result {290 0}

test rules-nm-0.58 {0.58 um is 580 nm, not snapped to 575} -body {
    bohprim::nm 0.58
} -result 580

test rules-nm-difference {0.7 - 0.55 um is exactly 0.15 um and passes >= 0.15} -body {
    set difference [expr {[bohprim::nm 0.7] - [bohprim::nm 0.55]}]
    list $difference [expr {$difference >= [bohprim::nm 0.15]}]
} -result {150 1}

test rules-nm-forms {whole, leading-dot and signed decimal text} -body {
    list [bohprim::nm 3.2] [bohprim::nm 10] [bohprim::nm .5] [bohprim::nm -0.13] [bohprim::nm 0.1230]
} -result {3200 10000 500 -130 123}

test rules-nm-finer-than-nm {0.1234 um lies between nanometres and is refused} -body {
    bohprim::nm 0.1234
} -returnCodes error -result {finer than the unit}

test rules-nm-not-a-number {text that is not a decimal number is refused} -body {
    list [catch {bohprim::nm abc} letters] $letters [catch {bohprim::nm 1e-1} exponent] $exponent [catch {bohprim::nm .} dot] $dot
} -result {1 {not a number} 1 {not a number} 1 {not a number}}

test rules-um-print {integer nm printed as short um text} -body {
    list [bohprim::um 290] [bohprim::um 3200] [bohprim::um 10000] [bohprim::um -130] [bohprim::um 5] [bohprim::um 0]
} -result {0.29 3.2 10 -0.13 0.005 0}

# values read from the PDK

test rules-grid {the kit grid is read from rule grid} -body {
    bohprim::rule grid
} -result 5

test rules-limit-techparam {a PCell limit with a unit suffix reads in nm, a count as a number} -body {
    list [bohprim::limit nmos_maxW] [bohprim::limit nmos_maxNG]
} -result {10000 100}

test rules-unknown-name {a rule name the kit does not have is an error naming it} -body {
    bohprim::rule Gat_nokit
} -returnCodes error -match glob -result {bohprim: rule Gat_nokit is missing from the kit's rule file *sg13g2_tech_default.json}

test rules-not-a-length {a rule whose value is not a number is an error naming it} -setup {
    set path [bohtest::write_file [file join [bohtest::scratch rules_text] text.json] \
        "\{\"drc_rules\": \{\"grid\": 0.005, \"Nokit_a\": \"No value\"\}\}"]
    bohprim::rules_load $path
} -body {
    bohprim::rule Nokit_a
} -cleanup {
    bohtest::reload_rules
} -returnCodes error -match glob -result {bohprim: rule Nokit_a = No value in *text.json is not a length}

# broken rule files

set nokit_rules [file join /nonexistent nokit libs.tech klayout tech drc rule_decks sg13g2_tech_default.json]
test rules-load-missing-file {a rule file under a made-up kit is refused, naming the path} -body {
    bohprim::rules_load $nokit_rules
} -cleanup {
    bohtest::reload_rules
} -returnCodes error -result "bohprim: cannot read the kit's rule file $nokit_rules: no such readable file"

test rules-load-garbled-json {a rule file that is not JSON is refused, naming the path} -setup {
    set path [bohtest::write_file [file join [bohtest::scratch rules_garbled] garbled.json] \
        "\{\"drc_rules\": \{\"grid\": 0.005,"]
} -body {
    bohprim::rules_load $path
} -cleanup {
    bohtest::reload_rules
} -returnCodes error -match glob -result "bohprim: the kit's rule file *garbled.json is not valid JSON: *"

test rules-load-no-key {a JSON file without drc_rules is refused} -setup {
    set path [bohtest::write_file [file join [bohtest::scratch rules_nokey] nokey.json] \
        "\{\"nokit_rules\": \{\"grid\": 0.005\}\}"]
} -body {
    bohprim::rules_load $path
} -cleanup {
    bohtest::reload_rules
} -returnCodes error -match glob -result "bohprim: the kit's rule file *nokey.json has no key drc_rules"

test rules-load-failure-keeps-rules {after a refused load the rules read before still answer} -body {
    catch {bohprim::rules_load [file join /nonexistent nokit sg13g2_tech_default.json]}
    bohprim::rule Gat_a
} -cleanup {
    bohtest::reload_rules
} -result 130

test rules-reloaded {after the broken files above, the kit's own rule file is in use again} -body {
    list [file tail $bohprim::rulefile] [bohprim::rule Gat_a]
} -result {sg13g2_tech_default.json 130}
