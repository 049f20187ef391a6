# bohprim: Magic layout primitives for IHP SG13G2 1.2 V CMOS.
# Loads the parts in the order they depend on each other and reads the kit's rules once.
# Runs inside Magic with the ihp-sg13g2 technology loaded (magic -dnull -noconsole -rcfile ...).
namespace eval bohprim {
    variable home [file dirname [file normalize [info script]]]
}
foreach part {rules options unit route views cell mosrow pair mirror} {
    source [file join $bohprim::home $part.tcl]
}
bohprim::rules_load
package provide bohprim 0.1
