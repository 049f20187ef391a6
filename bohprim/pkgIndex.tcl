# Package index of bohprim: Magic layout primitives for IHP SG13G2.
package ifneeded bohprim 0.1 [list source [file join $dir bohprim.tcl]]
