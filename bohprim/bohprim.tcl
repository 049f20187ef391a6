#------------------------------------------------------------------------------
# bohprim.tcl  Magic layout primitives for IHP SG13G2
#------------------------------------------------------------------------------

namespace eval bohprim {
    variable home [file dirname [file normalize [info script]]]
}

# parts in load order
foreach part {rules options unit route views cell mosrow pair mirror guardring capcc photodiode rhigh} {
    source [file join $bohprim::home $part.tcl]
}

# PDK rules, read once
bohprim::rules_load
package provide bohprim 0.1
